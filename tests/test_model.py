# =============================================================================
# test_model.py    Model equations, helpers and parameter checks
# =============================================================================

import math
import pickle

import numpy as np
import pytest

from lonar import channel, characterise, model, prbs, stimulus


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
    # 1.6 ns of wait, 2.5 ns static, two toggling periods: 4.5 ns at 10 Gb/s, 4.9 ns at 5
    assert model.first_bit_time(1.3e-9, 10) == pytest.approx(4.5e-9)
    assert model.first_bit_time(1.3e-9, 5) == pytest.approx(4.9e-9)
    assert model.idle_exit_words(1.3e-9, 10, fill_words=2) == 6
    assert model.idle_exit_words(1.3e-9, 5, fill_words=2) == 5
    assert model.idle_exit_words(0.0, 10, fill_words=2) == 5
    # the wait is whole controller clocks, so 1.6 ns takes one and 1.61 ns two
    assert model.idle_exit_words(1.6e-9, 10, fill_words=2) == 6
    assert model.idle_exit_words(1.61e-9, 10, fill_words=2) == 7
    assert model.idle_exit_words(0.25e-6, 5, fill_words=2) > 64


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


# -----------------------------------------------------------------------------
# Reads with the toggling preamble
# -----------------------------------------------------------------------------
def test_read_pattern_places_preamble_burst_and_postamble():
    data = [[1, 0, 1], [0, 1, 1]]
    traces, strobe, first = stimulus.read_pattern(data, 100e-12)
    quiet = 25
    assert first == quiet + 4
    assert strobe[:quiet] == [0] * quiet
    assert strobe[quiet:first] == [1, 0, 1, 0]
    assert strobe[first:first + 3] == [1, 0, 1]
    toggling = strobe[quiet:len(strobe) - stimulus.READ_TAIL_UI]
    assert sum(np.diff(toggling) == -1) + 1 >= 2 + 24 + 1
    assert strobe[-stimulus.READ_TAIL_UI:] == [0] * stimulus.READ_TAIL_UI
    assert traces[0][first:first + 3] == [1, 0, 1] and traces[1][first:first + 3] == [0, 1, 1]
    assert sum(traces[0]) == 2 and sum(traces[1]) == 2
    _, slow, slow_first = stimulus.read_pattern(data, 200e-12)
    assert slow_first == 13 + 4


def test_read_pattern_refuses_ragged_data():
    with pytest.raises(ValueError):
        stimulus.read_pattern([[1, 0], [1]], 100e-12)
    with pytest.raises(ValueError):
        stimulus.read_pattern([[]], 100e-12)


def test_training_bits_follow_each_pin_seed():
    bits = stimulus.training_bits(20)
    assert np.array_equal(bits[0], prbs.prbs7(20, seed=0x35))
    assert np.array_equal(bits[7], prbs.prbs7(20, seed=0x48))
    assert not np.array_equal(bits[1], bits[2])


def test_read_burst_is_quiet_outside_the_burst_and_clean_inside():
    values = params(capture={10: dict(ck_first=90e-12, rck_first=600e-12)})
    burst = model.read_burst(values, 10, count=40)
    assert burst.waves.shape[0] == 8 and np.array_equal(burst.data[3], stimulus.training_bits(40)[3])
    assert burst.pad_rise.size == 2 + 20 + 24
    assert burst.first_edge > 2.5e-9
    assert burst.gate_open < burst.first_edge - 100e-12
    quiet = burst.t < burst.first * burst.ui
    assert np.all(burst.waves[:, quiet] < 0)
    eyes = model.pin_eyes(values, burst)
    for pin, eye in enumerate(eyes):
        centres = eye.centre + burst.ui * np.arange(40)
        bits = (np.interp(centres, burst.t, burst.waves[pin]) > 0).astype(int)
        assert np.array_equal(bits, burst.data[pin])
        assert eye.width_ui > 0.7


@pytest.mark.parametrize("data", [np.zeros((7, 8)), np.full((8, 8), 2), np.zeros((8, 0))])
def test_read_burst_refuses_garbled_data(data):
    with pytest.raises(model.ModelError):
        model.read_burst(params(), 10, data=data)


def test_read_burst_takes_given_pin_skews():
    values = params(capture={10: dict(ck_first=90e-12, rck_first=600e-12)})
    spread = np.linspace(-30e-12, 30e-12, 8)
    burst = model.read_burst(values, 10, count=16, pin_skews=spread)
    assert np.allclose(burst.pin_skews, spread)
    plain = model.read_burst(values, 10, count=16)
    # pin 0 is 30 ps early: its first rise crosses earlier than the model's own skew gives
    level = 0.5 * (burst.waves[0].max() + burst.waves[0].min())
    early = burst.t[np.argmax(burst.waves[0] > level)]
    later = plain.t[np.argmax(plain.waves[0] > level)]
    assert early - later == pytest.approx(-30e-12 - plain.pin_skews[0], abs=2e-12)
    with pytest.raises(model.ModelError, match="skews"):
        model.read_burst(values, 10, count=16, pin_skews=spread[:7])
    with pytest.raises(model.ModelError, match="skews"):
        model.read_burst(values, 10, count=16, pin_skews=[np.nan] * 8)


def test_lane_read_case_shifts_the_victim():
    values = params()
    t, y, align, strobe, ui = model.lane_read_case(values, 10)
    _, _, shifted, _, _ = model.lane_read_case(values, 10, shifts=(0.0, 20e-12, 0.0))
    assert align.bits.size == stimulus.LANE_BITS
    assert np.median(shifted.bit_times - align.bit_times) == pytest.approx(20e-12, abs=1.5e-12)
    with pytest.raises(model.ModelError, match="three skews"):
        model.lane_read_case(values, 10, shifts=(0.0, 0.0))


def test_read_burst_refuses_another_rate():
    with pytest.raises(model.ModelError):
        model.read_burst(params(), 7, count=8)


# -----------------------------------------------------------------------------
# Sampling, demux and capture
# -----------------------------------------------------------------------------
def test_demux_words_put_the_latest_bit_in_q3():
    bits = [1, 0, 0, 0, 0, 1, 1, 0, 1, 0]
    nibbles, raised = model.demux_words(bits, 0)
    # E = 0: Q3 from bit 0, the rest stale; E = 4: bits 1 to 4; E = 8: bits 5 to 8
    assert list(raised) == [0, 4, 8]
    assert list(nibbles) == [0b1000, 0b0000, 0b1011]
    nibbles, _ = model.demux_words(bits, 0, stale=1)
    assert nibbles[0] == 0b1111
    nibbles, raised = model.demux_words(bits, 1)
    assert list(raised) == [1, 5] and nibbles[1] == 0b1000
    # the word of the last edge never reaches the outputs
    assert list(model.demux_words(bits[:9], 0)[1]) == [0, 4]


def synthetic_burst(bits, ui=100e-12, lead=30e-12, periods=None):
    """A burst whose pin waves are the bits as +-0.1 V, bit j centred on the
    instant of CK edge j // 2 (even j) or CKB edge j // 2 (odd j) at code 0,
    with CK lead after each pad crossing and no aperture."""
    bits = np.asarray(bits)
    periods = periods or bits.size // 2 + 2
    t = np.arange(0, 1e-9 + 2 * ui * periods + 2e-9, 0.5e-12)
    rise = 1e-9 + 2 * ui * np.arange(periods)
    index = np.clip(np.floor((t - (rise[0] + lead - ui / 2)) / ui).astype(int), -1, bits.size)
    level = np.where((index >= 0) & (index < bits.size), bits[np.clip(index, 0, bits.size - 1)], 0)
    waves = np.repeat((0.2 * level - 0.1)[None, :], 8, axis=0)
    return model.Burst(10, ui, t, waves, np.repeat(bits[None, :], 8, axis=0), 9, np.zeros(8),
                       rise, rise + ui)


def framing_params(**timing):
    capture = dict(ck_first=30e-12, rck_first=600e-12) | timing
    table = tuple(np.arange(128) * 1e-12)
    return params(ck_phase={10: 30e-12}, ckb_phase={10: 130e-12}, aperture=0.0,
                  capture={10: capture}, delay_table=table)


def test_capture_orders_bits_as_the_gearbox_does():
    bits = prbs.prbs7(40, seed=0x21)
    result = model.capture(framing_params(), synthetic_burst(bits), 0)
    stream = model.ordered_bits(result, 5)
    # word 0 holds six stale bits, then bits 0 and 1; every later word follows on
    assert np.array_equal(stream[:6], np.zeros(6))
    assert np.array_equal(stream[6:6 + 34], bits[:34])
    assert result.rck[0] == pytest.approx(1e-9 + 600e-12)
    assert result.rck[1] - result.rck[0] == pytest.approx(800e-12)
    # QR changes at CK edge E + 1 plus 55 ps, 285 ps after the CK4 edge's pad
    # crossing, and QF one UI later
    assert result.margin[0, 0] == pytest.approx(315e-12, abs=0.01e-12)
    assert result.margin[0, 1] == pytest.approx(215e-12, abs=0.01e-12)


def test_capture_before_a_change_takes_the_older_word():
    bits = prbs.prbs7(40, seed=0x21)
    early = model.capture(framing_params(rck_first=200e-12), synthetic_burst(bits), 0)
    late = model.capture(framing_params(), synthetic_burst(bits), 0)
    assert early.qr[0, 0] == 0 and early.qf[0, 0] == 0
    assert np.array_equal(early.qr[0, 1:], late.qr[0, :-1])


def test_capture_follows_the_first_ck4_edge():
    bits = prbs.prbs7(40, seed=0x21)
    shifted = model.capture(framing_params(ck4_edge=1, rck_first=700e-12), synthetic_burst(bits), 0)
    stream = model.ordered_bits(shifted, 0)
    assert np.array_equal(stream[:4], np.zeros(4))
    assert np.array_equal(stream[4:4 + 36], bits[:36])


def test_capture_moves_with_the_code():
    bits = prbs.prbs7(40, seed=0x21)
    # code 100 adds one UI, so each clock takes the next bit
    result = model.capture(framing_params(), synthetic_burst(bits), [0] * 7 + [100])
    assert np.array_equal(model.ordered_bits(result, 7)[6:6 + 33], bits[1:34])
    assert np.array_equal(model.ordered_bits(result, 0)[6:6 + 33], bits[:33])


def test_capture_threshold_offsets_and_vref_error():
    bits = np.ones(40, dtype=int)
    burst = synthetic_burst(bits, periods=20)
    offsets = np.zeros(8)
    offsets[2] = 0.15
    result = model.capture(framing_params(), burst, 0, offset=offsets)
    assert result.qr[2].max() == 0 and result.qr[1, 2] == 15
    # VREF 0.2 V high until 3 ns after EN, then settled
    woken = framing_params()
    woken.vref_trace = (np.array([0, 3e-9, 3.001e-9, 10e-9]), np.array([0.2, 0.2, 0.0, 0.0]))
    woken.gck_first = {10: 0.1e-9}
    en = burst.gate_open - 0.5e-9
    result = model.capture(woken, burst, 0, en_time=en)
    late = np.concatenate(result.instants[0])
    assert np.all(np.concatenate(result.bits[0])[late < en + 3e-9] == 0)
    assert np.all(np.concatenate(result.bits[0])[late > en + 3.01e-9] == 1)
    with pytest.raises(model.ModelError):
        model.capture(woken, burst, 0, en_time=burst.gate_open)


def test_ordered_bits_take_qr_before_qf():
    result = model.Capture(np.zeros(1), np.array([[0b0001]] * 8), np.array([[0b1000]] * 8),
                           0.0, 0.0, np.zeros((8, 2)), [], [])
    assert list(model.ordered_bits(result, 0)) == [1, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("timing", [dict(ck4_edge=5), dict(rck_first=float("nan")), dict(ck_first=130e-12)])
def test_capture_refuses_garbled_timing(timing):
    with pytest.raises(model.ModelError):
        model.capture(framing_params(**timing), synthetic_burst(np.ones(20, dtype=int)), 0)


def test_capture_refuses_missing_timing_and_bad_codes():
    burst = synthetic_burst(np.ones(20, dtype=int))
    with pytest.raises(model.ModelError):
        model.capture(params(), burst, 0)
    for codes in (128, [0] * 7, -1):
        with pytest.raises(model.ModelError):
            model.capture(framing_params(), burst, codes)


def test_line_delay_from_the_table_or_the_one_code():
    assert model.line_delay(framing_params(), 37) == pytest.approx(37e-12)
    single = params(delay_code=40, added_delay=80e-12)
    assert model.line_delay(single, 40) == 80e-12
    assert model.line_delay(single, 0) == 0.0
    with pytest.raises(model.ModelError):
        model.line_delay(single, 41)


# -----------------------------------------------------------------------------
# Eyes and sampling instants
# -----------------------------------------------------------------------------
def test_sampling_offsets_against_a_known_eye():
    bits = prbs.prbs7(60, seed=0x21)
    burst = synthetic_burst(bits)
    eyes = model.pin_eyes(framing_params(), burst)
    # bit 0 is centred on the first CK instant
    assert eyes[0].centre == pytest.approx(1e-9 + 30e-12, abs=0.6e-12)
    offsets = model.sampling_offsets(framing_params(), burst, [0, 20, 45, 60, 0, 0, 0, 0], eyes)
    assert offsets[0] == pytest.approx([0, 0], abs=0.6e-12)
    assert offsets[1, 0] == pytest.approx(20e-12, abs=0.6e-12)
    assert offsets[2, 1] == pytest.approx(45e-12, abs=0.6e-12)
    assert offsets[3, 0] == pytest.approx(-40e-12, abs=0.6e-12)
    late = framing_params()
    late.ckb_phase = {10: 140e-12}
    assert model.sampling_offsets(late, burst, 0, eyes)[0, 1] == pytest.approx(10e-12, abs=0.6e-12)
    codes, left = model.centre_codes(framing_params(), burst, eyes, last=99)
    assert codes == [0] * 8
    assert np.all(np.abs(left) < 0.6e-12)
    late = framing_params()
    late.ck_phase = {10: 50e-12}
    late.ckb_phase = {10: 140e-12}
    # the rising instant is 20 ps late at code 0, so 80 codes of 1 ps put it on the next centre
    assert model.centre_codes(late, burst, eyes, last=99)[0] == [80] * 8
    assert model.centre_codes(late, burst, eyes, last=99, side=1)[0] == [90] * 8
    with pytest.raises(model.ModelError):
        model.centre_codes(framing_params(), burst, eyes, last=128)


def test_circular_median_across_the_wrap():
    ui = 100e-12
    # -49 ps lies 2 ps after +49 ps across the wrap
    assert model.circular_median(np.array([49e-12, -49e-12, 48e-12]), ui) == pytest.approx(49e-12, abs=1e-15)
    assert model.circular_median(np.array([10e-12, 12e-12, 130e-12]), ui) == pytest.approx(12e-12, abs=1e-15)
    with pytest.raises(model.ModelError):
        model.circular_median(np.array([]), ui)


def test_pin_eyes_fail_on_a_shut_eye():
    burst = synthetic_burst(prbs.prbs7(40, seed=0x21))
    burst.waves[:] = -0.1
    with pytest.raises(Exception):
        model.pin_eyes(framing_params(), burst)


# -----------------------------------------------------------------------------
# ZQ with the tap's settling
# -----------------------------------------------------------------------------
def zq_params(**changes):
    nodes = tuple(0.60 - 0.005 * code for code in range(32))
    values = dict(zq_nodes=nodes, zq_trip=(0.33,) * 32, zq_tap=0.5375, zq_tau=0.75e-6, zq_tap_idle=0.69)
    values.update(changes)
    return params(**values)


def test_tap_settles_from_its_idle_level():
    values = zq_params()
    assert model.zq_tap_at(values, -1e-6) == pytest.approx(0.69)
    assert model.zq_tap_at(values, 0.0) == pytest.approx(0.69)
    assert model.zq_tap_at(values, 0.75e-6) == pytest.approx(0.5375 + 0.1525 * math.exp(-1))
    assert model.zq_tap_at(values, 1e-3) == pytest.approx(0.5375)
    with pytest.raises(model.ModelError):
        model.zq_tap_at(params(zq_tap=0.5), 1e-6)


def test_zq_decision_turns_when_the_tap_falls_past_the_node():
    values = zq_params()
    node = values.zq_nodes[10]
    turn = 0.75e-6 * math.log(0.1525 / (node - 0.5375))
    assert model.zq_decision(values, 10, turn * 0.99) == 0
    assert model.zq_decision(values, 10, turn * 1.01) == 1
    assert model.zq_decision(values, 20, 1e-3) == 0
    for code in (32, -1, 1.5):
        with pytest.raises(model.ModelError):
            model.zq_decision(values, code, 1e-6)


def test_zq_nodes_for_another_resistor():
    values = zq_params(zq_nodes=(0.515,) * 32)
    assert model.zq_resistance(values)[0] == pytest.approx(40.0)
    assert model.zq_nodes_for(values, 40.0)[3] == pytest.approx(0.515)
    assert model.zq_nodes_for(values, 20.0)[3] == pytest.approx(0.33 + 0.37 * 40 / 60)
    assert model.zq_nodes_for(values, 80.0)[3] == pytest.approx(0.33 + 0.37 / 3)
    with pytest.raises(model.ModelError):
        model.zq_nodes_for(zq_params(zq_trip=()), 20.0)
    with pytest.raises(model.ModelError):
        model.zq_nodes_for(zq_params(zq_trip=(0.62,) * 32), 20.0)


def test_settled_code_moves_with_the_resistor():
    values = zq_params()
    assert model.zq_settled_code(values) == model.zq_search(values) == 13
    low, high = model.zq_settled_code(values, 20.0), model.zq_settled_code(values, 80.0)
    assert high < 13 < low


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
def test_parameters_survive_pickling():
    values = zq_params(capture={10: dict(ck_first=9e-11, rck_first=6e-10)}, delay_table=tuple(np.zeros(128)))
    copy = pickle.loads(pickle.dumps(values))
    assert copy.capture == values.capture and copy.zq_nodes == values.zq_nodes
    assert np.array_equal(copy.edge_rise, values.edge_rise)
    copy.check()


@pytest.mark.parametrize("change", [
    dict(delay_table=tuple(np.zeros(127))),
    dict(delay_table=(1e-12,) + (0.0,) * 127),
    dict(zq_trip=(0.33,) * 31),
    dict(capture={10: dict(ck_first=9e-11)}),
])
def test_garbled_logic_parameters_fail(change):
    with pytest.raises(model.ModelError):
        params(**change).check()


# -----------------------------------------------------------------------------
# Logic characterisation helpers
# -----------------------------------------------------------------------------
def test_delay_table_is_coarse_plus_fine():
    measured = {8 * k: 70e-12 + 16e-12 * k + 0.1e-12 * k * k for k in range(16)}
    measured.update({f: 70e-12 + 1.9e-12 * f for f in range(8)})
    table = characterise.build_delay_table(measured)
    assert len(table) == 128 and table[0] == 0.0
    assert table[8 * 5 + 3] == pytest.approx(16e-12 * 5 + 0.1e-12 * 25 + 1.9e-12 * 3)
    assert table[127] == pytest.approx(16e-12 * 15 + 0.1e-12 * 225 + 1.9e-12 * 7)
    staged = dict(measured) | {8 * 3 + f: measured[24] + 2.0e-12 * f for f in range(8)}
    assert characterise.build_delay_table(staged, stage=3)[17] == pytest.approx(32e-12 + 0.4e-12 + 2.0e-12)


def test_delay_table_fails_on_a_missing_or_bad_code():
    measured = {8 * k: 70e-12 + 16e-12 * k for k in range(16)} | {f: 70e-12 + 2e-12 * f for f in range(8)}
    with pytest.raises(model.ModelError):
        characterise.build_delay_table({k: v for k, v in measured.items() if k != 64})
    with pytest.raises(model.ModelError):
        characterise.build_delay_table(measured | {3: float("nan")})


def test_table_schedule_waits_only_at_tap_changes():
    launch = characterise.table_schedule([0, 1, 2, 8, 16, 120])
    assert launch[:3] == [2, 3, 4]
    assert launch[3] - launch[2] >= 2 and launch[4] - launch[3] >= 2
    # the wait grows with the code that is still in the line
    assert launch[5] - launch[4] >= launch[4] - launch[3]


def test_table_code_pwl_steps_the_bits_ahead_of_each_launch():
    waves = characterise.table_code_pwl([0, 8, 3], [2, 4, 7], 40e-12, 0.7)
    points = [[float(v) for v in wave.split()] for wave in waves]
    code3 = points[3]                  # CODE3 (weight 8), MSB first
    assert code3[:2] == [0.0, 0.0]
    assert code3[4] == pytest.approx(40e-12 + 4 * 200e-12 - 150e-12 + 10e-12)
    assert code3[5] == pytest.approx(0.7)
    assert points[6][-1] == pytest.approx(0.7) and points[0] == [0.0, 0.0]


def test_table_delays_from_known_edges():
    dt, vdd = 0.5e-12, 0.7
    codes, launch, t0 = [0, 1, 8], [2, 3, 6], 40e-12
    t = np.arange(0, 2.4e-9, dt)
    source = ((np.mod(t - t0, 200e-12) < 100e-12) & (t >= t0)).astype(float) * vdd
    delays = {0: 70e-12, 1: 72e-12, 8: 88e-12}
    out = np.zeros(t.shape)
    for code, index in zip(codes, launch):
        start = t0 + index * 200e-12 + delays[code]
        out[(t >= start) & (t < start + 100e-12)] = vdd
    # the run's first edge, which sets the first code's window, replies too
    out[(t >= t0 + delays[0]) & (t < t0 + delays[0] + 100e-12)] = vdd
    found = characterise.table_delays(t, source, out, codes, launch, t0, vdd)
    for code in codes:
        assert found[code] == pytest.approx(delays[code], abs=0.6e-12)
    with pytest.raises(model.ModelError):
        characterise.table_delays(t, source, np.zeros(t.shape), codes, launch, t0, vdd)
    quiet_first = out.copy()
    quiet_first[t < t0 + 200e-12] = 0
    with pytest.raises(model.ModelError):
        characterise.table_delays(t, source, quiet_first, codes, launch, t0, vdd)


def test_table_delays_longer_than_a_period():
    # every CK_IN edge from t0 comes out 290 ps later, so each launch has the
    # reply to the edge before it 90 ps after it
    dt, vdd, period = 0.5e-12, 0.7, 200e-12
    codes, launch, t0 = [64, 65, 72], [2, 3, 6], 40e-12
    delays = {64: 290e-12, 65: 292e-12, 72: 306e-12}
    t = np.arange(0, 2.6e-9, dt)
    source = ((np.mod(t - t0, period) < period / 2) & (t >= t0)).astype(float) * vdd
    out = np.zeros(t.shape)
    for edge in range(10):
        code = codes[0] if edge <= launch[0] else max(c for c, i in zip(codes, launch) if i <= edge)
        start = t0 + edge * period + delays[code]
        out[(t >= start) & (t < start + period / 2)] = vdd
    found = characterise.table_delays(t, source, out, codes, launch, t0, vdd)
    for code in codes:
        assert found[code] == pytest.approx(delays[code], abs=0.6e-12)


class Header:
    def __init__(self, rscale, cscale, cwire=0.15e-15):
        self.header = f".param rscale={rscale}\n.param cscale={cscale}\n.param cwire={cwire}\n"


def test_tap_time_constant_and_idle_level():
    tap = (150e3, 150e3, 10e-12)
    assert characterise.tap_time_constant(Header(1.0, 1.0, 0.0), tap) == pytest.approx(0.75e-6)
    assert characterise.tap_time_constant(Header(1.15, 1.1, 0.0), tap) == pytest.approx(0.75e-6 * 1.265)
    with pytest.raises(model.ModelError):
        characterise.tap_time_constant(type("Bare", (), {"header": ""})(), tap)
    # VREF 0.36 V high in idle moves the tap by R_high / (R_high + R_low) of it
    assert characterise.tap_idle_level(0.515, 0.36, (100e3, 300e3, 0)) == pytest.approx(0.515 + 0.09)


def test_corner_context_keeps_its_own_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    ctx = characterise.corner_context("ss", tmp_path)
    assert ctx.corner == "ss" and ctx.vdd == pytest.approx(0.665)
    assert characterise.header_param(ctx, "rscale") == pytest.approx(1.15)
    assert ctx.folder == tmp_path / "ss"


def test_timing_jobs_and_fields_by_corner(tmp_path):
    ctx = characterise.corner_context("ff", tmp_path)
    assert set(characterise.timing_jobs(ctx, 4, clocks=False)) == {"table0", "table1"}
    assert set(characterise.timing_jobs(ctx, 4)) == {"table0", "table1", "capture10", "capture5",
                                                     "phase10", "aperture"}
    first = {code: 70e-12 + (16e-12 * (code // 8) if code % 8 == 0 or code < 8 else 0) + 2e-12 * (code % 8)
             for code in characterise.TABLE_RUNS[0]}
    second = {code: 70e-12 + 16e-12 * (code // 8) for code in characterise.TABLE_RUNS[1]}
    results = {"table0": first, "table1": second, "aperture": 2e-12,
               "capture10": dict(ck_first=1e-10, rck_first=8e-11), "capture5": dict(ck_first=1e-10, rck_first=8e-11),
               "phase10": dict(rise=1e-10, fall=2e-10, duty=1e-12)}
    fields = characterise.timing_fields(results)
    assert fields["delay_table"][8 * 9 + 5] == pytest.approx(16e-12 * 9 + 2e-12 * 5)
    assert fields["ck_phase"][10] == 1e-10 and fields["ckb_phase"][10] == 2e-10
    # no 5 Gb/s phase away from tt, so a 5 Gb/s read there can't be framed
    assert math.isnan(fields["ck_phase"][5]) and math.isnan(fields["ckb_phase"][5])
    assert fields["duty_error"] == 1e-12 and fields["capture"][5]["rck_first"] == 8e-11
    assert set(characterise.timing_fields(results, clocks=False)) == {"delay_table"}
    with pytest.raises(KeyError):
        characterise.timing_fields({"table0": first})


def test_logic_characterisation_starts_at_tt(tmp_path):
    with pytest.raises(model.ModelError):
        characterise.characterise_for_logic(("ss", "tt"), tmp_path)
