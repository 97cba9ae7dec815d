# =============================================================================
# test_measure.py    Known-answer checks of the lane measurements
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from lonar.measure import (MeasureError, WrdataError, compare_bits, energy_pj_per_bit,
                           eye, find_bit_times, margins, read_wrdata, sample_bits)
from lonar.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI    = 100e-12
GRID  = 0.25e-12
DELAY = 347.25e-12

# tolerances of the eye figures
HEIGHT_MV = 0.5
WIDTH_UI  = 0.005
PHASE_S   = 1e-12


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def nrz(time, levels, crossings, edge, shape="linear", idle=None):
    """Levels (V) joined by edges of full length `edge` (s) centred on `crossings` (s)."""
    previous = np.concatenate(([levels[0] if idle is None else idle], levels[:-1]))
    wave = np.full_like(time, previous[0])
    for step, crossing in zip(levels - previous, crossings):
        if step == 0:
            continue
        fraction = np.clip((time - crossing) / edge + 0.5, 0, 1)
        if shape == "cosine":
            fraction = (1 - np.cos(np.pi * fraction)) / 2
        wave += step * fraction
    return wave


def isi_levels(bits, main, post):
    symbols = 2.0 * bits - 1
    return main * symbols + post * np.concatenate(([-1.0], symbols[:-1]))


def lane(bits, delay=DELAY, stop_bits=4):
    time = np.arange(-2 * UI, delay + (bits.size + stop_bits) * UI, GRID)
    centres = delay + UI * np.arange(bits.size)
    return time, centres


def jittered_crossings(bits, centres, jitter, side):
    # An edge after two equal bits comes early (right side closes), or one before two equal bits
    # comes late (left side closes).
    crossings = centres - UI / 2
    for index in range(bits.size):
        if side == "right" and index >= 2 and bits[index - 2] == bits[index - 1]:
            crossings[index] -= jitter
        if side == "left" and index + 1 < bits.size and bits[index] == bits[index + 1]:
            crossings[index] += jitter
    return crossings


def isi_eye(bits, main=0.1, post=0.02, edge=40e-12, delay=DELAY):
    time, centres = lane(bits, delay)
    wave = nrz(time, isi_levels(bits, main, post), centres - UI / 2, edge, "cosine", idle=-main - post)
    return time, wave, centres


def jitter_eye(bits, side, jitter=20e-12, amplitude=0.1, delay=DELAY):
    time, centres = lane(bits, delay)
    crossings = jittered_crossings(bits, centres, jitter, side)
    wave = nrz(time, amplitude * (2.0 * bits - 1), crossings, UI, "linear", idle=-amplitude)
    return time, wave, centres


def isi_width(main, post, edge):
    # A one after two zeros rises from -main-post, so its edge crosses zero late.
    late = edge * (np.arccos(-post / main) / np.pi - 0.5)
    return 1 - late / UI


BITS = prbs7(127)
# the time-reversed sequence, which matches no shift of BITS
OTHER_BITS = BITS[::-1].copy()


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def test_read_wrdata_case():
    time, vectors = read_wrdata(CASES / "wrdata_tran.txt", ["v(q)", "i(vdd)", "vref"])
    assert time.tolist() == pytest.approx([0, 1e-12, 2.5e-12, 4e-12, 6e-12, 8e-12, 10e-12], abs=1e-18)
    assert vectors["v(q)"][3] == pytest.approx(0.35)
    assert vectors["v(q)"][-1] == pytest.approx(0.7)
    assert vectors["vref"][3] == pytest.approx(0.3312)
    assert vectors["i(vdd)"][3] == pytest.approx(-2.5e-3)
    assert set(vectors) == {"v(q)", "i(vdd)", "vref"}


def test_read_wrdata_names_match_loosely(tmp_path):
    path = tmp_path / "branch.txt"
    path.write_text(" time  Q  vdd#branch\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n")
    _, vectors = read_wrdata(path, ["v(q)", "i(vdd)"])
    assert vectors["v(q)"].tolist() == [0.1, 0.2]
    assert vectors["i(vdd)"].tolist() == [-1e-3, -2e-3]

    _, vectors = read_wrdata(path, "q")
    assert list(vectors) == ["q"]


def garble(tmp_path, change):
    lines = (CASES / "wrdata_tran.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace(line_number, text):
    def change(lines):
        lines[line_number] = text
        return lines
    return change


@pytest.mark.parametrize("change, reason", [
    (replace(3, " 2.5e-12 7e-02 3.31e-01"), "line 4 has 3 fields"),
    (replace(3, " 2.5e-12 7e-02 3.31e-01 -1.3e-03 5"), "line 4 has 5 fields"),
    (replace(4, " 4.0e-12 3.5e-01 3.312e-01 -2.5e-0x"), "line 5 is not numeric"),
    (replace(4, " 4.0e-12 nan 3.312e-01 -2.5e-03"), "NaN or infinite value in column 'v\\(q\\)' on line 5"),
    (replace(5, " 3.0e-12 6.3e-01 3.311e-01 -1.9e-03"), "time goes backwards on line 6"),
    (lambda lines: lines[1:], "no header line"),
    (lambda lines: [lines[0].replace("v(vref)", "time")] + lines[1:], "set wr_singlescale"),
    (lambda lines: [lines[0].replace("time", "frequency")] + lines[1:], "not time"),
    (lambda lines: lines[:2], "only 1 data line"),
    (lambda lines: [], "empty"),
])
def test_read_wrdata_garbled(tmp_path, change, reason):
    path = garble(tmp_path, change)
    with pytest.raises(WrdataError, match=reason) as caught:
        read_wrdata(path, ["v(q)", "i(vdd)"])
    assert caught.value.path == str(path)
    assert str(path) in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(WrdataError, match="file not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(q)"])
    with pytest.raises(WrdataError, match="vector 'v\\(qb\\)' is not in the header"):
        read_wrdata(CASES / "wrdata_tran.txt", ["v(q)", "v(qb)"])


# -----------------------------------------------------------------------------
# Bit sampling
# -----------------------------------------------------------------------------

def test_sample_bits_interpolates():
    time = np.array([0, 10e-12, 20e-12, 60e-12, 70e-12])
    wave = np.array([0.0, 0.0, 0.7, 0.7, 0.0])
    bits = sample_bits(time, wave, [5e-12, 12e-12, 17e-12, 40e-12, 63e-12, 68e-12], 0.35)
    assert bits.tolist() == [0, 0, 1, 1, 1, 0]
    assert bits.dtype == np.uint8

    # swapped rails give the complement
    assert sample_bits(time, 0.7 - wave, [5e-12, 40e-12], 0.35).tolist() == [1, 0]


def test_sample_bits_threshold_moves_decision():
    time = np.array([0, 100e-12])
    wave = np.array([0.0, 0.7])
    # 0.49 V at 70 ps
    assert sample_bits(time, wave, [70e-12], 0.35, guard=0.05).tolist() == [1]
    assert sample_bits(time, wave, [70e-12], 0.60, guard=0.05).tolist() == [0]


def test_sample_bits_undecided_raises():
    time = np.array([0, 10e-12, 20e-12, 60e-12])
    wave = np.array([0.0, 0.0, 0.7, 0.7])
    # 0.28 V at 14 ps, within 0.1 V of 0.35 V
    with pytest.raises(MeasureError, match="undecided"):
        sample_bits(time, wave, [5e-12, 14e-12, 40e-12], 0.35, guard=0.1)
    assert sample_bits(time, wave, [5e-12, 14e-12, 40e-12], 0.35, guard=0.05).tolist() == [0, 0, 1]


@pytest.mark.parametrize("times", [[-1e-12], [61e-12], [], [np.nan]])
def test_sample_bits_bad_instants_raise(times):
    time = np.array([0, 10e-12, 20e-12, 60e-12])
    wave = np.array([0.0, 0.0, 0.7, 0.7])
    with pytest.raises(MeasureError):
        sample_bits(time, wave, times, 0.35)


def test_sample_bits_bad_waveform_raises():
    with pytest.raises(MeasureError, match="NaN"):
        sample_bits([0, 1e-12, 2e-12], [0, np.nan, 0.7], [1.5e-12], 0.35)
    with pytest.raises(MeasureError, match="decreases"):
        sample_bits([0, 2e-12, 1e-12], [0, 0.7, 0.7], [0.5e-12], 0.35)
    with pytest.raises(MeasureError, match="shape"):
        sample_bits([0, 1e-12, 2e-12], [0, 0.7], [0.5e-12], 0.35)


# -----------------------------------------------------------------------------
# Bit compare
# -----------------------------------------------------------------------------

def flip(bits, positions):
    bits = bits.copy()
    bits[list(positions)] ^= 1
    return bits


def test_compare_finds_lag():
    sent = prbs7(200)
    result = compare_bits(sent[23:150], sent, max_lag=60)
    assert result == (0, 127, 23)
    assert (result.bit_errors, result.bits_compared, result.lag) == (0, 127, 23)


def test_compare_counts_every_error():
    sent = prbs7(200)
    received = flip(sent[9:136], [0, 64, 126])
    assert compare_bits(received, sent, max_lag=40) == (3, 127, 9)


@pytest.mark.parametrize("early, late, lag, errors", [
    ((3,), (5, 11, 20, 33), 0, 1),
    ((5, 11, 20, 33), (3,), 40, 1),
    ((2, 30), (7, 19), 0, 2),
])
def test_compare_picks_fewest_errors(early, late, lag, errors):
    received = prbs7(40, 0x11)
    sent = np.concatenate((flip(received, early), flip(received, late)))
    assert compare_bits(received, sent, max_lag=40, min_bits=32) == (errors, 40, lag)


def test_compare_limits_lag():
    sent = prbs7(200)
    # the true lag of 50 lies beyond max_lag, so a poorer alignment is reported
    result = compare_bits(sent[50:177], sent, max_lag=30)
    assert result.lag <= 30
    assert result.bit_errors > 0


@pytest.mark.parametrize("received, sent, reason", [
    (np.zeros(0, np.uint8), prbs7(127), "0 bits"),
    (prbs7(20), prbs7(127), "20 bits"),
    (prbs7(100), prbs7(99), "fewer than"),
    (np.full(40, 2), prbs7(127), "other than 0 and 1"),
    (prbs7(40), np.full(127, -1), "other than 0 and 1"),
])
def test_compare_bad_streams_raise(received, sent, reason):
    with pytest.raises(MeasureError, match=reason):
        compare_bits(received, sent, max_lag=10)


# -----------------------------------------------------------------------------
# Eye
# -----------------------------------------------------------------------------

def test_eye_with_isi():
    time, wave, centres = isi_eye(BITS, main=0.1, post=0.02, edge=40e-12)
    result = eye(time, wave, 0.0, centres, BITS, UI)
    assert result.height_mv == pytest.approx(160, abs=HEIGHT_MV)
    assert result.width_ui == pytest.approx(isi_width(0.1, 0.02, 40e-12), abs=WIDTH_UI / 5)
    assert result.phase == pytest.approx(0, abs=PHASE_S)
    assert result.right_ui == pytest.approx(0.5, abs=WIDTH_UI)
    assert result.left_ui == pytest.approx(isi_width(0.1, 0.02, 40e-12) - 0.5, abs=WIDTH_UI / 5)


def test_eye_scales_with_isi():
    time, wave, centres = isi_eye(BITS, main=0.1, post=0.04, edge=60e-12)
    result = eye(time, wave, 0.0, centres, BITS, UI)
    assert result.height_mv == pytest.approx(120, abs=HEIGHT_MV)
    assert result.width_ui == pytest.approx(isi_width(0.1, 0.04, 60e-12), abs=WIDTH_UI / 5)
    assert isi_width(0.1, 0.04, 60e-12) == pytest.approx(0.9214, abs=1e-4)


@pytest.mark.parametrize("side, phase, left, right", [
    ("right", -10e-12, 0.5, 0.3),
    ("left", 10e-12, 0.3, 0.5),
])
def test_eye_with_jitter(side, phase, left, right):
    time, wave, centres = jitter_eye(BITS, side, jitter=20e-12, amplitude=0.1)
    result = eye(time, wave, 0.0, centres, BITS, UI)
    assert result.height_mv == pytest.approx(160, abs=HEIGHT_MV)
    assert result.width_ui == pytest.approx(0.8, abs=WIDTH_UI)
    assert result.phase == pytest.approx(phase, abs=PHASE_S)
    assert result.left_ui == pytest.approx(left, abs=WIDTH_UI)
    assert result.right_ui == pytest.approx(right, abs=WIDTH_UI)


def bump(time, wave, centre, amount):
    wave = wave.copy()
    wave[np.abs(time - centre) <= UI / 2] += amount
    return wave


@pytest.mark.parametrize("value, amount", [(1, -0.03), (0, 0.03)])
@pytest.mark.parametrize("position", ["first", "last"])
def test_eye_takes_worst_bit(value, amount, position):
    # Bump a bit that follows its complement, which already sits at the inner level.
    time, wave, centres = isi_eye(BITS)
    candidates = np.flatnonzero((BITS == value) & (np.roll(BITS, 1) != value))
    index = candidates[1] if position == "first" else candidates[-2]
    result = eye(time, bump(time, wave, centres[index], amount), 0.0, centres, BITS, UI)
    assert result.height_mv == pytest.approx(130, abs=HEIGHT_MV)


def test_eye_reference_is_subtracted():
    time, wave, centres = isi_eye(BITS)
    common = 0.33 + 0.02 * np.sin(2 * np.pi * time / 3.1e-9)
    result = eye(time, wave + common, common, centres, BITS, UI)
    assert result.height_mv == pytest.approx(160, abs=HEIGHT_MV)
    assert result.width_ui == pytest.approx(isi_width(0.1, 0.02, 40e-12), abs=WIDTH_UI / 5)

    result = eye(time, wave + 0.33, 0.33, centres, BITS, UI)
    assert result.height_mv == pytest.approx(160, abs=HEIGHT_MV)

    # a fixed reference offset moves ones and zeros alike
    result = eye(time, wave + 0.33, 0.35, centres, BITS, UI)
    assert result.height_mv == pytest.approx(160, abs=HEIGHT_MV)


def test_eye_closed_is_reported():
    # some one rides on a -120 mV level while some zero sits at +120 mV
    time, wave, centres = isi_eye(OTHER_BITS)
    result = eye(time, wave, 0.0, centres, BITS, UI)
    assert result.height_mv == pytest.approx(-240, abs=HEIGHT_MV)
    assert result.width_ui == 0
    assert result.left_ui == 0 and result.right_ui == 0

    # wave and reference swapped
    time, wave, centres = isi_eye(BITS)
    result = eye(time, np.full_like(wave, 0.33), 0.33 + wave, centres, BITS, UI)
    assert result.height_mv < -100
    assert result.width_ui == 0


def test_eye_closed_by_one_bit():
    # A one between two zeros, pulled 0.2 V down, sits 40 mV under the highest zero.
    time, wave, centres = isi_eye(BITS)
    lone = np.flatnonzero((BITS == 1) & (np.roll(BITS, 1) == 0) & (np.roll(BITS, -1) == 0))
    result = eye(time, bump(time, wave, centres[lone[2]], -0.2), 0.0, centres, BITS, UI)
    assert result.height_mv == pytest.approx(-40, abs=HEIGHT_MV)
    assert result.width_ui == 0


def test_eye_bit_times_shift_phase():
    time, wave, centres = jitter_eye(BITS, "right")
    result = eye(time, wave, 0.0, centres - 10e-12, BITS, UI)
    assert result.phase == pytest.approx(0, abs=PHASE_S)
    assert result.left_ui == pytest.approx(0.4, abs=WIDTH_UI)
    assert result.right_ui == pytest.approx(0.4, abs=WIDTH_UI)
    assert result.width_ui == pytest.approx(0.8, abs=WIDTH_UI)


def test_eye_missing_data_raises():
    time, wave, centres = isi_eye(BITS)
    with pytest.raises(MeasureError, match="outside"):
        eye(time, wave, 0.0, centres + 5 * UI, BITS, UI)
    with pytest.raises(MeasureError, match="NaN"):
        eye(time, np.where(time > 5e-9, np.nan, wave), 0.0, centres, BITS, UI)
    with pytest.raises(MeasureError, match="bit times for"):
        eye(time, wave, 0.0, centres[:-1], BITS, UI)
    with pytest.raises(MeasureError, match="at least 8 of each"):
        eye(time, wave, 0.0, centres[:12], BITS[:12], UI)
    with pytest.raises(MeasureError, match="at least 8 of each"):
        eye(time, wave, 0.0, centres, np.ones_like(BITS), UI)
    with pytest.raises(MeasureError, match="shape"):
        eye(time, wave, np.zeros(10), centres, BITS, UI)
    with pytest.raises(MeasureError, match="unit interval"):
        eye(time, wave, 0.0, centres, BITS, 0)


# -----------------------------------------------------------------------------
# Bit alignment
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [60e-12, 347.25e-12, 1.2e-9])
def test_find_bit_times(delay):
    time, wave, centres = jitter_eye(BITS, "right", delay=delay)
    found = find_bit_times(time, wave + 0.33, 0.33, BITS, UI, 0.0, max_delay=1.5e-9)
    assert not found.inverted
    assert found.delay == pytest.approx(delay - 10e-12, abs=PHASE_S)
    assert found.bits.tolist() == BITS[:found.bits.size].tolist()
    assert found.bit_times == pytest.approx(centres[:found.bits.size] - 10e-12, abs=PHASE_S)
    assert found.bits.size >= 100

    result = eye(time, wave, 0.0, found.bit_times, found.bits, UI)
    assert result.width_ui == pytest.approx(0.8, abs=WIDTH_UI)
    assert result.left_ui == pytest.approx(0.4, abs=WIDTH_UI)


def test_find_bit_times_inverted():
    time, wave, centres = isi_eye(BITS)
    found = find_bit_times(time, 0.33 - wave, 0.33, BITS, UI, 0.0, max_delay=1e-9)
    assert found.inverted
    assert found.bits.tolist() == (1 - BITS[:found.bits.size]).tolist()
    late = (1 - isi_width(0.1, 0.02, 40e-12)) * UI
    assert found.delay == pytest.approx(DELAY + late / 2, abs=PHASE_S)

    result = eye(time, 0.33 - wave, 0.33, found.bit_times, found.bits, UI)
    assert result.height_mv == pytest.approx(160, abs=HEIGHT_MV)


def test_find_bit_times_closed_eye():
    time, wave, centres = isi_eye(OTHER_BITS)
    found = find_bit_times(time, wave, 0.0, BITS, UI, 0.0, max_delay=1e-9)
    result = eye(time, wave, 0.0, found.bit_times, found.bits, UI)
    assert result.height_mv <= 0
    assert result.width_ui == 0


def test_find_bit_times_strong_postcursor():
    # With the postcursor above the main tap, the wave carries each bit one UI late.
    time, wave, centres = isi_eye(BITS, main=0.1, post=0.12)
    found = find_bit_times(time, wave, 0.0, BITS, UI, 0.0, max_delay=1e-9)
    assert round((found.delay - DELAY) / UI) == 1
    result = eye(time, wave, 0.0, found.bit_times, found.bits, UI)
    assert result.height_mv == pytest.approx(40, abs=HEIGHT_MV)


def test_find_bit_times_bad_input_raises():
    time, wave, centres = isi_eye(BITS)
    with pytest.raises(MeasureError, match="no sent bit"):
        find_bit_times(time, wave, 0.0, BITS, UI, 20e-9, max_delay=1e-9)
    with pytest.raises(MeasureError, match="at least 8 of each"):
        find_bit_times(time, wave, 0.0, np.zeros(127, np.uint8), UI, 0.0, max_delay=1e-9)
    with pytest.raises(MeasureError, match="NaN"):
        find_bit_times(time, wave * np.nan, 0.0, BITS, UI, 0.0, max_delay=1e-9)


# -----------------------------------------------------------------------------
# Margins at a sampling instant
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("instant, left, right", [
    (0.0, 0.5 * UI, 0.3 * UI),
    (10e-12, 0.6 * UI, 0.2 * UI),
    (-25e-12, 0.25 * UI, 0.55 * UI),
])
def test_margins_from_instant_to_each_edge(instant, left, right):
    # edges after two equal bits come 20 ps early, so the right side closes
    time, wave, centres = jitter_eye(BITS, "right", jitter=20e-12, amplitude=0.1)
    got = margins(time, wave, 0.0, centres, BITS, UI, instant)
    assert got[0] == pytest.approx(left, abs=0.5e-12)
    assert got[1] == pytest.approx(right, abs=0.5e-12)


def test_margins_sides_swap_with_the_closing_edge():
    time, wave, centres = jitter_eye(BITS, "left", jitter=20e-12, amplitude=0.1)
    left, right = margins(time, wave, 0.0, centres, BITS, UI, 0.0)
    assert left == pytest.approx(0.3 * UI, abs=0.5e-12)
    assert right == pytest.approx(0.5 * UI, abs=0.5e-12)


def test_margins_shut_at_the_instant():
    time, wave, centres = jitter_eye(BITS, "right", jitter=20e-12, amplitude=0.1)
    assert margins(time, wave, 0.0, centres, BITS, UI, 35e-12) == (0.0, 0.0)


@pytest.mark.parametrize("instant, reason", [(100e-12, "whole UI"), (float("nan"), "whole UI")])
def test_margins_bad_instant_raises(instant, reason):
    time, wave, centres = jitter_eye(BITS, "right")
    with pytest.raises(MeasureError, match=reason):
        margins(time, wave, 0.0, centres, BITS, UI, instant)


def test_margins_outside_waveform_raises():
    time, wave, centres = jitter_eye(BITS, "right")
    with pytest.raises(MeasureError, match="outside"):
        margins(time, wave, 0.0, centres + 10 * UI, BITS, UI, 0.0)


# -----------------------------------------------------------------------------
# Energy
# -----------------------------------------------------------------------------

def test_energy_constant_current():
    time = np.linspace(0, 14e-9, 1401)
    current = np.full_like(time, -4.1e-3)
    # 0.7 V x 4.1 mA x 100 ps
    assert energy_pj_per_bit(time, current, 0.7, 1e-9, 13.7e-9, 127) == pytest.approx(0.287, rel=1e-9)


def test_energy_ramp_between_grid_points():
    time = np.linspace(0, 10e-9, 101)
    current = -(1e-3 + 2e-3 * time / 10e-9)
    start, stop = 1.03e-9, 8.77e-9
    charge = 1e-3 * (stop - start) + 2e-3 / 10e-9 * (stop**2 - start**2) / 2
    expected = 0.7 * charge / 50 * 1e12
    assert energy_pj_per_bit(time, current, 0.7, start, stop, 50) == pytest.approx(expected, rel=1e-9)


def test_energy_supply_waveform():
    time = np.linspace(0, 10e-9, 11)
    vdd = 0.665 + 0.07 * time / 10e-9
    current = np.full_like(time, -2e-3)
    expected = 2e-3 * 0.7 * 10e-9 / 100 * 1e12
    assert energy_pj_per_bit(time, current, vdd, 0, 10e-9, 100) == pytest.approx(expected, rel=1e-9)


def test_energy_spikes_and_recovery():
    # a 10 mA triangle of 20 ps base per bit on a 1 mA floor, with a small back-flow after each
    time = np.linspace(0, 1e-9, 1001)
    phase = np.mod(time, UI)
    spike = np.clip(1 - np.abs(phase - 30e-12) / 10e-12, 0, None) * 10e-3
    back = np.clip(1 - np.abs(phase - 60e-12) / 5e-12, 0, None) * 2e-3
    current = -(1e-3 + spike) + back
    expected = 0.7 * (1e-3 * UI + 10e-3 * 10e-12 - 2e-3 * 5e-12) * 1e12
    assert energy_pj_per_bit(time, current, 0.7, 0, 1e-9, 10) == pytest.approx(expected, rel=1e-6)


def test_energy_wrong_sign_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="wrong sign"):
        energy_pj_per_bit(time, np.full_like(time, 2e-3), 0.7, 0, 10e-9, 100)
    mostly_positive = np.where(time < 2e-9, -1e-3, 1e-3)
    with pytest.raises(MeasureError, match="wrong sign"):
        energy_pj_per_bit(time, mostly_positive, 0.7, 0, 10e-9, 100)


@pytest.mark.parametrize("start, stop, bits, reason", [
    (-1e-9, 5e-9, 10, "outside"),
    (1e-9, 11e-9, 10, "outside"),
    (5e-9, 5e-9, 10, "empty"),
    (6e-9, 5e-9, 10, "empty"),
    (1e-9, 5e-9, 0, "positive integer"),
    (1e-9, 5e-9, 2.5, "positive integer"),
])
def test_energy_bad_window_raises(start, stop, bits, reason):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match=reason):
        energy_pj_per_bit(time, np.full_like(time, -1e-3), 0.7, start, stop, bits)


def test_energy_missing_data_raises():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, -1e-3)
    current[4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        energy_pj_per_bit(time, current, 0.7, 0, 10e-9, 10)
    with pytest.raises(MeasureError, match="shape"):
        energy_pj_per_bit(time, current[:5], 0.7, 0, 10e-9, 10)
