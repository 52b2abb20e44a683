# ----------------------------------------------------------------------------------------------
# area_estimate.py     Macro area: drawn int1, other cells estimated
# ----------------------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass

MOS_MODELS  = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP_MODELS  = {"cap_cmim"}
MOS_MARGIN  = 0.5                        # um each side of W and L
UTILISATION = 0.5                        # standard-cell placement
CELLS       = ("bomaz_int1", "bomaz_int2", "bomaz_comp", "bomaz_dac", "bomaz_clkgen",
               "bomaz_bias", "bomaz_seq")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


class AreaError(Exception):
    pass


@dataclass
class Subckt:
    name:     str
    defaults: dict                       # parameter -> text
    lines:    list                       # (where, tokens)


@dataclass
class Tally:
    mos:         int   = 0
    mos_area:    float = 0.0             # um2, by the active-area rule
    caps:        int   = 0
    cap_area:    float = 0.0             # um2, w*l
    cap_outline: float = 0.0             # um2, with the array's spacing
    cells:       int   = 0
    cell_area:   float = 0.0             # um2, kit standard cells

    def add(self, other):
        for key in vars(self):
            setattr(self, key, getattr(self, key) + getattr(other, key))

    @property
    def devices(self):
        return self.mos + self.caps


# ----------------------------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------------------------
def logical_lines(path):
    """(where, tokens) of a SPICE file, continuations joined, comments dropped."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as err:
        raise AreaError(f"{path}: {err.strerror}") from None
    lines = []
    for number, text in enumerate(raw, 1):
        text = text.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1].extend(text[1:].split())
        else:
            lines.append((f"{path}:{number}", text.split()))
    return lines


def read_netlist(path, library=None, seen=None):
    """Subcircuits of a SPICE file and the files it includes, by name."""
    library = {} if library is None else library
    seen = set() if seen is None else seen
    path = os.path.normpath(path)
    if path in seen:
        return library
    seen.add(path)

    current = None
    for where, tokens in logical_lines(path):
        head = tokens[0].lower()
        if head == ".include" and len(tokens) == 2:
            child = os.path.join(os.path.dirname(path), tokens[1].strip("\"'"))
            read_netlist(child, library, seen)
            continue
        tokens = [t.lower() for t in tokens]
        if head == ".subckt" and current is None and len(tokens) > 1:
            if tokens[1] in library:
                raise AreaError(f"{where}: subcircuit {tokens[1]} defined twice")
            defaults = dict(t.split("=", 1) for t in tokens[2:] if "=" in t)
            current = library[tokens[1]] = Subckt(tokens[1], defaults, [])
        elif head == ".ends" and current is not None:
            current = None
        elif head[0] in "xc" and current is not None:
            current.lines.append((where, tokens))
        else:
            raise AreaError(f"{where}: unparsed line '{' '.join(tokens)[:60]}'")
    if current is not None:
        raise AreaError(f"{path}: subcircuit {current.name} has no .ends")
    return library


def model_of(tokens):
    """The model or subcircuit of an instance line: its last word that is no parameter."""
    return [t for t in tokens if "=" not in t][-1]


def value(text, scope, where):
    """A parameter value in SI units: a number, or a parameter name in braces."""
    bare = text.strip("{}'")
    if bare in scope:
        return scope[bare]
    match = NUMBER.fullmatch(bare)
    if not match:
        raise AreaError(f"{where}: cannot evaluate '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_lef(path):
    """Kit standard-cell areas (um2) from a LEF's MACRO and SIZE statements."""
    areas, macro = {}, None
    try:
        with open(path) as f:
            for line in f:
                tokens = line.replace(";", " ").split()
                if tokens[:1] == ["MACRO"]:
                    macro = tokens[1].lower()
                elif tokens[:1] == ["SIZE"] and macro:
                    areas[macro] = float(tokens[1]) * float(tokens[3])
                    macro = None
    except OSError as err:
        raise AreaError(f"{path}: {err.strerror}") from None
    if not areas:
        raise AreaError(f"{path}: no MACRO with a SIZE")
    return areas


# ----------------------------------------------------------------------------------------------
# Expansion
# ----------------------------------------------------------------------------------------------
def expand(library, name, params, margin, cell_areas, where="top"):
    """Devices and areas of one instance of a subcircuit, its instances expanded."""
    if name not in library:
        raise AreaError(f"{where}: no subcircuit or model named {name}")
    subckt = library[name]
    unknown = set(params) - set(subckt.defaults)
    if unknown:
        raise AreaError(f"{where}: {name} has no parameter {', '.join(sorted(unknown))}")
    scope = {k: value(v, {}, where) for k, v in subckt.defaults.items()}
    scope.update(params)

    tally = Tally()
    for line_where, tokens in subckt.lines:
        if tokens[0][0] == "c":
            continue                     # ideal wire loads: no layout
        model = model_of(tokens)
        given = {k: value(v, scope, line_where)
                 for k, v in (t.split("=", 1) for t in tokens if "=" in t)}
        count = given.get("m", 1.0)
        if model in MOS_MODELS or model in CAP_MODELS:
            if "w" not in given or "l" not in given:
                raise AreaError(f"{line_where}: {model} without w and l")
            w, l = given["w"] * 1e6, given["l"] * 1e6
            if model in MOS_MODELS:
                tally.mos += count
                tally.mos_area += count * (w + 2 * MOS_MARGIN) * (l + 2 * MOS_MARGIN)
            else:
                tally.caps += count
                tally.cap_area += count * w * l
                tally.cap_outline += count * (w + margin) * (l + margin)
        elif model in cell_areas:
            tally.cells += 1
            tally.cell_area += cell_areas[model]
            if model in library:         # its transistors, for the device count only
                tally.mos += expand(library, model, {}, margin, {}, line_where).mos
        else:
            tally.add(expand(library, model, given, margin, cell_areas, line_where))
    return tally


def placed_cells(library, name, cells, where="top"):
    """How often each listed cell is placed under a subcircuit; a device outside them fails."""
    if name not in library:
        raise AreaError(f"{where}: no subcircuit named {name}")
    counts = Counter()
    for line_where, tokens in library[name].lines:
        if tokens[0][0] == "c":
            continue
        model = model_of(tokens)
        if model in cells:
            counts[model] += 1
        elif model in library:
            counts.update(placed_cells(library, model, cells, line_where))
        else:
            raise AreaError(f"{line_where}: {model} lies outside the listed cells")
    return counts


# ----------------------------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------------------------
def unit_side(library, cell):
    """The side (um) of a cell's capacitor unit; every capacitor must be one."""
    sizes = set()
    for where, tokens in library[cell].lines:
        given = dict(t.split("=", 1) for t in tokens if "=" in t)
        if model_of(tokens) in CAP_MODELS:
            sizes.add((value(given["w"], {}, where), value(given["l"], {}, where)))
    if len(sizes) != 1:
        raise AreaError(f"{cell}: calibration needs one capacitor size, not {len(sizes)}")
    w, l = sizes.pop()
    return 1e6 * math.sqrt(w * l)


def rule_area(tally):
    return tally.mos_area + tally.cap_outline


def estimate(library, top, drawn, margin, factor, cell_areas, cells=CELLS,
             utilisation=UTILISATION):
    """Rows (cell, kind, placed, tally, area um2); drawn maps a cell to its drawn area."""
    placed = placed_cells(library, top, cells)
    rows = []
    for cell in cells:
        if not placed[cell]:
            raise AreaError(f"{cell} is not placed in {top}")
        tally = expand(library, cell, {}, margin, cell_areas, cell)
        if cell in drawn:
            rows.append((cell, "drawn", placed[cell], tally, drawn[cell]))
        else:
            area = rule_area(tally) * factor + tally.cell_area / utilisation
            rows.append((cell, "estimate", placed[cell], tally, area))
    return rows


def gds_figures(path):
    """Top cell, its bounding-box area, and its capacitor array's area and units (um2)."""
    try:
        import klayout.db as db
    except ImportError:
        raise AreaError("the klayout module is missing: run with $PYTHON_EXE") from None
    if not os.path.isfile(path):
        raise AreaError(f"{path}: no such file (make layout)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise AreaError(f"{path}: {err}") from None
    top = layout.top_cell()
    array, units = db.DBox(), 0
    for inst in top.each_inst():
        if inst.cell.name.split("$")[0] == "cmim":
            array += inst.dbbox()
            units += 1
    if units == 0:
        raise AreaError(f"{path}: no cmim instance in {top.name}")
    return top.name, top.dbbox().area(), array.area(), units


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def main(argv=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    parser = argparse.ArgumentParser(prog="doc/area_estimate.py",
                                     description="Bomaz macro area, drawn and estimated")
    parser.add_argument("--top", default="cells/bomaz_top.spice")
    parser.add_argument("--seq", default="build/cells/bomaz_seq.spice")
    parser.add_argument("--gds", default="build/layout/bomaz_int1.gds")
    parser.add_argument("--lef", default=os.path.join(kit, "lef/sg13g2_stdcell.lef"))
    parser.add_argument("--utilisation", type=float, default=UTILISATION)
    args = parser.parse_args(argv)
    if not 0 < args.utilisation <= 1:
        parser.error(f"--utilisation {args.utilisation:g} must lie in (0, 1]")

    try:
        library = read_netlist(args.top)
        read_netlist(args.seq, library)
        cell_areas = read_lef(args.lef)
        drawn_cell, drawn_area, array_area, units = gds_figures(args.gds)

        # calibration on the drawn cell
        side = unit_side(library, drawn_cell)
        margin = math.sqrt(array_area / units) - side
        own = rule_area(expand(library, drawn_cell, {}, margin, cell_areas, drawn_cell))
        factor = drawn_area / own
        rows = estimate(library, "bomaz_top", {drawn_cell: drawn_area}, margin, factor,
                        cell_areas, utilisation=args.utilisation)
    except AreaError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    print(f"Method (every figure but {drawn_cell}'s is an estimate):")
    print(f"  {drawn_cell}: bounding box of {args.gds}")
    print(f"  cap_cmim: (w + {margin:.2f} um)(l + {margin:.2f} um), the spacing from "
          f"{drawn_cell}'s array ({array_area:.0f} um2 over {units} units of {side:.2f} um)")
    print(f"  MOS: (w + {2 * MOS_MARGIN:g} um)(l + {2 * MOS_MARGIN:g} um) a device")
    print(f"  routing factor {factor:.2f}: {drawn_cell} drawn {drawn_area:.0f} um2 over its "
          f"own estimate {own:.0f} um2 by the same rule")
    print(f"  standard cells: the kit LEF's cell areas over {100 * args.utilisation:.0f} % "
          "placement utilisation")
    print("  ideal C elements (wire loads): no area")
    print("  total: the cells alone, without top-level routing, rings or pads")
    print()
    print(f"{'cell':<14}{'figure':<10}{'placed':>7}{'devices':>9}{'cap um2':>10}{'area um2':>11}")
    total = Tally()
    for cell, kind, placed, tally, area in rows:
        print(f"{cell:<14}{kind:<10}{placed:>7}{placed * tally.devices:>9.0f}"
              f"{placed * tally.cap_area:>10.0f}{placed * area:>11.0f}")
        for _ in range(placed):
            total.add(tally)
    area = sum(placed * area for _, _, placed, _, area in rows)
    print(f"{'total':<14}{'estimate':<10}{'':>7}{total.devices:>9.0f}{total.cap_area:>10.0f}"
          f"{area:>11.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
