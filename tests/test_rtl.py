# =============================================================================
# test_rtl.py    lonar_top and lonar_deskew against their testbenches
# =============================================================================

import re
import subprocess

from lonar import spice

ROOT = spice.ROOT


def run_testbench(tmp_path, sources, testbench, prefix):
    """Build a testbench in Icarus with the tests folder on the include path,
    run it, and return its fail lines and its failure count."""
    image = tmp_path / f"{prefix}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(image), *sources,
                            str(ROOT / "tests" / testbench)], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    failed = re.findall(rf"^{prefix} fail (.*)$", run.stdout, re.M)
    summary = re.findall(rf"^{prefix} failures (\d+)$", run.stdout, re.M)
    assert summary, "the testbench printed no summary line"
    return failed, summary


def rtl():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def test_top_testbench(tmp_path):
    failed, summary = run_testbench(tmp_path, rtl(), "lonar_top_tb.sv", "top_tb")
    assert not failed and summary == ["0"], "\n".join(failed)


def test_byte_testbench(tmp_path):
    failed, summary = run_testbench(tmp_path, rtl(), "lonar_byte_tb.sv", "byte_tb")
    assert not failed and summary == ["0"], "\n".join(failed)


def test_fifo_testbench(tmp_path):
    failed, summary = run_testbench(tmp_path, rtl(), "lonar_fifo_tb.sv", "fifo_tb")
    assert not failed and summary == ["0"], "\n".join(failed)


def test_deskew_5g_edge_choice(tmp_path):
    failed, summary = run_testbench(tmp_path, [str(ROOT / "rtl/lonar_deskew.sv")], "lonar_deskew_tb.sv", "deskew_tb")
    assert not failed and summary == ["0"], "\n".join(failed)
