# ----------------------------------------------------------------------------------------------
# plot_model.py        Model spectrum and SNDR against level, plotted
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
from bomaz.density import RecordError  # noqa: E402
from bomaz.sndr import BAND_HZ, FS_HZ, FULL_SCALE_POWER, bipolar, power_spectrum, sndr  # noqa: E402

CORNERS    = ("tt", "slow", "fast")
KEYS       = ("sweep_dbfs_sndr_db", "sndr_db", "bits")
TONE_DBFS  = -6.0
LIMIT_DB   = 68.0                        # SNDR at -6 dBFS
SNDR_MATCH = 0.01                        # dB, bits against the stored sndr_db
FLOOR_DBFS = -140
FIGSIZE    = (6.4, 4.0)


# ----------------------------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------------------------
def load(folder):
    """Each corner's model_results.json, checked."""
    results = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner, "model_results.json")
        data = load_json(path, KEYS)
        sweep = np.array(data["sweep_dbfs_sndr_db"], dtype=float)
        if sweep.ndim != 2 or sweep.shape[1] != 2 or len(sweep) < 2 \
                or not np.all(np.isfinite(sweep)):
            raise PlotError(f"{path}: sweep_dbfs_sndr_db is not a list of [dBFS, dB] pairs")
        if set(data["bits"]) - {"0", "1"}:
            raise PlotError(f"{path}: bits holds characters other than 0 and 1")
        data["sweep"] = sweep
        data["path"] = path
        results[corner] = data
    return results


def spectrum(data):
    """Hann-windowed spectrum of the bits (dBFS a bin), its frequencies and SNDR."""
    bits = np.frombuffer(data["bits"].encode(), dtype=np.uint8) - ord("0")
    try:
        result = sndr(bits)
        power = power_spectrum(bipolar(bits))
    except RecordError as err:
        raise PlotError(f"{data['path']}: bits: {err}") from None
    if abs(result.sndr_db - data["sndr_db"]) > SNDR_MATCH:
        raise PlotError(f"{data['path']}: the bits give {result.sndr_db:.2f} dB, sndr_db "
                        f"says {data['sndr_db']:.2f} dB")
    freq = np.arange(power.size) * FS_HZ / bits.size
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_POWER)
    return freq[1:], dbfs[1:], result.sndr_db


# ----------------------------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------------------------
def plot_spectrum(corner, freq, dbfs, sndr_db, path):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.semilogx(freq, dbfs, lw=0.4, color="tab:blue", label=f"SNDR {sndr_db:.1f} dB")
    ax.axvline(BAND_HZ, color="tab:red", ls="--", lw=0.8, label="20 kHz band edge")
    ax.set_xlim(freq[0], FS_HZ / 2)
    ax.set_ylim(FLOOR_DBFS, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power (dBFS a bin, Hann)")
    ax.set_title(f"Model output spectrum at {TONE_DBFS:g} dBFS, worst corner ({corner})",
                 fontsize=10)
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    save(fig, path)


def plot_sndr_level(results, path):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner, data in results.items():
        ax.plot(data["sweep"][:, 0], data["sweep"][:, 1], marker=".", lw=1.0, label=corner)
    ax.plot([TONE_DBFS - 3, TONE_DBFS + 3], [LIMIT_DB, LIMIT_DB], color="black", lw=2.0,
            label=f"limit {LIMIT_DB:g} dB at {TONE_DBFS:g} dBFS")
    ax.set_xlim(-80, 0)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title("Model SNDR against input level, " + ", ".join(results) + " corners",
                 fontsize=10)
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, path)


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plot_model.py",
                                     description="Model spectrum and SNDR against level")
    parser.add_argument("runs", help="folder holding the corners' run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)

    # everything checked before a file is written
    try:
        results = load(args.runs)
        worst = min(results, key=lambda corner: results[corner]["sndr_db"])
        freq, dbfs, sndr_db = spectrum(results[worst])
    except PlotError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    names = {"spectrum": os.path.join(args.out, "model_spectrum.png"),
             "level":    os.path.join(args.out, "model_sndr_level.png")}
    parts = {key: path + ".part.png" for key, path in names.items()}
    plot_spectrum(worst, freq, dbfs, sndr_db, parts["spectrum"])
    plot_sndr_level(results, parts["level"])
    for key, path in names.items():
        os.replace(parts[key], path)
        print(f"wrote {path}")
    print(f"worst corner {worst}: SNDR {sndr_db:.2f} dB at {TONE_DBFS:g} dBFS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
