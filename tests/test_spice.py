# ----------------------------------------------------------------------------------------------
# test_spice.py        Tests of the benches' ngspice helpers
# ----------------------------------------------------------------------------------------------
import os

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
    assert lines[:3] == ["set numdgt=17", "stop when time > 2.557500000e-05", "run"]
    assert lines.count("resume") == 2
    assert lines.count("shell mv rec.dat.part rec.dat") == 3
    assert lines.count("  quit") == 2
    # a piece that aborts at its operating point leaves no time vector: reached reads 0
    first_check = lines.index("let reached = time[length(time) - 1]")
    assert lines[first_check - 1] == "let reached = 0"
    # each piece that ends in full leaves a checkpoint after its check
    assert lines.count("wrnodev rec.dat.ic.part") == 2
    assert lines.index("wrnodev rec.dat.ic.part") > first_check
    # the last piece runs to the deck's own end, with no stop and no check after it
    assert lines[-3:] == ["resume", "wrdata rec.dat.part v(bs)", "shell mv rec.dat.part rec.dat"]


def test_a_resumed_run_leaves_out_the_pieces_before_its_start():
    lines = spice.chunked_control("v(bs)", "rec.dat", 1e-7, 600, 256, offset=2.6e-5)
    assert "stop when time > 2.557500000e-05" not in lines
    assert lines.splitlines()[1:3] == ["stop when time > 2.517500000e-05", "run"]


def test_sources_and_the_transient_move_earlier():
    text = ("t\nV1 a 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})\n"
            "V2 b 0 SIN({vcm} 0.175 {f} {tdv} 0 0)\n"
            "V3 c 0 PWL(0 {vdd} {trel} {vdd} {trel + 1n} 0)\n"
            "V4 d 0 {vdd}\n.tran 2n {nclk*tclk} 0 2n\n")
    lines = spice.shifted(text, 5e-06).splitlines()
    assert lines[1] == "V1 a 0 PULSE(0 {vdd} {(0) - 5e-06} 1n 1n {tclk/2 - 1n} {tclk})"
    assert lines[2] == "V2 b 0 SIN({vcm} 0.175 {f} {(tdv) - 5e-06} 0 0)"
    assert lines[3] == ("V3 c 0 PWL({(0) - 5e-06} {vdd} {(trel) - 5e-06} {vdd} "
                        "{(trel + 1n) - 5e-06} 0)")
    assert lines[4] == "V4 d 0 {vdd}"
    assert lines[5] == ".tran 2n {(nclk*tclk) - 5e-06} 0 2n"


def test_a_continued_source_moves_whole():
    text = "t\nVpd pd 0 PWL(0 1 {tpd} 1 {tpd + 1n} 0\n+ {tup} 0 {tup + 1n} 1)\n"
    lines = spice.shifted(text, 2e-06).splitlines()
    assert lines[1] == ("Vpd pd 0 PWL({(0) - 2e-06} 1 {(tpd) - 2e-06} 1 {(tpd + 1n) - 2e-06} 0 "
                        "{(tup) - 2e-06} 0 {(tup + 1n) - 2e-06} 1)")


def test_a_source_with_no_delay_cannot_be_resumed():
    with pytest.raises(spice.SpiceError):
        spice.shifted("t\nV2 b 0 SIN(0.5 0.1 1k)\n", 1e-6)


def test_a_resumed_deck_holds_every_node_but_the_driven_ones(tmp_path):
    state = tmp_path / "s.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(vdda) = 1.08\n"
                     ".ic v(xcore.x1) = 0.464509\n.ic v(ibias) = 0.3614\n")
    text = "t\nVdda vdda 0 1.08\n.tran 2n 10u\n.control\nrun\n.endc\n.end\n"
    lines = spice.resumed(text, 1e-6, str(state)).splitlines()
    assert ".ic v(vdda) = 1.08" not in lines
    at = lines.index(".control")
    assert lines[at - 2:at] == [".ic v(xcore.x1) = 0.464509", ".ic v(ibias) = 0.3614"]


def test_segments_join_at_each_resume(tmp_path):
    first, second = tmp_path / "a.dat", tmp_path / "b.dat"
    first.write_text(" 0.0 1 0.0 0\n 1.0e-6 1 1.0e-6 1\n 2.0e-6 0 2.0e-6 1\n")
    second.write_text(" 0.0 1 0.0 1\n 0.5e-6 0 0.5e-6 1\n")
    path = spice.stitched([(str(first), 0.0), (str(second), 1.5e-6)], str(tmp_path / "c.dat"))
    times = [float(line.split()[0]) for line in open(path)]
    assert times == pytest.approx([0.0, 1.0e-6, 1.5e-6, 2.0e-6])
    assert open(path).read().splitlines()[-1].split()[1] == "0"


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


def test_a_stopped_run_resumes_from_its_checkpoint_on_the_other_solver(tmp_path, monkeypatch):
    deck = tmp_path / "d.sp"
    deck.write_text("t\nVclk clk 0 PULSE(0 1 0 1n 1n 4n 10n)\n.tran 1n 1u\n.control\nrun\n"
                    "wrdata r.dat v(clk)\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a\n.ends x\n")
    texts = []

    def fake_run_all(jobs):
        text, folder, name, _ = jobs[0]
        texts.append(text)
        os.makedirs(folder, exist_ok=True)
        record = os.path.join(folder, f"{name}.dat")
        if len(texts) == 1:
            with open(record, "w") as f:
                f.write(" 0.0 0\n 3.0e-7 1\n 4.0e-7 0\n")
            with open(record + ".ic", "w") as f:
                f.write(".ic v(clk) = 0\n.ic v(x.n) = 0.25\n")
            with open(record + ".t", "w") as f:
                f.write("reached = 3.5e-07\n")
            raise spice.SpiceError(f"{folder}: 'timestep too small'")
        with open(record, "w") as f:
            f.write(" 0.0 0\n 6.5e-7 1\n")
        return [{}]

    monkeypatch.setattr(spice, "run_all", fake_run_all)
    path = spice.run_recorded(str(deck), "/h.spice", str(netlist), str(tmp_path / "run"), "r",
                              "v(clk)", 1e-8, 100, 10)
    assert ".option klu" in texts[0] and ".option sparse" in texts[1]
    assert ".ic v(x.n) = 0.25" in texts[1] and ".ic v(clk) = 0" not in texts[1]
    assert "PULSE(0 1 {(0) - 3.5e-07} 1n 1n 4n 10n)" in texts[1]
    times = [float(line.split()[0]) for line in open(path)]
    assert times == pytest.approx([0.0, 3.0e-7, 3.5e-7, 1.0e-6])
