# ----------------------------------------------------------------------------------------------
# test_model.py        Tests of the behavioural model
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

from bomaz import model
from bomaz.density import sinc2_density
from bomaz.sndr import coherent_bin, sndr

N = 2 ** 16


def capacitors(**changes):
    values = dict(cs1=0.5e-12, ci1=2e-12, cvg1=2.65e-12, c2a=0.2e-12, c2b=0.05e-12,
                  ci2=0.4e-12, cvg2=0.7e-12)
    values.update(changes)
    return values


def linear_inverter(gain):
    """x = -gain vg over +-0.6 V of output."""
    vg = np.linspace(0.6 / gain, -0.6 / gain, 201)
    return model.Inverter(vg=vg, x=-gain * vg)


def ideal():
    return model.Parameters(int1=model.Inverter.ideal(), int2=model.Inverter.ideal(),
                            **capacitors())


def tone(level_dbfs):
    k = coherent_bin(N, model.FS_HZ, 1e3)
    return model.VREF * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * k * np.arange(N) / N)


def test_ideal_loop_gives_the_architectures_sqnr():
    result = sndr(model.simulate(ideal(), tone(-6.0)).bits)
    assert 83.0 < result.sndr_db < 88.0
    assert result.tone_dbfs == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("u", [0.25, -0.25, -0.5])
def test_dc_density_follows_the_input(u):
    run = model.simulate(ideal(), np.full(136, u * model.VREF))
    assert sinc2_density(run.bits[8:]) == pytest.approx(u, abs=0.005)


def test_finite_gain_leaks_as_its_equation_says():
    # u = y held: X1 moves by (Cvg1 - Ci1)/Ci1 e(X1) a clock, e = -X1/A
    gain = 100.0
    p = model.Parameters(int1=linear_inverter(gain), int2=model.Inverter.ideal(), **capacitors())
    i1 = model.Integrator(p.int1, p.ci1, p.cvg1)
    x = 0.19
    rhs = p.ci1 * x - p.ci1 * p.int1.error(x)
    expected = (p.cvg1 - p.ci1) / p.ci1 * (-x / gain)
    assert i1.step(rhs) - x == pytest.approx(expected, rel=0.02)


def test_lower_gain_costs_sndr_in_order():
    high = model.Parameters(int1=linear_inverter(1000.0), int2=linear_inverter(1000.0),
                            **capacitors())
    low = model.Parameters(int1=linear_inverter(10.0), int2=linear_inverter(10.0),
                           **capacitors())
    u = tone(-6.0)
    assert sndr(model.simulate(high, u).bits).sndr_db > sndr(model.simulate(low, u).bits).sndr_db + 6


def test_noise_is_seeded_and_costs_sndr():
    p = ideal()
    p.temp_c = 85.0
    u = tone(-6.0)
    a = model.simulate(p, u, noise=True, seed=3).bits
    b = model.simulate(p, u, noise=True, seed=3).bits
    assert np.array_equal(a, b)
    assert sndr(a).sndr_db < sndr(model.simulate(p, u).bits).sndr_db


def test_ktc_term_is_2kt_over_cs1_osr():
    p = ideal()
    p.temp_c = 85.0
    expected = 2 * model.K_BOLTZMANN * 358.15 / 0.5e-12 / 128
    assert model.ktc_inband(p) == pytest.approx(expected, rel=1e-9)


def test_rising_curve_is_refused():
    with pytest.raises(model.ModelError, match="not strictly falling"):
        model.Inverter(vg=np.array([-0.01, 0.01]), x=np.array([-0.5, 0.5]))
