# ----------------------------------------------------------------------------------------------
# test_density.py      Tests of the sinc2 DC density
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

from bomaz.density import RecordError, sinc2_density, sinc2_taps
from bitstreams import first_order_bits


def test_taps_are_the_specifications():
    w = sinc2_taps()
    assert w.size == 128
    k = np.arange(128)
    assert np.allclose(w * 4160, np.minimum(k + 1, 128 - k))
    assert w.sum() == pytest.approx(1.0)


@pytest.mark.parametrize("u", [0.25, -0.25, 0.0, 0.5, -0.7])
def test_known_density_is_given_back(u):
    bits = first_order_bits(u, 200)
    assert sinc2_density(bits) == pytest.approx(u, abs=0.02)


def test_periodic_pattern_of_exact_density():
    # 5 of 8 bits high: a mean of exactly +0.25; the window spans 16 whole periods
    pattern = np.array([1, 1, -1, 1, -1, 1, -1, 1])
    bits = np.tile(pattern, 16)
    assert sinc2_density(bits) == pytest.approx(0.25, abs=1e-12)


def test_zero_one_bits_are_read_as_plus_minus_one():
    bits = first_order_bits(0.25, 128)
    assert sinc2_density((bits + 1) / 2) == pytest.approx(sinc2_density(bits))


def test_only_the_first_128_bits_count():
    bits = np.concatenate([np.ones(128), -np.ones(50)])
    assert sinc2_density(bits) == pytest.approx(1.0)


def test_polarity_matters():
    bits = first_order_bits(0.25, 128)
    assert sinc2_density(-bits) == pytest.approx(-sinc2_density(bits))


@pytest.mark.parametrize("n", [0, 1, 127])
def test_short_or_empty_record_fails_clearly(n):
    with pytest.raises(RecordError, match="empty|truncated"):
        sinc2_density(np.ones(n))


def test_non_bitstream_fails():
    with pytest.raises(RecordError, match="not a bitstream"):
        sinc2_density(np.linspace(-1, 1, 128))
