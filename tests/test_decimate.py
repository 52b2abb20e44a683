# ----------------------------------------------------------------------------------------------
# test_decimate.py     Tests of the decimation filter's reference and its command
# ----------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from bomaz import decimate
from bomaz.density import RecordError
from bomaz.sndr import coherent_bin, read_bits, sndr, sndr_of_samples
from bitstreams import second_order_bits

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TONE  = os.path.join(ROOT, "tests", "cases", "dec_tone.bits")
FULL  = 2 ** (decimate.WORD_BITS - 1)
WORDS = 1024                             # 78.125 Hz bins at 80 kS/s
BITS  = WORDS * decimate.CLOCKS_PER_WORD + decimate.FIRST_CLOCKS


def tone_bits(f_target, amplitude=0.5):
    """The ideal loop's 0/1 bits of a tone coherent with the last WORDS words, and its bin."""
    k = coherent_bin(WORDS * decimate.CLOCKS_PER_WORD, decimate.CLOCK_HZ, f_target)
    n = np.arange(BITS)
    u = amplitude * np.sin(2 * np.pi * k * n / (WORDS * decimate.CLOCKS_PER_WORD))
    return (second_order_bits(u) + 1) // 2, k


def last_words(bits):
    return decimate.words(bits)[-WORDS:] / FULL


# ----------------------------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, word", [([1, 1, 0, 1, 0, 1, 0, 1], FULL // 4),
                                           ([0, 0, 1, 0, 1, 0, 1, 0], -FULL // 4),
                                           ([1, 0], 0),
                                           ([1, 1, 1, 0], FULL // 2)])
def test_dc_density_reads_its_word_to_the_lsb(pattern, word):
    bits = np.tile(pattern, 4096 // len(pattern))
    assert np.array_equal(decimate.words(bits), np.full(54, word))


def test_all_ones_read_positive_full_scale():
    assert np.all(decimate.words(np.ones(4096, int)) == FULL - 1)
    assert np.all(decimate.words(np.zeros(4096, int)) == -FULL)


def test_run_of_ones_mid_record_does_not_wrap():
    bits, _ = tone_bits(1e3)
    bits = np.concatenate([bits[:2048], np.ones(2048, int), bits[2048:4096]])
    pcm = decimate.words(bits)
    assert np.sum(pcm == FULL - 1) >= 20
    assert pcm.min() > -0.6 * FULL


def test_first_word_follows_the_whole_span():
    assert decimate.FIRST_CLOCKS > decimate.SPAN
    with pytest.raises(RecordError, match="truncated record"):
        decimate.words(np.ones(decimate.FIRST_CLOCKS - 1, int))
    assert decimate.words(np.ones(decimate.FIRST_CLOCKS, int)).size == 1

    # the first word depends on no bit before the span
    bits, _ = tone_bits(1e3)
    first = decimate.FIRST_WORD * decimate.CLOCKS_PER_WORD + 32 - decimate.SPAN
    changed = bits.copy()
    changed[:first] = 1 - changed[:first]
    assert np.array_equal(decimate.words(bits), decimate.words(changed))


# ----------------------------------------------------------------------------------------------
# Response of the quantised filter
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("f_hz", [0.0, 1e3, 5e3, 10e3, 15e3, 19e3, 20e3])
def test_passband_within_0_05_db(f_hz):
    assert abs(decimate.chain_gain_db(f_hz)) <= 0.05


@pytest.mark.parametrize("f_hz", [60e3, 65e3, 70e3, 75e3, 80e3, 90e3, 100e3])
def test_stopband_at_least_80_db(f_hz):
    taps = np.asarray(decimate.COEFFICIENTS) / 2 ** decimate.GAIN_LOG2
    assert 20 * np.log10(decimate.fir_gain(taps, f_hz)) <= -80
    assert decimate.chain_gain_db(f_hz) <= -80


@pytest.mark.parametrize("f_target", [1e3, 19e3])
def test_passband_tone_through_the_arithmetic(f_target):
    bits, k = tone_bits(f_target)
    result = sndr_of_samples(last_words(bits), fs=decimate.WORD_HZ)
    assert result.tone_bin == k
    assert result.tone_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.05)
    assert result.sndr_db == pytest.approx(sndr(bits[-WORDS * 64:]).sndr_db, abs=0.5)


def test_stopband_tone_through_the_arithmetic():
    # 65 kHz folds onto 15 kHz at 80 kS/s
    bits, k = tone_bits(65e3)
    alias = WORDS - k
    result = sndr_of_samples(last_words(bits), fs=decimate.WORD_HZ,
                             tone_hz=alias * decimate.WORD_HZ / WORDS)
    assert result.tone_bin == alias
    assert 10 * np.log10(np.sum(result.power[alias - 1:alias + 2]) / 0.5) < -6 - 80


def test_coefficients_are_symmetric_and_sum_to_the_gain():
    taps = np.asarray(decimate.COEFFICIENTS)
    assert taps.size == decimate.TAPS
    assert np.array_equal(taps, taps[::-1])
    assert taps.sum() == 2 ** decimate.GAIN_LOG2
    assert np.abs(taps).max() < 2 ** (decimate.COEFFICIENT_BITS - 1)


def test_generated_parts_are_current():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "dec", "fir_design.py"),
                          "--check"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


# ----------------------------------------------------------------------------------------------
# The bench's bitstream
# ----------------------------------------------------------------------------------------------
def test_bench_bitstream_is_the_model_tone():
    bits = read_bits(TONE)
    assert bits.size == 2 ** 16 + 2 ** 11
    assert set(np.unique(bits)) == {0.0, 1.0}
    result = sndr(bits[-2 ** 16:])
    assert result.tone_hz == 1015.625
    assert result.tone_dbfs == pytest.approx(-6.0, abs=0.1)
    assert result.sndr_db > 70


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def command(tmp_path, lines):
    bits = tmp_path / "in.bits"
    bits.write_text("".join(f"{line}\n" for line in lines))
    out = tmp_path / "out.txt"
    run = subprocess.run([sys.executable, "-m", "bomaz.decimate", str(bits), str(out)],
                         capture_output=True, text=True, cwd=ROOT)
    return run, out


def test_command_writes_the_strobed_words(tmp_path):
    bits = read_bits(TONE)
    run, out = command(tmp_path, [str(int(b) * 2 - 1) for b in bits[:8192]])
    assert run.returncode == 0, run.stderr
    words = np.loadtxt(out, dtype=np.int64)
    assert np.array_equal(words, decimate.words(bits[:8192]))
    assert run.stdout.strip() == f"words = {words.size}"


@pytest.mark.parametrize("lines, message", [
    ([], "empty record"),
    (["1"] * (decimate.FIRST_CLOCKS - 1), "truncated record"),
    (["1"] * 1000 + ["1 0"] + ["0"] * 1000, "line 1001: '1 0' is not a bit"),
    (["1", "0", "2"] * 400, "not a bitstream"),
])
def test_command_refuses_a_bad_file(tmp_path, lines, message):
    run, out = command(tmp_path, lines)
    assert run.returncode == 1
    assert message in run.stderr
    assert not out.exists()
