# ----------------------------------------------------------------------------------------------
# plot_modulator.py    Bitstream and integrator outputs, plotted
# ----------------------------------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bomaz.density import sinc2_density  # noqa: E402
from bomaz.record import clocked_bits, read_modulator_record, valid_clocks_and_bits  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("record")
    ap.add_argument("png")
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--title", default="Bomaz modulator, +0.25 FS, typical corner")
    a = ap.parse_args()
    rec = read_modulator_record(a.record)
    edges, dv, bs = clocked_bits(rec, a.vdd)
    valid, bits = valid_clocks_and_bits(rec, a.vdd)
    density = sinc2_density(bits)
    t = rec["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(8, 5.5), sharex=True)
    ax[0].step(edges * 1e6, 2 * bs - 1, where="post", lw=0.8, label="bs (read at clk rise)")
    ax[0].step(edges * 1e6, dv * 1.0, where="post", lw=0.8, label="dv")
    ax[0].set_ylabel("bit")
    ax[0].legend(loc="lower right", fontsize=7)
    ax[0].set_title(f"{a.title}: valid at clock {valid}, sinc2 density {density:.4f} FS",
                    fontsize=9)
    ax[1].plot(t, rec["x1"], lw=0.6)
    ax[1].set_ylabel("x1 (V)")
    ax[2].plot(t, rec["x2"], lw=0.6)
    ax[2].set_ylabel("x2 (V)")
    ax[2].set_xlabel("time (us)")
    for x in ax:
        x.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
    fig.savefig(a.png, dpi=80)
    print(f"wrote {a.png}")


if __name__ == "__main__":
    main()
