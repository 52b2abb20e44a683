# ----------------------------------------------------------------------------------------------
# test_density.py      Tests of the sinc2 DC density
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

from bomaz.density import RecordError, settling, sinc2_density, sinc2_taps, sinc2_windows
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


def test_each_window_is_the_density_from_its_first_bit():
    bits = first_order_bits(0.25, 300)
    windows = sinc2_windows(bits)
    assert windows.size == 300 - 127
    for k in (0, 17, 172):
        assert windows[k] == pytest.approx(sinc2_density(bits[k:]))


def test_settling_of_a_step_after_an_overload():
    # A window that still holds the overload's last m bits, at weights 1 to m, lies about
    # 0.75 m (m + 1) / 8320 FS below -0.25: within 0.02 FS up to m = 14.
    bits = np.concatenate([-np.ones(64), first_order_bits(-0.25, 400)])
    clocks, settled = settling(bits, 64)
    assert settled == pytest.approx(-0.25, abs=1e-3)
    assert clocks == -14


def test_a_record_that_never_settles_fails():
    bits = np.concatenate([-np.ones(64), first_order_bits(-0.25, 300), first_order_bits(0.25, 100)])
    with pytest.raises(RecordError, match="not settled"):
        settling(bits, 64)


@pytest.mark.parametrize("n", [0, 100, 200])
def test_a_short_record_cannot_show_settling(n):
    with pytest.raises(RecordError, match="truncated|too short"):
        settling(first_order_bits(-0.25, n), 64)


def test_garbled_bits_give_no_windows():
    with pytest.raises(RecordError, match="not a bitstream"):
        sinc2_windows(np.linspace(-1, 1, 300))
