# ----------------------------------------------------------------------------------------------
# make_sndr_cases.py   Bitstream files for the SNDR script's tests
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.dirname(HERE), os.path.dirname(os.path.dirname(HERE))]

from bitstreams import second_order_bits  # noqa: E402
from bomaz.sndr import FS_HZ, coherent_bin  # noqa: E402

BITS      = 8192
AMPLITUDE = 0.5                          # -6 dBFS
TARGET_HZ = 5e3                          # bin 7, 4375 Hz
GARBLED   = 4096                         # 0-based line index


def phase():
    k = coherent_bin(BITS, FS_HZ, TARGET_HZ)
    return 2 * np.pi * k * np.arange(BITS) / BITS


def write_lines(path, lines):
    with open(path, "w") as f:
        f.write("".join(f"{line}\n" for line in lines))


def main(out_dir=HERE):
    bits = [str(b) for b in (second_order_bits(AMPLITUDE * np.sin(phase())) + 1) // 2]
    write_lines(os.path.join(out_dir, "sndr_tone.bits"), bits)
    write_lines(os.path.join(out_dir, "sndr_truncated.bits"), bits[:-1])
    garbled = list(bits)
    garbled[GARBLED] = "1 0"
    write_lines(os.path.join(out_dir, "sndr_garbled.bits"), garbled)

    # three levels, as from a multi-bit quantiser
    ternary = np.round(np.sin(phase())).astype(int)
    write_lines(os.path.join(out_dir, "sndr_levels.bits"), [str(v) for v in ternary])
    write_lines(os.path.join(out_dir, "sndr_empty.bits"), [])


if __name__ == "__main__":
    main(*sys.argv[1:2])
