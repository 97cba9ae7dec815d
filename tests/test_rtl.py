# =============================================================================
# test_rtl.py    lonar_top and lonar_deskew against their testbenches
# =============================================================================

import re
import subprocess

from lonar import spice

ROOT = spice.ROOT


def test_top_testbench(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = tmp_path / "top.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(ROOT / "tests/lonar_top_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    failed = re.findall(r"^top_tb fail (.*)$", run.stdout, re.M)
    summary = re.findall(r"^top_tb failures (\d+)$", run.stdout, re.M)
    assert summary, "the testbench printed no summary line"
    assert not failed and summary == ["0"], "\n".join(failed)


def test_byte_testbench(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = tmp_path / "byte.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(ROOT / "tests/lonar_byte_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    failed = re.findall(r"^byte_tb fail (.*)$", run.stdout, re.M)
    summary = re.findall(r"^byte_tb failures (\d+)$", run.stdout, re.M)
    assert summary, "the testbench printed no summary line"
    assert not failed and summary == ["0"], "\n".join(failed)


def test_deskew_5g_edge_choice(tmp_path):
    image = tmp_path / "deskew.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/lonar_deskew.sv"),
                            str(ROOT / "tests/lonar_deskew_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    failed = re.findall(r"^deskew_tb fail (.*)$", run.stdout, re.M)
    summary = re.findall(r"^deskew_tb failures (\d+)$", run.stdout, re.M)
    assert summary, "the testbench printed no summary line"
    assert not failed and summary == ["0"], "\n".join(failed)
