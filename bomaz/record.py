# ----------------------------------------------------------------------------------------------
# record.py            Clocked samples from a pin record
# ----------------------------------------------------------------------------------------------
import numpy as np

from .density import RecordError

# A pin is read this long before clk's rising crossing, so an output that moves just after the
# edge is not read early.
SETUP_S = 1e-9

# The vectors that the modulator bench (benches/modulator.sp) writes with wrdata, in order.
MODULATOR_COLUMNS = ["clk", "pd", "dv", "bs", "x1", "x2"]


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file (time, value pairs per vector) by name.

    ngspice writes each vector as a (time, value) pair of columns; names lists the
    vectors in the order they were written.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0:
        raise RecordError(f"{path}: no data")
    if data.shape[1] != 2 * len(names):
        raise RecordError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def read_modulator_record(path):
    """The modulator bench's record: its wrdata columns by name, and time."""
    return read_wrdata(path, MODULATOR_COLUMNS)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction (linear interpolation)."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clocked_bits(rec, vdd, from_enable=True):
    """Samples of bs and dv at each rising clk edge after pd's fall (or at every edge).

    Returns (edges, dv_bits, bs_bits): edge times and the 0/1 values read there.
    """
    t = rec["time"]
    half = vdd / 2
    edges = crossings(t, rec["clk"], half, rising=True)
    if from_enable:
        pd_fall = crossings(t, rec["pd"], half, rising=False)
        if pd_fall.size == 0:
            raise RecordError("pd never falls: the record holds no enable")
        edges = edges[edges > pd_fall[0]]
    when = edges - SETUP_S
    dv = (np.interp(when, t, rec["dv"]) > half).astype(int)
    bs = (np.interp(when, t, rec["bs"]) > half).astype(int)
    return edges, dv, bs


def valid_clocks_and_bits(rec, vdd, from_enable=True):
    """(valid_clocks, bits after data-valid as +-1), from a record.

    from_enable=False counts every rising clk edge, for a record with no enable whose dv is a
    marker that the bench drives.
    """
    _, dv, bs = clocked_bits(rec, vdd, from_enable)
    return after_dv(dv, bs)


def after_dv(dv, bs, where=""):
    """(clocks to data-valid, bits from it on as +-1), from the 0/1 values read at the edges."""
    high = np.nonzero(dv)[0]
    if high.size == 0:
        raise RecordError(f"dv never rises{where} in {dv.size} clocks")
    first = int(high[0])
    if not dv[first:].all():
        raise RecordError(f"dv falls again after it rose{where}")
    return first + 1, 2 * bs[first:] - 1


def wake_after_pulse(rec, vdd):
    """The whole macro's record around a pulse of pd raised mid-record.

    Returns (valid_clocks, bits_before, dv_fall_s, pd_clocks, wake_clocks, bits): data-valid's
    clock after the first enable and the bits read before pd rose again; dv's fall after pd's
    rise and the clock edges read while pd was high (dv low at each); data-valid's clock after
    pd's second fall and the bits from it on as +-1.
    """
    t = rec["time"]
    half = vdd / 2
    falls = crossings(t, rec["pd"], half, rising=False)
    rises = crossings(t, rec["pd"], half, rising=True)
    if falls.size == 0:
        raise RecordError("pd never falls: the record holds no enable")
    rises = rises[rises > falls[0]]
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise RecordError("pd is not raised and lowered again after the enable")
    up = rises[0]
    down = falls[falls > up][0]

    edges = crossings(t, rec["clk"], half, rising=True)
    when = edges - SETUP_S
    dv = (np.interp(when, t, rec["dv"]) > half).astype(int)
    bs = (np.interp(when, t, rec["bs"]) > half).astype(int)
    before = (edges > falls[0]) & (edges < up)
    during = (edges > up) & (edges < down)
    after = edges > down

    valid, bits_before = after_dv(dv[before], bs[before], " before the pulse")
    if dv[during].any():
        raise RecordError("dv read high at a clock edge while pd was high")
    dv_falls = crossings(t, rec["dv"], half, rising=False)
    dv_falls = dv_falls[dv_falls > falls[0]]
    if dv_falls.size == 0:
        raise RecordError("dv never falls after the enable")
    wake, bits = after_dv(dv[after], bs[after], " after the pulse")
    return valid, bits_before.size, float(dv_falls[0] - up), int(during.sum()), wake, bits


def reach(path, tclk_s, clocks):
    """Where the record that a stopped run left ends, for its error message."""
    try:
        with open(path) as f:
            last = f.read().split("\n")
        t = float([line for line in last if line.strip()][-1].split()[0])
    except (OSError, ValueError, IndexError):
        return "no record written"
    return f"the record reaches {t * 1e6:.3f} us, clock {int(t / tclk_s + 1e-3)} of {clocks}"
