# =============================================================================
# model.py    Bit-by-bit receive model of the byte lane
# =============================================================================

import dataclasses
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

CODES       = 128            # delay codes
ZQ_CODES    = 32
ZQ_REF      = 40.0           # Ohm, external ZQ resistor
# Demux outputs change this long after the CK edge that follows E, from the
# demux datasheet's 229 to 250 ps after a CK4 rise at 10 Gb/s. A capture
# timing that gives the first QR and QF change replaces it.
DEMUX_DELAY = 55e-12         # s
GATE_LEAD   = 1e-9           # s, GATE_EN ahead of the first rising strobe crossing
GRID_TAIL   = 1.5e-9         # s of waveform after the strobe's last UI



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
    delay_table: tuple = ()      # s over code 0, codes 0 to 127
    capture:     dict = field(default_factory=dict)     # rate -> framing, see capture_timing

    # idle exit
    idle_current: float = 0.0            # A
    vref_settle:  float = 0.0            # s after EN
    gck_first:    dict = field(default_factory=dict)    # rate -> s after EN
    vref_trace:   tuple = ()             # (s after EN, V from final)

    # ZQ
    zq_nodes:    tuple = ()              # V for codes 0 to 31
    zq_tap:      float = float("nan")    # V
    zq_offset:   float = 0.0             # V, comparator
    zq_trip:     tuple = ()              # V, replica trip point for codes 0 to 31
    zq_tau:      float = float("nan")    # s, tap time constant
    zq_tap_idle: float = float("nan")    # V, tap with VREF off

    def check(self):
        """Raise on any field that no simulation could have given."""
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, (float, int)) and not isinstance(value, bool):
                if item.name not in UNMEASURED and not math.isfinite(value):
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
        if self.delay_table:
            table = np.asarray(self.delay_table, dtype=float)
            if table.shape != (CODES,) or not np.all(np.isfinite(table)):
                raise ModelError(f"delay table holds {table.size} entries or non-finite ones, not {CODES}")
            if table[0] != 0 or np.abs(table).max() > 1e-9:
                raise ModelError("delay table is not taken over code 0 or exceeds 1 ns")
        for name, count in (("zq_nodes", ZQ_CODES), ("zq_trip", ZQ_CODES)):
            values = getattr(self, name)
            if values and (len(values) != count or not np.all(np.isfinite(values))):
                raise ModelError(f"{name} holds {len(values)} entries or non-finite ones, not {count}")
        for rate, timing in self.capture.items():
            for key in ("ck_first", "rck_first"):
                if not math.isfinite(timing.get(key, math.nan)):
                    raise ModelError(f"capture timing at {rate} Gb/s has no {key}")
        return self


# fields that stay NaN until the full characterisation gives them
UNMEASURED = {"zq_tap", "zq_tau", "zq_tap_idle"}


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


def respond(line, emfs, dt, z_source, z_load, cscale=1.0, far_pad=True, rest=0.0, cache=None):
    """Far-end voltages of coupled traces driven by EMF waveforms on a dt grid.
    z_source and z_load are numbers or functions of frequency. A cache dict
    keeps the transfer between calls with the same line, terminations, dt
    and length."""
    emfs = np.asarray(emfs, dtype=float) - rest
    count, points = emfs.shape
    size = 1 << int(math.ceil(math.log2(2 * points)))
    # padded with the first values, so that the wrap of the FFT reads as rest before t = 0
    padded = np.concatenate([emfs, np.repeat(emfs[:, :1], size - points, axis=1)], axis=1)
    f = np.fft.rfftfreq(size, dt)
    zs = z_source(f) if callable(z_source) else z_source
    zl = z_load(f) if callable(z_load) else z_load
    key = (size, count, far_pad)
    h = cache.get(key) if cache is not None else None
    if h is None:
        h = transfer(line, f, count, zs, zl, cscale, far_pad)
        if cache is not None:
            cache[key] = h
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
CONTROLLER_CLOCK = 1.6e-9    # s, 625 MHz
STATIC_PREAMBLE  = 2.5e-9    # s, strobe held low before a read
TOGGLING_PERIODS = 2         # strobe periods of preamble before the first bit


def lead_words():
    return stimulus.LEAD_WORDS


def first_bit_time(wake_up, rate):
    """First data bit (s after EN) of the first read after idle exit: the
    wake-up time in whole controller clocks, the static preamble, then its
    toggling periods."""
    if not wake_up >= 0 or not math.isfinite(wake_up):
        raise ModelError(f"wake-up time {wake_up!r} is not a time")
    if rate not in (5, 10):
        raise ModelError(f"rate {rate!r} Gb/s is not 5 or 10")
    wait = math.ceil(wake_up / CONTROLLER_CLOCK - 1e-9) * CONTROLLER_CLOCK
    return wait + STATIC_PREAMBLE + TOGGLING_PERIODS * 2e-9 / rate


def idle_exit_words(wake_up, rate, fill_words=None):
    """Word clocks from EN rising to the first error-free word: the word
    clocks up to the first data bit, the words that fill the demux and
    gearbox, and the word itself."""
    fill_words = lead_words() if fill_words is None else fill_words
    word = WORD_BITS / (rate * 1e9)
    return int(math.ceil(first_bit_time(wake_up, rate) / word - 1e-9)) + fill_words + 1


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


def sampler_input(params, streams, ui, shifts, t, cache=None):
    """Sampler input less VREF of the middle trace of three."""
    line = channel.default_line()
    emfs = [source_wave(bits, ui, t, params, shift) for bits, shift in zip(streams, shifts)]
    far = respond(line, emfs, DT, params.r_source, termination(params), params.cscale,
                  rest=params.trip, cache=cache)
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


def lane_read_case(params, rate, shifts=(0.0, 0.0, 0.0)):
    """The lane's read on the model: sampler input of the victim between its
    two neighbours, each trace at its own skew (s), and the victim's data
    bits placed on it."""
    ui = check_rate(rate)
    (neighbour_a, victim, neighbour_b), strobe, first = stimulus.lane_read(ui)
    shifts = [float(shift) for shift in shifts]
    if len(shifts) != 3:
        raise ModelError(f"the lane's read needs three skews, got {shifts}")
    t = np.arange(0, (len(strobe) + 4) * ui, DT)
    y = sampler_input(params, [neighbour_a, victim, neighbour_b], ui, shifts, t)
    data = np.asarray(victim[first:first + stimulus.LANE_BITS])
    align = measure.find_bit_times(t, y, 0.0, data, ui, first * ui + shifts[1], max_delay=stimulus.MAX_DELAY)
    return t, y, align, strobe, ui


def lane_eye(params, rate=10, shifts=(0.0, 0.0, 0.0)):
    """Eye and margins of the lane's read on the model, measured as the lane
    does, with the line at the parameters' delay code."""
    params.check()
    if not math.isfinite(params.ck_phase.get(rate, math.nan)):
        raise ModelError(f"the parameters hold no sampling clock phase at {rate} Gb/s")
    t, y, align, strobe, ui = lane_read_case(params, rate, shifts)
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
# Reads with the toggling preamble
# -----------------------------------------------------------------------------
@dataclass
class Burst:
    rate:      int
    ui:        float             # s
    t:         np.ndarray        # s, from the start of the strobe's static low
    waves:     np.ndarray        # V, sampler input less VREF, one row a pin
    data:      np.ndarray        # bits sent, one row a pin
    first:     int               # UI of the first data bit at the far end
    pin_skews: np.ndarray        # s
    pad_rise:  np.ndarray        # s, rising crossings of DQS_t over DQS_c at the pads
    pad_fall:  np.ndarray        # s

    @property
    def first_edge(self):
        """First rising strobe crossing at the pads (s), the origin of the capture timing."""
        return float(self.pad_rise[0])

    @property
    def gate_open(self):
        """GATE_EN rise (s), inside the static part of the preamble."""
        return self.first_edge - GATE_LEAD


def check_rate(rate):
    if rate not in (5, 10):
        raise ModelError(f"rate {rate!r} Gb/s is not 5 or 10")
    return 1e-9 / rate


def read_burst(params, rate, data=None, count=128, static=stimulus.READ_STATIC, seed=SKEW_SEED,
               pin_skews=None):
    """One read of the byte: the strobe low for `static` s, two periods of
    toggling preamble, the burst and 24 periods of postamble, every DQ pin low
    outside the burst. data holds eight rows of bits, or None for the
    training pattern (PRBS7 from stimulus.TRAIN_SEEDS, count bits a pin).
    The traces beside pin 0 and pin 7 carry PRBS7 from 0x7F and 0x3D in the
    same burst. Returns a Burst with each pin's sampler input on one time
    grid, the pin skews (those given, or skews(seed)) and the strobe's pad
    crossings."""
    params.check()
    ui = check_rate(rate)
    if data is None:
        data = stimulus.training_bits(count)
    data = np.asarray(data)
    if data.ndim != 2 or data.shape[0] != PINS or data.shape[1] < 1 or not np.all((data == 0) | (data == 1)):
        raise ModelError(f"read data must be {PINS} rows of bits, got shape {data.shape}")
    data = data.astype(int)
    outer = stimulus.outer_bits(data.shape[1])
    traces, strobe, first = stimulus.read_pattern([outer[0], *data, outer[1]], ui, static)

    t = np.arange(0, len(strobe) * ui + GRID_TAIL, DT)
    pin_skews = skews(seed) if pin_skews is None else np.asarray(pin_skews, dtype=float)
    if pin_skews.shape != (PINS,) or not np.all(np.isfinite(pin_skews)):
        raise ModelError(f"pin skews must be {PINS} finite times, got {pin_skews}")
    shifts = [0.0] + list(pin_skews) + [0.0]
    cache = {}
    waves = np.array([sampler_input(params, traces[pin:pin + 3], ui, shifts[pin:pin + 3], t, cache)
                      for pin in range(PINS)])
    rise, fall = strobe_crossings(params, strobe, ui, t)
    edges = int(np.sum(np.diff(strobe) == 1))
    if rise.size != edges or fall.size != edges:
        raise ModelError(f"strobe gave {rise.size} rising and {fall.size} falling crossings "
                         f"for {edges} periods")
    return Burst(rate, ui, t, waves, data, first, pin_skews, rise, fall)


# -----------------------------------------------------------------------------
# Sampling, demux and capture
# -----------------------------------------------------------------------------
def line_delay(params, code):
    """Delay (s) that the line adds at a code over code 0."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise ModelError(f"delay code {code!r} is outside 0 to {CODES - 1}")
    code = int(code)
    if params.delay_table:
        return float(params.delay_table[code])
    if code == 0:
        return 0.0
    if code == params.delay_code:
        return params.added_delay
    raise ModelError(f"the parameters hold no delay table, so code {code} has no delay")


def capture_timing(params, rate):
    """Framing at a rate, times in s after the first rising strobe crossing
    at the pads after the gate opens, at code 0: ck_first and rck_first
    (first CK and RCK rises), ck4_edge and rck_edge (index of the CK and GCK
    rising edge that raises the first CK4 and RCK, 0 by the divider
    datasheet), and qr_first and qf_first (first demux output change) where
    measured."""
    timing = params.capture.get(rate)
    if timing is None:
        raise ModelError(f"the parameters hold no capture timing at {rate} Gb/s")
    timing = dict(timing)
    for key in ("ck_first", "rck_first"):
        if not math.isfinite(timing.get(key, math.nan)):
            raise ModelError(f"capture timing at {rate} Gb/s has no {key}")
    timing.setdefault("ck4_edge", 0)
    timing.setdefault("rck_edge", 0)
    for key in ("ck4_edge", "rck_edge"):
        if int(timing[key]) != timing[key] or not 0 <= timing[key] < 4:
            raise ModelError(f"capture timing {key} = {timing[key]!r} is not an edge index 0 to 3")
        timing[key] = int(timing[key])
    return timing


def clock_latency(params, rate):
    """Pad crossing to CK rise (s) at code 0, the steady phase placed in the
    strobe period that the first CK edge after the opening gives."""
    period = 2 * check_rate(rate)
    phase = params.ck_phase.get(rate, math.nan)
    if not math.isfinite(phase):
        raise ModelError(f"the parameters hold no sampling clock phase at {rate} Gb/s")
    first = capture_timing(params, rate)["ck_first"]
    latency = phase + round((first - phase) / period) * period
    if abs(latency - first) > period / 4:
        raise ModelError(f"first CK edge at {first * 1e12:.1f} ps lies {(first - latency) * 1e12:.1f} ps "
                         f"off the steady phase")
    return latency


def ckb_lag(params, rate):
    """CKB rise after CK rise (s), near one UI."""
    period = 2 * check_rate(rate)
    return float(np.mod(params.ckb_phase[rate] - params.ck_phase[rate], period))


def vref_error(params, after_en):
    """VREF less its final value (V) at times after EN (s), its idle error before EN."""
    if len(params.vref_trace) != 2 or len(params.vref_trace[0]) < 2:
        raise ModelError("the parameters hold no VREF trace")
    trace_t, trace_v = (np.asarray(part, dtype=float) for part in params.vref_trace)
    return np.interp(after_en, trace_t, trace_v, left=trace_v[0], right=0.0)


def demux_words(bits, ck4_edge, stale=0):
    """Demux nibbles (bit i is Qi) of one sampler's decisions, one a CK4
    rising edge, and the index E of the CK edge that raised it. Q3 holds the
    bit taken at E and Q0 the one taken three edges earlier. Bits from before
    the opening read as stale. A word appears only once the CK edge after E
    has come."""
    bits = np.asarray(bits, dtype=int)
    raised = np.arange(ck4_edge, bits.size - 1, 4)
    nibbles = np.zeros(raised.size, dtype=int)
    for slot in range(4):
        index = raised - 3 + slot
        taken = np.where(index >= 0, bits[np.clip(index, 0, None)], stale)
        nibbles |= taken << slot
    return nibbles, raised


def sampler_capture(edges, bits, ck4_edge, change, rck, stale=0):
    """Nibbles of one sampler's demux that the gearbox takes at each RCK rise,
    and the smallest distance (s) from an RCK rise to a nibble change. edges
    are the sampler's clock rises, bits its decisions at them, and a nibble
    changes `change` after the clock edge that follows the one raising CK4.
    Before the first change the outputs read as stale."""
    nibbles, raised = demux_words(bits, ck4_edge, stale)
    changed = edges[raised + 1] + change
    latest = np.searchsorted(changed, rck, side="left") - 1
    taken = np.where(latest >= 0, nibbles[np.clip(latest, 0, None)], 15 * stale)
    margin = np.abs(changed[:, None] - rck[None, :]).min() if changed.size else math.inf
    return taken, margin


def sampler_sources(edges, ck4_edge, change, rck):
    """Index of the clock edge whose decision is Q0 of the nibble that the
    gearbox takes at each RCK rise (Q1 to Q3 follow it), -1 where the outputs
    still read as stale. Arguments as in sampler_capture."""
    raised = np.arange(ck4_edge, np.asarray(edges).size - 1, 4)
    changed = np.asarray(edges)[raised + 1] + change
    latest = np.searchsorted(changed, rck, side="left") - 1
    return np.where(latest >= 0, raised[np.clip(latest, 0, None)] - 3, -1)


@dataclass
class Capture:
    rck:        np.ndarray       # s, RCK rising edges on the burst's time axis
    qr:         np.ndarray       # nibble captured at each RCK edge, one row a pin
    qf:         np.ndarray
    gate_open:  float            # s
    first_edge: float            # s
    margin:     np.ndarray       # s, nearest QR and QF change to an RCK edge, one row a pin
    instants:   list             # per pin, (rising, falling) sampling instants in s
    bits:       list             # per pin, (rising, falling) decisions
    sources:    list = None      # per pin, (rising, falling) sampler_sources at each RCK edge


def pin_offsets(offset):
    offset = np.asarray(offset, dtype=float)
    if offset.ndim == 0:
        return np.full((PINS, 2), float(offset))
    if offset.shape == (PINS,):
        return np.repeat(offset[:, None], 2, axis=1)
    if offset.shape == (PINS, 2):
        return offset
    raise ModelError(f"offsets must be one value, one a pin or one a pin and sampler, got {offset.shape}")


def pin_codes(codes):
    codes = np.broadcast_to(np.asarray(codes), (PINS,)) if np.ndim(codes) == 0 else np.asarray(codes)
    if codes.shape != (PINS,):
        raise ModelError(f"delay codes must be one value or one a pin, got {codes.shape}")
    return [int(code) for code in codes]


def capture(params, burst, codes, offset=0.0, en_time=None, stale=0):
    """Demux words that the gearbox captures on every RCK rising edge of a
    read, with each pin's line at its delay code (one code, or eight).
    Each sampler decides at its clock's rise plus the aperture offset with
    the threshold at `offset` (V, one value, eight, or eight pairs of rising
    and falling). With en_time (s on the burst's axis, EN's rise after idle)
    the threshold also carries VREF's remaining error at each instant, as in
    a read after the idle exit. stale is the demux content from before the
    opening. Returns a Capture: RCK edge times and the QR and QF nibbles
    (bit i is Qi) of each pin at each edge, ready to drive rck, qr and qf
    with rst_div released at gate_open."""
    rate = burst.rate
    timing = capture_timing(params, rate)
    codes = pin_codes(codes)
    offsets = pin_offsets(offset)
    if en_time is not None:
        awake = en_time + params.gck_first.get(rate, math.nan)
        if not burst.gate_open >= awake:
            raise ModelError(f"the gate opens {(awake - burst.gate_open) * 1e9:.2f} ns before GCK "
                             f"has its first full-swing edge")

    # clocks at code 0
    ck0 = burst.pad_rise + clock_latency(params, rate)
    lags = (0.0, ckb_lag(params, rate))
    changes = []
    for side, key in enumerate(("qr_first", "qf_first")):
        if key in timing:
            reference = ck0[timing["ck4_edge"] + 1] + lags[side]
            changes.append(burst.first_edge + timing[key] - reference)
        else:
            changes.append(DEMUX_DELAY)

    # RCK from the reference divider, ahead of the lines
    start = timing["rck_edge"]
    rck = burst.pad_rise[start::4] + (burst.first_edge + timing["rck_first"] - burst.pad_rise[start])

    words = np.zeros((2, PINS, rck.size), dtype=int)
    margin = np.zeros((PINS, 2))
    instants, decided, sources = [], [], []
    for pin in range(PINS):
        pair_instants, pair_bits, pair_sources = [], [], []
        for side in range(2):
            edges = ck0 + line_delay(params, codes[pin]) + lags[side]
            when = edges + params.aperture
            if when[-1] > burst.t[-1]:
                raise ModelError(f"pin {pin}: sampling instants run past the waveform")
            threshold = offsets[pin, side]
            if en_time is not None:
                threshold = threshold + vref_error(params, when - en_time)
            bits = (np.interp(when, burst.t, burst.waves[pin]) > threshold).astype(int)
            words[side, pin], margin[pin, side] = sampler_capture(edges, bits, timing["ck4_edge"],
                                                                  changes[side], rck, stale)
            pair_instants.append(when)
            pair_bits.append(bits)
            pair_sources.append(sampler_sources(edges, timing["ck4_edge"], changes[side], rck))
        instants.append(tuple(pair_instants))
        decided.append(tuple(pair_bits))
        sources.append(tuple(pair_sources))
    return Capture(rck, words[0], words[1], burst.gate_open, burst.first_edge, margin, instants, decided,
                   sources)


def ordered_bits(result, pin):
    """A pin's captured bits in time order as the gearbox orders them:
    QR.Q0, QF.Q0, QR.Q1, QF.Q1, ..., QR.Q3, QF.Q3 at each RCK edge."""
    qr, qf = result.qr[pin], result.qf[pin]
    out = np.zeros((qr.size, 8), dtype=int)
    for slot in range(4):
        out[:, 2 * slot] = (qr >> slot) & 1
        out[:, 2 * slot + 1] = (qf >> slot) & 1
    return out.ravel()


# -----------------------------------------------------------------------------
# Eyes and sampling instants
# -----------------------------------------------------------------------------
def wrap(value, span):
    return np.mod(np.asarray(value, dtype=float) + span / 2, span) - span / 2


def circular_median(values, span):
    """Median of values taken modulo span, in [-span/2, span/2)."""
    values = wrap(values, span)
    if values.size == 0:
        raise ModelError("no values to take the median of")
    reference = values[0]
    return float(wrap(np.median(reference + wrap(values - reference, span)), span))


@dataclass
class PinEye:
    centre:    float             # s, middle of the open run of the first data bit
    width_ui:  float
    height_mv: float


def pin_eyes(params, burst):
    """Eye of every pin on a read of the training pattern (or any burst with
    at least eight ones and eight zeros a pin), measured as the lane measures
    its eye, with the centre of the eye's open run as a time on the burst's
    axis for the first data bit (later bits lie whole UIs after it)."""
    ui = burst.ui
    eyes = []
    for pin in range(PINS):
        start = burst.first * ui + burst.pin_skews[pin]
        align = measure.find_bit_times(burst.t, burst.waves[pin], 0.0, burst.data[pin], ui, start,
                                       max_delay=stimulus.MAX_DELAY)
        if align.inverted:
            raise ModelError(f"pin {pin}: the eye opens only with the bits inverted")
        opening = measure.eye(burst.t, burst.waves[pin], 0.0, align.bit_times, align.bits, ui)
        if opening.height_mv <= 0:
            raise ModelError(f"pin {pin}: the eye is shut, so it has no centre")
        centre = align.bit_times[0] + (opening.right_ui - opening.left_ui) * ui / 2
        eyes.append(PinEye(float(centre), opening.width_ui, opening.height_mv))
    return eyes


def steady_instants(params, burst, code, side=0):
    """Sampling instants (s) of the rising (side 0) or falling (1) sampler at
    a code, one a strobe period, from the steady clock phase."""
    edges = burst.pad_rise + params.ck_phase[burst.rate] + line_delay(params, code) + params.aperture
    return edges + (ckb_lag(params, burst.rate) if side else 0.0)


def sampling_offsets(params, burst, codes, eyes=None):
    """Sampling instant less the middle of the pin's eye (s), modulo one UI
    in [-UI/2, UI/2), for the rising and falling sampler of every pin at its
    code (one code, or eight). Shape (8, 2)."""
    codes = pin_codes(codes)
    eyes = pin_eyes(params, burst) if eyes is None else eyes
    if not math.isfinite(params.ck_phase.get(burst.rate, math.nan)):
        raise ModelError(f"the parameters hold no sampling clock phase at {burst.rate} Gb/s")
    out = np.zeros((PINS, 2))
    for pin in range(PINS):
        for side in range(2):
            when = steady_instants(params, burst, codes[pin], side)
            out[pin, side] = circular_median(when - eyes[pin].centre, burst.ui)
    return out


def centre_codes(params, burst, eyes=None, side=0, last=CODES - 1):
    """Code of each pin from 0 to last whose instant (rising sampler, or
    falling with side 1) lies nearest its eye's middle, and that instant's
    offset (s)."""
    eyes = pin_eyes(params, burst) if eyes is None else eyes
    if int(last) != last or not 0 <= last < CODES:
        raise ModelError(f"last code {last!r} is outside 0 to {CODES - 1}")
    table = np.array([sampling_offsets(params, burst, code, eyes)[:, side] for code in range(int(last) + 1)])
    best = np.argmin(np.abs(table), axis=0)
    return [int(code) for code in best], table[best, np.arange(PINS)]


# -----------------------------------------------------------------------------
# ZQ with the tap's settling
# -----------------------------------------------------------------------------
def zq_tap_at(params, after_en):
    """Comparator tap (V) at times after EN (s): its idle level before EN,
    then settling to the settled tap with the tap's time constant."""
    if not (math.isfinite(params.zq_tau) and params.zq_tau > 0 and math.isfinite(params.zq_tap_idle)
            and math.isfinite(params.zq_tap)):
        raise ModelError("the parameters hold no settled tap, tap idle level or time constant")
    after_en = np.asarray(after_en, dtype=float)
    settling = np.exp(-np.clip(after_en, 0, None) / params.zq_tau)
    return params.zq_tap + (params.zq_tap_idle - params.zq_tap) * settling


def zq_decision(params, code, after_en, nodes=None):
    """Comparator answer (1 when the node lies above the tap) at a code, at a
    time after EN (s), from the node table (or another, e.g. zq_nodes_for)."""
    nodes = params.zq_nodes if nodes is None else nodes
    if len(nodes) != ZQ_CODES:
        raise ModelError("the model holds no ZQ node table")
    if isinstance(code, bool) or int(code) != code or not 0 <= code < ZQ_CODES:
        raise ModelError(f"ZQ code {code!r} is outside 0 to {ZQ_CODES - 1}")
    return int(nodes[int(code)] + params.zq_offset > float(zq_tap_at(params, after_en)))


def zq_resistance(params):
    """Replica resistance (Ohm) at every code, from its node against ZQ_REF."""
    if len(params.zq_nodes) != ZQ_CODES or len(params.zq_trip) != ZQ_CODES:
        raise ModelError("the model holds no ZQ node and trip table")
    nodes, trips = np.asarray(params.zq_nodes), np.asarray(params.zq_trip)
    if not np.all((trips < nodes) & (nodes < params.vdd)):
        raise ModelError("a ZQ node lies outside its trip point and VDD")
    return ZQ_REF * (nodes - trips) / (params.vdd - nodes)


def zq_nodes_for(params, resistor):
    """ZQ nodes (V) at every code with another external resistor (Ohm)."""
    if not resistor > 0:
        raise ModelError(f"external resistor {resistor!r} Ohm is not a resistance")
    rin, trips = zq_resistance(params), np.asarray(params.zq_trip)
    return tuple(float(v) for v in trips + (params.vdd - trips) * rin / (rin + resistor))


def zq_settled_code(params, resistor=ZQ_REF):
    """Code the search settles on with the tap settled, for an external resistor."""
    nodes = params.zq_nodes if resistor == ZQ_REF else zq_nodes_for(params, resistor)
    return zq_search(dataclasses.replace(params, zq_nodes=tuple(nodes)))


# -----------------------------------------------------------------------------
# Idle exit and ZQ search
# -----------------------------------------------------------------------------
def wake_up(params, rate):
    """Wake-up time (s after EN) that the logic's wait must cover: VREF
    settled and the strobe path ready with the gate shut."""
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


