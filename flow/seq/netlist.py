#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# netlist.py           Sequencer netlist from Yosys to SPICE
# ----------------------------------------------------------------------------------------------

import argparse
import hashlib
import json
import os
import re
import sys
import textwrap
from pathlib import Path

MODULE = "bomaz_seq"
PORTS = ["vddd", "vss", "clk", "pd", "rst", "rstb", "dv"]  # the cell's port order
OUTPUT_STAGE = f"{MODULE}_out"  # the gates between the flops and the output ports
SUPPLY = {"VDD": "vddd", "VSS": "vss"}  # kit cell supply pins to the macro's rails


def read_kit_cells(path):
    """Map each subcircuit name of the kit's SPICE file to (pin list, text, transistor count)."""
    cells = {}
    text = Path(path).read_text()
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n.*?^\.ends[^\n]*$", text, re.M | re.S):
        name, pins = m.group(1), m.group(2).split()
        body = m.group(0)
        devices = len(re.findall(r"^[xXmM]", body, re.M))
        cells[name] = (pins, body, devices)
    return cells


def spice_name(name):
    """A netlist-safe net name: cnt[0] -> cnt_0."""
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """Name every bit: the port's name, else the shortest public name, else n<bit>."""
    names = {}
    for port, p in module["ports"].items():
        for bit in p["bits"]:
            names[bit] = port
    public = []
    for net, n in module["netnames"].items():
        if n.get("hide_name", 0):
            continue
        for i, bit in enumerate(n["bits"]):
            label = net if len(n["bits"]) == 1 else f"{net}[{i}]"
            public.append((len(label), label, bit))
    for _, label, bit in sorted(public):
        if isinstance(bit, int) and bit not in names:
            names[bit] = spice_name(label)
    taken = set(names.values())
    for n in module["netnames"].values():
        for bit in n["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}"
                assert names[bit] not in taken, names[bit]
    for reserved in ("vddd", "vss"):
        if reserved in taken - set(module["ports"]):
            sys.exit(f"netlist.py: an internal net is called {reserved}")
    return names


def output_stage(instances):
    """The gates from the flops' outputs to the output ports, and the flop nets that feed them.

    The modulator bench runs the RTL in place of the flops and keeps these gates as
    transistors, so rst, rstb and dv reach the analog core through the cells that drive them.
    """
    driver = {drives: (gate, ctype, nodes, inputs)
              for gate, drives, ctype, nodes, inputs in instances}
    stage, sources = {}, set()
    pending = list(PORTS[4:])
    while pending:
        net = pending.pop()
        if net not in driver:
            sys.exit(f"netlist.py: an output reaches {net} through gates alone")
        gate, ctype, nodes, inputs = driver[net]
        if not gate:
            sources.add(net)
        elif net not in stage:
            stage[net] = (ctype, nodes)
            pending += inputs
    return sorted(sources), sorted((net, *cell) for net, cell in stage.items())


def file_id(path):
    data = Path(path).read_bytes()
    return f"{path} (sha256 {hashlib.sha256(data).hexdigest()[:12]})"


def main():
    ap = argparse.ArgumentParser(description="Sequencer netlist from Yosys to SPICE")
    ap.add_argument("json", help="Yosys write_json output")
    ap.add_argument("out", help="SPICE file to write")
    ap.add_argument("--cells", required=True, help="the kit's standard-cell SPICE file")
    ap.add_argument("--source", action="append", default=[], help="a source, for the header")
    ap.add_argument("--command", default="make seq-netlist", help="the command, for the header")
    args = ap.parse_args()

    design = json.loads(Path(args.json).read_text())
    module = design["modules"][MODULE]
    for port in PORTS[2:]:
        if len(module["ports"].get(port, {}).get("bits", [])) != 1:
            sys.exit(f"netlist.py: port {port} missing or not one bit wide")
    if set(module["ports"]) != set(PORTS[2:]):
        sys.exit(f"netlist.py: unexpected ports {sorted(module['ports'])}")

    kit = read_kit_cells(args.cells)
    names = net_names(module)

    instances = []
    for cname, cell in module["cells"].items():
        ctype = cell["type"]
        if ctype not in kit:
            sys.exit(f"netlist.py: cell {cname} of type {ctype} is not in {args.cells}")
        pins, _, _ = kit[ctype]
        conn = cell["connections"]
        outputs = [p for p, d in cell["port_directions"].items() if d == "output" and conn.get(p)]
        if not outputs:
            sys.exit(f"netlist.py: cell {cname} ({ctype}) drives nothing")
        drives = names[conn[sorted(outputs)[0]][0]]
        unknown = set(conn) - set(pins)
        if unknown:
            sys.exit(f"netlist.py: {ctype} has no pins {sorted(unknown)} in the kit's netlist")
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conn:
                bits = conn[pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    sys.exit(f"netlist.py: {cname}.{pin} is tied to {bits}: map constants first")
                nodes.append(names[bits[0]])
            else:
                nodes.append(f"nc_{spice_name(drives)}_{pin}")  # pin left open by Yosys
        inputs = [names[conn[p][0]] for p, d in cell["port_directions"].items()
                  if d == "input" and conn.get(p)]
        instances.append(("CLK" not in conn, drives, ctype, nodes, inputs))
    instances.sort()  # flops first, then gates, each by the net they drive
    sources, stage = output_stage(instances)

    used = sorted({i[2] for i in instances})
    count = {t: sum(1 for i in instances if i[2] == t) for t in used}
    transistors = sum(kit[t][2] * n for t, n in count.items())

    kit_file = str(args.cells)
    pdk = os.environ.get("PDK_ROOT")
    if pdk and kit_file.startswith(pdk.rstrip("/") + "/"):
        kit_file = "$PDK_ROOT" + kit_file[len(pdk.rstrip("/")):]
    cell_list = textwrap.wrap(
        f"Cells: {len(instances)} ("
        + ", ".join(f"{n} {t}" for t, n in count.items())
        + f"); transistors: {transistors}.",
        width=96,
        initial_indent="* ",
        subsequent_indent="*   ",
    )
    lines = [
        f"* {MODULE}: wake-up sequencer, standard-cell netlist. GENERATED, do not edit.",
        f"* Made by: {args.command}",
        f"*   (yosys -c flow/seq/synth.tcl, then python3 flow/seq/netlist.py)",
        "* From:",
    ]
    lines += [f"*   {file_id(s)}" for s in args.source]
    lines += [
        f"*   {kit_file} (cell subcircuits, copied below)",
        *cell_list,
        "* Ports: vddd vss (supply), clk pd (in), rst rstb dv (out).",
        "",
        f".subckt {MODULE} {' '.join(PORTS)}",
    ]
    for _, drives, ctype, nodes, _ in instances:
        lines.append(f"Xd_{spice_name(drives)} {' '.join(nodes)} {ctype}")
    lines += [f".ends {MODULE}", ""]

    # output stage alone, for a bench that runs the RTL in place of the flops
    stage_ports = PORTS[:2] + sources + PORTS[4:]
    lines += [
        f"* {OUTPUT_STAGE}: {MODULE}'s gates from its flops' outputs ({' '.join(sources)}) to its",
        "* output ports, the same instances as above.",
        f".subckt {OUTPUT_STAGE} {' '.join(stage_ports)}",
    ]
    for drives, ctype, nodes in stage:
        lines.append(f"Xd_{spice_name(drives)} {' '.join(nodes)} {ctype}")
    lines += [f".ends {OUTPUT_STAGE}", "", f"* Kit cells used by {MODULE} (from {kit_file})", ""]
    for t in used:
        lines += [kit[t][1], ""]

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"{out}: {len(instances)} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
