# =============================================================================
# test_lane.py    Lane script pieces with known answers
# =============================================================================

import numpy as np
import pytest

from lonar import lane, stimulus


# -----------------------------------------------------------------------------
# Capture phase
# -----------------------------------------------------------------------------
def test_capture_phase_mid_of_widest_gap():
    phase, margin = lane.capture_phase([100e-12, 300e-12], 800e-12)
    assert phase == pytest.approx(600e-12)
    assert margin == pytest.approx(300e-12)


def test_capture_phase_order_and_wrap():
    # edges fold to 700 and 750 ps, so the widest gap runs from 750 ps
    # through the period's end to 700 ps, in either order
    for edges in ([700e-12, 1550e-12], [1550e-12, 700e-12]):
        phase, margin = lane.capture_phase(edges, 800e-12)
        assert margin == pytest.approx(375e-12)
        assert phase == pytest.approx(325e-12)


def test_capture_phase_uses_every_edge():
    phase, margin = lane.capture_phase([0.0, 400e-12, 410e-12], 800e-12)
    assert phase == pytest.approx(200e-12)
    assert margin == pytest.approx(200e-12)
    phase, margin = lane.capture_phase([0.0, 390e-12, 400e-12], 800e-12)
    assert phase == pytest.approx(600e-12)


def test_capture_phase_without_edges_fails():
    with pytest.raises(ValueError):
        lane.capture_phase([], 800e-12)


# -----------------------------------------------------------------------------
# Patterns and codes
# -----------------------------------------------------------------------------
def test_pwl_levels_at_bit_centres():
    bits = [0, 1, 1, 0, 1]
    text = lane.pwl(bits, 100e-12, 0.7).split()
    points = np.array(text, dtype=float).reshape(-1, 2)
    centres = (np.arange(len(bits)) + 0.5) * 100e-12
    levels = np.interp(centres, points[:, 0], points[:, 1])
    assert np.allclose(levels, np.array(bits) * 0.7)
    # edges start at the bit boundary and last EDGE
    rise = points[np.argmax(points[:, 1] > 0.35)]
    assert rise[0] == pytest.approx(100e-12 + stimulus.EDGE)


def test_code_bits_msb_first():
    assert lane.code_bits(0b1000001, 7) == [1, 0, 0, 0, 0, 0, 1]
    assert lane.code_bits(6, 5) == [0, 0, 1, 1, 0]


def test_bisect_code_nearest_added_delay():
    line = lambda code: 40e-12 + code * 2.5e-12
    assert lane.bisect_code(line, 0.0) == 0
    assert lane.bisect_code(line, 50e-12) == 20
    assert lane.bisect_code(line, 51.3e-12) == 21
    assert lane.bisect_code(line, 51.2e-12) == 20
    # a wanted delay past the range takes the last code
    assert lane.bisect_code(line, 1e-9) == 127


def test_bisect_code_uneven_steps_and_few_runs():
    # steps of 1 ps, with every eighth step 3 ps, as at a coarse tap
    added = np.cumsum([0] + [3e-12 if code % 8 == 0 else 1e-12 for code in range(1, 128)])
    runs = []

    def delay_of(code):
        runs.append(code)
        return 60e-12 + added[code]
    for code in (5, 8, 9, 64, 100):
        runs.clear()
        assert lane.bisect_code(delay_of, added[code] + 0.2e-12) == code
        assert len(set(runs)) <= 10
    # between codes 8 (10 ps) and 9 (11 ps), 10.6 ps lies nearer 9
    assert lane.bisect_code(delay_of, 10.6e-12) == 9


def test_bisect_code_few_runs_on_a_near_linear_line():
    runs = set()

    def delay_of(code):
        runs.add(code)
        return 70e-12 + code * 2.0e-12 + 0.4e-12 * np.sin(code)
    for code in (3, 27, 64, 119):
        runs.clear()
        wanted = delay_of(code) - delay_of(0) + 0.1e-12
        runs.clear()
        assert lane.bisect_code(delay_of, wanted) == code
        assert len(runs) <= 6


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(lane.crossings(time, wave, 0.5), [0.5, 2.5])
    assert np.allclose(lane.rising_edges(time, wave, 0.5), [0.5])


# -----------------------------------------------------------------------------
# ZQ code rule
# -----------------------------------------------------------------------------
def test_pick_zq_code_first_node_below_tap():
    nodes = [0.60 - 0.004 * code for code in range(32)]
    assert lane.pick_zq_code(nodes, 0.55) == (13, True)
    assert lane.pick_zq_code(nodes, 0.5481) == (13, True)
    assert lane.pick_zq_code(nodes, 0.5479) == (14, True)


def test_pick_zq_code_out_of_range_both_ends():
    nodes = [0.60 - 0.004 * code for code in range(32)]
    assert lane.pick_zq_code(nodes, 0.70) == (0, False)
    assert lane.pick_zq_code(nodes, 0.40) == (31, False)


# -----------------------------------------------------------------------------
# Sampling instant and model comparison
# -----------------------------------------------------------------------------
class Corner:
    vdd = 0.7


def test_sampling_phase_median_with_aperture():
    ui = 100e-12
    bits = np.arange(2, 60) * ui
    time = np.arange(0, 62 * ui, 0.5e-12)
    # clock rising 30 ps after every other bit centre
    clock = np.where(np.mod(time - 30e-12, 2 * ui) < ui, 0.7, 0.0)
    assert lane.sampling_phase(Corner, time, clock, bits, 0.0) == pytest.approx(30e-12, abs=1e-12)
    assert lane.sampling_phase(Corner, time, clock, bits, 8e-12) == pytest.approx(38e-12, abs=1e-12)
    # past half a UI the nearest centre is the next one
    assert lane.sampling_phase(Corner, time, clock, bits, 30e-12) == pytest.approx(-40e-12, abs=1e-12)


def test_sampling_phase_without_edges_raises():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(Exception, match="fewer than four"):
        lane.sampling_phase(Corner, time, np.zeros_like(time), np.arange(10) * 100e-12, 0.0)


def test_model_errors_worst_of_four():
    measured = dict(eye_height_mv=200, eye_width_ui=0.8, left_margin_ps=40, right_margin_ps=30)
    modelled = dict(eye_height_mv=220, eye_width_ui=0.76, left_margin_ps=40, right_margin_ps=36)
    errors, worst = lane.model_errors(measured, modelled)
    assert errors["eye_height_mv"] == pytest.approx(10)
    assert errors["eye_width_ui"] == pytest.approx(5)
    assert worst == pytest.approx(20)
    # the worst in either order of the figures
    errors, worst = lane.model_errors(modelled | dict(right_margin_ps=30), measured | dict(right_margin_ps=36))
    assert worst == pytest.approx(20)


def test_model_errors_missing_or_shut_raises():
    measured = dict(eye_height_mv=200, eye_width_ui=0.8, left_margin_ps=40, right_margin_ps=30)
    with pytest.raises(Exception, match="right_margin_ps"):
        lane.model_errors(measured, {k: v for k, v in measured.items() if k != "right_margin_ps"})
    with pytest.raises(Exception, match="no relative error"):
        lane.model_errors(measured | dict(left_margin_ps=0), measured)
