# ----------------------------------------------------------------------------------------------
# test_area_estimate.py    Area estimate on a synthetic netlist
# ----------------------------------------------------------------------------------------------
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "area_estimate", os.path.join(HERE, "..", "doc", "area_estimate.py"))
area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area)

LIBRARY = """\
* leaf devices
.subckt leaf a b wn=1u l=1u
XM1 a b a a sg13_lv_nmos w={wn} l={l}
.ends leaf

.subckt std1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends std1
"""

TOP = """\
.include lib.spice

.subckt blk a b
X1  a b leaf wn=3u
X2  a b leaf
XC1 a b cap_cmim w=10u
+ l=10u
Cw  a b 1f
.ends blk

.subckt dig a y vdd vss
Xs1 a y vdd vss std1
Xs2 y a vdd vss std1
.ends dig

.subckt core a b
Xb a b blk
.ends core

.subckt top a b
Xcore a b core
Xd    a b a b dig
.ends top
"""

LEF = """\
MACRO std1
  CLASS CORE ;
  SIZE 1.25 BY 4 ;
END std1
"""

# margin 2 um, routing factor 2, std1 5 um2 at 50 %
# blk: MOS (3+1)(1+1) + (1+1)(1+1) = 12, cap (10+2)(10+2) = 144, so (12 + 144) * 2 = 312
# dig: 2 * 5 / 0.5 = 20, four transistors
MARGIN, FACTOR = 2.0, 2.0


@pytest.fixture
def netlist(tmp_path):
    (tmp_path / "lib.spice").write_text(LIBRARY)
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "cells.lef").write_text(LEF)
    return tmp_path


def rows_of(library, **kw):
    return {row[0]: row for row in area.estimate(library, "top", kw.pop("drawn", {}), MARGIN,
                                                 FACTOR, {"std1": 5.0}, **kw)}


# ---- known answers ---------------------------------------------------------------------------

def test_known_estimate(netlist):
    library = area.read_netlist(netlist / "top.spice")
    rows = rows_of(library, cells=("blk", "dig"))
    cell, kind, placed, tally, estimate = rows["blk"]
    assert (kind, placed, tally.devices) == ("estimate", 1, 3)
    assert tally.cap_area == pytest.approx(100.0)
    assert estimate == pytest.approx(312.0)
    cell, kind, placed, tally, estimate = rows["dig"]
    assert (tally.devices, tally.cells, tally.mos_area) == (4, 2, 0.0)
    assert estimate == pytest.approx(20.0)


def test_drawn_cell_keeps_its_area(netlist):
    library = area.read_netlist(netlist / "top.spice")
    rows = rows_of(library, cells=("blk", "dig"), drawn={"blk": 500.0})
    assert rows["blk"][1] == "drawn" and rows["blk"][4] == 500.0


def test_lef_and_unit_side(netlist):
    assert area.read_lef(netlist / "cells.lef") == {"std1": pytest.approx(5.0)}
    library = area.read_netlist(netlist / "top.spice")
    assert area.unit_side(library, "blk") == pytest.approx(10.0)


def test_spice_numbers():
    assert area.value("12.91u", {}, "") == pytest.approx(12.91e-6)
    assert area.value("640.00n", {}, "") == pytest.approx(640e-9)
    assert area.value("2meg", {}, "") == pytest.approx(2e6)
    assert area.value("{wn}", {"wn": 3e-6}, "") == 3e-6


# ---- failures --------------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("R1 a b 1k",                      "unparsed line"),
    (".param k=2",                     "unparsed line"),
    ("X3 a b leaf wp=1u",              "no parameter wp"),
    ("X3 a b leaf wn={k}",             "cannot evaluate"),
    ("X3 a b nokit_cell",              "no subcircuit or model"),
    ("XM9 a b a a sg13_lv_nmos w=1u",  "without w and l"),
])
def test_bad_line_fails(netlist, line, message):
    (netlist / "top.spice").write_text(TOP.replace("Cw  a b 1f", line))
    with pytest.raises(area.AreaError, match=message):
        library = area.read_netlist(netlist / "top.spice")
        rows_of(library, cells=("blk", "dig"))


def test_device_outside_cells_fails(netlist):
    library = area.read_netlist(netlist / "top.spice")
    with pytest.raises(area.AreaError, match="outside the listed cells"):
        rows_of(library, cells=("blk",))


def test_unplaced_cell_fails(netlist):
    library = area.read_netlist(netlist / "top.spice")
    with pytest.raises(area.AreaError, match="leaf is not placed"):
        rows_of(library, cells=("blk", "dig", "leaf"))


def test_missing_include_fails(netlist):
    os.remove(netlist / "lib.spice")
    with pytest.raises(area.AreaError, match="lib.spice"):
        area.read_netlist(netlist / "top.spice")


@pytest.mark.parametrize("missing", ["top", "seq", "lef", "gds"])
def test_missing_file_exits_nonzero(netlist, missing, capsys):
    files = {"top": netlist / "top.spice", "seq": netlist / "lib.spice",
             "lef": netlist / "cells.lef", "gds": netlist / "int1.gds"}
    files[missing] = netlist / "absent"
    argv = [f"--{key}={path}" for key, path in files.items()]
    assert area.main(argv) == 1
    assert "ERROR" in capsys.readouterr().err
