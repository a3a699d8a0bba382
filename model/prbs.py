# ==============================================================================
# prbs.py  -  PRBS7 pattern of the bench transmitter
# ==============================================================================
"""PRBS7, x^7 + x^6 + 1, as a Fibonacci shift register.

Each new bit is b[n] = b[n-6] xor b[n-7]. The register starts at SEED (all
ones), so the pattern opens with six zeros, and symbol 0 is the first bit
shifted out. The transistor bench and the logic's checker use this start.
"""

import numpy as np

PERIOD = 127
SEED   = 0x7F


def prbs7(count, seed=SEED):
    """Return `count` bits (uint8, 0 or 1) from the register state `seed`."""
    count = int(count)
    if count < 0:
        raise ValueError("prbs7: negative bit count")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("prbs7: the all-zero seed locks the register")

    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def bits_at(indices, seed=SEED):
    """Bits of the pattern at the given symbol indices (0 = first sent)."""
    indices = np.asarray(indices, dtype=np.int64)
    if indices.size and indices.min() < 0:
        raise ValueError("prbs7: negative symbol index")
    period = prbs7(PERIOD, seed)
    return period[indices % PERIOD]
