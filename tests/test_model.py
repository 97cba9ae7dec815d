# =============================================================================
# test_model.py    Model equations, helpers and parameter checks
# =============================================================================

import math

import numpy as np
import pytest

from lonar import channel, characterise, model


def params(**changes):
    grid = np.arange(0, 50e-12, 1e-12)
    values = dict(
        corner="tt", vdd=0.7, cscale=1.0, zq_code=13, delay_code=0,
        e_high=0.7, e_low=0.0, r_source=40.0, edge_time=grid,
        edge_rise=np.clip(grid / 15e-12, 0, 1), edge_fall=np.clip(1 - grid / 15e-12, 0, 1),
        trip=0.33, z_freq=np.array([1e7, 1e11]), z_in=np.array([40 + 0j, 40 + 0j]),
        gain=3.0, v_sat=0.3, pole1=10e9, pole2=30e9, delay=5e-12, y_offset=0.0, fit_error=0.005,
        ck_phase={10: 90e-12, 5: 90e-12}, ckb_phase={10: 190e-12, 5: 290e-12}, aperture=3e-12,
        duty_error=1e-12)
    values.update(changes)
    return model.Params(**values)


# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
def test_single_trace_matches_channel_s21():
    line = channel.default_line()
    f = np.array([1e8, 1e9, 5e9, 12e9])
    ours = model.transfer(line, f, 1, channel.Z_PORT, channel.Z_PORT)[:, 0, 0]
    assert np.allclose(2 * ours, channel.s21(line, f), rtol=1e-9, atol=0)


def test_victim_of_three_is_close_to_single_trace_and_couples():
    line = channel.default_line()
    f = np.array([1e9, 5e9])
    three = model.transfer(line, f, 3, 40.0, 40.0)
    single = model.transfer(line, f, 1, 40.0, 40.0)[:, 0, 0]
    assert np.allclose(np.abs(three[:, 1, 1]), np.abs(single), rtol=0.02)
    assert np.all(np.abs(three[:, 1, 0]) > 1e-4)
    assert np.allclose(three[:, 1, 0], three[:, 1, 2])
    assert np.allclose(three[:, 0, 1], three[:, 1, 0])


def test_far_end_sine_follows_the_transfer():
    line = channel.default_line()
    dt, f = 1e-12, 1e9
    t = np.arange(0, 16e-9, dt)
    sine = np.sin(2 * np.pi * f * t)
    far = model.respond(line, [sine], dt, 40.0, 40.0)[0]
    steady = (t > 8e-9) & (t < 15e-9)
    expected = abs(model.transfer(line, f, 1, 40.0, 40.0)[0, 0, 0])
    assert far[steady].max() == pytest.approx(expected, rel=5e-3)
    assert abs(far[:50]).max() < 1e-4


# -----------------------------------------------------------------------------
# Cascade
# -----------------------------------------------------------------------------
def test_one_pole_step_reaches_63_percent_after_one_time_constant():
    dt, pole = 0.1e-12, 10e9
    t = np.arange(0, 2e-9, dt)
    step = np.where(t >= 0.5e-9, 1.0, 0.0)
    out = model.poles(step, dt, pole, 1e15)
    tau = 1 / (2 * math.pi * pole)
    assert np.interp(0.5e-9 + tau, t, out) == pytest.approx(1 - math.exp(-1), abs=5e-3)


def test_delay_moves_the_step_later():
    dt = 0.5e-12
    t = np.arange(0, 1e-9, dt)
    step = np.where(t >= 0.3e-9, 1.0, 0.0)
    plain = model.crossings(t, model.poles(step, dt, 20e9, 1e15), 0.5)[0]
    late = model.crossings(t, model.poles(step, dt, 20e9, 1e15, 10e-12), 0.5)[0]
    assert late - plain == pytest.approx(10e-12, abs=0.1e-12)


def test_soft_limit_slope_and_ceiling():
    x = np.array([-1.0, -1e-4, 0.0, 1e-4, 1.0])
    y = model.soft_limit(x, 3.0, 0.3)
    assert (y[3] - y[1]) / 2e-4 == pytest.approx(3.0, rel=1e-6)
    assert y[4] == pytest.approx(0.3, rel=1e-3)
    assert y[0] == pytest.approx(-y[4])


def test_fit_recovers_a_known_cascade():
    dt = 0.5e-12
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 40)
    t = np.arange(0, 4.5e-9, dt)
    u = 0.15 * (2 * model.bench_source(bits, 100e-12, t, 1.0, shift=0.3e-9) - 1)
    y = model.soft_limit(model.poles(u, dt, 12e9, 40e9, 4e-12), 2.5, 0.3) + 0.01
    fit = characterise.fit_cascade(u, y, dt)
    assert fit["gain"] == pytest.approx(2.5, rel=0.03)
    assert fit["v_sat"] == pytest.approx(0.3, rel=0.03)
    assert fit["y_offset"] == pytest.approx(0.01, abs=2e-3)
    assert fit["fit_error"] < 2e-3


# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------
def test_thevenin_recovers_source_resistance_and_levels():
    t = np.arange(0, 3e-9, 1e-12)
    source = np.interp(t, [0, 1e-9, 1.015e-9, 2e-9, 2.015e-9], [0, 0, 0.7, 0.7, 0])
    emf = np.interp(t, [0, 1.02e-9, 1.04e-9, 2.02e-9, 2.04e-9], [0.01, 0.01, 0.69, 0.69, 0.01])
    mid = np.full(t.shape, 0.35)
    pad40 = mid + (emf - mid) * 40 / (40 + 33)
    pad80 = mid + (emf - mid) * 80 / (80 + 33)
    found = characterise.thevenin(t, pad40, pad80, mid, source, 0.7)
    assert found["r_source"] == pytest.approx(33.0, rel=1e-6)
    assert found["e_high"] == pytest.approx(0.69, abs=1e-6)
    assert found["e_low"] == pytest.approx(0.01, abs=1e-6)
    assert np.interp(22.5e-12, found["edge_time"], found["edge_rise"]) == pytest.approx(0.5, abs=0.01)
    assert np.interp(22.5e-12, found["edge_time"], found["edge_fall"]) == pytest.approx(0.5, abs=0.01)


def test_thevenin_fails_without_both_edges():
    t = np.arange(0, 3e-9, 1e-12)
    flat = np.zeros(t.shape)
    with pytest.raises(model.ModelError):
        characterise.thevenin(t, flat, flat, flat + 0.35, flat, 0.7)


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------
def test_settle_time_of_an_exponential():
    t = np.arange(0, 40e-9, 10e-12)
    wave = 0.33 + 0.37 * np.exp(-np.clip(t - 1e-9, 0, None) / 1e-9)
    settled = characterise.settle_time(t, wave, 1e-9, 2e-3)
    assert settled == pytest.approx(1e-9 * math.log(0.37 / 2e-3), rel=1e-2)


def test_settle_time_asks_for_a_longer_run():
    t = np.arange(0, 3e-9, 10e-12)
    wave = 0.33 + 0.37 * np.exp(-t / 1e-9)
    assert characterise.settle_time(t, wave, 0.0, 2e-3) is None


def test_settle_time_fails_on_an_empty_run():
    with pytest.raises(model.ModelError):
        characterise.settle_time([0.0, 1e-9], [0.3, 0.3], 2e-9, 2e-3)


def test_first_full_swing_skips_a_runt():
    t = np.arange(0, 2e-9, 1e-12)
    wave = np.zeros(t.shape)
    wave[(t > 0.2e-9) & (t < 0.3e-9)] = 0.5         # runt
    wave[(t > 0.6e-9) & (t < 0.8e-9)] = 0.7         # first full edge at 0.6 ns
    wave[(t > 1.0e-9) & (t < 1.2e-9)] = 0.7
    found = characterise.first_full_swing(t, wave, 0.7, 0.1e-9)
    assert found == pytest.approx(0.5e-9, abs=2e-12)
    assert characterise.first_full_swing(t, np.zeros(t.shape), 0.7, 0.0) is None


def test_phase_after_is_taken_modulo_the_period():
    reference = np.arange(10) * 200e-12
    edges = reference + 230e-12
    assert characterise.phase_after(reference, edges, 200e-12) == pytest.approx(30e-12, abs=1e-15)
    assert characterise.phase_after(reference, reference + 170e-12, 200e-12) == pytest.approx(170e-12, abs=1e-15)
    with pytest.raises(model.ModelError):
        characterise.phase_after(reference[:2], edges, 200e-12)


def test_flip_point_and_a_garbled_pattern():
    offsets = np.arange(-4, 5) * 2e-12
    assert characterise.flip_point(offsets, [1, 1, 1, 1, 1, 0, 0, 0, 0]) == pytest.approx(1e-12)
    with pytest.raises(model.ModelError):
        characterise.flip_point(offsets, [1, 1, 0, 1, 1, 0, 0, 0, 0])
    with pytest.raises(model.ModelError):
        characterise.flip_point(offsets, [0, 0, 0, 0, 1, 1, 1, 1, 1])


def test_band_margins_of_a_triangle_eye():
    ui, dt = 100e-12, 0.25e-12
    bits = np.array([0, 1] * 20)
    t = np.arange(-ui, (bits.size + 1) * ui, dt)
    centres = np.arange(bits.size) * ui
    # each bit a triangle of 0.2 V peak at its centre, zero at its edges
    phase = np.mod(t + ui / 2, ui) - ui / 2
    index = np.clip(np.round(t / ui).astype(int), 0, bits.size - 1)
    wave = (2 * bits[index] - 1) * 0.2 * (1 - np.abs(phase) / (ui / 2))
    left, right = model.band_margins(t, wave, centres, bits, ui, 10e-12, 0.1)
    # open while |phase| < 25 ps
    assert left == pytest.approx(35e-12, abs=0.5e-12)
    assert right == pytest.approx(15e-12, abs=0.5e-12)
    assert model.band_margins(t, wave, centres, bits, ui, 30e-12, 0.1) == (0.0, 0.0)


# -----------------------------------------------------------------------------
# Idle exit
# -----------------------------------------------------------------------------
def test_idle_exit_words_for_a_known_wake_up_time():
    assert model.idle_exit_words(5e-9, 10, fill_words=2) == 7
    assert model.idle_exit_words(5e-9, 5, fill_words=2) == 5
    assert model.idle_exit_words(0.0, 10, fill_words=2) == 3
    assert model.idle_exit_words(1.3e-6, 10, fill_words=2) > 64


def test_idle_exit_words_refuses_bad_input():
    for wake in (-1e-9, float("nan"), float("inf")):
        with pytest.raises(model.ModelError):
            model.idle_exit_words(wake, 10, fill_words=2)
    with pytest.raises(model.ModelError):
        model.idle_exit_words(1e-9, 2.5, fill_words=2)


def test_wake_up_is_the_later_of_vref_and_gck():
    early_vref = params(vref_settle=1e-9, gck_first={10: 3e-9, 5: 2e-9})
    late_vref = params(vref_settle=4e-9, gck_first={10: 3e-9, 5: 2e-9})
    assert model.wake_up(early_vref, 10) == 3e-9
    assert model.wake_up(late_vref, 10) == 4e-9
    assert model.wake_up(early_vref, 5) == 2e-9


def test_word_clean_with_a_shifted_threshold():
    levels = np.array([0.1, -0.1, 0.05, -0.2])
    bits = np.array([1, 0, 1, 0])
    assert model.word_clean(levels, bits, 0.0)
    assert not model.word_clean(levels, bits, 0.06)
    assert not model.word_clean(levels, 1 - bits, 0.0)


# -----------------------------------------------------------------------------
# Skews and parameters
# -----------------------------------------------------------------------------
def test_skews_are_fixed_and_within_the_span():
    first, second = model.skews(), model.skews()
    assert np.array_equal(first, second)
    assert first.size == 8
    assert first.max() - first.min() <= 30e-12
    assert first[model.LANE_PIN] == 0.0
    assert np.ptp(first) > 10e-12
    assert not np.array_equal(first, model.skews(seed=model.SKEW_SEED + 1))


def test_clean_parameters_pass():
    params().check()


@pytest.mark.parametrize("change", [
    dict(gain=float("nan")),
    dict(v_sat=-0.3),
    dict(r_source=0.0),
    dict(e_high=0.0),
    dict(zq_code=32),
    dict(duty_error=40e-12),
    dict(aperture=80e-12),
    dict(z_in=np.array([40 + 0j, -5 + 0j])),
    dict(edge_rise=np.zeros(3)),
])
def test_garbled_parameters_fail(change):
    with pytest.raises(model.ModelError):
        params(**change).check()


def test_zq_search_finds_the_lowest_code_below_the_tap():
    nodes = tuple(0.60 - 0.005 * code for code in range(32))
    found = model.zq_search(params(zq_nodes=nodes, zq_tap=0.5375, zq_offset=0.0))
    assert found == 13
    assert model.zq_search(params(zq_nodes=nodes, zq_tap=0.5375, zq_offset=0.003)) == 14
    with pytest.raises(model.ModelError):
        model.zq_search(params())
