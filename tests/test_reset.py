# =============================================================================
# test_reset.py    Log parsing of the reset test
# =============================================================================

import pytest

from lonar import reset

GOOD = """reset_tb unknown reg_rdata 0
reset_tb unknown rd_data 3
reset_tb unknown rd_valid 0
reset_tb unknown delay_code 7
reset_tb unknown zq_code 0
reset_tb unknown term_code 0
reset_tb unknown train_status 0
reset_tb unknown single 1
reset_tb outputs 223
reset_tb end
tests/lonar_top_reset_tb.sv:76: $finish called at 139200 (1ps)
"""


def test_counts_every_group():
    total, counts = reset.parse_log(GOOD)
    assert total == 11
    assert counts["rd_data"] == 3 and counts["delay_code"] == 7 and counts["single"] == 1


def test_clean_reset_is_zero():
    text = "\n".join(line if not line.startswith("reset_tb unknown") else line.rsplit(" ", 1)[0] + " 0"
                     for line in GOOD.splitlines())
    assert reset.parse_log(text)[0] == 0


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("reset_tb end\n", ""),
    GOOD.replace("reset_tb unknown zq_code 0\n", ""),
    GOOD.replace("reset_tb outputs 223\n", ""),
    GOOD.replace("rd_data 3", "rd_data x"),
    GOOD.replace("rd_data 3", "rd_data"),
    GOOD.replace("delay_code 7", "delay_code 7 2"),
    GOOD.replace("reset_tb unknown rd_valid 0", "reset_tb unknown rd_valid 0\nreset_tb unknown rd_valid 0"),
    GOOD.replace("reset_tb unknown single 1", "reset_tb unknown other 1"),
    GOOD.replace("outputs 223", "outputs 5"),
    "VCD warning: something\n" + GOOD,
    GOOD.replace("reset_tb end", "reset_tb end\nreset_tb unknown single 0"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(reset.ResetError):
        reset.parse_log(text)
