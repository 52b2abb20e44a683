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


def test_options_follow_the_header(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("Title\nR1 a 0 1k\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a\n.ends x\n")
    text = spice.corner_deck(str(deck), "/h.spice", str(netlist), options=".option sparse")
    assert text.splitlines()[1:4] == [".include /h.spice", f".include {netlist}", ".option sparse"]


class Done:
    """A finished process, for finish()."""

    def wait(self):
        return 0


def test_chunked_control_rewrites_the_record_and_quits_early():
    lines = spice.chunked_control("v(bs)", "rec.dat", 1e-7, 600, 256).splitlines()
    assert lines[:2] == ["stop when time > 2.560000000e-05", "run"]
    assert lines.count("resume") == 2
    assert lines.count("shell mv rec.dat.part rec.dat") == 3
    assert lines.count("  quit") == 2
    # a piece that aborts at its operating point leaves no time vector: reached reads 0
    first_check = lines.index("let reached = time[length(time) - 1]")
    assert lines[first_check - 1] == "let reached = 0"
    # the last piece runs to the deck's own end, with no stop and no check after it
    assert lines[-3:] == ["resume", "wrdata rec.dat.part v(bs)", "shell mv rec.dat.part rec.dat"]


def test_stops_of_a_chunked_run_are_no_failure(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("1 : condition met: stop  when time > 1e-06\ndoAnalyses: pause requested\n\n"
                   "run simulation interrupted\nx = 1\n")
    assert spice.finish(Done(), str(log), ["x"]) == {"x": 1.0}


@pytest.mark.parametrize("text", [
    "run simulation interrupted\nx = 1\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06: trouble with node \"n\"\n"
    "run simulation(s) aborted\nx = 1\n"])
def test_an_interrupted_or_aborted_run_fails(tmp_path, text):
    log = tmp_path / "a.log"
    log.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.finish(Done(), str(log), ["x"])
