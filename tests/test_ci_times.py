# =============================================================================
# test_ci_times.py    Bench times of a sign-off run
# =============================================================================

import os

import pytest

from lonar import ci_times


def bench_log(folder, start, end, cpu=1.5, wall=2.0, wait=0.25, usage=True):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m lonar.x\n")
    text = "offset_mv = 3\n"
    if usage:
        text += f"cpu_minutes = {cpu}\nwall_minutes = {wall}\ncore_wait_minutes = {wait}\n"
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_table_lists_every_bench_and_both_stages(tmp_path):
    bench_log(tmp_path / "spec/lane/tt", 1000, 1600, cpu=12.0, wall=10.0)
    bench_log(tmp_path / "spec/sampler/ss", 1010, 1100)
    fault = tmp_path / "faults/sampler_offset"
    bench_log(fault / "run/spec/sampler/tt", 1700, 1760)
    (fault / "patch.log.cmd").write_text("patch\n")
    (fault / "run.log").write_text("SIGNOFF FAIL\n")
    os.utime(fault / "patch.log.cmd", (1690, 1690))
    os.utime(fault / "run.log", (1770, 1770))
    lines = ci_times.table(tmp_path)
    text = "\n".join(lines)
    assert "lane             tt            0     600    12.00" in text
    assert "spec stage: 600 s" in text and "13.5 CPU minutes" in text
    assert "sampler_offset   sampler          tt          700" in text
    assert "fault stage: 80 s" in text


def test_a_bench_without_its_times_fails(tmp_path):
    bench_log(tmp_path / "spec/lane/tt", 1000, 1600, usage=False)
    with pytest.raises(ci_times.TimesError, match="prints no cpu_minutes"):
        ci_times.table(tmp_path)


def test_an_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ci_times.TimesError, match="no bench log"):
        ci_times.table(tmp_path)
    assert ci_times.main([str(tmp_path / "missing")]) == 1


def test_a_fault_with_its_own_command(tmp_path):
    bench_log(tmp_path / "spec/logic/tt", 1000, 1500)
    bench_log(tmp_path / "faults/zq_last_bit", 1600, 1720, cpu=2.0, wall=1.9)
    (tmp_path / "faults/zq_last_bit/patch.log.cmd").write_text("patch\n")
    os.utime(tmp_path / "faults/zq_last_bit/patch.log.cmd", (1599, 1599))
    text = "\n".join(ci_times.table(tmp_path))
    assert "zq_last_bit      (own command)                600     114     2.00" in text
    assert "fault stage: 121 s" in text
