# ----------------------------------------------------------------------------------------------
# test_plot_model.py   Model plots from synthetic corner results
# ----------------------------------------------------------------------------------------------
import importlib.util
import json
import os

import numpy as np
import pytest

from bomaz.sndr import FS_HZ, coherent_bin, sndr
from bitstreams import second_order_bits

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "plot_model", os.path.join(HERE, "..", "doc", "plot_model.py"))
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)

RECORD = 2 ** 16
PNGS   = ("model_spectrum.png", "model_sndr_level.png")


def results(amplitude):
    """A corner's model_results.json of the ideal loop at one amplitude (FS)."""
    n = np.arange(RECORD)
    k = coherent_bin(RECORD, FS_HZ, 1e3)
    bits = (second_order_bits(amplitude * np.sin(2 * np.pi * k * n / RECORD)) + 1) // 2
    levels = np.arange(-80.0, 1.0, 20.0)
    return {"sweep_dbfs_sndr_db": [[x, x + 80.0] for x in levels], "sndr_db": sndr(bits).sndr_db,
            "bits": "".join(str(int(b)) for b in bits)}


@pytest.fixture(scope="module")
def corners():
    return {"tt": results(0.5), "slow": results(0.5), "fast": results(0.2)}


def write(folder, corners):
    for corner, data in corners.items():
        os.makedirs(folder / corner)
        (folder / corner / "model_results.json").write_text(json.dumps(data))


def test_worst_corner_plotted(tmp_path, corners, capsys):
    write(tmp_path / "runs", corners)
    assert plot.main([str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 0
    assert sorted(os.listdir(tmp_path / "out")) == sorted(PNGS)
    assert "worst corner fast" in capsys.readouterr().out


@pytest.mark.parametrize("fault", ["no corner", "no key", "stale sndr_db", "bad bits"])
def test_bad_input_writes_nothing(tmp_path, corners, fault, capsys):
    corners = {c: dict(d) for c, d in corners.items()}
    if fault == "no corner":
        del corners["slow"]
    elif fault == "no key":
        del corners["tt"]["bits"]
    elif fault == "stale sndr_db":
        corners["fast"]["sndr_db"] += 1.0
    else:
        corners["fast"]["bits"] = corners["fast"]["bits"][:100] + "2"
    write(tmp_path / "runs", corners)
    assert plot.main([str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 1
    assert "ERROR" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
