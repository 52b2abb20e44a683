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


def second_order_bits(u, a1=0.25, a2=0.5, b2=0.125):
    """The ideal second-order loop's bitstream (+-1) of the input samples u (in FS).

    X1[n+1] = X1[n] + a1 (u[n] - y[n]);  X2[n+1] = X2[n] + a2 X1[n+1] - b2 y[n];  y = sign(X2).
    """
    x1 = x2 = 0.0
    bits = np.empty(len(u), dtype=int)
    for n, un in enumerate(u):
        y = 1 if x2 >= 0 else -1
        bits[n] = y
        x1 += a1 * (un - y)
        x2 += a2 * x1 - b2 * y
    return bits
