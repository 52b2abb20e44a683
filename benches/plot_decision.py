# ----------------------------------------------------------------------------------------------
# plot_decision.py     One decision per corner, plotted
# ----------------------------------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bomaz.record import crossings, read_modulator_record  # noqa: E402



def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("png")
    ap.add_argument("records", nargs="+", help="CORNER:PATH")
    ap.add_argument("--clock", type=int, default=80, help="rising clk edge after pd's fall")
    a = ap.parse_args()
    fig, axes = plt.subplots(len(a.records), 1, figsize=(7, 2.3 * len(a.records)))
    for ax, item in zip(np.atleast_1d(axes), a.records):
        corner, path = item.split(":", 1)
        rec = read_modulator_record(path)
        vdd = float(rec["clk"].max())
        t = rec["time"]
        pd_fall = crossings(t, rec["pd"], vdd / 2, rising=False)[0]
        edges = crossings(t, rec["clk"], vdd / 2, rising=True)
        edges = edges[edges > pd_fall]
        t0 = edges[a.clock - 1]
        m = (t > t0 - 20e-9) & (t < t0 + 140e-9)
        tn = (t[m] - t0) * 1e9
        ax.plot(tn, rec["x2"][m], label="x2 (V)")
        ax.plot(tn, rec["clk"][m] / vdd * 0.2 + 0.2, lw=0.7, label="clk (scaled)")
        ax.plot(tn, rec["bs"][m] / vdd * 0.2 + 0.45, lw=0.7, label="bs (scaled)")
        ax.set_title(f"{corner}: clock {a.clock}; the decision is taken at p1e's fall, "
                     "~1 ns before clk falls", fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, loc="upper right")
    np.atleast_1d(axes)[-1].set_xlabel("ns from the clock's rising edge")
    fig.tight_layout()
    fig.savefig(a.png, dpi=80)
    print(f"wrote {a.png}")


if __name__ == "__main__":
    main()
