# =============================================================================
# test_layout.py    Layout picture from a GDS
# =============================================================================

import os
import subprocess
import sys

from lonar import layout, spice

ROOT = spice.ROOT
PYTHON = os.environ.get("PYTHON_EXE", "")

SQUARES = """
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("TOP")
metal, boundary = layout.layer(20, 0), layout.layer(100, 0)
for index in range(4):
    top.shapes(metal).insert(db.Box(index * 2000, 0, index * 2000 + 1000, 1000))
top.shapes(boundary).insert(db.Box(0, 0, 7000, 1000))
layout.write(sys.argv[1])
"""


def run(*args):
    assert PYTHON, "PYTHON_EXE names no Python with the klayout module"
    return subprocess.run([PYTHON, "-m", "lonar.layout", *args], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_layout_draws_a_small_png(tmp_path):
    gds, picture = tmp_path / "squares.gds", tmp_path / "squares.png"
    made = subprocess.run([PYTHON or sys.executable, "-c", SQUARES, str(gds)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    done = run(str(gds), str(picture), "--size", "120")
    assert done.returncode == 0, done.stdout + done.stderr
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < len(data) < 400_000


def test_layout_fails_without_its_gds(tmp_path):
    done = run(str(tmp_path / "none.gds"), str(tmp_path / "none.png"))
    assert done.returncode == 1
    assert "no GDS" in done.stderr
    assert not (tmp_path / "none.png").exists()


def test_only_routing_metals_are_shown():
    assert layout.shown(20, 0) and layout.shown(30, 0) and layout.shown(90, 0)
    assert not layout.shown(19, 0)
    assert not layout.shown(100, 0)
    assert not layout.shown(1, 0)
    assert not layout.shown(21, 0)
    assert not layout.shown(20, 251)
