# ----------------------------------------------------------------------------------------------
# test_seq_netlist.py  Sequencer netlist generator: output stage
# ----------------------------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location(
    "seq_netlist", os.path.join(ROOT, "flow", "seq", "netlist.py"))
netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(netlist)


def gate(drives, ctype, *inputs):
    return (True, drives, ctype, [drives, *inputs, "vddd", "vss"], list(inputs))


def flop(drives, data):
    return (False, drives, "sg13g2_dfrbpq_1",
            [drives, "clk", data, "n11", "vddd", "vss"], ["clk", data, "n11"])


# today's shape: rst through an inverter and a buffer, rstb and dv through buffers
SEQUENCER = [
    flop("dv_q", "n26"),
    flop("rstb_q", "n28"),
    gate("n26", "sg13g2_a21o_1", "rstb_q", "n21", "dv_q"),
    gate("dv", "sg13g2_buf_1", "dv_q"),
    gate("rst_q", "sg13g2_inv_1", "rstb_q"),
    gate("rst", "sg13g2_buf_1", "rst_q"),
    gate("rstb", "sg13g2_buf_1", "rstb_q"),
]


def test_output_stage_stops_at_the_flops():
    sources, stage = netlist.output_stage(SEQUENCER)
    assert sources == ["dv_q", "rstb_q"]
    assert [(net, ctype) for net, ctype, _ in stage] == [
        ("dv", "sg13g2_buf_1"),
        ("rst", "sg13g2_buf_1"),
        ("rst_q", "sg13g2_inv_1"),
        ("rstb", "sg13g2_buf_1"),
    ]


def test_output_from_an_input_through_gates_alone_exits():
    design = SEQUENCER[:-1] + [gate("rstb", "sg13g2_buf_1", "pd")]
    with pytest.raises(SystemExit, match="reaches pd through gates alone"):
        netlist.output_stage(design)
