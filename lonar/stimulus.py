# =============================================================================
# stimulus.py    Read stimulus shared by the lane and the model
# =============================================================================

import math

from lonar import prbs

PREAMBLE_UI = 8          # strobe held low before its first edge
LEAD_WORDS = 2           # words skipped while dividers and demux fill
VICTIM_SEED = 0x7F
AGGRESSOR_SEEDS = (0x35, 0x4A)
MAX_DELAY = 400e-12      # pad-to-sampler latency searched for the eye
EDGE = 15e-12            # far-end source edges
MAX_STEP = 1.5e-12       # transient step limit of a sending run (doc/notes/lane_time_step.rst)


def pwl(bits, ui, vdd, hold=0.0):
    """Bits as a PWL with EDGE-long transitions, first bit at t = hold."""
    level = int(bits[0])
    points = [(0.0, level * vdd)]
    for index, bit in enumerate(bits):
        t = hold + index * ui
        if bit != level:
            points += [(t, level * vdd), (t + EDGE, bit * vdd)]
            level = bit
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def bit_pattern(ui, count):
    """Data from t = 0 on every trace, strobe low through the preamble."""
    total = PREAMBLE_UI + count
    victim = prbs.prbs7(total, seed=VICTIM_SEED)
    aggressor_a = prbs.prbs7(total, seed=AGGRESSOR_SEEDS[0])
    aggressor_b = prbs.prbs7(total, seed=AGGRESSOR_SEEDS[1])
    strobe = [0] * PREAMBLE_UI + [1 - (index % 2) for index in range(count)]
    return victim, aggressor_a, aggressor_b, strobe


def prbs_count(bits):
    """Bits sent after the preamble so that at least `bits` are recovered."""
    return bits + (LEAD_WORDS + 2) * 8


# -----------------------------------------------------------------------------
# Read bursts
# -----------------------------------------------------------------------------
READ_STATIC = 2.5e-9     # s, strobe held low before a read
READ_TOGGLES = 2         # strobe periods of toggling preamble
POSTAMBLE = 24           # strobe periods after the last bit
READ_TAIL_UI = 4         # strobe low after the postamble
TRAIN_SEEDS = (0x35, 0x4A, 0x11, 0x5B, 0x26, 0x63, 0x1C, 0x48)
OUTER_SEEDS = (0x7F, 0x3D)


def training_bits(count):
    """PRBS7 of each pin from its own seed, the first bit of the burst first."""
    return [prbs.prbs7(count, seed=seed) for seed in TRAIN_SEEDS]


def outer_bits(count):
    """PRBS7 of the traces beside pin 0 and pin 7."""
    return [prbs.prbs7(count, seed=seed) for seed in OUTER_SEEDS]


def read_pattern(data, ui, static=READ_STATIC, postamble=None):
    """Traces and strobe of one read, one entry a UI: the strobe low for at
    least `static` s, READ_TOGGLES periods of toggling preamble, the burst and
    `postamble` periods (POSTAMBLE by default), then low again. Every trace is
    low outside the burst. Returns the traces, the strobe and the UI index of
    the first data bit."""
    postamble = POSTAMBLE if postamble is None else postamble
    count = len(data[0])
    if count < 1 or any(len(bits) != count for bits in data):
        raise ValueError("a read needs the same number of bits, at least one, on every trace")
    quiet = int(math.ceil(static / ui - 1e-9))
    first = quiet + 2 * READ_TOGGLES
    toggles = 2 * READ_TOGGLES + count + 2 * postamble
    toggles += toggles % 2
    total = quiet + toggles + READ_TAIL_UI
    strobe = [0] * total
    for index in range(toggles):
        strobe[quiet + index] = 1 - index % 2
    traces = []
    for bits in data:
        trace = [0] * total
        trace[first:first + count] = [int(bit) for bit in bits]
        traces.append(trace)
    return traces, strobe, first


# -----------------------------------------------------------------------------
# Lane read
# -----------------------------------------------------------------------------
# The transistor lane holds its sources for a power-up time first, so its
# static part after that can be short. Its run ends once the last word has
# been captured, well inside the postamble that a read gives the gate.
LANE_BITS      = 128      # eight words
LANE_STATIC    = 1.2e-9   # s, static strobe after the power-up hold
LANE_POSTAMBLE = 12       # strobe periods simulated after the last bit


def lane_read(ui, bits=LANE_BITS):
    """The lane's read, PRBS7 on the victim and on both neighbours.
    Returns the traces (neighbour, victim, neighbour), the strobe and the UI
    index of the first data bit."""
    data = [prbs.prbs7(bits, seed=AGGRESSOR_SEEDS[0]), prbs.prbs7(bits, seed=VICTIM_SEED),
            prbs.prbs7(bits, seed=AGGRESSOR_SEEDS[1])]
    return read_pattern(data, ui, LANE_STATIC, LANE_POSTAMBLE)


def lane_end(ui, first, bits=LANE_BITS):
    """UI index at which the lane's run ends, the end of its postamble."""
    return first + bits + 2 * LANE_POSTAMBLE
