# =============================================================================
# test_lane.py    Lane script pieces with known answers
# =============================================================================

import types

import numpy as np
import pytest

from lonar import lane, stimulus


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


@pytest.mark.parametrize("rate", [10, 5])
def test_lane_deck_read_in_strobe_periods(rate):
    ui = 1e-9 / rate
    ctx = types.SimpleNamespace(ui=ui, vdd=0.7, corner="tt")
    deck, read = lane.lane_deck(ctx, 14, 97, "read times")
    edge = read.hold + stimulus.LANE_STATIC
    # the gate opens in the static strobe, two strobe periods ahead of the data
    assert read.hold < read.gate < edge - 100e-12
    assert read.first == pytest.approx(edge + 2 * stimulus.READ_TOGGLES * ui)
    assert read.stop == pytest.approx(read.first + (stimulus.LANE_BITS + 2 * stimulus.LANE_POSTAMBLE) * ui)
    assert read.data.size == stimulus.LANE_BITS
    assert f"tran {stimulus.MAX_STEP:.3g} {read.stop:.4e}" in deck
    # the strobe's first rise leaves its source at the end of the static part
    strobe = next(line for line in deck.splitlines() if line.startswith("vsrc_dqst"))
    points = np.array(strobe.split("PWL(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert points[1] == pytest.approx([edge, 0.0])
    assert np.diff(points[2::2, 0]) == pytest.approx(ui)


def test_code_bits_msb_first():
    assert lane.code_bits(0b1000001, 7) == [1, 0, 0, 0, 0, 0, 1]
    assert lane.code_bits(6, 5) == [0, 0, 1, 1, 0]


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(lane.crossings(time, wave, 0.5), [0.5, 2.5])
    assert np.allclose(lane.rising_edges(time, wave, 0.5), [0.5])


# -----------------------------------------------------------------------------
# Capture at RCK and framing
# -----------------------------------------------------------------------------
def test_gearbox_order_interleaves_q0_first():
    qr = [[1, 0, 0, 0], [0, 0, 0, 1]]
    qf = [[0, 1, 0, 0], [0, 0, 1, 0]]
    assert list(lane.gearbox_order(qr, qf)) == [1, 0, 0, 1, 0, 0, 0, 0,
                                                0, 0, 0, 0, 0, 1, 1, 0]
    # QR and QF swapped give another stream
    assert list(lane.gearbox_order(qf, qr)) != list(lane.gearbox_order(qr, qf))


def test_gearbox_order_rejects_ragged_captures():
    with pytest.raises(Exception, match="four bits"):
        lane.gearbox_order([[1, 0, 0]], [[1, 0, 0]])
    with pytest.raises(Exception, match="four bits"):
        lane.gearbox_order([[1, 0, 0, 0]], [[1, 0, 0, 0], [0, 0, 0, 0]])


def test_framed_errors_at_the_lag_only():
    data = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    stream = np.concatenate([[0, 0, 0], data, [1, 1]])
    assert lane.framed_errors(stream, data, 3) == 0
    assert lane.framed_errors(stream, data, 2) > 0
    stream[5] ^= 1
    assert lane.framed_errors(stream, data, 3) == 1
    with pytest.raises(Exception, match="needs"):
        lane.framed_errors(stream, data, 6)


def test_searched_lag_finds_the_data():
    data = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0])
    stream = np.concatenate([[1, 0, 1, 0, 1], data, [0]])
    assert lane.searched_lag(stream, data) == (5, 0)
    with pytest.raises(Exception, match="fewer"):
        lane.searched_lag(data[:4], data)


def test_trained_lag_from_the_byte_boundary_and_slip():
    assert lane.trained_lag(5, 5) == 37
    assert lane.trained_lag(4, 31) == 47
    assert lane.trained_lag(3, 3) == 3
    with pytest.raises(Exception, match="no lag"):
        lane.trained_lag(None, 3)
    with pytest.raises(Exception, match="no lag"):
        lane.trained_lag(4, 32)
    with pytest.raises(Exception, match="before the opening"):
        lane.trained_lag(2, 15)


def test_lane_pin_has_the_largest_code():
    training = types.SimpleNamespace(codes=[40, 62, 49, 55, 30, 61, 20, 49])
    assert lane.lane_pin(training) == 1
    with pytest.raises(Exception, match="without a code"):
        lane.lane_pin(types.SimpleNamespace(codes=[None] * 8))


def test_clock_period_at_both_rates():
    edges = 0.35e-9 + 1.6e-9 * np.arange(20)
    assert lane.clock_period(edges) == pytest.approx(1.6e-9, rel=1e-9)
    assert lane.clock_period(edges[::2]) == pytest.approx(3.2e-9, rel=1e-9)
    # one late edge and one missing edge leave the median at the period
    edges[7] += 20e-12
    assert lane.clock_period(np.delete(edges, 12)) == pytest.approx(1.6e-9, rel=1e-9)
    assert lane.clock_period([0.1e-9, 0.9e-9, 1.7e-9]) == pytest.approx(0.8e-9, rel=1e-9)


def test_clock_period_rejects_garbled_edges():
    for edges in ([1.3e-9], [], [[0.0, 0.8e-9], [1.6e-9, 2.4e-9]], [0.0, np.nan, 1.6e-9]):
        with pytest.raises(Exception, match="no period"):
            lane.clock_period(edges)
    with pytest.raises(Exception, match="time order"):
        lane.clock_period([0.0, 1.6e-9, 1.6e-9, 3.2e-9])
    with pytest.raises(Exception, match="time order"):
        lane.clock_period([3.2e-9, 1.6e-9, 0.0])


def test_capture_distances_each_side():
    time = np.arange(0, 4e-9, 1e-12)
    waves = {f"v(qr{slot})": np.zeros_like(time) for slot in range(4)}
    waves |= {f"v(qf{slot})": np.zeros_like(time) for slot in range(4)}
    waves["v(qr2)"] = np.where((time > 1.0e-9) & (time < 3.0e-9), 0.7, 0.0)
    waves["v(qf0)"] = np.where(time > 1.6e-9, 0.7, 0.0)
    found = lane.capture_distances(Corner, time, waves, np.array([1.3e-9, 2.5e-9]))
    assert found["qr"] == pytest.approx([300e-12, 500e-12], abs=1.5e-12)
    assert found["qf"] == pytest.approx([300e-12, 900e-12], abs=1.5e-12)
    waves["v(qf0)"] = np.zeros_like(time)
    with pytest.raises(Exception, match="QF"):
        lane.capture_distances(Corner, time, waves, np.array([1.3e-9]))


def test_lane_skews_of_the_pin_and_its_neighbours():
    skews = [0.0] + list(lane.model.skews()) + [0.0]
    assert lane.lane_skews(2) == pytest.approx(skews[2:5])
    assert lane.lane_skews(0)[0] == 0.0
    assert lane.lane_skews(7)[2] == 0.0


def test_read_state_scales_and_skips_device_nodes(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(".nodeset v(pad) = 3.3e-01\n.nodeset v(xterm.en1) = 0.7\n.nodeset v(m#branch) = 1e-3\n")
    assert lane.bench.read_state(path, 2.0) == pytest.approx({"pad": 0.66, "xterm.en1": 1.4})
    path.write_text("nothing here\n")
    with pytest.raises(Exception, match="no node"):
        lane.bench.read_state(path)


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
