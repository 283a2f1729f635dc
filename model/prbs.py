"""PRBS7 sequences"""

import numpy as np


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def self_check_errors(bits):
    """Count PRBS7 rule violations b[n] != b[n-6] ^ b[n-7] in a received stream."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < 8:
        raise ValueError("a PRBS7 check needs at least 8 bits")
    return int(np.count_nonzero(bits[7:] != (bits[1:-6] ^ bits[:-7])))
