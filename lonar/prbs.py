# =============================================================================
# prbs.py    PRBS7 pattern source for lane benches
# =============================================================================

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits as a uint8 array of 0/1, `count` bits long."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"PRBS7 seed must be an integer, got {seed!r}")
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")

    # The seed holds the last seven bits sent, the oldest in bit 6.
    state = int(seed)
    bits = np.empty(int(count), dtype=np.uint8)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits
