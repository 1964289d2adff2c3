# ==============================================================================
# prbs.py                  PRBS7 pattern, x^7 + x^6 + 1
# ==============================================================================

import operator

import numpy as np

PERIOD = 127


def prbs7(n, state=0x7F):
    """Return n bits of PRBS7 as a uint8 array of 0 and 1.

    Each step emits the new bit, state bit 6 xor bit 5, and shifts it in at bit 0.
    """
    state = operator.index(state)
    if not 0 < state <= 0x7F:
        raise ValueError(f"prbs7 state must be a nonzero 7-bit value, got {state:#x}")
    n = operator.index(n)
    if n < 0:
        raise ValueError(f"prbs7 length must not be negative, got {n}")

    bits = np.empty(n, dtype=np.uint8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits
