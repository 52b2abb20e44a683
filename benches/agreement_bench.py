# ----------------------------------------------------------------------------------------------
# agreement_bench.py   Agreement bench: model and transistor DC density
# ----------------------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz import blocks, model, spice  # noqa: E402
from bomaz.density import RecordError, sinc2_density  # noqa: E402
from bomaz.model import ModelError  # noqa: E402
from bomaz.record import crossings, read_wrdata, valid_clocks_and_bits  # noqa: E402

DECK     = os.path.join(blocks.ROOT, "benches", "agreement.sp")
COLUMNS  = ["clk", "dv", "bs", "x1", "x2"]
RELEASE  = 8                             # clocks from reset's release to the dv marker
TAPS     = 128
RESET    = int(re.search(r"^\.param rstc\s*=\s*(\d+)", open(DECK).read(), re.M).group(1))
POINTS   = [("p025", 0.25, "density_gap"), ("m050", -0.5, "density_gap_m050")]
# The model's transfer table needs only the two inputs that the bench holds.
LEVELS   = [u * model.VREF for _, u, _ in POINTS]


def main():
    run_dir, header, netlist, temp, vddd = spice.bench_environment(
        "DIR", "HEADER", "NETLIST", "TEMP", "VDDD")
    # Below the whole-macro transients' priority: they set the sign-off's time.
    os.nice(10)

    try:
        # transistors at both inputs and the model's block runs, side by side
        jobs = [(spice.corner_deck(DECK, header, netlist, replace={".param ufs": f".param ufs = {u}"}),
                 os.path.join(run_dir, name), "agreement", [])
                for name, u, _ in POINTS]
        jobs += blocks.block_jobs(run_dir, header, netlist, LEVELS)
        results = spice.run_all(jobs)
        p = blocks.parameters(run_dir, results[len(POINTS):], float(temp), LEVELS)

        for name, u, figure in POINTS:
            rec = read_wrdata(os.path.join(run_dir, name, "agreement.dat"), COLUMNS)
            valid, bits = valid_clocks_and_bits(rec, float(vddd), from_enable=False)
            # clk's first rising edge is at t = 0, and y[0] is read at edge RESET + 1
            if valid != RESET + RELEASE + 2:
                raise RecordError(f"{name}: dv marker read at edge {valid}, expected "
                                  f"{RESET + RELEASE + 2}")
            transistors = sinc2_density(bits)
            run = model.simulate(p, np.full(RELEASE + TAPS, u * model.VREF))
            modelled = sinc2_density(run.bits[RELEASE:])
            print(f"density_{name}_transistors = {transistors:.5f}")
            print(f"density_{name}_model = {modelled:.5f}")
            print(f"{figure} = {abs(modelled - transistors):.5f}")

            # X1 at the end of each p2 from the release on, transistors and model
            edges = crossings(rec["time"], rec["clk"], float(vddd) / 2)[RESET + 1:]
            x1 = np.interp(edges - 2e-9, rec["time"], rec["x1"]) - p.notes["vm1_v"]
            print(f"x1_min_{name}_v = {np.min(x1):.4f}")
            print(f"x1_max_{name}_v = {np.max(x1):.4f}")
            print(f"x1_min_{name}_model_v = {np.min(run.x1):.4f}")
    except (spice.SpiceError, ModelError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: agreement bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
