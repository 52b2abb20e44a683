# ----------------------------------------------------------------------------------------------
# plot_dec.py          Decimation filter's response and PCM spectrum, plotted
# ----------------------------------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_common import PlotError, load_json, save  # noqa: E402
from bomaz import decimate  # noqa: E402
from bomaz.sndr import FULL_SCALE_POWER  # noqa: E402

KEYS        = ("bin_hz", "pcm_sndr_db", "pcm_fs2", "bits_sndr_db", "bits_fs2")
RIPPLE_DB   = 0.05
STOP_DB     = -80.0
FLOOR_DB    = -160.0
FIGSIZE     = (6.4, 3.6)


def plot_response(path):
    f = np.linspace(0.0, 2 * decimate.CLOCK_HZ / decimate.CIC_DECIMATION, 4001)
    taps = np.asarray(decimate.COEFFICIENTS, float) / 2 ** decimate.GAIN_LOG2
    chain = decimate.chain_gain_db(f)
    fir = 20 * np.log10(np.maximum(decimate.fir_gain(taps, f), 1e-12))
    passband = np.linspace(0.0, decimate.PASSBAND_HZ, 401)

    fig, (left, right) = plt.subplots(1, 2, figsize=FIGSIZE, gridspec_kw={"width_ratios": [3, 2]})
    left.plot(f / 1e3, fir, lw=0.8, color="tab:gray", label="FIR alone")
    left.plot(f / 1e3, np.maximum(chain, FLOOR_DB), lw=1.0, color="tab:blue",
              label="sinc4 and FIR")
    left.plot([decimate.STOPBAND_HZ / 1e3, 100], [STOP_DB, STOP_DB], color="black", lw=2.0,
              label=f"limit {STOP_DB:g} dB, 60 to 100 kHz")
    left.set_xlim(0, f[-1] / 1e3)
    left.set_ylim(-140, 10)
    left.set_xlabel("frequency (kHz)")
    left.set_ylabel("gain (dB)")
    left.legend(loc="upper right", fontsize=7)
    left.grid(alpha=0.3)

    right.plot(passband / 1e3, decimate.chain_gain_db(passband), color="tab:blue")
    for level in (-RIPPLE_DB, RIPPLE_DB):
        right.axhline(level, color="black", lw=2.0)
    right.set_xlim(0, decimate.PASSBAND_HZ / 1e3)
    right.set_ylim(-0.08, 0.08)
    right.set_xlabel("frequency (kHz)")
    right.set_ylabel("passband gain (dB)")
    right.grid(alpha=0.3)
    fig.suptitle("Decimation filter, quantised taps", fontsize=10)
    save(fig, path)


def load(path):
    data = load_json(path, KEYS)
    if len(data["pcm_fs2"]) != len(data["bits_fs2"]):
        raise PlotError(f"{path}: the two spectra differ in length")
    return data


def plot_spectrum(data, path):
    freq = np.arange(len(data["pcm_fs2"])) * data["bin_hz"]

    def dbfs(power):
        return 10 * np.log10(np.maximum(np.asarray(power), 1e-30) / FULL_SCALE_POWER)

    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.plot(freq[1:] / 1e3, dbfs(data["bits_fs2"])[1:], lw=0.6, color="tab:gray",
            label=f"bitstream, SNDR {data['bits_sndr_db']:.2f} dB")
    ax.plot(freq[1:] / 1e3, dbfs(data["pcm_fs2"])[1:], lw=0.8, color="tab:blue",
            label=f"PCM words, SNDR {data['pcm_sndr_db']:.2f} dB")
    ax.axvline(decimate.PASSBAND_HZ / 1e3, color="tab:red", ls="--", lw=0.8)
    ax.set_xlim(0, freq[-1] / 1e3)
    ax.set_ylim(FLOOR_DB, 10)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("power (dBFS a bin, Hann)")
    ax.set_title("Model bitstream (tt, -6 dBFS) and the RTL's PCM, 78.125 Hz bins", fontsize=10)
    ax.legend(loc="upper right", fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_dec.py",
                                     description="Decimation filter's response and spectrum")
    parser.add_argument("--spectrum", required=True, help="the dec bench's dec_spectrum.json")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        data = load(args.spectrum)
    except PlotError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    names = {"response": os.path.join(args.out, "dec_response.png"),
             "spectrum": os.path.join(args.out, "dec_spectrum.png")}
    plot_response(names["response"] + ".part.png")
    plot_spectrum(data, names["spectrum"] + ".part.png")
    for path in names.values():
        os.replace(path + ".part.png", path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
