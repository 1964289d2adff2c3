# ==============================================================================
# test_prbs.py             PRBS7 pattern checks
# ==============================================================================

import numpy as np
import pytest

from winbidi.prbs import PERIOD, prbs7


def longest_run(bits, value):
    longest = length = 0
    for bit in bits:
        length = length + 1 if bit == value else 0
        longest = max(longest, length)
    return longest


def test_period_is_127():
    bits = prbs7(3 * PERIOD, 0x5A)
    periods = [p for p in range(1, PERIOD + 1)
               if np.array_equal(bits[p:2 * PERIOD], bits[:2 * PERIOD - p])]
    assert periods[:1] == [127]


def test_ones_and_runs():
    # two periods, so that a run wrapping round the period is seen whole
    bits = prbs7(2 * PERIOD, 0x01)
    assert np.count_nonzero(bits[:PERIOD]) == 64
    assert longest_run(bits, 1) == 7
    assert longest_run(bits, 0) == 6


def test_first_bits_from_all_ones():
    # b[n] = b[n-6] xor b[n-7], with the seven bits before b[0] all one
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16, 0x7F).tolist() == expected


def test_states_are_shifts():
    reference = prbs7(2 * PERIOD, 0x7F)
    other = prbs7(PERIOD, 0x15)
    shifts = [k for k in range(PERIOD) if np.array_equal(reference[k:k + PERIOD], other)]
    assert len(shifts) == 1 and shifts[0] != 0


@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_bad_state(state):
    with pytest.raises(ValueError, match="nonzero 7-bit"):
        prbs7(8, state)
