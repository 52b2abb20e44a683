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


def plus_minus(b):
    """Bits as +-1, from +-1 or 0/1; anything else is no bitstream."""
    levels = set(np.unique(b).tolist())
    if levels <= {0.0, 1.0} and 0.0 in levels:
        return 2.0 * b - 1.0
    if not levels <= {-1.0, 1.0}:
        raise RecordError(f"not a bitstream: levels {sorted(levels)} (expected +-1 or 0/1)")
    return b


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
    return float(np.dot(sinc2_taps(), plus_minus(b[:TAPS])))


def density_to_volts(density, vcm):
    """The input that a density stands for: vcm + density * FS."""
    return vcm + density * FS_V


def sinc2_windows(bits):
    """The sinc2 density of every TAPS-bit window, the k-th starting at bit k."""
    b = np.asarray(bits, dtype=float).ravel()
    if b.size < TAPS:
        raise RecordError(f"truncated record: {b.size} bits, a window needs {TAPS}")
    return np.convolve(plus_minus(b), sinc2_taps()[::-1], mode="valid")


def settling(bits, step, tolerance=0.02, hold=TAPS):
    """(clocks, settled): how many clocks after bit `step` the windows settle, and where.

    The settled value is the mean of the last `hold` windows. clocks counts from bit `step` to
    the first window from which on every window lies within `tolerance` of it; it is negative
    when windows that still hold a few of the bits before `step` already do. A record that
    settles later than `hold` windows before its end cannot show it, and is an error.
    """
    windows = sinc2_windows(bits)
    if windows.size < hold or step >= windows.size:
        raise RecordError(f"{len(bits)} bits: too short to show settling after bit {step}")
    settled = float(np.mean(windows[-hold:]))
    off = np.nonzero(np.abs(windows - settled) > tolerance)[0]
    first = int(off[-1]) + 1 if off.size else 0
    if first > windows.size - hold:
        raise RecordError(f"not settled: window {first} of {windows.size} is the first of the "
                          f"last run within {tolerance} FS, {hold} wanted")
    return first - step, settled
