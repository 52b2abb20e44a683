# ----------------------------------------------------------------------------------------------
# transfer_bench.py    Transfer bench: first integrator's bend over the input
# ----------------------------------------------------------------------------------------------
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz import blocks, spice, transfer  # noqa: E402
from bomaz.density import RecordError  # noqa: E402

TONE_V = 0.175                           # the SNDR tone's amplitude, -6 dBFS


def main():
    run_dir, header, netlist = spice.bench_environment("DIR", "HEADER", "NETLIST")
    os.nice(10)

    try:
        spice.run_all(blocks.transfer_jobs(run_dir, header, netlist))
        pts = blocks.transfer_points(run_dir)
        groups = transfer.bends(pts)
    except (spice.SpiceError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: transfer bench: {err}", file=sys.stderr)
        return 1

    # the table, input-referred bend in mV about each line
    for (y, state), (u, bend, slope) in sorted(groups.items()):
        x = np.mean([p.x_before for p in pts if p.y == y and p.state == state])
        cells = " ".join(f"{1e3 * b:+.3f}" for b in bend)
        print(f"table q={'1' if y > 0 else '0'} X1={x:+.4f} V slope={slope:.5f}: {cells}")
    print("table u (V): " + " ".join(f"{v:+.4f}" for v in sorted({p.u for p in pts})))

    # The row: the worst bend over the tone's levels at the states each decision reaches. Its
    # parts common to both decisions and changing sign with them are printed at every state.
    try:
        tone = transfer.bends(pts, span=TONE_V)
        worst = transfer.worst_bend(tone)
        common, differential = transfer.bend_parts(tone)
        common_full, differential_full = transfer.bend_parts(groups)
    except RecordError as err:
        print(f"ERROR: transfer bench: {err}", file=sys.stderr)
        return 1
    print(f"bend_mv = {1e3 * worst:.4f}")
    print(f"bend_common_mv = {1e3 * common:.4f}")
    print(f"bend_diff_mv = {1e3 * differential:.4f}")
    print(f"bend_common_full_mv = {1e3 * common_full:.4f}")
    print(f"bend_diff_full_mv = {1e3 * differential_full:.4f}")
    with open(os.path.join(run_dir, "transfer_points.json"), "w") as f:
        json.dump([p.__dict__ for p in pts], f)
    return 0


if __name__ == "__main__":
    sys.exit(main())
