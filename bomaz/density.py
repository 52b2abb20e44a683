# ----------------------------------------------------------------------------------------------
# density.py           Sinc2 DC density of a bitstream
# ----------------------------------------------------------------------------------------------
import numpy as np

TAPS = 128                               # w[k] = min(k + 1, 128 - k) / 4160
FS_V = 0.35                              # +0.25 FS is vcm + 87.5 mV


class RecordError(ValueError):
    """A record that cannot give a density (too short, empty, or not a bitstream)."""


def sinc2_taps(n=TAPS):
    """The n-tap triangular (sinc2) window, normalised to a sum of 1."""
    k = np.arange(n)
    w = np.minimum(k + 1, n - k).astype(float)
    return w / w.sum()


def sinc2_density(bits):
    """DC density of a bitstream in FS, from its first TAPS bits.

    bits: the +-1 (or 0/1) bits that follow data-valid, first bit first.
    Raises RecordError for a record with fewer than TAPS bits, an empty one,
    or one holding anything but two levels.
    """
    b = np.asarray(bits, dtype=float).ravel()
    if b.size == 0:
        raise RecordError("empty record: no bits follow data-valid")
    if b.size < TAPS:
        raise RecordError(
            f"truncated record: {b.size} bits follow data-valid, the sinc2 density needs {TAPS}")
    b = b[:TAPS]
    levels = set(np.unique(b).tolist())
    if levels <= {0.0, 1.0} and 0.0 in levels:
        b = 2.0 * b - 1.0
    elif not levels <= {-1.0, 1.0}:
        raise RecordError(f"not a bitstream: levels {sorted(levels)} (expected +-1 or 0/1)")
    return float(np.dot(sinc2_taps(), b))


def density_to_volts(density, vcm):
    """The input that a density stands for: vcm + density * FS."""
    return vcm + density * FS_V
