# =============================================================================
# test_wires.py    Wire-load margin table
# =============================================================================

import pytest

from lonar import wires


def _line(fine, tap, dip=0.0):
    """Delay at every code of a line with even fine steps and taps."""
    delays = []
    for code in range(128):
        value = 100.0 + (code // 8) * tap + (code % 8) * fine
        if code // 8 == 3 and code % 8 == 7:
            value += dip
        delays.append(value)
    return "\n".join(f"delay_code_{code}_ps = {value}" for code, value in enumerate(delays))


def test_printed_keeps_repeats():
    found = wires.printed("rin_ohm = 39.5\nrin_ohm = 41.2\nnote: x = y\nstep_max_ps = 2.9\n")
    assert found["rin_ohm"] == [39.5, 41.2]
    assert found["step_max_ps"] == [2.9]
    assert "note: x" not in found


def test_tap_ratio_even_line():
    # tap 16 ps, fine 2 ps: the tap change of 16 - 14 = 2 ps is one fine step
    assert wires.tap_ratio(wires.printed(_line(2.0, 16.0))) == pytest.approx(1.0)
    assert wires.tap_ratio(wires.printed(_line(1.5, 16.0))) == pytest.approx((16 - 7 * 1.5) / 1.5)


def test_tap_ratio_finds_the_worst_tap():
    # the last fine code of tap 3 sits 3 ps late, so its tap change is 3 ps short
    found = wires.printed(_line(2.0, 17.0, dip=3.0))
    fine = (2.0 * 7 + 3.0) / 7
    assert wires.tap_ratio(found) == pytest.approx((17 - 14 - 3) / fine)


def test_tap_ratio_needs_every_code():
    text = _line(2.0, 16.0).replace("delay_code_77_ps", "delay_code_x_ps")
    with pytest.raises(wires.WiresError):
        wires.tap_ratio(wires.printed(text))


def test_tap_ratio_fails_on_a_flat_tap():
    with pytest.raises(wires.WiresError):
        wires.tap_ratio(wires.printed(_line(0.0, 16.0)))


def test_reading_takes_the_worst_of_repeats():
    found = wires.printed("rin_ohm = 41.0\nrin_ohm = 37.0\nrin_ohm = 43.0\n")
    low = next(m for m in wires.MARGINS if m.figure == "rin_ohm" and m.worst == "min")
    high = next(m for m in wires.MARGINS if m.figure == "rin_ohm" and m.worst == "max")
    assert wires.reading(found, low) == 37.0
    assert wires.reading(found, high) == 43.0
    found = wires.printed("rin_ohm = 43.0\nrin_ohm = 37.0\n")
    assert wires.reading(found, low) == 37.0
    assert wires.reading(found, high) == 43.0


def test_reading_fails_without_the_figure():
    margin = next(m for m in wires.MARGINS if m.figure == "resolve_ps")
    with pytest.raises(wires.WiresError):
        wires.reading(wires.printed("offset_worst_mv = 11\n"), margin)


def test_limits_judge_both_directions():
    resolve = next(m for m in wires.MARGINS if m.figure == "resolve_ps")
    eye = next(m for m in wires.MARGINS if m.figure == "eye_height_mv")
    assert wires.met(resolve, 54.0) and not wires.met(resolve, 61.0)
    assert wires.met(eye, 383.0) and not wires.met(eye, 99.0)
    assert wires.fraction(resolve, 54.0) == pytest.approx(0.9)
    assert wires.fraction(eye, 200.0) == pytest.approx(2.0)


def test_table_marks_a_missing_run():
    results = [dict(job=("sampler", "sampler", "ss", 0.15), status=0, log="resolve_ps = 51\n"),
               dict(job=("sampler", "sampler", "ss", 0.30), status=1, log="sampler: no operating point\n")]
    rows = [row for row in wires.table(results) if row[0].figure == "resolve_ps" and row[1] == "ss"]
    (margin, corner, values, problem), = rows
    assert values == [51.0, None]
    assert "0.30 fF" in problem and "exit 1" in problem
    text = "\n".join(wires.rst_table(rows))
    assert "no figure" in text
