# ----------------------------------------------------------------------------------------------
# overload_bench.py    Recovery of the analog core from an overload
# ----------------------------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz import blocks, spice  # noqa: E402
from bomaz.density import RecordError, settling  # noqa: E402
from bomaz.record import read_wrdata, valid_clocks_and_bits  # noqa: E402

DECK      = os.path.join(blocks.ROOT, "benches", "overload.sp")
COLUMNS   = ["clk", "dv", "bs"]
RELEASE   = 8                            # clocks from reset's release to the dv marker
CHUNK     = 64                           # clocks between rewrites of the record
TOLERANCE = 0.02                         # FS
TEXT      = open(DECK).read()
TCLK_S    = float(re.search(r"^\.param tclk\s*=\s*([\d.]+)n", TEXT, re.M).group(1)) * 1e-9
RESET, OVER, AFTER = (int(re.search(rf"^\.param {name}\s*=\s*(\d+)", TEXT, re.M).group(1))
                      for name in ("rstc", "over", "after"))
CLOCKS    = RESET + RELEASE + OVER + AFTER + 2


def main():
    run_dir, header, netlist, vddd = spice.bench_environment("DIR", "HEADER", "NETLIST", "VDDD")
    try:
        record = spice.run_recorded(DECK, header, netlist, run_dir, "overload",
                                    "v(clk) v(dv) v(bs)", TCLK_S, CLOCKS, CHUNK)
        rec = read_wrdata(record, COLUMNS)
        valid, bits = valid_clocks_and_bits(rec, float(vddd), from_enable=False)
        # clk's first rising edge is at t = 0, and y[0] is read at edge RESET + 1
        if valid != RESET + RELEASE + 2:
            raise RecordError(f"dv marker read at edge {valid}, expected {RESET + RELEASE + 2}")
        if bits.size < OVER + AFTER:
            raise RecordError(f"{bits.size} bits after the dv marker, {OVER + AFTER} wanted")
        clocks, settled = settling(bits[:OVER + AFTER], OVER, TOLERANCE)
    except (spice.SpiceError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: overload bench: {err}", file=sys.stderr)
        return 1

    print(f"settle_clocks = {clocks}")
    print(f"settled_density = {settled:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
