# ----------------------------------------------------------------------------------------------
# pdpulse_bench.py     Power-down pulse mid-record, then wake-up
# ----------------------------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz import blocks, spice  # noqa: E402
from bomaz.density import TAPS, RecordError, sinc2_density  # noqa: E402
from bomaz.record import read_wrdata, wake_after_pulse  # noqa: E402

DECK    = os.path.join(blocks.ROOT, "benches", "pdpulse.sp")
COLUMNS = ["clk", "pd", "dv", "bs"]
CHUNK   = 64                             # clocks between rewrites of the record
TEXT    = open(DECK).read()
TCLK_S  = float(re.search(r"^\.param tclk\s*=\s*([\d.]+)n", TEXT, re.M).group(1)) * 1e-9
CLOCKS  = sum(int(re.search(rf"^\.param {name}\s*=\s*(\d+)", TEXT, re.M).group(1))
              for name in ("lead", "first", "hold", "after"))


def main():
    run_dir, header, netlist, vddd = spice.bench_environment("DIR", "HEADER", "NETLIST", "VDDD")
    try:
        record = spice.run_recorded(DECK, header, netlist, run_dir, "pdpulse",
                                    "v(clk) v(pd) v(dv) v(bs)", TCLK_S, CLOCKS, CHUNK)
        rec = read_wrdata(record, COLUMNS)
        valid, before, dv_fall_s, pd_clocks, wake, bits = wake_after_pulse(rec, float(vddd))
        if before < TAPS:
            raise RecordError(f"{before} valid bits before pd rose, {TAPS} wanted")
        density = sinc2_density(bits)
    except (spice.SpiceError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: pdpulse bench: {err}", file=sys.stderr)
        return 1

    print(f"valid_clocks = {valid}")
    print(f"bits_before_pulse = {before}")
    print(f"dv_fall_ns = {dv_fall_s * 1e9:.2f}")
    print(f"pd_clocks = {pd_clocks}")
    print(f"wake_clocks = {wake}")
    print(f"bits_after_wake = {bits.size}")
    print(f"density_after_wake = {density:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
