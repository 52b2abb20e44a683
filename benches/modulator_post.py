# ----------------------------------------------------------------------------------------------
# modulator_post.py    Modulator bench: data-valid clock and density
# ----------------------------------------------------------------------------------------------
import os
import sys

# the project's root, where the product package bomaz lives
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz.density import RecordError, sinc2_density  # noqa: E402
from bomaz.record import read_modulator_record, valid_clocks_and_bits  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vddd = os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vddd:
        print("ERROR: SIGNOFF_DIR and SIGNOFF_VDDD (or SIGNOFF_VDD) must be set by the sign-off",
              file=sys.stderr)
        return 2
    vddd = float(vddd)
    path = os.path.join(run_dir, "modulator.dat")
    try:
        rec = read_modulator_record(path)
        valid, bits = valid_clocks_and_bits(rec, vddd)
        print(f"valid_clocks = {valid}")
        print(f"bits_after_dv = {bits.size}")
        print(f"density = {sinc2_density(bits):.5f}")
    except (OSError, RecordError) as err:
        print(f"ERROR: modulator record {path}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
