# =============================================================================
# test_lane_state.py    Power-up state read from an ascii raw file
# =============================================================================

import pytest

from lonar import bench, lane

RAW = """Title: * lane
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xrx.vref)\tvoltage
\t2\tv(xrx.xdelay.n1)\tvoltage
\t3\ti(vrx)\tcurrent
\t4\tv(xrx.xsamp_r.n#branch)\tvoltage
Values:
 0\t0.0
\t0.1
\t0.2
\t-1e-3
\t0.0
 1\t1e-9
\t0.331
\t0.5
\t-2e-3
\t0.4
"""


def test_last_point_gives_bare_node_names(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW)
    assert lane.read_last_point(path) == {"xrx.vref": 0.331}


def test_state_lines_name_each_node_once(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW)
    assert bench.nodeset_lines(lane.read_last_point(path)) == [".nodeset v(xrx.vref)=0.331"]


def test_ragged_raw_fails(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW.replace("\t0.4\n", ""))
    with pytest.raises(bench.BenchError):
        lane.read_last_point(path)


def test_raw_without_values_fails(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(bench.BenchError):
        lane.read_last_point(path)
