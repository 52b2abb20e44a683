# ----------------------------------------------------------------------------------------------
# make_dec_cases.py    Model bitstream for the decimation filter's bench
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from bomaz import blocks, model, spice  # noqa: E402
from bomaz.sndr import coherent_bin  # noqa: E402

CLOCKS    = 2 ** 16 + 2 ** 11            # the filter's start-up, then 1024 words
RECORD    = 2 ** 16                      # the tone is coherent over any 2^16 clocks
TONE_DBFS = -6.0
TONE_HZ   = 1e3                          # bin 13, 1015.625 Hz
SEED      = 1
TEMP_C    = 27.0                         # tt


def block_figures(run_dir):
    """The block deck's figures as its log printed them."""
    figures = {}
    with open(os.path.join(run_dir, "blocks", "blocks.log")) as f:
        for line in f:
            match = spice.FIGURE.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in blocks.BLOCK_FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"ERROR: {run_dir}: the block run printed no {', '.join(missing)}")
    return figures


def main(run_dir, out_dir=HERE):
    p = blocks.parameters(run_dir, [block_figures(run_dir)], TEMP_C)
    k = coherent_bin(RECORD, model.FS_HZ, TONE_HZ)
    amplitude = model.VREF * 10 ** (TONE_DBFS / 20)
    u = amplitude * np.sin(2 * np.pi * k * np.arange(CLOCKS) / RECORD)
    bits = model.simulate(p, u, noise=True, seed=SEED).bits
    with open(os.path.join(out_dir, "dec_tone.bits"), "w") as f:
        f.write("".join("1\n" if b > 0 else "0\n" for b in bits))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 tests/cases/make_dec_cases.py MODEL_RUN [OUT_DIR]\n"
                 "MODEL_RUN: the model bench's folder at tt, with its block and transfer runs")
    main(*sys.argv[1:])
