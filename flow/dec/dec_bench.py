# ----------------------------------------------------------------------------------------------
# dec_bench.py         Decimation filter bench: RTL against its reference
# ----------------------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from bomaz import decimate  # noqa: E402
from bomaz.density import RecordError  # noqa: E402
from bomaz.sndr import read_bits, sndr, sndr_of_samples  # noqa: E402

RTL        = os.path.join(ROOT, "rtl", "bomaz_dec.sv")
BENCH      = os.path.join(ROOT, "rtl", "tests", "bomaz_dec_tb.sv")
RESET      = os.path.join(ROOT, "rtl", "tests", "bomaz_dec_reset_tb.sv")
TONE       = os.path.join(ROOT, "tests", "cases", "dec_tone.bits")
RECORD     = 2 ** 16
SNDR_WORDS = RECORD // decimate.CLOCKS_PER_WORD
SEED       = 12
SUMMARY    = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


# ----------------------------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------------------------
def segments(tone):
    """The run as (dv, bits) pieces. While dv is low bs is noise; each piece with dv high
    starts the filter afresh, and its drop falls at another clock of a word's 64."""
    rng = np.random.default_rng(SEED)
    ones, zeros = np.ones(1024, int), np.zeros(1024, int)

    def low(n):
        return 0, rng.integers(0, 2, n)

    return [low(40),
            (1, tone),                                             # the SNDR record
            low(1),
            (1, np.concatenate([tone[:1500], ones, zeros, tone[3548:5000]])),
            low(3),
            (1, tone[5000:6000]),                                  # drop mid-accumulation
            low(2),
            (1, tone[6000:6600]),                                  # too short for a word
            low(1),
            (1, tone[6600:6600 + 12 * 64 + decimate.LOAD_PHASE]),  # drop on a strobe's clock
            low(5),
            (1, tone[8000:8000 + 12 * 64 + decimate.LOAD_PHASE + 1]),
            low(1),
            (1, tone[9000:11000])]


def expected_words(bits):
    """The reference's words for one piece with dv high; none if it is too short."""
    try:
        return decimate.words(bits)
    except RecordError:
        return np.zeros(0, dtype=np.int64)


def write_stimulus(pieces, folder):
    stimulus = os.path.join(folder, "stimulus.txt")
    expected = os.path.join(folder, "expected.txt")
    with open(stimulus, "w") as s, open(expected, "w") as e:
        for dv, bits in pieces:
            s.write("".join(f"{dv} {int(b)}\n" for b in bits))
            if dv:
                e.write("".join(f"{int(w)}\n" for w in expected_words(bits)))
    return stimulus, expected


# ----------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------
class Tally:
    """Failures a part, each from its run's own summary line ("N passed, M failed"). A part that
    did not build, printed no summary, checked nothing, or exited non-zero with no failure
    counts one failure and marks the bench broken."""

    def __init__(self):
        self.failures = {}
        self.broken = False

    def run(self, part, log, command, cwd):
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=cwd, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        text = open(log).read()
        found = SUMMARY.findall(text)
        if found:
            passed, failed = (int(v) for v in found[-1])
            if passed + failed > 0 and (failed > 0 or status == 0):
                self.failures[part] = failed
                if failed:
                    print("\n".join(re.findall(r"^FAIL.*$", text, re.M)[:20]), file=sys.stderr)
                return
        self.not_run(part, log, f"no valid summary (exit {status})")

    def build(self, part, log, command, cwd):
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=cwd, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            self.not_run(part, log, "build failed")
        return status == 0

    def not_run(self, part, log, why):
        print(f"{part}: {why}, see {log}", file=sys.stderr)
        print("".join(open(log).readlines()[-20:]), file=sys.stderr)
        self.failures[part] = 1
        self.broken = True


def simulate(tally, folder, stimulus, expected):
    """Icarus and Verilator on the stimulus, and the reset test in Icarus; the words file of
    the Icarus run."""
    plusargs = [f"+stimulus={stimulus}", f"+expected={expected}"]
    icarus = os.path.join(folder, "icarus")
    verilator = os.path.join(folder, "verilator")
    reset = os.path.join(folder, "reset")
    for d in (icarus, verilator, reset):
        os.makedirs(d, exist_ok=True)

    # Icarus, RTL
    vvp = os.path.join(icarus, "tb.vvp")
    if tally.build("icarus", os.path.join(icarus, "build.log"),
                   ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "bomaz_dec_tb",
                    "-o", vvp, BENCH, RTL], icarus):
        tally.run("icarus", os.path.join(icarus, "run.log"),
                  ["vvp", "-n", vvp] + plusargs + [f"+words={icarus}/words.txt"], icarus)

    # Verilator, RTL
    binary = os.path.join(verilator, "Vbomaz_dec_tb")
    if tally.build("verilator", os.path.join(verilator, "build.log"),
                   ["verilator", "--binary", "--timing", "--no-sched-zero-delay",
                    "--timescale", "1ns/1ps", "--build-jobs", "1", "--top-module",
                    "bomaz_dec_tb", "-Mdir", verilator, BENCH, RTL], verilator):
        tally.run("verilator", os.path.join(verilator, "run.log"),
                  [binary, "+verilator+quiet"] + plusargs + [f"+words={verilator}/words.txt"],
                  verilator)

    # reset test, Icarus
    vvp = os.path.join(reset, "tb.vvp")
    if tally.build("reset", os.path.join(reset, "build.log"),
                   ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s",
                    "bomaz_dec_reset_tb", "-o", vvp, RESET, RTL], reset):
        tally.run("reset", os.path.join(reset, "run.log"), ["vvp", "-n", vvp], reset)
    return os.path.join(icarus, "words.txt")


# ----------------------------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------------------------
def pcm_sndr(words_path, record_words, bits, folder):
    """The SNDR of the last SNDR_WORDS words that the RTL strobed in the record; both spectra
    up to the word rate's half go to the run folder for the datasheet."""
    pcm = np.loadtxt(words_path, dtype=np.int64, ndmin=1)
    if pcm.size < record_words or record_words < SNDR_WORDS:
        raise RecordError(f"{words_path}: {pcm.size} words strobed, the record needs "
                          f"{record_words} and the SNDR {SNDR_WORDS}")
    tail = pcm[record_words - SNDR_WORDS:record_words]
    full_scale = 2.0 ** (decimate.WORD_BITS - 1)
    words = sndr_of_samples(tail / full_scale, fs=decimate.WORD_HZ)
    with open(os.path.join(folder, "dec_spectrum.json"), "w") as f:
        json.dump({"bin_hz":       words.bin_hz,
                   "pcm_sndr_db":  words.sndr_db,
                   "pcm_fs2":      words.power.tolist(),
                   "bits_sndr_db": bits.sndr_db,
                   "bits_fs2":     bits.power[:words.power.size].tolist()}, f)
    return words


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("usage: dec_bench.py OUTPUT_FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)

    tone = read_bits(TONE).astype(int)
    pieces = segments(tone)
    stimulus, expected = write_stimulus(pieces, folder)
    tally = Tally()
    words_path = simulate(tally, folder, stimulus, expected)

    for part, failed in tally.failures.items():
        print(f"{part}_failures = {failed}")
    print(f"failures = {sum(tally.failures.values())}")
    print(f"clocks = {sum(len(bits) for _, bits in pieces)}")

    try:
        bits = sndr(tone[-RECORD:])
        words = pcm_sndr(words_path, expected_words(tone).size, bits, folder)
    except (OSError, ValueError) as err:
        print(f"ERROR: dec bench: {err}", file=sys.stderr)
        return 1
    print(f"sndr_bits_db = {bits.sndr_db:.2f}")
    print(f"sndr_pcm_db = {words.sndr_db:.2f}")
    print(f"sndr_gap_db = {words.sndr_db - bits.sndr_db:.2f}")
    print(f"tone_dbfs = {words.tone_dbfs:.2f}")
    return 1 if tally.broken else 0


if __name__ == "__main__":
    sys.exit(main())
