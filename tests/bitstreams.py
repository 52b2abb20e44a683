# ----------------------------------------------------------------------------------------------
# bitstreams.py        Synthetic bitstreams for the tests
# ----------------------------------------------------------------------------------------------
import numpy as np


def first_order_bits(u, n, state=0.0):
    """A first-order delta-sigma bitstream (+-1) of a constant input u (|u| < 1)."""
    bits = []
    for _ in range(n):
        y = 1 if state >= 0 else -1
        bits.append(y)
        state += u - y
    return np.array(bits)
