# ----------------------------------------------------------------------------------------------
# biasload_post.py     Bias load bench: each bias's error at the phases' ends
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz.density import RecordError  # noqa: E402
from bomaz.record import read_wrdata  # noqa: E402

COLUMNS = ["clk", "vin", "q", "x1", "vbn", "vbp", "vtrip"]
BIASES  = ["vbn", "vbp", "vtrip"]
TCLK    = 195.3125e-9
FIRST   = 5                              # the first clock after reset's release
CLOCKS  = 64
# Each phase is read this long before its clk edge, ahead of the early phase's fall (p1e falls
# 1 ns after clk at slow) and of any switch's charge.
EARLY_S = 2.3e-9


def phase_ends(rec):
    """Per clock: the decision in p2, the input and X1 before it, each bias at p1's and p2's end."""
    t = rec["time"]
    k = np.arange(FIRST, FIRST + CLOCKS)
    end1 = (k + 0.5) * TCLK - EARLY_S
    end2 = (k + 1) * TCLK - EARLY_S
    if t[-1] < end2[-1]:
        raise RecordError(f"record ends at {t[-1]:.4g} s, before clock {k[-1]}'s end")
    at = lambda name, when: np.interp(when, t, rec[name])  # noqa: E731
    y = np.where(at("q", end2) > 0.5 * np.max(rec["q"]), 1.0, -1.0)
    u = at("vin", end1)
    x_before = at("x1", end2 - TCLK)
    ends = {b: (at(b, end1), at(b, end2)) for b in BIASES}
    return y, u, x_before, ends


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("ERROR: SIGNOFF_DIR must be set by the sign-off", file=sys.stderr)
        return 2
    path = os.path.join(run_dir, "biasload.dat")
    try:
        y, u, x_before, ends = phase_ends(read_wrdata(path, COLUMNS))
    except (OSError, RecordError, ValueError) as err:
        print(f"ERROR: biasload record {path}: {err}", file=sys.stderr)
        return 1
    if np.all(y > 0) or np.all(y < 0):
        print("ERROR: biasload record holds one decision only", file=sys.stderr)
        return 1

    # Auto-zero cancels what a bias holds at p1's end, so int1 sees each clock's p2-end value
    # less its own p1-end value. A part of that linear in the input, the decision and X1 only
    # moves int1's line (offset, gain, leak); what is left about the fit bends it, and its
    # spread is the error the rows judge.
    basis = np.column_stack([np.ones_like(u), u - np.mean(u), y, x_before - np.mean(x_before)])
    print(f"clocks = {y.size}")
    print(f"clocks_q1 = {int(np.sum(y > 0))}")
    for b in BIASES:
        end1, end2 = ends[b]
        err = 1e3 * (end2 - end1)
        fit, *_ = np.linalg.lstsq(basis, err, rcond=None)
        left = err - basis @ fit
        print(f"{b}_err_mv = {np.ptp(err):.4f}")
        print(f"{b}_nonlin_mv = {np.ptp(left):.4f}")
        print(f"{b}_dec_mv = {np.mean(err[y > 0]) - np.mean(err[y < 0]):.4f}")
        print(f"{b}_x1_mv_per_v = {fit[3]:.3f}")
        print(f"{b}_p1_mv = {1e3 * np.ptp(end1):.4f}")
        print(f"{b}_p2_mv = {1e3 * np.ptp(end2):.4f}")
        print(f"{b}_v = {np.mean(end2):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
