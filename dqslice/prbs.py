"""PRBS generators (Fibonacci LFSR, ITU-T O.150 polynomials)."""
import numpy as np

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("an all-zero LFSR state never leaves zero")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs15(count, seed=None):
    return prbs(15, count, seed)
