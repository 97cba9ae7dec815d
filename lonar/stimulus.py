# =============================================================================
# stimulus.py    Read stimulus shared by the lane and the model
# =============================================================================

from lonar import prbs

PREAMBLE_UI = 8          # strobe held low before its first edge
GATE_OPEN_UI = 4         # GATE_EN rises this far into the preamble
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
