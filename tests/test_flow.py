# =============================================================================
# test_flow.py    Flow report readers
# =============================================================================

import json

import pytest

from lonar import flow

SLACK = """setup slow 12.50
hold slow 3.25
setup fast 140.00
hold fast -7.75
"""

SDC = """create_clock -name clk -period 1600.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_corner_slack_reads_every_corner_and_sign():
    figures = flow.corner_slack(SLACK)
    assert figures == {"setup_slack_slow_ps": 12.5, "hold_slack_slow_ps": 3.25,
                       "setup_slack_fast_ps": 140.0, "hold_slack_fast_ps": -7.75}


def test_corner_slack_fails_on_a_missing_corner():
    with pytest.raises(flow.FlowError, match="hold slack at fast"):
        flow.corner_slack("setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\n")


def test_corner_slack_fails_on_a_path_without_slack():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.corner_slack(SLACK.replace("hold fast -7.75", "hold fast none"))


def test_route_violations_read_and_missing():
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(flow.FlowError):
        flow.route_violations(json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(ValueError):
        flow.route_violations("{garbled")


def test_derate_both_senses_on_cells_and_nets():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)


def test_derate_takes_the_smaller_of_early_and_late_in_either_order():
    early_small = SDC.replace("-early 0.9500", "-early 0.9800")
    late_small = SDC.replace("-late 1.0500", "-late 1.0200")
    assert flow.derate_pct(early_small) == pytest.approx(2.0)
    assert flow.derate_pct(late_small) == pytest.approx(2.0)


def test_derate_on_cells_alone_is_not_enough():
    cells_only = ("set_timing_derate -early -cell_delay 0.9500\n"
                  "set_timing_derate -late -cell_delay 1.0500\n")
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_pct(cells_only)


def test_derate_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("create_clock -name clk -period 1600 [get_ports clk]\n")


def test_cell_count_from_the_synthesis_statistics():
    assert flow.cell_count("   23711 3.18E+03 cells\n") == 23711
    with pytest.raises(flow.FlowError):
        flow.cell_count("no statistics here\n")


def test_stage_times_add_every_run_of_a_step(tmp_path):
    line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 1KB.\n"
    (tmp_path / "1_2_yosys.log").write_text(line.format("1:13.50", "74.0", "1.0"))
    (tmp_path / "5_2_route.log").write_text(line.format("1:02:03.00", "7000.0", "20.0")
                                            + line.format("0:10.00", "30.0", "0.0"))
    times = flow.stage_times(tmp_path)
    assert times["1_2_yosys"] == pytest.approx((73.5, 75.0))
    assert times["5_2_route"] == pytest.approx((3723.0 + 10.0, 7050.0))


def test_stage_times_fail_on_a_log_without_its_time(tmp_path):
    (tmp_path / "3_3_place_gp.log").write_text("global placement\n")
    with pytest.raises(flow.FlowError, match="3_3_place_gp"):
        flow.stage_times(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path / "none")
