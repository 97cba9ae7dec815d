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


# -----------------------------------------------------------------------------
# Reruns of a few benches over an earlier record
# -----------------------------------------------------------------------------
def earlier_log():
    rows = wires.table([dict(job=(bench, module, corner, load), status=0, log=f"resolve_ps = {40 + load}\n"
                                 "capture_rise_worst_ps = 104.3\n" if bench != "delay" or load < 0.2 else
                                 f"resolve_ps = {40 + load}\ncapture_rise_worst_ps = 42.53\n")
                        for bench, module, corner, load in wires.jobs()])
    runs = "\n".join(f"# run {bench} {corner} cwire {load:.2f} fF: exit 0, 1.0 min\n{bench}.{corner}.{load:.2f}.x = 1"
                     for bench, _, corner, load in wires.jobs())
    return "# make wires, 2026-12-21, exit 1 (commit abc1234)\n" + runs + "\n# table\n" + \
        "\n".join(wires.rst_table(rows)) + "\n# no figure: eye_height_mv at tt\n"


def test_earlier_table_reads_back_every_row():
    values = wires.earlier_table(earlier_log())
    assert values[("RCK rise to QR and QF, to the sweep limit (capture_rise_worst_ps)", "ss")] == [104.3, 42.53]
    assert values[("Sampler resolve, 20 mV (resolve_ps)", "tt")] == [40.15, 40.3]
    assert values[("Eye height at the sampler input (eye_height_mv)", "tt")] == [None, None]
    with pytest.raises(wires.WiresError):
        wires.earlier_table("# make wires\n")
    header, runs = wires.earlier_runs(earlier_log())
    assert header.startswith("# make wires")
    assert runs[("delay", "ss", 0.30)] == ["# run delay ss cwire 0.30 fF: exit 0, 1.0 min", "delay.ss.0.30.x = 1"]


def test_only_reruns_the_named_benches(monkeypatch, tmp_path, capsys):
    log = tmp_path / "wires.log"
    log.write_text(earlier_log())
    ran = []

    def run_one(job, folder, workers):
        ran.append(job)
        return dict(job=job, status=0, log="capture_rise_worst_ps = 120.5\nstep_max_ps = 2.9\n", seconds=60.0)

    monkeypatch.setattr(wires, "run_one", run_one)
    table = tmp_path / "table.rst"
    status = wires.main(["--only", "delay:ss", "--earlier", str(log), "--table", str(table),
                         "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert sorted(ran) == [("delay", "delay", "ss", 0.15), ("delay", "delay", "ss", 0.30)]
    assert "# run delay tt cwire 0.15 fF: earlier, exit 0, 1.0 min" in out
    assert "# run delay ss cwire 0.30 fF: earlier" not in out
    row = next(line for line in table.read_text().splitlines()
               if "(capture_rise_worst_ps)" in line and "  ss  " in line)
    assert "120.5    120.5" in row and "met / met" in row
    row = next(line for line in table.read_text().splitlines()
               if "(capture_rise_worst_ps)" in line and "  tt  " in line)
    assert "104.3    42.53" in row
    assert "Rerun: delay at ss" in table.read_text()
    # rows with no figure in the earlier table stay missing, so the run fails
    assert status == 1


def test_only_needs_an_earlier_log_and_known_runs(tmp_path, capsys):
    assert wires.main(["--only", "delay:ss"]) == 1
    log = tmp_path / "wires.log"
    log.write_text(earlier_log())
    assert wires.main(["--only", "delay:xx", "--earlier", str(log)]) == 1
    assert "does not make" in capsys.readouterr().err
