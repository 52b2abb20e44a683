# ----------------------------------------------------------------------------------------------
# test_spice.py        Tests of the benches' ngspice helpers
# ----------------------------------------------------------------------------------------------
import pytest

from bomaz import spice


def test_bench_environment_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert spice.bench_environment("TEMP", "DIR", "VDDD") == ["-40", "/run", "1.08"]


def test_bench_environment_missing_exits(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        spice.bench_environment("DIR", "HEADER")
    assert stop.value.code == 2
    assert "SIGNOFF_HEADER must be set" in capsys.readouterr().err


def test_deck_includes_become_absolute(tmp_path):
    deck = tmp_path / "benches" / "a.sp"
    deck.parent.mkdir()
    deck.write_text("Title\n.include reference.spice\nR1 a 0 1k\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a\n.ends x\n")
    text = spice.corner_deck(str(deck), "/h.spice", str(netlist))
    assert f".include {deck.parent / 'reference.spice'}" in text.splitlines()
    assert text.splitlines()[:3] == ["Title", ".include /h.spice", f".include {netlist}"]
