# ----------------------------------------------------------------------------------------------
# blocks.py            Model parameters from the block runs at a corner
# ----------------------------------------------------------------------------------------------
import os
from dataclasses import replace

import numpy as np

from . import spice, transfer
from .model import (Integrator, Inverter, ModelError, Parameters, sampled_noise,
                    transfer_from_points)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS_DECK = os.path.join(ROOT, "benches", "model_blocks.sp")
TRANSFER_DECK = os.path.join(ROOT, "benches", "transfer.sp")

BLOCK_FIGURES = ["vtrip_v", "vm1_v", "vm2_v", "gm1_s", "gm2_s", "cs1_f", "ci1_f", "cx1_f",
                 "cvg1_f", "caz1_f", "c2a_f", "c2b_f", "ci2_f", "cx2_f", "cvg2_f"]
NOISE_HZ = 2.56e6                        # white floor read at fs/2, above the 1/f corner
MODEL_HISTORIES = (1, -1)                # the model's table after both decisions before


def block_jobs(run_dir, header, netlist, levels=None):
    """The decks that give the model its parameters, as jobs for spice.run_all: the blocks and
    the transfer runs (at levels, V about vcm, or at the deck's own)."""
    return [blocks_job(run_dir, header, netlist)] + transfer_jobs(
        run_dir, header, netlist, model_transfer_lines(levels))


def model_transfer_lines(levels=None):
    """The transfer deck's lines that the model's own runs replace: both histories, and its
    levels, if given."""
    lines = dict(transfer.history_line(MODEL_HISTORIES))
    if levels is not None:
        lines["foreach u"] = "foreach u " + " ".join(f"{u:g}" for u in sorted(levels))
    return lines


def transfer_runs(run_dir):
    """Folder, decision level and X1 state of each transfer run."""
    return [(os.path.join(run_dir, f"transfer_q{'1' if y > 0 else '0'}_{i}"), y, s)
            for y in (1, -1) for i, s in enumerate(transfer.STATES)]


def transfer_jobs(run_dir, header, netlist, replace=None):
    """The transfer deck once for each decision level and X1 state, as jobs for spice.run_all."""
    return [(spice.corner_deck(TRANSFER_DECK, header, netlist,
                               replace=dict(transfer.deck_params(y, s), **(replace or {}))),
             folder, "transfer", []) for folder, y, s in transfer_runs(run_dir)]


def transfer_points(run_dir, levels=None, histories=(1,)):
    """Every test clock's point from the finished transfer runs (at levels, or the deck's,
    after each of histories)."""
    if levels is None:
        expected = transfer.levels(open(TRANSFER_DECK).read())
    else:
        expected = sorted(float(f"{u:g}") for u in levels)
    pts = []
    for folder, y, s in transfer_runs(run_dir):
        with open(os.path.join(folder, "transfer.log")) as f:
            pts += transfer.points(f.read(), y, s, expected, histories)
    return pts


def read_curve(path, vm):
    """A wrdata sweep (vg, x) as an Inverter about the trip point vm."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise ModelError(f"{path}: {data.shape[0]} points, a transfer curve needs at least 100")
    return Inverter(vg=data[:, 0] - vm, x=data[:, 1] - vm)


def white_density(path, f_hz=NOISE_HZ):
    """Input-referred noise density (V^2/Hz) at f_hz from a wrdata of inoise_spectrum."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10:
        raise ModelError(f"{path}: no noise spectrum")
    f, v = data[:, 0], data[:, 1]
    if not f[0] < f_hz < f[-1]:
        raise ModelError(f"{path}: spectrum does not reach {f_hz:g} Hz")
    return float(np.exp(np.interp(np.log(f_hz), np.log(f), np.log(v)))) ** 2


def blocks_job(run_dir, header, netlist):
    """The block deck (curves, capacitors, noise of both integrators) as a job for spice.run_all."""
    return (spice.corner_deck(BLOCKS_DECK, header, netlist), os.path.join(run_dir, "blocks"),
            "blocks", BLOCK_FIGURES)


def block_parameters(run_dir, b, temp_c):
    """Parameters from the block deck alone (b: its figures): both inverters' curves, the
    capacitors, the comparator's threshold and the inverters' noise; int1's input a clock is
    exactly Cs1 (u - Vref y)."""
    bdir = os.path.join(run_dir, "blocks")
    int1 = read_curve(os.path.join(bdir, "curve1"), b["vm1_v"])
    int2 = read_curve(os.path.join(bdir, "curve2"), b["vm2_v"])

    # capacitors, each as the block run measured it
    cs1, ci1, cvg1 = b["cs1_f"], b["ci1_f"], b["cvg1_f"]
    c2a, c2b, ci2, cvg2 = b["c2a_f"], b["c2b_f"], b["ci2_f"], b["cvg2_f"]
    if min(cs1, ci1, c2a, c2b, ci2) <= 0 or cvg1 <= cs1 + ci1 or cvg2 <= c2a + c2b + ci2:
        raise ModelError(f"capacitances out of order: {b}")
    load1 = b["cx1_f"] - ci1             # x1's own load: its capacitors and drains
    load2 = b["cx2_f"] - ci2

    # inverters' sampled noise, a phase each (estimate)
    # int1  auto-zero  x1 and vg one node: its capacitors (x1's switched load among them, the
    #                  inverter's own gate aside), C2a
    #       integrate  beta = Ci1/Cvg1; x1 carries its load, C2a and Ci1 (1 - beta)
    # int2  auto-zero  x2 carries its load and vg2's capacitors but Ci2
    #       integrate  beta = Ci2/Cvg2; x2 carries its load and Ci2 (1 - beta)
    s1 = white_density(os.path.join(bdir, "noise1"))
    s2 = white_density(os.path.join(bdir, "noise2"))
    beta1, beta2 = ci1 / cvg1, ci2 / cvg2
    az1 = sampled_noise(s1, b["gm1_s"], b["caz1_f"] + c2a, 1.0)
    in1 = sampled_noise(s1, b["gm1_s"], load1 + c2a + ci1 * (1 - beta1), beta1)
    az2 = sampled_noise(s2, b["gm2_s"], load2 + cvg2 - ci2, 1.0)
    in2 = sampled_noise(s2, b["gm2_s"], load2 + ci2 * (1 - beta2), beta2)

    return Parameters(
        int1=int1, int2=int2, cs1=cs1, ci1=ci1, cvg1=cvg1, c2a=c2a, c2b=c2b, ci2=ci2, cvg2=cvg2,
        threshold=b["vtrip_v"] - b["vm2_v"],
        temp_c=temp_c,
        noise_az1=az1, noise_int1=in1, noise_az2=az2, noise_int2=in2,
        notes={"noise1_v2hz": s1, "noise2_v2hz": s2, "vm1_v": b["vm1_v"], "vm2_v": b["vm2_v"]})


def parameters(run_dir, results, temp_c, levels=None):
    """Parameters from the figures and files of the block runs (results: block_jobs' figures,
    in order; levels as given to block_jobs): the block deck's, and int1's measured input a
    clock, which holds its switches' residual drift."""
    p = block_parameters(run_dir, results[0], temp_c)
    table = transfer_from_points(transfer_points(run_dir, levels, MODEL_HISTORIES),
                                 Integrator(p.int1, p.ci1, p.cvg1), p.cs1)
    return replace(p, transfer=table)


def corner_parameters(run_dir, header, netlist, temp_c):
    """Run both block decks side by side at the corner, then build the parameters."""
    return parameters(run_dir, spice.run_all(block_jobs(run_dir, header, netlist)), temp_c)
