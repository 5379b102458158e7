# ==============================================================================
# prbs.py   PRBS7 and PRBS31 sequences
# ==============================================================================

import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """First `count` bits of the Fibonacci PRBS of x^order + x^tap + 1, from a non-zero seed."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}")
    first, second = POLYNOMIALS[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("a PRBS seed must be non-zero")

    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits
