# =============================================================================
# test_logic.py    Logic bench tables, words and verdicts
# =============================================================================

import json

import numpy as np
import pytest

from lonar import logic, model

TABLE = """\
3. Registers
------------

Some text.

=========  ============  ======  ======  =====================================
Address    Name          Access  Reset   Function
=========  ============  ======  ======  =====================================
0x00       COMMAND       W1S     0x0000  [0] start, [1] start ZQ alone,
                                         [2] clear
0x01       MODE          RW      0x0002  [4:0] mode bits
0x02       SETTLE        RW      0x1000  clocks before the first comparison
0x03       EVENT         W1C     0x0000  [3:0] events
0x08-0x0F  PIN_CODE      RO      0x0000  [6:0] code and [11:8] slip
=========  ============  ======  ======  =====================================

4. Framing
----------

Text.
"""

STATUS = """\
6. Training
-----------

The status codes are given in the following table.

======  ============  ==========================================
Status  Name          Condition
======  ============  ==========================================
0       ok            every step passed
4       gate_timeout  no rck edge within TIMEOUT_GATE, or the gate
                      shut without one
======  ============  ==========================================
"""

SPACING = """\
6. Reads back to back
---------------------

The least spacing is given in the following table.

===================================================  ========  ========
Item                                                 10 Gb/s   5 Gb/s
===================================================  ========  ========
Static strobe between the reads, least               3.8 ns    4 ns
rd_gate rise to the first rising strobe edge, least  3.8 ns    3.8 ns
===================================================  ========  ========
"""

RTL = """\
    localparam logic [5:0] COMMAND = 6'h00;
    localparam logic [5:0] MODE    = 6'h01;
    localparam logic [5:0] SETTLE  = 6'h02;
    localparam logic [5:0] EVENT   = 6'h03;
    localparam logic [2:0] PIN_CODE = 3'b001;   // 0x08 to 0x0F
"""


# -----------------------------------------------------------------------------
# Datasheet tables
# -----------------------------------------------------------------------------
def test_section_stops_at_the_next_heading():
    body = logic.section(TABLE, "Registers")
    assert "PIN_CODE" in body and "Framing" not in body


def test_missing_section_fails():
    with pytest.raises(logic.LogicError):
        logic.section(TABLE, "Idle")


def test_registers_parse_with_ranges_and_continuations():
    registers = logic.parse_registers(TABLE)
    by_name = {register.name: register for register in registers}
    assert len(registers) == 4 + 8
    assert by_name["COMMAND"].mask == 0x0007
    assert by_name["MODE"].reset == 0x0002 and by_name["MODE"].mask == 0x001F
    assert by_name["SETTLE"].mask == 0xFFFF
    assert by_name["PIN_CODE0"].address == 0x08 and by_name["PIN_CODE7"].address == 0x0F
    assert by_name["PIN_CODE3"].mask == 0x0F7F and by_name["PIN_CODE3"].group == "PIN_CODE"


@pytest.mark.parametrize("old, new", [
    ("MODE          RW ", "MODE          RX "),          # unknown access
    ("0x0002  [4:0]", "0x02    [4:0]"),                   # reset not four digits
    ("0x01       MODE", "0x00       MODE"),              # address given twice
    ("[4:0] mode bits", "[16:0] mode bits"),              # field outside the register
])
def test_garbled_register_rows_fail(old, new):
    assert old in TABLE
    with pytest.raises(logic.LogicError):
        logic.parse_registers(TABLE.replace(old, new))


def test_table_without_closing_rule_fails():
    text = TABLE.replace("=========  ============  ======  ======  =====================================\n\n4.",
                         "\n4.")
    with pytest.raises(logic.LogicError):
        logic.parse_registers(text)


def test_field_masks():
    assert logic.field_mask("[0] a, [1] b, [2] c") == 0x0007
    assert logic.field_mask("[6:0] code and [11:8] slip") == 0x0F7F
    assert logic.field_mask("saturating count") == 0xFFFF


def test_rtl_and_table_agree():
    assert logic.register_differences(logic.parse_registers(TABLE), logic.rtl_registers(RTL)) == []


def test_register_missing_either_way_fails():
    registers = logic.parse_registers(TABLE)
    extra = RTL + "    localparam logic [5:0] SPARE   = 6'h04;\n"
    assert any("SPARE" in miss for miss in logic.register_differences(registers, logic.rtl_registers(extra)))
    short = RTL.replace("    localparam logic [5:0] SETTLE  = 6'h02;\n", "")
    assert any("SETTLE" in miss for miss in logic.register_differences(registers, logic.rtl_registers(short)))
    moved = RTL.replace("3'b001", "3'b010")
    assert any("PIN_CODE" in miss for miss in logic.register_differences(registers, logic.rtl_registers(moved)))


def test_rtl_without_addresses_fails():
    with pytest.raises(logic.LogicError):
        logic.rtl_registers("module empty; endmodule")


def test_status_codes():
    assert logic.parse_status_codes(STATUS) == {"ok": 0, "gate_timeout": 4}
    with pytest.raises(logic.LogicError):
        logic.parse_status_codes(STATUS.replace("4       gate", "0       gate"))


def test_read_spacing():
    assert logic.parse_read_spacing(SPACING) == {"lead": {10: 3800, 5: 3800}, "static": {10: 3800, 5: 4000}}
    with pytest.raises(logic.LogicError):
        logic.parse_read_spacing(SPACING.replace("4 ns", "4 clocks"))
    with pytest.raises(logic.LogicError):
        logic.parse_read_spacing(SPACING.replace("Static strobe", "Strobe"))


def test_datasheet_tables_match_the_rtl():
    text = logic.DATASHEET.read_text()
    registers = logic.parse_registers(text)
    assert logic.register_differences(registers, logic.rtl_registers(logic.REGISTER_RTL.read_text())) == []
    assert logic.parse_status_codes(text)["gate_timeout"] == 4
    assert set(logic.parse_read_spacing(text)["lead"]) == {10, 5}


# -----------------------------------------------------------------------------
# Access types
# -----------------------------------------------------------------------------
def test_expected_readback_by_access():
    rw = logic.Register(1, "MODE", "RW", 2, 0x001F, "MODE")
    ro = logic.Register(2, "STATUS", "RO", 0, 0xFFFF, "STATUS")
    w1c = logic.Register(3, "EVENT", "W1C", 0, 0x000F, "EVENT")
    w1s = logic.Register(0, "COMMAND", "W1S", 0, 0x0007, "COMMAND")
    assert logic.expected_readback(rw, 0x0002, 0xFFFF) == 0x001F
    assert logic.expected_readback(ro, 0x0400, 0xFFFF) == 0x0400
    assert logic.expected_readback(w1c, 0x000C, 0x0004) == 0x0008
    assert logic.expected_readback(w1c, 0x000C, 0x0008) == 0x0004
    assert logic.expected_readback(w1c, 0x000C, 0x0000) == 0x000C
    assert logic.expected_readback(w1s, 0x0000, 0x0004) == 0


# -----------------------------------------------------------------------------
# Words
# -----------------------------------------------------------------------------
def test_first_bit_lands_in_bit_zero():
    assert logic.word_value([1] + [0] * 15) == 0x0001
    assert logic.word_value([0] * 15 + [1]) == 0x8000
    assert logic.data_words([1] + [0] * 15 + [0, 1] + [0] * 14) == [0x0001, 0x0002]


@pytest.mark.parametrize("bits", [[1] * 15, [2] + [0] * 15])
def test_garbled_word_fails(bits):
    with pytest.raises(logic.LogicError):
        logic.word_value(bits)


def test_bits_that_are_not_whole_words_fail():
    with pytest.raises(logic.LogicError):
        logic.data_words([0] * 17)


def test_bytes_take_word_j_of_every_pin():
    bits = np.zeros((8, 32), dtype=int)
    bits[3, 0] = 1
    bits[5, 17] = 1
    found = logic.data_bytes(bits)
    assert len(found) == 2 and found[0][3] == 1 and found[1][5] == 2 and sum(found[0]) + sum(found[1]) == 3


def test_byte_errors_at_the_boundary():
    sent = [tuple(range(8)), tuple(range(10, 18))]
    delivered = [tuple([0] * 8), sent[0], tuple([10, 11, 12, 13, 14, 15, 16, 16])]
    errors, wrong = logic.byte_errors(delivered, sent, 1)
    assert errors == [0] * 7 + [1] and wrong == [1]
    errors, wrong = logic.byte_errors(delivered, sent, 2)
    assert wrong == [0, 1] and errors[0] == bin(10).count("1") + 16


def test_first_clean_byte_skips_a_byte_in_error():
    sent = [tuple([1] * 8), tuple([2] * 8)]
    delivered = [(5, tuple([0] * 8)), (6, tuple([1] * 7 + [0])), (7, tuple([2] * 8))]
    assert logic.first_clean_byte(delivered, sent, 1) == (1, 7)
    assert logic.first_clean_byte(delivered, sent, 0) == (None, None)


def test_byte_reference_takes_the_word_before_the_latest_pin():
    # stream bit 0 is bit 0 of word 3 at slip 0
    assert logic.byte_reference([15, 16, 17, 31] * 2) == (3, [15, 16, 17, 31] * 2)
    assert logic.byte_reference([0] * 8) == (2, [16] * 8)
    assert logic.byte_reference([15] * 7 + [32]) is None
    assert logic.byte_reference([16] * 7 + [None]) is None


def test_word_clocks_count_up_at_the_rate():
    assert logic.word_clocks(40800, 0, 1600) == 26
    assert logic.word_clocks(40800, 0, 3200) == 13
    assert logic.word_clocks(3200, 0, 1600) == 2
    with pytest.raises(logic.LogicError):
        logic.word_clocks(0, 100, 1600)


def test_pack_places_pin_zero_lowest():
    assert logic.pack([0xA, 0x5] + [0] * 6) == 0x5A
    assert logic.pack([0] * 7 + [0xF]) == 0xF000_0000
    with pytest.raises(logic.LogicError):
        logic.pack([16] + [0] * 7)


def capture_of(instants, centre, ui, sources):
    """A capture of one pin from its sampling instants and sources."""
    capture = model.Capture(np.arange(len(sources[0])) * 1e-9, np.zeros((1, 1)), np.zeros((1, 1)), 0.0, 0.0,
                            np.zeros((1, 2)), [tuple(np.asarray(side) for side in instants)], [],
                            [tuple(np.asarray(side) for side in sources)])
    return capture, [model.PinEye(centre, 0.8, 100.0)]


def test_first_position_from_the_sampling_instants():
    ui = 100e-12
    rising = np.arange(0, 40) * 2 * ui + 5e-12
    falling = rising + ui
    # edge 0 reads stale, then nibbles of four clock edges, Q0 the earliest
    sources = ([-1, 0, 4, 8, 12], [-1, 0, 4, 8, 12])
    for first in (9, 10, 17):
        capture, eyes = capture_of((rising, falling), first * ui, ui, sources)
        # bit n is at 2n (rising, even n) or 2n + 1 (falling, odd n) after the stale edge
        assert logic.first_positions(capture, eyes, ui) == [8 + first]
    capture, eyes = capture_of((rising, falling), 500 * ui, ui, sources)
    assert logic.first_positions(capture, eyes, ui) == [None]


def test_zq_status_ends():
    nodes = list(np.linspace(0.55, 0.45, 32))
    assert logic.zq_status(nodes, 0.50) == logic.ZQ_OK
    assert logic.zq_status(nodes, 0.56) == logic.ZQ_LOW
    assert logic.zq_status(nodes, 0.44) == logic.ZQ_HIGH
    assert logic.zq_status(nodes, 0.56, offset=0.02) == logic.ZQ_OK
    with pytest.raises(logic.LogicError):
        logic.zq_status(nodes[:31], 0.5)
    with pytest.raises(logic.LogicError):
        logic.zq_status(nodes, float("nan"))


def maps(windows, codes=128):
    """Pass maps of codes 0 upwards, pin p passing inside windows[p]."""
    return [sum(1 << pin for pin, runs in enumerate(windows) if any(low <= code <= high for low, high in runs))
            for code in range(codes)]


def test_sweep_ends_after_the_last_whole_window():
    windows = [[(20 + 3 * pin, 61 + 2 * pin)] for pin in range(8)]
    assert logic.sweep_end(maps(windows), 127) == 76
    assert logic.sweep_end(maps(windows), 75) == 75
    assert logic.sweep_end(maps(windows)[:70], 127) is None


def test_a_run_from_code_zero_is_not_whole():
    windows = [[(20, 50)]] * 7 + [[(0, 30), (80, 110)]]
    assert logic.sweep_end(maps(windows), 127) == 111
    windows = [[(20, 50)]] * 7 + [[(0, 30)]]
    assert logic.sweep_end(maps(windows), 127) == 127
    windows = [[(20, 50)]] * 7 + [[(100, 127)]]
    assert logic.sweep_end(maps(windows), 127) == 127


# -----------------------------------------------------------------------------
# Results and verdicts
# -----------------------------------------------------------------------------
def record(case, passed, **figures):
    return json.dumps(dict(case=case, passed=passed, figures=figures, misses=[] if passed else ["x"]))


def test_results_read_and_report(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(record("zq", True, zq_code=14) + "\n" + record("prbs", False) + "\n")
    records = logic.read_results(path)
    lines, failures, unjudged = logic.report(records, ("zq", "prbs", "timeout"))
    assert failures == 2 and unjudged == ["timeout"]
    assert lines == ["case_zq = 1", "zq_code = 14", "case_prbs = 0", "case_timeout = 0"]


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps(dict(case="zq", passed=1, figures={}, misses=[])),
    json.dumps(dict(case="zq", figures={}, misses=[])),
    record("zq", True) + "\n" + record("zq", True),
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.jsonl"
    path.write_text(text + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_results(path)


def test_case_not_asked_for_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(record("zq", True) + "\n")
    with pytest.raises(logic.LogicError):
        logic.report(logic.read_results(path), ("prbs",))


def test_missing_results_file_judges_nothing(tmp_path):
    lines, failures, unjudged = logic.report(logic.read_results(tmp_path / "none.jsonl"), ("zq",))
    assert failures == 1 and unjudged == ["zq"]


def test_unknown_case_is_refused(capsys):
    assert logic.main(["--cases", "zq,nothing"]) == 2


def test_unreadable_parameters_fail(tmp_path):
    path = tmp_path / "params.pickle"
    path.write_bytes(b"garbage")
    with pytest.raises(logic.LogicError):
        logic.load_params(path)


# -----------------------------------------------------------------------------
# Characterisation by case
# -----------------------------------------------------------------------------
def test_every_case_has_its_reads_and_weight():
    assert set(logic.CASE_READS) == set(logic.CASES) == set(logic.CASE_SECONDS)


@pytest.mark.parametrize("cases, wanted", [
    (logic.CASES, (True, (10, 5), (10, 5))),
    (("zq", "zq_from_idle", "zq_out_of_range"), (True, (), ())),
    (("registers",), (False, (), ())),
    (("code_change",), (False, (10,), ())),
    # the 10 Gb/s phase deck gives the duty error that every read checks
    (("deskew_5g",), (True, (10, 5), ())),
    (("isolated_read", "registers"), (True, (10,), (10,))),
])
def test_plan_takes_what_the_cases_read(cases, wanted):
    assert logic.plan(cases) == wanted


def test_cases_that_read_nothing_are_not_characterised(tmp_path):
    assert logic.characterise(("registers",), tmp_path) == ({"tt": None}, {})


def test_logic_characterisation_refuses_corners_without_tt_reads(tmp_path):
    from lonar import characterise
    with pytest.raises(model.ModelError):
        characterise.characterise_for_logic(("tt", "ss"), tmp_path, (10,), tt_rates=())
    with pytest.raises(model.ModelError):
        characterise.characterise_for_logic(("tt",), tmp_path, (), tt_rates=(), zq_table=False)


# -----------------------------------------------------------------------------
# Simulator processes
# -----------------------------------------------------------------------------
def test_byte_runs_beside_the_other_cases():
    groups = logic.case_groups(list(logic.CASES), 2)
    beside = ("registers", "timeout", "byte", "sweep_end")
    assert groups == [beside, tuple(case for case in logic.CASES if case not in beside)]
    assert logic.case_groups(list(logic.CASES), 8) == groups


def test_groups_keep_every_case_once_in_order():
    cases = [case for case in logic.CASES if case != "byte"]
    groups = logic.case_groups(cases, 8)
    assert len(groups) > 1
    assert sorted(case for group in groups for case in group) == sorted(cases)
    for group in groups:
        assert list(group) == [case for case in cases if case in group]


def test_light_cases_share_one_process():
    assert logic.case_groups(["zq", "zq_from_idle", "zq_out_of_range"], 8) == [("zq", "zq_from_idle",
                                                                                  "zq_out_of_range")]
    assert logic.case_groups(list(logic.CASES), 1) == [logic.CASES]
    assert logic.case_groups(["train"], 4) == [("train",)]


def test_a_case_recorded_by_two_simulations_fails():
    one = {"zq": json.loads(record("zq", True))}
    with pytest.raises(logic.LogicError):
        logic.merge_results([one, dict(one)])
    assert set(logic.merge_results([one, {"prbs": json.loads(record("prbs", True))}])) == {"zq", "prbs"}


# -----------------------------------------------------------------------------
# Check mode
# -----------------------------------------------------------------------------
@pytest.fixture
def stand_in(monkeypatch):
    """The bench with its characterisation and simulation replaced by the
    records given."""
    def use(records):
        monkeypatch.setattr(logic, "characterise", lambda cases, folder: ({"tt": None}, {}))
        monkeypatch.setattr(logic, "simulate", lambda folder, cases, path, report=False: records)
    return use


def test_check_names_a_failed_case(tmp_path, capsys, stand_in):
    stand_in({"zq": json.loads(record("zq", False)), "zq_from_idle": json.loads(record("zq_from_idle", True))})
    status = logic.main(["--cases", "zq,zq_from_idle", "--check", "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 1 and "logic: case zq failed" in out.splitlines()
    assert "logic: case zq_from_idle failed" not in out
    assert "wall_minutes = " in out and "core_wait_minutes = " in out


def test_check_fails_a_case_without_a_verdict(tmp_path, capsys, stand_in):
    stand_in({})
    assert logic.main(["--cases", "zq", "--check", "--folder", str(tmp_path)]) == 1
    assert "logic: case zq failed" in capsys.readouterr().out.splitlines()


def test_check_passes_when_every_case_passes(tmp_path, capsys, stand_in):
    stand_in({"zq": json.loads(record("zq", True))})
    assert logic.main(["--cases", "zq", "--check", "--folder", str(tmp_path)]) == 0
    assert "failed" not in capsys.readouterr().out


def test_without_check_a_failed_case_keeps_exit_zero(tmp_path, capsys, stand_in):
    stand_in({"zq": json.loads(record("zq", False))})
    assert logic.main(["--cases", "zq", "--folder", str(tmp_path)]) == 0
    assert "failures = 1" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Deck settings of the characterisation
# -----------------------------------------------------------------------------
def test_drain_bound_waits_less_but_lets_each_edge_out():
    from lonar import characterise, delay
    # line delays (s) measured at ss, the slowest corner
    slow = {8: 110.9e-12, 48: 189.8e-12, 64: 220.9e-12, 112: 317.1e-12}
    for codes in characterise.TABLE_RUNS:
        launch = characterise.table_schedule(list(codes), bound=characterise.drain_bound)
        wide = characterise.table_schedule(list(codes))
        assert launch[-1] < wide[-1]
        assert all(later - earlier >= 1 for earlier, later in zip(launch, launch[1:]))
    for code, line in slow.items():
        assert characterise.drain_bound(code) >= line + 15e-12
        assert characterise.drain_bound(code) <= delay.delay_bound(code)


def test_logic_decks_take_their_settings(monkeypatch):
    from lonar import characterise, wake
    taken = {}
    monkeypatch.setattr(wake, "wake_runs", lambda ctx, code, rate, **kwargs: taken.setdefault("wake", kwargs))
    monkeypatch.setattr(characterise, "phase_deck",
                        lambda ctx, code, rate, **kwargs: taken.setdefault(f"phase{rate}", kwargs))
    monkeypatch.setattr(characterise, "table_run", lambda ctx, codes, **kwargs: taken.setdefault("table", kwargs))
    jobs = characterise.logic_jobs(None, 14, (10, 5), whole=False)
    for name in ("wake", "phase10", "phase5", "table0"):
        jobs[name]()
    assert taken["wake"] == {"tail": characterise.LOGIC_TAIL, "options": characterise.LOGIC_OPTIONS}
    assert taken["phase5"] == {"options": characterise.LOGIC_OPTIONS}
    assert taken["phase10"] == {"options": ""}
    assert taken["table"] == {"bound": characterise.drain_bound}
