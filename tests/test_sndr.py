# ----------------------------------------------------------------------------------------------
# test_sndr.py         Tests of the SNDR script and decimator
# ----------------------------------------------------------------------------------------------
import filecmp
import os
import subprocess
import sys

import numpy as np
import pytest

from bomaz.density import RecordError, sinc2_density
from bomaz.sndr import (BAND_HZ, FS_HZ, OSR, coherent_bin, decimate, read_bits, sinc_taps, sndr,
                        sndr_of_samples)
from bitstreams import first_order_bits, second_order_bits

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LONG   = 2 ** 20                         # white-noise records, 4096 bins in band
RECORD = 2 ** 16                         # bin spacing 78.125 Hz


def sine(amplitude, n, f_target=1e3, harmonic=1):
    k = coherent_bin(n, FS_HZ, f_target)
    return amplitude * np.sin(2 * np.pi * harmonic * k * np.arange(n) / n), k


def white_noise(amplitude, snr_db, n, seed):
    """White noise whose power in band, sigma^2 * 2 * band / fs, sits snr_db below the sine's."""
    sigma2 = amplitude ** 2 / 2 / 10 ** (snr_db / 10) / (2 * BAND_HZ / FS_HZ)
    return np.random.default_rng(seed).normal(0.0, np.sqrt(sigma2), n)


@pytest.fixture(scope="module")
def modulator_tone():
    """0/1 bits of the ideal second-order loop, -6 dBFS at the coherent bin nearest 1 kHz."""
    u, _ = sine(0.5, RECORD)
    return (second_order_bits(u) + 1) // 2


def quarter_pattern():
    """5 of 8 bits high (0/1): a mean of exactly +0.25 FS."""
    return np.tile([1, 1, 0, 1, 0, 1, 0, 1], RECORD // 8)


# ----------------------------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude, snr_db", [(0.5, 60.0), (0.05, 40.0)])
def test_sine_in_white_noise_gives_its_snr(amplitude, snr_db):
    x, k = sine(amplitude, LONG)
    result = sndr_of_samples(x + white_noise(amplitude, snr_db, LONG, seed=7))
    assert result.sndr_db == pytest.approx(snr_db, abs=0.3)
    assert result.tone_bin == k
    assert result.tone_dbfs == pytest.approx(20 * np.log10(amplitude), abs=0.05)


def test_full_scale_sine_reads_zero_dbfs():
    x, _ = sine(1.0, RECORD)
    result = sndr_of_samples(x + white_noise(1.0, 100.0, RECORD, seed=3))
    assert result.tone_dbfs == pytest.approx(0.0, abs=0.01)
    assert result.tone_hz == 1015.625
    assert result.signal_power == pytest.approx(0.5, rel=1e-3)


def test_harmonic_counts_as_distortion():
    x, _ = sine(0.5, RECORD)
    third, _ = sine(0.5 * 10 ** (-50 / 20), RECORD, harmonic=3)
    result = sndr_of_samples(x + third + white_noise(0.5, 120.0, RECORD, seed=4))
    assert result.sndr_db == pytest.approx(50.0, abs=0.05)


def test_dc_is_left_out_unless_asked_for():
    x, _ = sine(0.5, RECORD)
    x = x + 0.005 + white_noise(0.5, 120.0, RECORD, seed=5)
    expected = 10 * np.log10(0.5 ** 2 / 2 / 0.005 ** 2)
    assert sndr_of_samples(x, dc_is_distortion=True).sndr_db == pytest.approx(expected, abs=0.05)
    assert sndr_of_samples(x).sndr_db > 110


def test_known_tone_below_the_noise():
    # tone and in-band noise of equal power: the largest bin stands about 21 dB over the median
    x, _ = sine(0.5, RECORD)
    noisy = x + white_noise(0.5, 0.0, RECORD, seed=6)
    with pytest.raises(RecordError, match="no tone"):
        sndr_of_samples(noisy)
    assert sndr_of_samples(noisy, tone_hz=1015.625).sndr_db == pytest.approx(0.0, abs=0.6)


def test_ideal_loop_at_minus_6_dbfs(modulator_tone):
    result = sndr(modulator_tone)
    assert 84.0 < result.sndr_db < 87.0
    assert result.tone_hz == 1015.625
    assert result.tone_dbfs == pytest.approx(-6.02, abs=0.05)
    assert sndr(2 * modulator_tone - 1).sndr_db == result.sndr_db


def test_coherent_bins():
    assert coherent_bin(2 ** 16, FS_HZ, 1e3) == 13
    assert coherent_bin(2 ** 20, FS_HZ, 1e3) == 205
    assert coherent_bin(8192, FS_HZ, 5e3) == 7
    assert coherent_bin(3000, 3e3, 1e3) == 1001


# ----------------------------------------------------------------------------------------------
# Decimation and DC density
# ----------------------------------------------------------------------------------------------
def test_sinc3_taps():
    taps = sinc_taps(OSR, 3)
    assert taps.size == 3 * (OSR - 1) + 1
    assert taps.sum() == pytest.approx(1.0)
    assert np.allclose(taps, taps[::-1])


def test_quarter_full_scale_pattern_reads_plus_quarter():
    bits = quarter_pattern()
    assert np.allclose(decimate(bits), 0.25, atol=1e-12)
    assert sinc2_density(bits) == pytest.approx(0.25, abs=1e-12)
    assert np.allclose(decimate(1 - bits), -0.25, atol=1e-12)
    assert sinc2_density(1 - bits) == pytest.approx(-0.25, abs=1e-12)


@pytest.mark.parametrize("u", [0.25, -0.25])
def test_modulator_density_is_given_back(u):
    for plus_minus in (first_order_bits(u, RECORD), second_order_bits(np.full(RECORD, u))):
        zero_one = (plus_minus + 1) // 2
        assert np.mean(decimate(zero_one)) == pytest.approx(u, abs=1e-3)
        assert np.allclose(decimate(zero_one), decimate(plus_minus))
        assert sinc2_density(zero_one) == pytest.approx(u, abs=0.02)


def test_decimated_tone_is_in_phase_with_its_input(modulator_tone):
    out = decimate(modulator_tone)
    span = sinc_taps(OSR, 3).size
    assert out.size == (RECORD - span) // OSR + 1

    # fit at the filter's centre
    k = coherent_bin(RECORD, FS_HZ, 1e3)
    phase = 2 * np.pi * k * (np.arange(out.size) * OSR + (span - 1) / 2) / RECORD
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    in_phase, quadrature = np.linalg.lstsq(basis, out, rcond=None)[0]
    assert in_phase == pytest.approx(0.5, abs=0.005)
    assert abs(quadrature) < 0.005


# ----------------------------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------------------------
def case_bits(name):
    return read_bits(os.path.join(CASES, name))


def test_empty_record_is_refused():
    with pytest.raises(RecordError, match="empty record"):
        sndr([])
    with pytest.raises(RecordError, match="empty record"):
        decimate([])


def test_record_one_sample_short_is_refused():
    bits = case_bits("sndr_tone.bits")
    assert bits.size == 8192
    assert sndr(bits).tone_hz == 4375.0
    with pytest.raises(RecordError, match="truncated record"):
        sndr(bits[:-1])
    with pytest.raises(RecordError, match="truncated record"):
        decimate(bits[:sinc_taps(OSR, 3).size - 1])


@pytest.mark.parametrize("record", [np.linspace(-1, 1, 8192), np.full(8192, np.nan),
                                    np.tile([-1, 0, 1], 3000), np.tile([0, 2], 4096)])
def test_non_bitstream_is_refused(record):
    with pytest.raises(RecordError, match="not a bitstream"):
        sndr(record)
    with pytest.raises(RecordError, match="not a bitstream"):
        decimate(record)


def test_samples_with_nan_are_refused():
    x, _ = sine(0.5, RECORD)
    x[100] = np.nan
    with pytest.raises(RecordError, match="NaN"):
        sndr_of_samples(x)


@pytest.mark.parametrize("record", [
    np.random.default_rng(11).normal(0.0, 0.1, RECORD),
    2.0 * quarter_pattern() - 1.0,
    sine(0.5, RECORD, f_target=300.0)[0],
])
def test_record_without_a_tone_in_band_is_refused(record):
    with pytest.raises(RecordError, match="no tone in band"):
        sndr_of_samples(record)


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "bomaz.sndr", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_prints_the_three_figures():
    res = run_cli(os.path.join(CASES, "sndr_tone.bits"))
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "tone_hz", "tone_dbfs"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    result = sndr(case_bits("sndr_tone.bits"))
    assert figures["sndr_db"] == pytest.approx(result.sndr_db, abs=0.005)
    assert figures["sndr_db"] > 75.0
    assert figures["tone_hz"] == 4375.0
    assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_command_line_takes_the_bit_rate():
    res = run_cli("--fs", "2.56e6", os.path.join(CASES, "sndr_tone.bits"))
    assert res.returncode == 0, res.stderr
    assert "tone_hz = 2187.500" in res.stdout.splitlines()


def test_command_line_reads_plus_minus_one(tmp_path):
    path = tmp_path / "plus_minus.bits"
    bits = 2 * case_bits("sndr_tone.bits").astype(int) - 1
    path.write_text("".join(f"{b:+d}\n" for b in bits))
    res = run_cli(str(path))
    assert res.returncode == 0, res.stderr
    assert res.stdout == run_cli(os.path.join(CASES, "sndr_tone.bits")).stdout


@pytest.mark.parametrize("name, reason", [
    ("sndr_truncated.bits", "truncated record"),
    ("sndr_garbled.bits",   "line 4097: '1 0' is not a bit"),
    ("sndr_levels.bits",    "not a bitstream"),
    ("sndr_empty.bits",     "empty record"),
    ("sndr_missing.bits",   "No such file"),
])
def test_command_line_refuses_a_bad_file(name, reason):
    res = run_cli(os.path.join(CASES, name))
    assert res.returncode != 0
    assert "sndr_db" not in res.stdout
    assert reason in res.stderr


def test_case_files_come_from_their_generator(tmp_path):
    names = sorted(n for n in os.listdir(CASES) if n.startswith("sndr_") and n.endswith(".bits"))
    assert len(names) == 5
    res = subprocess.run([sys.executable, os.path.join(CASES, "make_sndr_cases.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert sorted(os.listdir(tmp_path)) == names
    for name in names:
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name


# ----------------------------------------------------------------------------------------------
# Short records
# ----------------------------------------------------------------------------------------------
SHORT = 4096                             # 16 bins in band, the spectrum bench's record


def short_tone(amplitude, snr_db, seed, harmonic_dbc=None):
    """A coherent sine at bin 3 of a 4096-sample record, white noise snr_db below it in band,
    and a third harmonic at harmonic_dbc."""
    k = np.arange(SHORT)
    x = amplitude * np.sin(2 * np.pi * 3 * k / SHORT + 0.3)
    if harmonic_dbc is not None:
        x = x + amplitude * 10 ** (harmonic_dbc / 20) * np.sin(2 * np.pi * 9 * k / SHORT)
    return x + white_noise(amplitude, snr_db, SHORT, seed)


def test_short_record_is_refused_by_default():
    with pytest.raises(RecordError, match="truncated record: 4096 samples"):
        sndr_of_samples(short_tone(0.5, 70.0, seed=1))


@pytest.mark.parametrize("snr_db", [50.0, 70.0])
def test_short_record_gives_its_snr(snr_db):
    # 12 counted bins of noise scatter by about 1 dB, so the mean over seeds is judged. The tone's
    # and DC's bins hold 4 of the band's 16 bins of white noise, which are not counted.
    got = [sndr_of_samples(short_tone(0.5, snr_db, seed), short=True).sndr_db
           for seed in range(20)]
    assert np.mean(got) == pytest.approx(snr_db + 10 * np.log10(16 / 12), abs=0.5)
    result = sndr_of_samples(short_tone(0.5, snr_db, seed=1), short=True)
    assert result.tone_bin == 3
    assert result.tone_dbfs == pytest.approx(-6.02, abs=0.05)


def test_short_record_counts_a_harmonic():
    result = sndr_of_samples(short_tone(0.5, 120.0, seed=2, harmonic_dbc=-60.0), short=True)
    assert result.sndr_db == pytest.approx(60.0, abs=0.2)


def test_short_record_still_refuses_fewer_bins():
    with pytest.raises(RecordError, match="needs 4096"):
        sndr_of_samples(short_tone(0.5, 70.0, seed=1)[:-1], short=True)


def test_command_line_short_option(tmp_path):
    path = tmp_path / "short.bits"
    path.write_text("\n".join("1" if b > 0 else "0" for b in second_order_bits(
        0.5 * np.sin(2 * np.pi * 3 * np.arange(SHORT) / SHORT))) + "\n")
    assert run_cli(str(path)).returncode == 1
    res = run_cli("--short", str(path))
    assert res.returncode == 0, res.stderr
    assert "tone_hz = 3750.000" in res.stdout.splitlines()
