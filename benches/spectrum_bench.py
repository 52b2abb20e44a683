# ----------------------------------------------------------------------------------------------
# spectrum_bench.py    Transistor spectrum beside the model's, short record
# ----------------------------------------------------------------------------------------------
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz import blocks, model, spice  # noqa: E402
from bomaz.density import RecordError  # noqa: E402
from bomaz.model import ModelError  # noqa: E402
from bomaz.record import read_wrdata, valid_clocks_and_bits  # noqa: E402
from bomaz.sndr import sndr  # noqa: E402

DECK     = os.path.join(blocks.ROOT, "benches", "agreement.sp")
RECORD   = 4096
TONE_BIN = 3                             # 3.75 kHz
AMP_V    = 0.175                         # -6 dBFS
RELEASE  = 8                             # clocks from reset's release to the dv marker
PHASES   = 8
COLUMNS  = ["clk", "dv", "bs"]
CHUNK    = 256                           # clocks between rewrites of the record
TEXT     = open(DECK).read()
RESET    = int(re.search(r"^\.param rstc\s*=\s*(\d+)", TEXT, re.M).group(1))
TCLK_S   = float(re.search(r"^\.param tclk\s*=\s*([\d.]+)n", TEXT, re.M).group(1)) * 1e-9


def tone(n, phase):
    """The tone as the model's clocks sample it from reset's release: vcm until the dv marker,
    where the transistors' SIN source starts at its phase."""
    k = np.arange(n) - RELEASE
    return np.where(k < 0, 0.0, AMP_V * np.sin(2 * np.pi * TONE_BIN * k / RECORD + phase))


def harmonics_dbc(result, orders=(2, 3)):
    out = {}
    for h in orders:
        k = h * TONE_BIN
        out[h] = float(10 * np.log10(np.sum(result.power[k - 1:k + 2]) / result.signal_power))
    return out


def main():
    run_dir, header, netlist, temp, vddd = spice.bench_environment(
        "DIR", "HEADER", "NETLIST", "TEMP", "VDDD")

    # the model's block runs, then the analog core with a sine in place of its DC input
    tdv = "{(rstc + 8)*tclk + 1n}"
    try:
        p = blocks.parameters(run_dir, spice.run_all(blocks.block_jobs(run_dir, header, netlist)),
                              float(temp))
        record = spice.run_recorded(DECK, header, netlist, run_dir, "spectrum",
                                    "v(clk) v(dv) v(bs)", TCLK_S, RESET + RELEASE + RECORD + 2,
                                    CHUNK, replace={
            ".param nclk": f".param nclk  = {{rstc + {RELEASE} + {RECORD} + 2}}",
            "Vin ": f"Vin   vin_s   0       SIN({{vcmv}} {AMP_V} {{{TONE_BIN}/({RECORD}*tclk)}} "
                    f"{tdv} 0 0)",
            "save ": "save v(clk) v(dv) v(bs)"})
        rec = read_wrdata(record, COLUMNS)
        _, bits = valid_clocks_and_bits(rec, float(vddd), from_enable=False)
        if bits.size < RECORD:
            raise RecordError(f"{bits.size} bits after the dv marker, {RECORD} wanted")
        transistors = sndr(bits[:RECORD], short=True)

        # the model on the same record from reset, at the transistors' phase and PHASES others
        spread = []
        for j in range(PHASES + 1):
            phase = 0.0 if j == 0 else 2 * np.pi * (j - 1) / PHASES + 0.1
            run = model.simulate(p, tone(RELEASE + RECORD, phase))
            spread.append(sndr(run.bits[RELEASE:], short=True))
    except (spice.SpiceError, ModelError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: spectrum bench: {err}", file=sys.stderr)
        return 1

    h = harmonics_dbc(transistors)
    print(f"sndr_transistors_db = {transistors.sndr_db:.2f}")
    print(f"h2_transistors_dbc = {h[2]:.1f}")
    print(f"h3_transistors_dbc = {h[3]:.1f}")
    same = spread[0]
    hm = harmonics_dbc(same)
    print(f"sndr_model_same_phase_db = {same.sndr_db:.2f}")
    print(f"h2_model_dbc = {hm[2]:.1f}")
    print(f"h3_model_dbc = {hm[3]:.1f}")
    others = [r.sndr_db for r in spread[1:]]
    print(f"sndr_model_min_db = {min(others):.2f}")
    print(f"sndr_model_max_db = {max(others):.2f}")
    with open(os.path.join(run_dir, "spectrum.json"), "w") as f:
        json.dump({"transistors_fs2": transistors.power[:4 * 16].tolist(),
                   "model_fs2": same.power[:4 * 16].tolist(), "bin_hz": transistors.bin_hz,
                   "bits": "".join("1" if b > 0 else "0" for b in bits[:RECORD])}, f)
    return 0


if __name__ == "__main__":
    sys.exit(main())
