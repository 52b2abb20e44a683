# ----------------------------------------------------------------------------------------------
# sndr.py              SNDR and sinc3 decimation of a bitstream
# ----------------------------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from .density import RecordError

FS_HZ            = 5.12e6
BAND_HZ          = 20e3
OSR              = 128
MIN_BAND_BINS    = 32                    # 8192 samples at 5.12 MHz and 20 kHz
DC_BINS          = 3                     # bins 0 to 2
TONE_BINS        = 3                     # each side of the peak, 7 bins in all
TONE_MARGIN_DB   = 30                    # peak bin over the band's median bin
MIN_TONE_DBFS    = -140
FULL_SCALE_POWER = 0.5                   # sine of amplitude 1

# Short records (short=True): 4096 samples, a coherent tone two bins clear of DC. A coherent
# tone under the Hann window fills exactly its own bin and one each side, and DC bins 0 and 1.
# Noise in those five bins is not counted: white noise reads about 1.2 dB better than it is.
SHORT_BAND_BINS  = 16
SHORT_DC_BINS    = 2
SHORT_TONE_BINS  = 1


@dataclass(frozen=True)
class SndrResult:
    sndr_db:      float
    tone_hz:      float
    tone_dbfs:    float
    signal_power: float                  # FS^2, the tone's bins
    noise_power:  float                  # FS^2, noise plus distortion in band
    tone_bin:     int
    bin_hz:       float
    power:        np.ndarray = field(repr=False)    # FS^2 a bin, one-sided


# ----------------------------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------------------------
def bipolar(bits):
    """A record of 0/1 or -1/+1 bits as +-1 samples (1 is +FS)."""
    b = np.asarray(bits, dtype=float).ravel()
    if b.size == 0:
        raise RecordError("empty record: no bits")
    if not np.all(np.isfinite(b)):
        raise RecordError("not a bitstream: the record holds NaN or infinite samples")
    levels = set(np.unique(b).tolist())
    if levels <= {0.0, 1.0}:
        return 2.0 * b - 1.0
    if levels <= {-1.0, 1.0}:
        return b
    shown = ", ".join(f"{v:g}" for v in sorted(levels)[:6]) + (", ..." if len(levels) > 6 else "")
    raise RecordError(f"not a bitstream: levels [{shown}] (expected 0/1 or -1/+1)")


def band_bins(n, fs, band_hz):
    """The last bin at or below band_hz in an n-point spectrum."""
    return int(math.floor(band_hz * n / fs + 1e-9))


def check_length(n, fs, band_hz, min_bins=MIN_BAND_BINS):
    if n == 0:
        raise RecordError("empty record: no samples")
    if band_bins(n, fs, band_hz) < min_bins:
        need = math.ceil(min_bins * fs / band_hz - 1e-9)
        raise RecordError(
            f"truncated record: {n} samples, a {band_hz / 1e3:g} kHz band at {fs / 1e6:g} MHz "
            f"needs {need} ({min_bins} bins)")


# ----------------------------------------------------------------------------------------------
# Spectrum and SNDR
# ----------------------------------------------------------------------------------------------
def hann(n):
    k = np.arange(n)
    return 0.5 - 0.5 * np.cos(2 * np.pi * k / n)


def power_spectrum(x):
    """One-sided power a bin of x under a Hann window, so that the bins sum to mean(x^2)."""
    n = x.size
    w = hann(n)
    spectrum = np.abs(np.fft.rfft(w * x)) ** 2 / (n * np.sum(w ** 2))
    spectrum[1:] *= 2
    if n % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def coherent_bin(n, fs, f_target):
    """The bin nearest f_target that is prime to n (odd for n a power of 2)."""
    centre = int(round(f_target * n / fs))
    for step in range(n):
        for k in (centre - step, centre + step):
            if 0 < k < n // 2 and math.gcd(k, n) == 1:
                return k
    raise ValueError(f"no bin prime to {n} below fs/2")


def sndr_of_samples(x, fs=FS_HZ, band_hz=BAND_HZ, dc_is_distortion=False, tone_hz=None,
                    short=False):
    """SNDR of real samples in FS (a full-scale sine has amplitude 1).

    tone_hz names a known tone, which may then lie below the noise; without it the largest
    in-band bin is the tone and must stand clear of the noise. short=True takes a record of
    half the default's band bins, with a coherent tone's three bins and two DC bins.
    """
    if short:
        min_bins, dc_bins, tone_bins = SHORT_BAND_BINS, SHORT_DC_BINS, SHORT_TONE_BINS
    else:
        min_bins, dc_bins, tone_bins = MIN_BAND_BINS, DC_BINS, TONE_BINS
    x = np.asarray(x, dtype=float).ravel()
    if not np.all(np.isfinite(x)):
        raise RecordError("the record holds NaN or infinite samples")
    if not 0 < band_hz < fs / 2:
        raise ValueError(f"band {band_hz:g} Hz must lie between 0 and fs/2 ({fs / 2:g} Hz)")
    check_length(x.size, fs, band_hz, min_bins)

    power = power_spectrum(x)
    top = band_bins(x.size, fs, band_hz)
    in_band = power[:top + 1]

    # tone
    if tone_hz is None:
        peak = dc_bins + int(np.argmax(in_band[dc_bins:]))
    else:
        peak = int(round(tone_hz * x.size / fs))
        if not 0 < peak <= top:
            raise ValueError(f"tone {tone_hz:g} Hz lies outside the band")
    tone = np.zeros(power.size, dtype=bool)
    tone[peak - tone_bins:peak + tone_bins + 1] = True
    signal = float(np.sum(power[tone]))
    median = float(np.median(in_band[dc_bins:]))
    if tone_hz is None and (signal < FULL_SCALE_POWER * 10 ** (MIN_TONE_DBFS / 10)
                            or in_band[peak] < median * 10 ** (TONE_MARGIN_DB / 10)):
        raise RecordError(f"no tone in band: the largest bin stands less than {TONE_MARGIN_DB} dB "
                          "above the band's median")
    if peak - tone_bins < dc_bins:
        raise RecordError(f"no tone in band clear of DC: the peak is bin {peak}, a tone needs bin "
                          f"{dc_bins + tone_bins} or above")

    # noise and distortion
    # DC's bins are left out by default: the input offset has its own row, and a millivolt of
    # it would otherwise read as -40 dBc. dc_is_distortion=True counts them, as it does harmonics.
    rest = ~tone[:top + 1]
    if not dc_is_distortion:
        rest[:dc_bins] = False
    noise = float(np.sum(in_band[rest]))

    bin_hz = fs / x.size
    return SndrResult(sndr_db      = float(10 * np.log10(signal / noise)),
                      tone_hz      = peak * bin_hz,
                      tone_dbfs    = float(10 * np.log10(signal / FULL_SCALE_POWER)),
                      signal_power = signal,
                      noise_power  = noise,
                      tone_bin     = peak,
                      bin_hz       = bin_hz,
                      power        = power)


def sndr(bits, fs=FS_HZ, band_hz=BAND_HZ, dc_is_distortion=False, tone_hz=None, short=False):
    """SNDR of a bitstream (0/1 or -1/+1) with one tone in band."""
    return sndr_of_samples(bipolar(bits), fs, band_hz, dc_is_distortion, tone_hz, short)


# ----------------------------------------------------------------------------------------------
# Decimation
# ----------------------------------------------------------------------------------------------
def sinc_taps(ratio=OSR, order=3):
    """H(z) = ((1 - z^-ratio) / (ratio (1 - z^-1)))^order as taps, unit gain at DC."""
    box = np.ones(ratio) / ratio
    taps = np.ones(1)
    for _ in range(order):
        taps = np.convolve(taps, box)
    return taps


def decimate(bits, ratio=OSR, order=3):
    """A bitstream through a sinc^order filter, every ratio-th output, in FS."""
    if ratio < 1 or order < 1:
        raise ValueError(f"ratio {ratio} and order {order} must be 1 or more")
    b = bipolar(bits)
    taps = sinc_taps(ratio, order)
    if b.size < taps.size:
        raise RecordError(
            f"truncated record: {b.size} bits, the sinc{order} filter spans {taps.size}")
    return np.convolve(b, taps, mode="valid")[::ratio]


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def read_bits(path):
    """A captured bitstream file, one bit a line."""
    with open(path) as f:
        lines = f.read().splitlines()
    bits = np.empty(len(lines))
    for i, line in enumerate(lines):
        try:
            bits[i] = float(line)
        except ValueError:
            raise RecordError(f"line {i + 1}: {line.strip()[:40]!r} is not a bit") from None
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bomaz.sndr",
                                     description="SNDR of a captured bitstream")
    parser.add_argument("file", help="one bit a line, 0/1 or -1/+1")
    parser.add_argument("--fs", type=float, default=FS_HZ, help="bit rate in Hz")
    parser.add_argument("--dc", action="store_true", help="count DC's bins as distortion")
    parser.add_argument("--short", action="store_true",
                        help=f"accept a record of {SHORT_BAND_BINS} band bins (a coherent tone)")
    args = parser.parse_args(argv)
    if not args.fs > 0:
        parser.error(f"--fs {args.fs:g} must be positive")
    try:
        result = sndr(read_bits(args.file), fs=args.fs, dc_is_distortion=args.dc,
                      short=args.short)
    except (OSError, RecordError, ValueError) as err:
        print(f"ERROR: {args.file}: {err}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"tone_hz = {result.tone_hz:.3f}")
    print(f"tone_dbfs = {result.tone_dbfs:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
