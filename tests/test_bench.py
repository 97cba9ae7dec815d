# =============================================================================
# test_bench.py    Worker pool, mismatch draw and known DC state
# =============================================================================

import numpy as np
import pytest

from lonar import bench

CELL = """* banner
.subckt pair A B VDD VSS
Nin  a  A  t  VSS nmos_slvt nfin=4 nf=4 asej=1e-15 $ sixteen fins
Nref b  B  t  VSS nmos_slvt nfin=1 nf=1 asej=1e-15
Xinner a b VDD VSS inner
.ends pair
.subckt inner X Y VDD VSS
Nload X Y VDD VDD pmos_slvt nfin=2 nf=1
.ends inner
"""


def shifts(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand=" in line]


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
def test_device_sigma_follows_fins():
    assert bench.device_sigma("N1 d g s b nmos_slvt nfin=1 nf=1") == pytest.approx(7.07e-3)
    assert bench.device_sigma("N1 d g s b nmos_slvt nfin=4 nf=4") == pytest.approx(7.07e-3 / 4)
    # a pair of one-fin devices has 10 mV sigma
    assert np.hypot(7.07e-3, 7.07e-3) == pytest.approx(10e-3, rel=1e-3)


def test_mismatch_every_device_once_and_seeded():
    first = bench.mismatch(CELL, 3)
    assert len(shifts(first)) == 3
    assert first == bench.mismatch(CELL, 3)
    assert shifts(first) != shifts(bench.mismatch(CELL, 4))
    assert "$ sixteen fins" in first
    # a second draw never stacks on the first
    assert len(shifts(bench.mismatch(first, 5))) == 3


def test_mismatch_spread_scales_with_size():
    big = [shifts(bench.mismatch(CELL, seed))[0] for seed in range(400)]
    small = [shifts(bench.mismatch(CELL, seed))[1] for seed in range(400)]
    assert np.std(big) == pytest.approx(7.07e-3 / 4, rel=0.15)
    assert np.std(small) == pytest.approx(7.07e-3, rel=0.15)


def test_mismatch_suffix_renames_definitions_and_instances_only():
    text = bench.mismatch(CELL, 1, suffix="s2")
    assert ".subckt pair_s2 A B VDD VSS" in text and ".subckt inner_s2" in text
    assert "VDD VSS inner_s2" in text
    assert "* banner" in text


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------
def test_workers_bounded_by_jobs_and_setting(monkeypatch):
    monkeypatch.setenv("LONAR_WORKERS", "3")
    assert bench.workers(10) == 3
    assert bench.workers(2) == 2
    monkeypatch.setenv("LONAR_WORKERS", "0")
    assert bench.workers(5) == 1


def test_workers_default_to_the_core_slots(monkeypatch):
    monkeypatch.delenv("LONAR_WORKERS", raising=False)
    monkeypatch.setenv("LONAR_CORES", "8")
    assert bench.workers(33) == 8
    assert bench.workers(2) == 2


def test_pool_keeps_order_and_raises_the_failure():
    assert bench.pool(lambda x: x * x, [3, 1, 2]) == [9, 1, 4]

    def fail_on_two(x):
        if x == 2:
            raise ValueError("two")
        return x
    with pytest.raises(ValueError, match="two"):
        bench.pool(fail_on_two, [1, 2, 3])


# -----------------------------------------------------------------------------
# Known DC state
# -----------------------------------------------------------------------------
def test_enable_state_follows_zq_bits():
    state = bench.enable_state("xt", 0.7, 0b10010, True)
    on = [leg for leg in range(6) if state[f"xt.en{leg}"] == 0.7]
    assert on == [0, 2, 5]
    assert all(state[f"xt.enb{leg}"] == 0.7 - state[f"xt.en{leg}"] for leg in range(6))


def test_enable_state_off_opens_every_leg():
    state = bench.enable_state("xr", 0.7, 31, False)
    assert all(state[f"xr.en{leg}"] == 0.0 and state[f"xr.enb{leg}"] == 0.7 for leg in range(6))
    gain = bench.enable_state("xg", 0.7, 0, True, legs=0)
    assert gain["xg.enb"] == 0.0 and gain["xg.en_footer"] == 0.7 and gain["xg.trunk_b"] == 0.0
    # the EN port itself is never set
    assert "xg.en" not in gain


def test_enable_state_buffers_follow_their_leg():
    state = bench.enable_state("xt", 0.7, 0b00001, True)
    assert state["xt.nand1"] == 0.0 and state["xt.leg1"] == 0.7
    assert state["xt.nand2"] == 0.7 and state["xt.leg2"] == 0.0
    assert state["xt.base"] == 0.7 and state["xt.base_b"] == 0.0
    off = bench.enable_state("xt", 0.7, 31, False)
    assert off["xt.trunk"] == 0.0 and off["xt.nand1"] == 0.7 and off["xt.leg5"] == 0.0


def test_nodeset_lines_six_a_line():
    lines = bench.nodeset_lines({f"n{index}": 0.1 * index for index in range(7)})
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert lines[1] == ".nodeset v(n6)=0.6"


def test_initial_conditions_turn_only_nodesets():
    lines = [".nodeset v(a)=0.7 v(b)=0", "+ v(c)=0.35", "* .nodeset in a comment"]
    assert bench.initial_conditions(lines) == [".ic v(a)=0.7 v(b)=0", "+ v(c)=0.35", "* .nodeset in a comment"]
