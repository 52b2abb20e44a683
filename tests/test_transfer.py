# ----------------------------------------------------------------------------------------------
# test_transfer.py     Tests of the transfer runs' reading and the model's table
# ----------------------------------------------------------------------------------------------
import os
import re

import numpy as np
import pytest

from bomaz import blocks, model, transfer
from bomaz.density import RecordError
from bomaz.sndr import coherent_bin, sndr

LEVELS = [-0.35, -0.175, 0.0, 0.175, 0.35]


def log_text(y, state, bend_v, levels=LEVELS, a1=0.25, x_before=0.01, memory_v=None):
    """A transfer run's log: X1 steps a1 (u - y Vref) plus a1 times bend_v(u); with memory_v,
    a second history whose steps add a1 times memory_v(u)."""
    lines = ["Circuit: Bomaz transfer", "Reference value :  1.0e-09"]
    histories = [(1, lambda u: 0.0)] + ([(-1, memory_v)] if memory_v else [])
    for h, extra in histories:
        for u in levels:
            step = a1 * (u - y * transfer.VREF + bend_v(u) + extra(u))
            az, end3 = 0.49, 0.49 + x_before
            lines.append(f"point {h} {u} {az:.9f} {end3:.9f} {az:.9f} {end3 + step:.9f}")
    return "\n".join(lines)


def parabola(amplitude_v):
    return lambda u: amplitude_v * (u / 0.35) ** 2


# ---- reading ---------------------------------------------------------------------------------
def test_deck_levels_are_read_from_its_loop():
    deck = open(blocks.TRANSFER_DECK).read()
    levels = transfer.levels(deck)
    assert levels[0] == -0.35 and levels[-1] == 0.35
    assert len(levels) >= 7 and 0.0 in levels
    with pytest.raises(RecordError, match="foreach"):
        transfer.levels("no loop here")


def test_points_give_state_and_step():
    pts = transfer.points(log_text(1, 0.0, parabola(0.0)), 1, 0.0, LEVELS)
    assert [p.u for p in pts] == LEVELS
    assert pts[0].x_before == pytest.approx(0.01)
    assert pts[0].step == pytest.approx(0.25 * (-0.7), abs=1e-9)


def test_missing_level_is_refused():
    with pytest.raises(RecordError, match="expected"):
        transfer.points(log_text(1, 0.0, parabola(0.0), levels=LEVELS[:-1]), 1, 0.0, LEVELS)


def test_garbled_point_is_refused():
    with pytest.raises(RecordError, match="unparsed"):
        transfer.points("point 1 0.1 0.49 0.5\n", 1, 0.0, LEVELS)


# ---- bend ------------------------------------------------------------------------------------
@pytest.mark.parametrize("y", [1, -1])
def test_straight_transfer_has_no_bend(y):
    pts = transfer.points(log_text(y, 0.0, lambda u: 0.002 * u + 0.001), y, 0.0, LEVELS)
    (_, bend, slope), = transfer.bends(pts).values()
    assert np.max(np.abs(bend)) < 1e-9
    assert slope == pytest.approx(0.25 * 1.002, rel=1e-6)


def test_parabola_reads_its_bend_input_referred():
    # a parabola of 0.4 mV at the ends less its best line: +0.2 mV at the ends, -0.2 mV at 0
    pts = transfer.points(log_text(1, 0.0, parabola(0.4e-3)), 1, 0.0, LEVELS)
    (u, bend, _), = transfer.bends(pts).values()
    expected = 0.4e-3 * (u / 0.35) ** 2
    expected -= np.polyval(np.polyfit(u, expected, 1), u)
    assert bend == pytest.approx(expected, abs=1e-8)
    assert bend[0] == pytest.approx(0.2e-3, rel=1e-6)
    assert bend[2] == pytest.approx(-0.2e-3, rel=1e-6)


def test_step_that_is_no_integrators_is_refused():
    pts = transfer.points(log_text(1, 0.0, lambda u: -u, a1=0.25), 1, 0.0, LEVELS)
    with pytest.raises(RecordError, match="slope"):
        transfer.bends(pts)


@pytest.mark.parametrize("state", [-0.16, 0.0, 0.16])
@pytest.mark.parametrize("y", [1, -1])
def test_preset_lands_on_its_state_inside_the_rails(state, y):
    yp, up = transfer.preset(state, y)
    assert 0.25 * (up - yp * transfer.VREF) == pytest.approx(state)
    assert abs(up) <= 0.35


# ---- the model's table -----------------------------------------------------------------------
def capacitors():
    return dict(cs1=0.5e-12, ci1=2e-12, cvg1=2.65e-12, c2a=0.2e-12, c2b=0.05e-12, ci2=0.4e-12,
                cvg2=0.7e-12)


def table_from(bend_v, inverter=None, memory_v=None):
    inverter = inverter or model.Inverter.ideal()
    histories = (1, -1) if memory_v else (1,)
    pts = []
    for y in (1, -1):
        for state in (-0.16, 0.0, 0.16):
            text = log_text(y, state, bend_v, levels=list(np.linspace(-0.35, 0.35, 9)),
                            x_before=state, memory_v=memory_v)
            pts += transfer.points(text, y, state, list(np.linspace(-0.35, 0.35, 9)),
                                   histories)
    c = capacitors()
    return model.transfer_from_points(pts, model.Integrator(inverter, c["ci1"], c["cvg1"]),
                                      c["cs1"])


def tone(n=2 ** 16):
    k = coherent_bin(n, model.FS_HZ, 1e3)
    return 0.175 * np.sin(2 * np.pi * k * np.arange(n) / n)


def test_exact_table_gives_the_exact_loop_bit_for_bit():
    plain = model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                             **capacitors())
    tabled = model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                              transfer=table_from(lambda u: 0.0), **capacitors())
    u = tone(4096)
    assert np.array_equal(model.simulate(plain, u).bits, model.simulate(tabled, u).bits)


def test_table_inverts_a_finite_gain_step():
    # a point measured on an inverter of gain 100 gives back q = u - y Vref
    gain = 100.0
    vg = np.linspace(0.6 / gain, -0.6 / gain, 201)
    inverter = model.Inverter(vg=vg, x=-gain * vg)
    c = capacitors()
    i1 = model.Integrator(inverter, c["ci1"], c["cvg1"])
    xb, u, y = 0.1, 0.2, 1.0
    rhs = c["ci1"] * xb - c["ci1"] * inverter.error(xb) + c["cs1"] * (u - 0.35 * y)
    pt = transfer.Point(u=u, y=1, state=0.1, x_before=xb, step=i1.step(rhs) - xb)
    table = model.transfer_from_points([pt, transfer.Point(u=-u, y=1, state=0.1, x_before=xb,
                                                           step=0.0),
                                        transfer.Point(u=u, y=-1, state=0.1, x_before=xb,
                                                       step=0.0),
                                        transfer.Point(u=-u, y=-1, state=0.1, x_before=xb,
                                                       step=0.0)], i1, c["cs1"])
    assert table.input(u, 1.0, xb) == pytest.approx(u - 0.35, abs=1e-9)


def test_bend_costs_sndr_in_order():
    results = []
    for amplitude in (0.0, 0.1e-3, 0.5e-3):
        # bends of opposite sign at the two decisions, as measured at slow
        p = model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                             transfer=table_from(parabola(amplitude)), **capacitors())
        results.append(sndr(model.simulate(p, tone()).bits).sndr_db)
    assert results[0] > results[1] > results[2]
    assert results[2] < results[0] - 3


def test_table_without_a_decision_is_refused():
    with pytest.raises(model.ModelError, match="decision"):
        model.Transfer(levels=np.array([0.0, 1.0]), states={1.0: np.array([0.0])},
                       table={1.0: np.array([[0.0, 1.0]])})


def test_transfer_runs_have_one_folder_each(tmp_path):
    folders = [f for f, _, _ in blocks.transfer_runs(str(tmp_path))]
    assert len(set(folders)) == len(folders) == 2 * len(transfer.STATES)
    assert all(os.path.dirname(f) == str(tmp_path) for f in folders)


def both_decisions(bend_of_y):
    pts = []
    for y in (1, -1):
        pts += transfer.points(log_text(y, 0.0, lambda u: bend_of_y(u, y)), y, 0.0, LEVELS)
    return transfer.bends(pts)


def test_same_bend_at_both_decisions_is_common():
    common, differential = transfer.bend_parts(both_decisions(lambda u, y: 0.4e-3 * (u / 0.35) ** 2))
    assert common == pytest.approx(0.2e-3, rel=1e-6)
    assert differential == pytest.approx(0.0, abs=1e-9)


def test_opposite_bends_are_decision_dependent():
    common, differential = transfer.bend_parts(
        both_decisions(lambda u, y: y * 0.4e-3 * (u / 0.35) ** 2))
    assert common == pytest.approx(0.0, abs=1e-9)
    assert differential == pytest.approx(0.2e-3, rel=1e-6)


def test_bend_over_the_tones_levels_only():
    # a kink beyond +-0.175 V is no bend over the tone's levels
    groups = transfer.bends(
        transfer.points(log_text(1, 0.0, lambda u: 1e-3 * max(abs(u) - 0.2, 0.0)), 1, 0.0,
                        LEVELS), span=0.175)
    (u, bend, _), = groups.values()
    assert list(u) == [-0.175, 0.0, 0.175]
    assert np.max(np.abs(bend)) < 1e-9


def test_one_decision_alone_is_refused():
    groups = transfer.bends(transfer.points(log_text(1, 0.0, lambda u: 0.0), 1, 0.0, LEVELS))
    with pytest.raises(RecordError, match="other decision"):
        transfer.bend_parts(groups)


def groups_at_three_states(bend_of_state):
    pts = []
    for y in (1, -1):
        for state in (-0.16, 0.0, 0.16):
            pts += transfer.points(log_text(y, state, lambda u: bend_of_state(u, y, state)), y,
                                   state, LEVELS)
    return transfer.bends(pts)


def test_worst_bend_leaves_out_the_states_a_decision_never_reaches():
    # a large bend where +1 meets X1 = -0.16 (the step would leave the range) is not counted
    def bend(u, y, state):
        big = 5e-3 if y * state < 0 else 0.0
        return (big + 0.1e-3) * (u / 0.35) ** 2
    groups = groups_at_three_states(bend)
    assert set(transfer.reached(groups)) == {(1, 0.0), (1, 0.16), (-1, 0.0), (-1, -0.16)}
    assert transfer.worst_bend(groups) == pytest.approx(0.05e-3, rel=1e-6)


@pytest.mark.parametrize("where", [(1, 0.16), (-1, -0.16), (1, 0.0)])
def test_worst_bend_finds_the_largest_in_any_reached_group(where):
    def bend(u, y, state):
        return (0.4e-3 if (y, state) == where else 0.1e-3) * (u / 0.35) ** 2
    assert transfer.worst_bend(groups_at_three_states(bend)) == pytest.approx(0.2e-3, rel=1e-6)


def test_model_runs_take_their_own_levels(tmp_path):
    lines = blocks.model_transfer_lines([0.0875, -0.175])
    assert lines["foreach u"] == "foreach u -0.175 0.0875"
    assert "foreach u" not in blocks.model_transfer_lines()
    for folder, y, state in blocks.transfer_runs(str(tmp_path)):
        os.makedirs(folder)
        with open(os.path.join(folder, "transfer.log"), "w") as f:
            f.write(log_text(y, state, lambda u: 0.0, levels=[-0.175, 0.0875]))
    pts = blocks.transfer_points(str(tmp_path), [0.0875, -0.175])
    assert len(pts) == 2 * 2 * len(transfer.STATES)
    with pytest.raises(RecordError, match="expected"):
        blocks.transfer_points(str(tmp_path))


# ---- memory of the decision before -----------------------------------------------------------
def test_deck_runs_one_history_unless_told():
    deck = open(blocks.TRANSFER_DECK).read()
    assert re.search(r"^\s*foreach h 1\s*$", deck, re.M)
    assert blocks.model_transfer_lines()["foreach h"] == "foreach h 1 -1"


def test_points_read_both_histories():
    text = log_text(1, 0.0, parabola(0.0), memory_v=lambda u: 1e-3)
    pts = transfer.points(text, 1, 0.0, LEVELS, (1, -1))
    assert sorted({p.history for p in pts}) == [-1, 1]
    assert len(pts) == 2 * len(LEVELS)


def test_missing_history_is_refused():
    with pytest.raises(RecordError, match="history -1"):
        transfer.points(log_text(1, 0.0, parabola(0.0)), 1, 0.0, LEVELS, (1, -1))


def test_history_term_reads_input_referred_with_its_shape():
    pts = transfer.points(log_text(1, 0.0, parabola(0.0), memory_v=lambda u: 0.2e-3 + 4e-3 * u * u),
                          1, 0.0, LEVELS, (1, -1))
    u, term, slope = transfer.history_terms(pts)[(1, 0.0)]
    assert slope == pytest.approx(0.25)
    assert term == pytest.approx(0.2e-3 + 4e-3 * u * u, abs=1e-9)
    mean, odd, even = transfer.term_shape(u, term)
    assert odd == pytest.approx(0.0, abs=1e-9)
    assert even == pytest.approx(4e-3, rel=1e-6)


def test_bend_ignores_the_other_history():
    text = log_text(1, 0.0, parabola(0.0), memory_v=parabola(1e-3))
    both = transfer.bends(transfer.points(text, 1, 0.0, LEVELS, (1, -1)))
    assert np.max(np.abs(both[(1, 0.0)][1])) < 1e-9


def test_table_without_memory_gives_the_same_loop():
    plain = model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                             transfer=table_from(lambda u: 0.0), **capacitors())
    tabled = model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                              transfer=table_from(lambda u: 0.0, memory_v=lambda u: 0.0),
                              **capacitors())
    assert tabled.transfer.change_table is not None
    u = tone(4096)
    assert np.array_equal(model.simulate(plain, u).bits, model.simulate(tabled, u).bits)


def test_change_table_is_read_only_after_a_change_of_decision():
    table = table_from(lambda u: 0.0, memory_v=lambda u: 1e-3)
    assert table.input(0.1, 1.0, 0.0, 1.0) == pytest.approx(0.1 - 0.35, abs=1e-9)
    assert table.input(0.1, 1.0, 0.0) == pytest.approx(0.1 - 0.35, abs=1e-9)
    assert table.input(0.1, 1.0, 0.0, -1.0) == pytest.approx(0.1 - 0.35 + 1e-3, abs=1e-9)


def test_even_memory_raises_the_second_harmonic():
    f = coherent_bin(2 ** 16, model.FS_HZ, 1e3) * model.FS_HZ / 2 ** 16
    h2 = []
    for amplitude in (0.0, 1e-3):
        p = model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                             transfer=table_from(lambda u: 0.0, memory_v=parabola(amplitude)),
                             **capacitors())
        r = sndr(model.simulate(p, tone()).bits, tone_hz=f)
        k = int(round(2 * f / r.bin_hz))
        h2.append(float(np.sum(r.power[k - 3:k + 4])) / r.signal_power)
    assert h2[1] > 10 * h2[0]


def test_memory_reads_the_change_table_less_the_same():
    table = table_from(lambda u: 0.0, memory_v=lambda u: 1e-3 + 2e-3 * u * u)
    u = np.linspace(-0.35, 0.35, 9)
    assert table.memory(1.0, 0.0) == pytest.approx(1e-3 + 2e-3 * u * u, abs=1e-8)
    with pytest.raises(model.ModelError, match="one history"):
        table_from(lambda u: 0.0).memory(1.0, 0.0)
