# ----------------------------------------------------------------------------------------------
# test_record.py       Tests of the record reader and post script
# ----------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from bomaz.density import RecordError, sinc2_density
from bomaz.record import (MODULATOR_COLUMNS, reach, read_wrdata, valid_clocks_and_bits,
                          wake_after_pulse)
from bitstreams import first_order_bits

T = 195.3125e-9
VDD = 1.2
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def synthetic_record(lead=4, dv_edge=27, bits=None, nclk=None, step=1e-9):
    """clk from t = 0 (rising), pd falling a quarter period after edge `lead`; dv rising
    3 ns after rising edge dv_edge - 1 after pd's fall (a flop's output), so that it is first
    read high at edge dv_edge; bs changing 3 ns after each falling edge of clk with the next
    bit (bit j is read at rising edge dv_edge + j)."""
    bits = list(bits) if bits is not None else []
    nclk = nclk if nclk is not None else lead + dv_edge + len(bits) + 2
    t = np.arange(0.0, nclk * T, step)
    phase = np.mod(t, T)
    clk = np.where(phase < T / 2, VDD, 0.0)
    tpd = lead * T + T / 4
    pd = np.where(t < tpd, VDD, 0.0)
    # rising edges after pd's fall: edge k (k = 1, 2, ...) at (lead + k) * T
    dv = np.where(t > (lead + dv_edge - 1) * T + 3e-9, VDD, 0.0) if dv_edge else np.zeros_like(t)
    bs = np.zeros_like(t)
    for j, b in enumerate(bits):
        # bit j is read at edge dv_edge + j, so it is set after the falling edge before it
        t_set = (lead + dv_edge + j - 1) * T + T / 2 + 3e-9
        bs[t >= t_set] = VDD if b > 0 else 0.0
    return {"time": t, "clk": clk, "pd": pd, "dv": dv, "bs": bs,
            "x1": np.zeros_like(t), "x2": np.zeros_like(t)}


def write_wrdata(rec, path):
    cols = []
    for n in MODULATOR_COLUMNS:
        cols += [rec["time"], rec[n]]
    np.savetxt(path, np.column_stack(cols))


def test_valid_clock_and_bits_are_read_at_rising_edges():
    bits = first_order_bits(0.25, 130)
    rec = synthetic_record(dv_edge=27, bits=bits)
    valid, got = valid_clocks_and_bits(rec, VDD)
    assert valid == 27
    assert list(got[:130]) == list(bits)


def test_dv_that_never_rises_is_an_error():
    rec = synthetic_record(dv_edge=0, bits=[1] * 10, nclk=60)
    with pytest.raises(RecordError, match="dv never rises"):
        valid_clocks_and_bits(rec, VDD)


def test_record_without_enable_is_an_error():
    rec = synthetic_record(bits=[1] * 10)
    rec["pd"][:] = VDD
    with pytest.raises(RecordError, match="pd never falls"):
        valid_clocks_and_bits(rec, VDD)


def test_wrdata_columns_are_checked(tmp_path):
    p = tmp_path / "bad.dat"
    np.savetxt(p, np.zeros((5, 3)))
    with pytest.raises(RecordError, match="columns"):
        read_wrdata(str(p), MODULATOR_COLUMNS)


POST = os.path.join(ROOT, "benches", "modulator_post.py")


def post_script(env, cwd=ROOT):
    """Run the modulator bench's post script as the sign-off does, with the given environment."""
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True,
                          cwd=cwd)


def sign_off_env(run_dir):
    return dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))


def run_post(tmp_path, rec):
    write_wrdata(rec, tmp_path / "modulator.dat")
    return post_script(sign_off_env(tmp_path))


def test_post_script_prints_valid_clocks_and_density(tmp_path):
    rec = synthetic_record(dv_edge=27, bits=first_order_bits(0.25, 136))
    res = run_post(tmp_path, rec)
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines() if " = " in line)
    assert int(figs["valid_clocks"]) == 27
    assert float(figs["density"]) == pytest.approx(0.25, abs=0.02)


def test_post_script_fails_on_a_truncated_record(tmp_path):
    rec = synthetic_record(dv_edge=27, bits=first_order_bits(0.25, 100))
    res = run_post(tmp_path, rec)
    assert res.returncode != 0
    assert "density =" not in res.stdout
    assert "truncated record" in res.stderr


def test_post_script_fails_on_an_empty_record(tmp_path):
    (tmp_path / "modulator.dat").write_text("")
    res = post_script(sign_off_env(tmp_path))
    assert res.returncode != 0
    assert "density =" not in res.stdout


def test_post_script_fails_without_the_sign_off_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    res = post_script(env, cwd=str(tmp_path))
    assert res.returncode != 0
    assert "density =" not in res.stdout


def pulse_record(first=140, hold=3, wake=27, after=130, dv_edge=27, dv_in_pd=False):
    """pd falls a quarter period after edge 4, rises `first` clocks later and falls again `hold`
    clocks after that; dv rises as in synthetic_record after each fall (edges dv_edge and wake)
    and falls 2 ns after pd rises; bs holds a first-order stream at +0.25 FS throughout."""
    lead = 4
    nclk = lead + first + hold + after + wake + 2
    t = np.arange(0.0, nclk * T, 1e-9)
    clk = np.where(np.mod(t, T) < T / 2, VDD, 0.0)
    tpd = lead * T + T / 4
    tup = tpd + first * T
    twake = tup + hold * T
    pd = np.where((t < tpd) | ((t >= tup) & (t < twake)), VDD, 0.0)
    rise1 = (lead + dv_edge - 1) * T + 3e-9
    rise2 = (lead + first + hold + wake - 1) * T + 3e-9
    high = ((t > rise1) & (t < tup + 2e-9)) | (t > rise2)
    if dv_in_pd:
        high |= (t > tup) & (t < twake)
    dv = np.where(high, VDD, 0.0)
    bits = first_order_bits(0.25, nclk)
    bs = np.zeros_like(t)
    for j, b in enumerate(bits):
        bs[t >= j * T + T / 2 + 3e-9] = VDD if b > 0 else 0.0
    return {"time": t, "clk": clk, "pd": pd, "dv": dv, "bs": bs}


def test_wake_after_a_pulse_is_counted_from_pds_second_fall():
    valid, before, dv_fall_s, pd_clocks, wake, bits = wake_after_pulse(pulse_record(), VDD)
    assert valid == 27
    assert before == 140 - 27 + 1
    assert dv_fall_s == pytest.approx(2e-9, abs=0.1e-9)
    assert pd_clocks == 3
    assert wake == 27
    assert bits.size == 130 + 2
    assert sinc2_density(bits) == pytest.approx(0.25, abs=0.02)


def test_dv_high_while_pd_is_high_is_an_error():
    with pytest.raises(RecordError, match="while pd was high"):
        wake_after_pulse(pulse_record(dv_in_pd=True), VDD)


def test_record_that_ends_in_the_pulse_is_an_error():
    rec = pulse_record()
    keep = rec["time"] < (4 + 140 + 1) * T
    with pytest.raises(RecordError, match="not raised and lowered again"):
        wake_after_pulse({k: v[keep] for k, v in rec.items()}, VDD)


def test_record_without_a_second_data_valid_is_an_error():
    rec = pulse_record()
    keep = rec["time"] < (4 + 140 + 3 + 20) * T
    with pytest.raises(RecordError, match="dv never rises after the pulse"):
        wake_after_pulse({k: v[keep] for k, v in rec.items()}, VDD)


def test_reach_names_the_last_clock_of_a_stopped_record(tmp_path):
    rec = tmp_path / "run.dat"
    rec.write_text(" 1.0e-06  0.1\n 1.953125e-06  0.2\n")
    assert reach(str(rec), 195.3125e-9, 20).endswith("clock 10 of 20")
    assert reach(str(tmp_path / "none.dat"), 195.3125e-9, 20) == "no record written"
    (tmp_path / "garbled.dat").write_text("time x\n")
    assert reach(str(tmp_path / "garbled.dat"), 195.3125e-9, 20) == "no record written"
