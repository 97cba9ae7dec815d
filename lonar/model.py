# =============================================================================
# model.py    Bit-by-bit receive model of the byte lane
# =============================================================================

import math
from dataclasses import dataclass, field, fields

import numpy as np

from lonar import channel, measure, prbs, stimulus

# -----------------------------------------------------------------------------
# Byte lane and assumptions
# -----------------------------------------------------------------------------
PINS        = 8
LANE_PIN    = 3              # the transistor lane's pin
SKEW_SEED   = 0x5EED
SKEW_SPAN   = 30e-12         # s, largest spread across the eight pins
PIN_SEEDS   = (0x7F, 0x35, 0x4A, 0x11, 0x5B, 0x26, 0x63, 0x1C, 0x48, 0x3D)

Q_1E12      = 7.034          # Gaussian tail at 1e-12, one side
JITTER_RMS  = 1e-12          # s
NOISE_RMS   = 2e-3           # V at the sampler input
# The specification's limit on the untrimmed sampler offset and half its
# largest delay step stand in for the sampler and delay benches, which the
# model bench does not run.
OFFSET_LIMIT = 20e-3        # V
HALF_STEP   = 1.5e-12        # s

WORD_BITS   = 16
VREF_BAND   = 2e-3           # V, settled
FULL_SWING  = 0.1            # of VDD, from each rail
DT          = 0.5e-12        # s, model time step



class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
@dataclass
class Params:
    corner:      str
    vdd:         float
    cscale:      float
    zq_code:     int
    delay_code:  int

    # far-end driver, Thevenin
    e_high:      float           # V
    e_low:       float           # V
    r_source:    float           # Ohm
    edge_time:   np.ndarray      # s, after the bench source's mid crossing
    edge_rise:   np.ndarray      # 0 to 1
    edge_fall:   np.ndarray      # 1 to 0

    # termination
    trip:        float           # V
    z_freq:      np.ndarray      # Hz
    z_in:        np.ndarray      # Ohm, complex

    # cascade, pad to sampler input less VREF
    gain:        float
    v_sat:       float           # V
    pole1:       float           # Hz
    pole2:       float           # Hz
    delay:       float           # s
    y_offset:    float           # V
    fit_error:   float           # V rms

    # timing, modulo one strobe period at each rate
    ck_phase:    dict            # rate -> s, pad crossing to CK rise at code 0
    ckb_phase:   dict            # rate -> s, pad crossing to CKB rise at code 0
    aperture:    float           # s, after the CK mid crossing
    duty_error:  float           # s, CKB rise after CK rise less one UI at 10 Gb/s
    added_delay: float = 0.0     # s, delay line at delay_code over code 0

    # idle exit
    idle_current: float = 0.0            # A
    vref_settle:  float = 0.0            # s after EN
    gck_first:    dict = field(default_factory=dict)    # rate -> s after EN
    vref_trace:   tuple = ()             # (s after EN, V from final)

    # ZQ
    zq_nodes:    tuple = ()              # V for codes 0 to 31
    zq_tap:      float = float("nan")    # V
    zq_offset:   float = 0.0             # V, comparator

    def check(self):
        """Raise on any field that no simulation could have given."""
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, (float, int)) and not isinstance(value, bool):
                if item.name != "zq_tap" and not math.isfinite(value):
                    raise ModelError(f"parameter {item.name} is {value}")
            if isinstance(value, np.ndarray) and not np.all(np.isfinite(value)):
                raise ModelError(f"parameter {item.name} holds NaN or infinite points")
        for name in ("vdd", "r_source", "trip", "gain", "v_sat", "pole1", "pole2"):
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name)}")
        if not self.e_high > self.e_low:
            raise ModelError("driver high level does not lie above its low level")
        if not 0 <= self.zq_code < 32 or not 0 <= self.delay_code < 128:
            raise ModelError(f"codes out of range: ZQ {self.zq_code}, delay {self.delay_code}")
        if self.z_freq.shape != self.z_in.shape or self.z_freq.size < 2:
            raise ModelError("termination impedance table is empty or ragged")
        if np.any(self.z_in.real <= 0):
            raise ModelError("termination impedance has a non-positive real part")
        if self.edge_time.shape != self.edge_rise.shape or self.edge_time.shape != self.edge_fall.shape:
            raise ModelError("driver edge tables are ragged")
        if abs(self.duty_error) > 25e-12:
            raise ModelError(f"clock duty-cycle error {self.duty_error * 1e12:.1f} ps is not credible")
        for rate in (10, 5):
            if rate in self.gck_first and not self.gck_first[rate] >= 0:
                raise ModelError(f"GCK wake-up time at {rate} Gb/s is {self.gck_first[rate]}")
        if abs(self.aperture) > 50e-12:
            raise ModelError(f"sampler aperture offset {self.aperture * 1e12:.1f} ps is not credible")
        return self


# -----------------------------------------------------------------------------
# Channel from the line equations
# -----------------------------------------------------------------------------
def adjacency(count):
    return np.eye(count, k=1) + np.eye(count, k=-1)


def mode_transfer(line, f, mode, z_source, z_load, cscale=1.0, far_pad=True):
    """V_far / E of one mode of coupled traces. L = l (I + k_l A) and
    C = c(f) (I - k_c A) share A's eigenvectors, so every mode is a scalar
    line with the same R, pads and terminations."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * np.where(f > 0, f, 1.0)
    z = channel.series_impedance(line, f) + 1j * omega * line.l * line.k_l * mode
    y = channel.shunt_admittance(line, f) * (1 - line.k_c * mode)
    zc = np.sqrt(z / y)
    theta = np.sqrt(z * y) * line.length
    a, b, c, d = np.cosh(theta), zc * np.sinh(theta), np.sinh(theta) / zc, np.cosh(theta)

    # pad at each end
    pad = 1j * omega * line.c_pad * cscale
    a, b, c, d = a, b, c + pad * a, d + pad * b
    if far_pad:
        a, b, c, d = a + b * pad, b, c + d * pad, d
    return 1 / (a + b / z_load + z_source * (c + d / z_load))


def transfer(line, f, count, z_source, z_load, cscale=1.0, far_pad=True):
    """Matrix V_far / E of count coupled traces, shape (f, count, count)."""
    modes, vectors = np.linalg.eigh(adjacency(count))
    per_mode = np.stack([mode_transfer(line, f, m, z_source, z_load, cscale, far_pad)
                         for m in modes], axis=-1)
    return np.einsum("im,fm,jm->fij", vectors, per_mode, vectors)


def respond(line, emfs, dt, z_source, z_load, cscale=1.0, far_pad=True, rest=0.0):
    """Far-end voltages of coupled traces driven by EMF waveforms on a dt grid.
    z_source and z_load are numbers or functions of frequency."""
    emfs = np.asarray(emfs, dtype=float) - rest
    count, points = emfs.shape
    size = 1 << int(math.ceil(math.log2(2 * points)))
    # padded with the first values, so that the wrap of the FFT reads as rest before t = 0
    padded = np.concatenate([emfs, np.repeat(emfs[:, :1], size - points, axis=1)], axis=1)
    f = np.fft.rfftfreq(size, dt)
    zs = z_source(f) if callable(z_source) else z_source
    zl = z_load(f) if callable(z_load) else z_load
    h = transfer(line, f, count, zs, zl, cscale, far_pad)
    spectra = np.fft.rfft(padded, axis=1)
    out = np.fft.irfft(np.einsum("fij,jf->if", h, spectra), size, axis=1)[:, :points]
    return out + rest


# -----------------------------------------------------------------------------
# Far-end sources
# -----------------------------------------------------------------------------
def edge_table(time, wave, t_edge, low, high, span=150e-12, dt=DT):
    """One edge of a waveform, normalised from low (0) to high (1), from t_edge on."""
    grid = np.arange(0, span, dt)
    return grid, (np.interp(t_edge + grid, time, wave) - low) / (high - low)


def source_wave(bits, ui, t, params, shift=0.0):
    """Driver EMF (V) for a bit sequence whose first bit starts at t = shift."""
    bits = np.asarray(bits, dtype=int)
    swing = params.e_high - params.e_low
    wave = np.full(t.shape, params.e_low + swing * bits[0], dtype=float)
    for index in np.flatnonzero(np.diff(bits)) + 1:
        start = shift + index * ui
        local = t - start
        inside = local >= 0
        if bits[index]:
            shape = np.interp(local[inside], params.edge_time, params.edge_rise, right=1.0)
            wave[inside] += swing * shape
        else:
            shape = np.interp(local[inside], params.edge_time, params.edge_fall, right=0.0)
            wave[inside] -= swing * (1 - shape)
    return wave


def bench_source(bits, ui, t, vdd, edge=15e-12, shift=0.0):
    """Rail-to-rail bench source with linear edges."""
    points = [(0.0, vdd * bits[0])]
    for index in np.flatnonzero(np.diff(bits)) + 1:
        start = shift + index * ui
        points += [(start, vdd * bits[index - 1]), (start + edge, vdd * bits[index])]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


# -----------------------------------------------------------------------------
# Receive cascade
# -----------------------------------------------------------------------------
def soft_limit(x, gain, v_sat):
    return v_sat * np.tanh(gain * x / v_sat)


def poles(x, dt, pole1, pole2, delay=0.0):
    """x through two real poles (Hz) and a delay (s), held at its end values."""
    points = x.size
    size = 1 << int(math.ceil(math.log2(2 * points)))
    padded = np.concatenate([x - x[0], np.zeros(size - points)])
    f = np.fft.rfftfreq(size, dt)
    h = np.exp(-2j * np.pi * f * delay) / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    return np.fft.irfft(np.fft.rfft(padded) * h, size)[:points] + x[0]


def cascade(u, dt, params):
    """Sampler input less VREF (V) for the pad less the trip point (V)."""
    x = poles(u, dt, params.pole1, params.pole2, params.delay)
    return soft_limit(x, params.gain, params.v_sat) + params.y_offset


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    """Times (s) where wave crosses level upwards (or downwards), interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


# -----------------------------------------------------------------------------
# Idle exit
# -----------------------------------------------------------------------------
def lead_words():
    return stimulus.LEAD_WORDS


def idle_exit_words(wake_up, rate, fill_words=None):
    """Word clocks from idle exit to the first error-free word: the first word
    clock after the wake-up time, the words that fill the demux and gearbox,
    and the word itself."""
    if not wake_up >= 0 or not math.isfinite(wake_up):
        raise ModelError(f"wake-up time {wake_up!r} is not a time")
    if rate not in (5, 10):
        raise ModelError(f"rate {rate!r} Gb/s is not 5 or 10")
    fill_words = lead_words() if fill_words is None else fill_words
    word = WORD_BITS / (rate * 1e9)
    return int(math.ceil(wake_up / word - 1e-9)) + fill_words + 1


def word_clean(levels, bits, threshold_shift):
    """True when every bit of a word lands on its own side of the shifted threshold."""
    levels = np.asarray(levels, dtype=float) - threshold_shift
    return bool(np.all((levels > 0) == (np.asarray(bits) == 1)))


# -----------------------------------------------------------------------------
# Bit-by-bit run
# -----------------------------------------------------------------------------
def skews(seed=SKEW_SEED, pins=PINS, span=SKEW_SPAN, lane_pin=LANE_PIN):
    """Fixed pin skews (s), spread over at most span, the lane pin at zero."""
    draw = np.random.default_rng(seed).uniform(0, span, pins)
    return draw - draw[lane_pin]


def termination(params):
    f_table, z_table = params.z_freq, params.z_in

    def z_load(f):
        f = np.clip(f, f_table[0], f_table[-1])
        return np.interp(f, f_table, z_table.real) + 1j * np.interp(f, f_table, z_table.imag)
    return z_load


def sampler_input(params, streams, ui, shifts, t):
    """Sampler input less VREF of the middle trace of three."""
    line = channel.default_line()
    emfs = [source_wave(bits, ui, t, params, shift) for bits, shift in zip(streams, shifts)]
    far = respond(line, emfs, DT, params.r_source, termination(params), params.cscale,
                  rest=params.trip)
    return cascade(far[1] - params.trip, DT, params)


def strobe_crossings(params, strobe, ui, t):
    """Rising crossings (s) of DQS_t over DQS_c at the receive pads."""
    line = channel.default_line()
    emfs = [source_wave(strobe, ui, t, params), source_wave(1 - np.asarray(strobe), ui, t, params)]
    far = respond(line, emfs, DT, params.r_source, termination(params), params.cscale,
                  rest=params.trip)
    return crossings(t, far[0] - far[1], 0.0), crossings(t, far[0] - far[1], 0.0, rising=False)


def clock_edges(params, strobe, ui, t, rate):
    """CK and CKB rising edges (s) at the sampler, before the aperture offset."""
    rise, fall = strobe_crossings(params, strobe, ui, t)
    ck = rise + params.ck_phase[rate] + params.added_delay
    ckb = rise + params.ckb_phase[rate] + params.added_delay
    return ck, ckb


def nearest_phase(edges, bit_times):
    """Median offset (s) of sampling instants from their nearest bit centre."""
    edges = edges[(edges > bit_times[0]) & (edges < bit_times[-1])]
    if edges.size < 4:
        raise ModelError("fewer than four sampling edges inside the compared bits")
    index = np.clip(np.searchsorted(bit_times, edges), 1, bit_times.size - 1)
    before, after = bit_times[index - 1], bit_times[index]
    centre = np.where(edges - before < after - edges, before, after)
    return float(np.median(edges - centre))


def lane_case(params, rate):
    ui = 1e-9 / rate
    count = stimulus.prbs_count(127)
    victim, aggressor_a, aggressor_b, strobe = stimulus.bit_pattern(ui, count)
    total = len(victim)
    t = np.arange(0, (total + 4) * ui, DT)
    y = sampler_input(params, [aggressor_a, victim, aggressor_b], ui, [0, 0, 0], t)
    start = stimulus.PREAMBLE_UI * ui
    align = measure.find_bit_times(t, y, 0.0, np.asarray(victim[stimulus.PREAMBLE_UI:]), ui, start,
                                   max_delay=stimulus.MAX_DELAY)
    return t, y, align, strobe, ui


def lane_eye(params, rate=10):
    """Eye and margins of the lane's own case on the model, measured as the lane does."""
    params.check()
    if not math.isfinite(params.ck_phase.get(rate, math.nan)):
        raise ModelError(f"the parameters hold no sampling clock phase at {rate} Gb/s")
    t, y, align, strobe, ui = lane_case(params, rate)
    ck, ckb = clock_edges(params, strobe, ui, t, rate)
    opening = measure.eye(t, y, 0.0, align.bit_times, align.bits, ui)
    lefts, rights = [], []
    for edges in (ck, ckb):
        phase = nearest_phase(edges + params.aperture, align.bit_times)
        left, right = measure.margins(t, y, 0.0, align.bit_times, align.bits, ui, phase)
        lefts.append(left)
        rights.append(right)
    return dict(eye_height_mv=opening.height_mv, eye_width_ui=opening.width_ui,
                left_margin_ps=min(lefts) * 1e12, right_margin_ps=min(rights) * 1e12)


def centre_delay(params, rate=10):
    """Delay (s) to add to the rising sampler's instant at the parameters'
    code to put it on the middle of the eye's open run."""
    params.check()
    t, y, align, strobe, ui = lane_case(params, rate)
    ck, _ = clock_edges(params, strobe, ui, t, rate)
    opening = measure.eye(t, y, 0.0, align.bit_times, align.bits, ui)
    if opening.height_mv <= 0:
        raise ModelError("the model's eye is shut, so it has no centre")
    centre = (opening.right_ui - opening.left_ui) * ui / 2
    phase = nearest_phase(ck + params.aperture, align.bit_times)
    return float(np.mod(centre - phase, ui))


# -----------------------------------------------------------------------------
# Margin at 1e-12
# -----------------------------------------------------------------------------
def band_margins(t, y, bit_times, bits, ui, instant, band, step=0.25e-12):
    """Left and right margins (s) at an instant where ones must exceed +band
    and zeros lie below -band at the decision threshold."""
    half = int(math.ceil(ui / step))
    phases = instant + step * np.arange(-half, half + 1)
    levels = np.interp((bit_times[:, None] + phases[None, :]).ravel(), t, y).reshape(bits.size, -1)
    ones = bits == 1
    open_ = (levels[ones].min(axis=0) > band) & (levels[~ones].max(axis=0) < -band)
    if not open_[half]:
        return 0.0, 0.0
    closed = np.flatnonzero(~open_)
    left = closed[closed < half]
    right = closed[closed > half]
    if left.size == 0 or right.size == 0:
        raise ModelError("eye stays open over a whole UI, so no margin edge was found")
    return float(step * (half - left[-1])), float(step * (right[0] - half))


def byte_run(params, rate=10, bits=127, seed=SKEW_SEED):
    """Sampler input of every pin of the byte, with its skew, on one time grid."""
    ui = 1e-9 / rate
    pin_skews = skews(seed)
    total = bits + 16
    streams = [prbs.prbs7(total, seed=PIN_SEEDS[k]) for k in range(PINS + 2)]
    outer = [0.0] + list(pin_skews) + [0.0]
    t = np.arange(0, (total + 4) * ui, DT)
    waves = []
    for pin in range(PINS):
        trio = [streams[pin], streams[pin + 1], streams[pin + 2]]
        waves.append(sampler_input(params, trio, ui, outer[pin:pin + 3], t))
    return t, waves, streams[1:PINS + 1], pin_skews, ui


def timing_margin(params, rate=10):
    """Estimated timing margin (s) at 1e-12 of the worst pin and sampler, and the
    worst left and right sides."""
    params.check()
    t, waves, streams, pin_skews, ui = byte_run(params, rate)
    band = OFFSET_LIMIT + Q_1E12 * NOISE_RMS
    jitter = Q_1E12 * JITTER_RMS
    duty = params.duty_error
    worst = (math.inf, 0.0, 0.0)
    for pin in range(PINS):
        start = 8 * ui + pin_skews[pin]
        sent = np.asarray(streams[pin][8:])
        align = measure.find_bit_times(t, waves[pin], 0.0, sent, ui, start, max_delay=400e-12)
        opening = measure.eye(t, waves[pin], 0.0, align.bit_times, align.bits, ui)
        # training centres the rising sampler on its pass window
        centre = (opening.right_ui - opening.left_ui) * ui / 2
        for instant in (centre, centre + duty):
            for residual in (-HALF_STEP, HALF_STEP):
                left, right = band_margins(t, waves[pin], align.bit_times, align.bits, ui,
                                           instant + residual, band)
                side = min(left, right) - jitter
                if side < worst[0]:
                    worst = (side, left - jitter, right - jitter)
    side, left, right = worst
    return max(0.0, 2 * side), left, right


# -----------------------------------------------------------------------------
# Idle exit and ZQ search
# -----------------------------------------------------------------------------
def wake_up(params, rate):
    return max(params.vref_settle, params.gck_first[rate])


def zq_search(params):
    """Code a 5-bit binary search settles on: the lowest code whose node,
    with the comparator offset, lies below the tap."""
    if len(params.zq_nodes) != 32:
        raise ModelError("the model holds no ZQ node table")
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if params.zq_nodes[trial - 1] + params.zq_offset >= params.zq_tap:
            code = trial
    return code



def first_clean_word(params, rate, t, y, align, ui, words_limit=4096):
    """Idle-exit words, checked bit by bit against VREF's remaining error."""
    words = idle_exit_words(wake_up(params, rate), rate)
    trace_t, trace_v = params.vref_trace
    word = WORD_BITS * ui
    levels = np.interp(align.bit_times, t, y)
    for count in range(words, words + words_limit):
        error = float(np.interp(count * word, trace_t, trace_v, right=0.0))
        start = (count % (levels.size // WORD_BITS)) * WORD_BITS
        if word_clean(levels[start:start + WORD_BITS], align.bits[start:start + WORD_BITS], error):
            return count
    raise ModelError(f"no error-free word within {words_limit} words of the wake-up time")


