# =============================================================================
# test_prbs.py    PRBS7 sequence checks
# =============================================================================

import numpy as np
import pytest

from lonar.prbs import PERIOD, prbs7


def runs(bits):
    # Rotate to start on a transition, so the wrap-around run is counted once.
    start = int(np.flatnonzero(bits != bits[-1])[0])
    bits = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(bits)) + 1
    lengths = np.diff(np.concatenate(([0], edges, [bits.size])))
    values = bits[np.concatenate(([0], edges))]
    return {value: np.bincount(lengths[values == value], minlength=8)[1:] for value in (0, 1)}


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x40, 0x55])
def test_recurrence_follows_polynomial(seed):
    history = [(seed >> (6 - index)) & 1 for index in range(7)]
    bits = np.concatenate((history, prbs7(300, seed)))
    for index in range(7, bits.size):
        assert bits[index] == bits[index - 6] ^ bits[index - 7], index


def test_known_start():
    assert prbs7(16).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x2A])
def test_period_is_127(seed):
    bits = prbs7(4 * PERIOD, seed)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[3 * PERIOD:])

    # 127 is prime, so any shorter period would be 1
    assert 0 < bits[:PERIOD].sum() < PERIOD


def test_seeds_are_shifts_of_one_sequence():
    reference = prbs7(2 * PERIOD)
    starts = set()
    for seed in range(1, 128):
        window = prbs7(PERIOD, seed)
        matches = [shift for shift in range(PERIOD)
                   if np.array_equal(window, reference[shift:shift + PERIOD])]
        assert len(matches) == 1, seed
        starts.add(matches[0])
    assert len(starts) == PERIOD


def test_balance_and_runs():
    bits = prbs7(PERIOD, 0x33)
    assert int(bits.sum()) == 64
    assert int((bits == 0).sum()) == 63

    counted = runs(bits)
    assert counted[1].tolist() == [16, 8, 4, 2, 1, 0, 1]
    assert counted[0].tolist() == [16, 8, 4, 2, 1, 1, 0]
    assert max(np.flatnonzero(counted[1])) + 1 == 7
    assert max(np.flatnonzero(counted[0])) + 1 == 6


def test_length_and_type():
    assert prbs7(0).size == 0
    bits = prbs7(1000)
    assert bits.size == 1000
    assert bits.dtype == np.uint8
    assert set(np.unique(bits)) == {0, 1}


# -----------------------------------------------------------------------------
# Bad arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True, "7f"])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs7(10, seed)


@pytest.mark.parametrize("count", [-1, 2.5, None])
def test_bad_count_raises(count):
    with pytest.raises(ValueError, match="count"):
        prbs7(count)
