# =============================================================================
# measure.py    Bit compare, eye and energy from lane waveforms
# =============================================================================

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np


# -----------------------------------------------------------------------------
# Errors and results
# -----------------------------------------------------------------------------

class MeasureError(ValueError):
    """Missing or unusable data behind a lane figure."""


class WrdataError(MeasureError):
    """A wrdata file that does not read as one waveform table."""

    def __init__(self, path, reason):
        self.path = str(path)
        self.reason = reason
        super().__init__(f"{path}: {reason}")


class BitCompare(NamedTuple):
    bit_errors:    int
    bits_compared: int
    lag:           int


class Eye(NamedTuple):
    height_mv: float
    width_ui:  float
    phase:     float
    left_ui:   float
    right_ui:  float


class Alignment(NamedTuple):
    bit_times: np.ndarray
    bits:      np.ndarray
    delay:     float
    inverted:  bool


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _waveform(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time must be a 1-D array of at least 2 points, got shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time contains NaN or infinite points")
    if np.any(np.diff(time) < 0):
        index = int(np.flatnonzero(np.diff(time) < 0)[0]) + 1
        raise MeasureError(f"time decreases at point {index} ({time[index]:.6g} s)")
    if time[-1] <= time[0]:
        raise MeasureError("time does not advance")

    arrays = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"waveform has shape {wave.shape}, time has {time.shape}")
        if not np.all(np.isfinite(wave)):
            index = int(np.flatnonzero(~np.isfinite(wave))[0])
            raise MeasureError(f"waveform is NaN or infinite at {time[index]:.6g} s")
        arrays.append(wave)
    return (time, *arrays)


def _difference(time, wave, ref):
    if np.ndim(ref) == 0:
        time, wave = _waveform(time, wave)
        ref = float(ref)
        if not np.isfinite(ref):
            raise MeasureError("reference level is NaN or infinite")
        return time, wave - ref
    time, wave, ref = _waveform(time, wave, ref)
    return time, wave - ref


def _bits(values, what):
    values = np.asarray(values)
    if values.ndim != 1:
        raise MeasureError(f"{what} must be a 1-D bit sequence, got shape {values.shape}")
    if values.size and not np.all((values == 0) | (values == 1)):
        raise MeasureError(f"{what} holds values other than 0 and 1")
    return values.astype(np.uint8)


def _positive(value, what):
    value = float(value)
    if not value > 0 or not np.isfinite(value):
        raise MeasureError(f"{what} must be positive and finite, got {value}")
    return value


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def _vector_key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", name)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\(([^,()]+)\)", name)
    if match:
        return match.group(1) + "#branch"
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Time (s) and named vectors (V or A) from an ngspice wrdata file with vector names and one scale."""
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise WrdataError(path, "file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(path, f"cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WrdataError(path, "file is empty")

    # header
    header = lines[0][1]
    if _is_number(header[0]):
        raise WrdataError(path, "no header line of vector names (set wr_vecnames)")
    if header[0].lower() != "time":
        raise WrdataError(path, f"first column is '{header[0]}', not time")
    if any(column.lower() == "time" for column in header[1:]):
        raise WrdataError(path, "time repeats in the header (set wr_singlescale)")

    columns = {}
    for name in names:
        key = _vector_key(name)
        found = [index for index, column in enumerate(header) if index and _vector_key(column) == key]
        if not found:
            raise WrdataError(path, f"vector '{name}' is not in the header ({' '.join(header[1:])})")
        if len(found) > 1:
            raise WrdataError(path, f"vector '{name}' appears {len(found)} times in the header")
        columns[name] = found[0]

    # data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WrdataError(path, f"line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(path, f"line {number} is not numeric: {' '.join(fields)[:80]}") from None
    if len(rows) < 2:
        raise WrdataError(path, f"only {len(rows)} data line(s)")
    table = np.array(rows)

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WrdataError(path, f"NaN or infinite value in column '{header[column]}' "
                                f"on line {lines[row + 1][0]}")
    time = table[:, 0]
    falls = np.flatnonzero(np.diff(time) < 0)
    if falls.size:
        raise WrdataError(path, f"time goes backwards on line {lines[falls[0] + 2][0]}")
    if time[-1] <= time[0]:
        raise WrdataError(path, "time does not advance")

    return time, {name: table[:, column].copy() for name, column in columns.items()}


# -----------------------------------------------------------------------------
# Bit recovery and compare
# -----------------------------------------------------------------------------

def sample_bits(time, wave, times, threshold, guard=0.1):
    """Bits (0/1) of a logic waveform (V) at instants (s), with an undecided band of +-guard (V)."""
    time, wave = _waveform(time, wave)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0:
        raise MeasureError("no sampling instants given")
    if not np.all(np.isfinite(times)):
        raise MeasureError("sampling instants contain NaN or infinite values")
    if guard < 0:
        raise MeasureError(f"guard band must not be negative, got {guard}")

    outside = np.flatnonzero((times < time[0]) | (times > time[-1]))
    if outside.size:
        index = int(outside[0])
        raise MeasureError(f"sampling instant {index} ({times[index]:.6g} s) lies outside the "
                           f"waveform ({time[0]:.6g} to {time[-1]:.6g} s)")

    levels = np.interp(times, time, wave)
    undecided = np.flatnonzero(np.abs(levels - threshold) < guard)
    if undecided.size:
        index = int(undecided[0])
        raise MeasureError(f"{undecided.size} undecided sample(s), first at instant {index} "
                           f"({times[index]:.6g} s): {levels[index]:.4f} V is within "
                           f"{guard:.4f} V of the {threshold:.4f} V threshold")
    return (levels > threshold).astype(np.uint8)


def compare_bits(received, sent, max_lag, min_bits=32):
    """Bit errors over the whole received window at the lag (bits) into sent that gives the fewest."""
    received = _bits(received, "received stream")
    sent = _bits(sent, "sent sequence")
    count = received.size
    if count < min_bits:
        raise MeasureError(f"received stream has {count} bits, at least {min_bits} are needed")
    if isinstance(max_lag, bool) or int(max_lag) != max_lag or max_lag < 0:
        raise MeasureError(f"max_lag must be a non-negative integer, got {max_lag!r}")

    last_lag = min(int(max_lag), sent.size - count)
    if last_lag < 0:
        raise MeasureError(f"sent sequence has {sent.size} bits, fewer than the "
                           f"{count} received")

    errors = np.array([np.count_nonzero(received != sent[lag:lag + count])
                       for lag in range(last_lag + 1)])
    lag = int(np.argmin(errors))
    return BitCompare(int(errors[lag]), count, lag)


# -----------------------------------------------------------------------------
# Eye
# -----------------------------------------------------------------------------

def _phase_grid(ui, step):
    half = max(1, int(np.ceil(ui / (2 * step) - 1e-9)))
    return np.linspace(-ui / 2, ui / 2, 2 * half + 1)


def _opening(difference_at, bits):
    ones = bits == 1
    return difference_at[ones].min(axis=0) - difference_at[~ones].max(axis=0)


def _crossing(x0, y0, x1, y1):
    return x0 + (x1 - x0) * (0 - y0) / (y1 - y0)


def _open_run(grid, opening, index):
    first = last = index
    while first > 0 and opening[first - 1] > 0:
        first -= 1
    while last < opening.size - 1 and opening[last + 1] > 0:
        last += 1

    # Edges are interpolated to the zero crossing. A run that reaches the end of the grid stops there.
    left = grid[first] if first == 0 else _crossing(grid[first - 1], opening[first - 1],
                                                    grid[first], opening[first])
    right = grid[last] if last == opening.size - 1 else _crossing(grid[last], opening[last],
                                                                  grid[last + 1], opening[last + 1])
    return left, right


def _count_each(bits, minimum):
    ones = int(np.count_nonzero(bits))
    zeros = bits.size - ones
    if min(ones, zeros) < minimum:
        raise MeasureError(f"{ones} ones and {zeros} zeros, at least {minimum} of each are needed")


def eye(time, wave, ref, bit_times, bits, ui, step=1e-12, min_bits=8):
    """Eye height (mV), width (UI) and best phase (s) of wave - ref folded about the bit centres (s)."""
    time, difference = _difference(time, wave, ref)
    ui = _positive(ui, "unit interval")
    step = _positive(step, "phase step")
    bits = _bits(bits, "bits")
    bit_times = np.asarray(bit_times, dtype=float)
    if bit_times.ndim != 1 or bit_times.shape != bits.shape:
        raise MeasureError(f"{bit_times.size} bit times for {bits.size} bits")
    if not np.all(np.isfinite(bit_times)):
        raise MeasureError("bit times contain NaN or infinite values")
    _count_each(bits, min_bits)

    phases = _phase_grid(ui, step)
    instants = bit_times[:, None] + phases[None, :]
    outside = np.flatnonzero((instants[:, 0] < time[0]) | (instants[:, -1] > time[-1]))
    if outside.size:
        index = int(outside[0])
        raise MeasureError(f"eye window of bit {index} ({bit_times[index]:.6g} s) runs outside "
                           f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")

    levels = np.interp(instants.ravel(), time, difference).reshape(instants.shape)
    opening = _opening(levels, bits)

    # best phase, ties to the one nearest the centre
    candidates = np.flatnonzero(opening == opening.max())
    best = int(candidates[np.argmin(np.abs(phases[candidates]))])
    height = float(opening[best])
    if height <= 0:
        return Eye(height * 1e3, 0.0, float(phases[best]), 0.0, 0.0)

    left, right = _open_run(phases, opening, best)
    return Eye(height * 1e3, float((right - left) / ui), float(phases[best]),
               float(-left / ui), float(right / ui))


def margins(time, wave, ref, bit_times, bits, ui, instant, step=0.25e-12, min_bits=8):
    """Left and right timing margins (s) at a sampling instant: the distance
    from the instant (s, relative to the bit centres) to each edge of the eye's
    open region at the decision threshold. Both are 0 where the eye is shut at
    the instant."""
    time, difference = _difference(time, wave, ref)
    ui = _positive(ui, "unit interval")
    bits = _bits(bits, "bits")
    bit_times = np.asarray(bit_times, dtype=float)
    if bit_times.ndim != 1 or bit_times.shape != bits.shape:
        raise MeasureError(f"{bit_times.size} bit times for {bits.size} bits")
    _count_each(bits, min_bits)
    instant = float(instant)
    if not abs(instant) < ui:
        raise MeasureError(f"sampling instant {instant:.6g} s lies a whole UI or more from the bit centre")

    # phases around the instant, one UI each way
    half = int(np.ceil(ui / step))
    phases = instant + step * np.arange(-half, half + 1)
    instants = bit_times[:, None] + phases[None, :]
    if instants[:, 0].min() < time[0] or instants[:, -1].max() > time[-1]:
        raise MeasureError("margin window runs outside the waveform")
    levels = np.interp(instants.ravel(), time, difference).reshape(instants.shape)
    opening = _opening(levels, bits)
    if opening[half] <= 0:
        return 0.0, 0.0
    left, right = _open_run(phases, opening, half)
    return float(instant - left), float(right - instant)


def find_bit_times(time, wave, ref, sent, ui, t_first, max_delay, step=1e-12, min_bits=8):
    """Bit centres (s) and levels at the measuring point, from the delay (s) that opens the widest eye."""
    time, difference = _difference(time, wave, ref)
    ui = _positive(ui, "unit interval")
    step = _positive(step, "delay step")
    sent = _bits(sent, "sent sequence")
    max_delay = float(max_delay)
    if not max_delay >= 0:
        raise MeasureError(f"max_delay must not be negative, got {max_delay}")

    # delay grid
    low, high = -ui / 2, max_delay + ui / 2
    delays = np.linspace(low, high, int(np.ceil((high - low) / step - 1e-9)) + 1)

    # Keep only bits whose window fits at every delay, so each delay is judged on the same bits.
    starts = t_first + ui * np.arange(sent.size)
    fits = (starts + low >= time[0]) & (starts + high <= time[-1])
    if not fits.any():
        raise MeasureError(f"no sent bit falls inside the waveform ({time[0]:.6g} to "
                           f"{time[-1]:.6g} s) over the delay range")
    starts, sent = starts[fits], sent[fits]
    _count_each(sent, min_bits)

    instants = starts[:, None] + delays[None, :]
    levels = np.interp(instants.ravel(), time, difference).reshape(instants.shape)

    # both polarities
    choices = []
    inside = (delays >= -step / 2) & (delays <= max_delay + step / 2)
    for inverted in (False, True):
        bits = sent ^ 1 if inverted else sent
        opening = _opening(levels, bits)
        for index in range(opening.size):
            if opening[index] > 0 and (index == 0 or opening[index - 1] <= 0):
                left, right = _open_run(delays, opening, index)
                centre = (left + right) / 2
                if 0 <= centre <= max_delay:
                    peak = opening[(delays >= left) & (delays <= right)].max()
                    choices.append(((right - left, peak), centre, inverted))
        if not any(choice[2] == inverted for choice in choices):
            index = int(np.flatnonzero(inside)[np.argmax(opening[inside])])
            choices.append(((0.0, opening[index]), delays[index], inverted))

    # widest open run first, then the highest
    _, delay, inverted = max(choices, key=lambda choice: choice[0])
    bits = sent ^ 1 if inverted else sent
    return Alignment(starts + delay, bits.astype(np.uint8), float(delay), bool(inverted))


# -----------------------------------------------------------------------------
# Energy
# -----------------------------------------------------------------------------

def energy_pj_per_bit(time, current, vdd, t_start, t_stop, bits):
    """Supply energy (pJ/bit) over t_start to t_stop (s) from ngspice i(vdd) (A), negative while delivering."""
    if np.ndim(vdd) == 0:
        time, current = _waveform(time, current)
        vdd = float(vdd)
        if not np.isfinite(vdd):
            raise MeasureError("supply voltage is NaN or infinite")
    else:
        time, current, vdd = _waveform(time, current, vdd)
    if isinstance(bits, bool) or int(bits) != bits or bits <= 0:
        raise MeasureError(f"bit count must be a positive integer, got {bits!r}")
    if not t_start < t_stop:
        raise MeasureError(f"energy window {t_start:.6g} to {t_stop:.6g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"energy window {t_start:.6g} to {t_stop:.6g} s lies outside the "
                           f"waveform ({time[0]:.6g} to {time[-1]:.6g} s)")

    # ngspice counts current into the source's + terminal, so delivered power is -v*i
    power = -vdd * current
    inside = (time > t_start) & (time < t_stop)
    instants = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.concatenate(([np.interp(t_start, time, power)], power[inside],
                              [np.interp(t_stop, time, power)]))
    energy = float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(instants)))

    if energy <= 0:
        raise MeasureError(f"supply absorbs {-energy:.4g} J over the window, so the current has "
                           f"the wrong sign (give i(vdd) as ngspice writes it)")
    return energy / int(bits) * 1e12
