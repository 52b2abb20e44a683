# ----------------------------------------------------------------------------------------------
# model_bench.py       Model bench: SNDR at a corner from its block runs
# ----------------------------------------------------------------------------------------------
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bomaz import blocks, model, spice, transfer  # noqa: E402
from bomaz.density import RecordError  # noqa: E402
from bomaz.model import ModelError  # noqa: E402
from bomaz.sndr import coherent_bin, sndr  # noqa: E402

CLOCKS     = 2 ** 16
TONE_DBFS  = -6.0
TONE_HZ    = 1e3
SEED       = 1
HARMONICS  = range(2, 20)
LEVELS_DB  = np.arange(-80.0, 1.0, 5.0)


def tone(level_dbfs, n=CLOCKS):
    """Coherent sine nearest 1 kHz at level_dbfs (V about vcm), and its frequency."""
    k = coherent_bin(n, model.FS_HZ, TONE_HZ)
    f = k * model.FS_HZ / n
    amp = model.VREF * 10 ** (level_dbfs / 20)
    return amp * np.sin(2 * np.pi * f * np.arange(n) / model.FS_HZ), f


def harmonic_power(result, f0):
    """Power of the in-band harmonics' bins (FS^2), from an SNDR result's spectrum."""
    total = 0.0
    band = int(20e3 / result.bin_hz)
    for h in HARMONICS:
        k = int(round(h * f0 / result.bin_hz))
        if k > band:
            break
        total += float(np.sum(result.power[max(k - 3, 0):k + 4]))
    return total


def print_bend(pts):
    """int1's per-clock transfer after a clock of the same decision: the table of input-referred
    bends about each line, and the bend row's figure over the tone's levels."""
    groups = transfer.bends(pts)
    for (y, state), (u, bend, slope) in sorted(groups.items()):
        x = np.mean([p.x_before for p in pts if p.y == y and p.state == state])
        cells = " ".join(f"{1e3 * b:+.3f}" for b in bend)
        print(f"table q={'1' if y > 0 else '0'} X1={x:+.4f} V slope={slope:.5f}: {cells}")
    print("table u (V): " + " ".join(f"{v:+.4f}" for v in sorted({p.u for p in pts})))

    # The row: the worst bend over the tone's levels at the states each decision reaches. Its
    # parts common to both decisions and changing sign with them are printed at every state.
    levels = transfer.bends(pts, span=model.VREF * 10 ** (TONE_DBFS / 20))
    common, differential = transfer.bend_parts(levels)
    common_full, differential_full = transfer.bend_parts(groups)
    print(f"bend_mv = {1e3 * transfer.worst_bend(levels):.4f}")
    print(f"bend_common_mv = {1e3 * common:.4f}")
    print(f"bend_diff_mv = {1e3 * differential:.4f}")
    print(f"bend_common_full_mv = {1e3 * common_full:.4f}")
    print(f"bend_diff_full_mv = {1e3 * differential_full:.4f}")


def loop(run_dir, header, netlist, temp):
    """The loop from the block deck alone: both inverters' curves and the capacitors as
    measured, noise-free, int1's input exactly Cs1 (u - Vref y). int2's capacitors reach the
    model only through this deck (the transfer deck holds stand-ins for them)."""
    try:
        figures, = spice.run_all([blocks.blocks_job(run_dir, header, netlist)])
        p = blocks.block_parameters(run_dir, figures, temp)
        u, _ = tone(TONE_DBFS)
        result = sndr(model.simulate(p, u).bits)
    except (spice.SpiceError, ModelError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: loop bench: {err}", file=sys.stderr)
        return 1
    a1, a2, b2 = p.cs1 / p.ci1, p.c2a / p.ci2, p.c2b / p.ci2
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"a1 = {a1:.4f}")
    print(f"a2 = {a2:.4f}")
    print(f"b2_over_a1a2 = {b2 / (a1 * a2):.4f}")
    return 0


def main():
    run_dir, header, netlist, temp = spice.bench_environment("DIR", "HEADER", "NETLIST", "TEMP")
    if sys.argv[1:] == ["--loop"]:
        return loop(run_dir, header, netlist, float(temp))
    if sys.argv[1:]:
        print(f"ERROR: model bench: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    # Below the whole-macro transients' priority: they set the sign-off's time.
    os.nice(10)

    try:
        p = blocks.corner_parameters(run_dir, header, netlist, float(temp))
        print_bend(blocks.transfer_points(run_dir, histories=blocks.MODEL_HISTORIES))
        u, f0 = tone(TONE_DBFS)

        # full model, with kT/C and the inverters' noise
        full_run = model.simulate(p, u, noise=True, seed=SEED)
        full = sndr(full_run.bits)

        # noiseless: quantisation and distortion; ideal inverters: quantisation alone
        quiet_run = model.simulate(p, u, noise=False)
        quiet = sndr(quiet_run.bits)
        ideal = sndr(model.simulate(model.ideal_parameters(p), u).bits)

        # SNDR against level, full model
        sweep = []
        for level in LEVELS_DB:
            ul, _ = tone(level)
            r = sndr(model.simulate(p, ul, noise=True, seed=SEED).bits, tone_hz=f0)
            sweep.append((float(level), r.sndr_db))
    except (spice.SpiceError, ModelError, RecordError, OSError, ValueError) as err:
        print(f"ERROR: model bench: {err}", file=sys.stderr)
        return 1

    # terms, dBc against the tone
    tone_v2 = (model.VREF * 10 ** (TONE_DBFS / 20)) ** 2 / 2
    ktc_dbc = model.db(model.ktc_inband(p) / tone_v2)
    inverter_dbc = model.db(model.inverter_noise_inband(p) / tone_v2)
    quantisation_dbc = -ideal.sndr_db
    distortion_dbc = model.db(harmonic_power(quiet, f0) / quiet.signal_power)

    print(f"sndr_db = {full.sndr_db:.2f}")
    print(f"tone_dbfs = {full.tone_dbfs:.2f}")
    print(f"tone_hz = {full.tone_hz:.3f}")
    print(f"sndr_noiseless_db = {quiet.sndr_db:.2f}")
    print(f"ktc_dbc = {ktc_dbc:.2f}")
    print(f"inverter_noise_dbc = {inverter_dbc:.2f}")
    print(f"quantisation_dbc = {quantisation_dbc:.2f}")
    print(f"distortion_dbc = {distortion_dbc:.2f}")
    print(f"x1_peak_v = {np.max(np.abs(quiet_run.x1)):.4f}")
    print(f"x2_peak_v = {np.max(np.abs(quiet_run.x2)):.4f}")
    # int1's memory of the decision before, input-referred at X1 = 0: its mean over the
    # levels, and its spread about that mean
    memory = [y * p.transfer.memory(y, 0.0) for y in (1.0, -1.0)]
    spread = max(float(np.ptp(m)) for m in memory)
    print(f"memory_mv = {1e3 * np.mean(memory):.4f}")
    print(f"memory_spread_mv = {1e3 * spread:.4f}")
    print("note: the inverter noise term is an estimate (white .noise floor times each "
          "phase's closed-loop bandwidth), and so is its share of sndr_db")

    # for the datasheet's plots
    with open(os.path.join(run_dir, "model_results.json"), "w") as f:
        json.dump({"sweep_dbfs_sndr_db": sweep, "tone_hz": f0,
                   "spectrum_fs2": full.power.tolist()[: 4 * CLOCKS // 128],
                   "bin_hz": full.bin_hz, "sndr_db": full.sndr_db,
                   "bits": "".join("1" if b > 0 else "0" for b in full_run.bits)}, f)
    return 0


if __name__ == "__main__":
    sys.exit(main())
