# ----------------------------------------------------------------------------------------------
# transfer.py          First integrator's per-clock transfer: runs and bend
# ----------------------------------------------------------------------------------------------
import re
from dataclasses import dataclass

import numpy as np

from .density import RecordError
from .model import VREF

A1       = 0.25                          # Cs1/Ci1 as drawn
STATES   = (-0.16, 0.0, 0.16)            # X1 before the test clock, V


# ---- runs ------------------------------------------------------------------------------------
def preset(state, y):
    """Decision and input of the clock that moves X1 from 0 to state: the decision that keeps
    the input inside full scale."""
    if state == 0.0:
        return y, y * VREF
    yp = -1 if state > 0 else 1
    return yp, state / A1 + yp * VREF


def deck_params(y, state):
    """The transfer deck's parameter lines for one decision level and X1 state."""
    yp, up = preset(state, y)
    return {".param yq": f".param yq      = {y}",
            ".param ypre": f".param ypre    = {yp}",
            ".param upre": f".param upre    = {up:.5f}"}


def history_line(histories):
    """The deck's loop over the decision before the test clock (+1 the same, -1 the other)."""
    return {"foreach h": "foreach h " + " ".join(f"{h:d}" for h in histories)}


def levels(deck_text):
    """The test levels that the deck's loop steps through."""
    m = re.search(r"^\s*foreach\s+u\s+(.+)$", deck_text, re.M)
    if not m:
        raise RecordError("the transfer deck has no 'foreach u' loop")
    return [float(v) for v in m.group(1).split()]


# ---- reading the runs ------------------------------------------------------------------------
@dataclass
class Point:
    u: float
    y: int
    state: float
    x_before: float                      # X1 at the end of the clock before, about its auto-zero
    step: float                          # x1's change from the end of one p2 to the next
    history: int = 1                     # the clock before: +1 at decision y, -1 at -y


def points(log_text, y, state, expected, histories=(1,)):
    """Points from a run's log: one line 'point h u az3 end3 az4 end4' a history and level."""
    pts = []
    for line in log_text.splitlines():
        if line.startswith("point "):
            fields = line.split()
            if len(fields) != 7:
                raise RecordError(f"unparsed line: {line!r}")
            h, u, az3, end3, az4, end4 = (float(f) for f in fields[1:])
            pts.append(Point(u=u, y=y, state=state, x_before=end3 - az3, step=end4 - end3,
                             history=int(h)))
    for h in histories:
        got = [p.u for p in pts if p.history == h]
        if len(got) != len(expected) or not np.allclose(got, expected):
            raise RecordError(f"decision {y}, state {state}, history {h}: levels {got}, "
                              f"expected {expected}")
    if len(pts) != len(histories) * len(expected):
        raise RecordError(f"decision {y}, state {state}: {len(pts)} points, expected "
                          f"{len(histories) * len(expected)}")
    return pts


def bends(pts, a1=A1, span=None):
    """Input-referred bend about each (decision, state) group's own straight line, V, over the
    levels within +-span (all levels if None), after a clock of the same decision.

    The step is converted to the input by the line's own slope, so a linear gain error is no
    bend. Returns {(y, state): (u array, bend array, slope)}.
    """
    groups = {}
    for p in pts:
        if p.history == 1 and (span is None or abs(p.u) <= span + 1e-9):
            groups.setdefault((p.y, p.state), []).append(p)
    out = {}
    for key, g in groups.items():
        if len(g) < 3:
            raise RecordError(f"decision {key[0]}, state {key[1]}: {len(g)} points, need 3")
        u = np.array([p.u for p in g])
        step = np.array([p.step for p in g])
        slope, offset = np.polyfit(u, step, 1)
        if not 0.5 * a1 < slope < 1.5 * a1:
            raise RecordError(f"decision {key[0]}, state {key[1]}: slope {slope:.4f} "
                              f"is no integrator's (a1 = {a1})")
        out[key] = (u, (step - (slope * u + offset)) / slope, slope)
    return out


def bend_parts(groups):
    """The worst common and decision-dependent parts of the bend, V.

    At each state the two decisions' bends split into (b1 + b0)/2, which acts on the input as
    a static curve would, and (b1 - b0)/2, which the bitstream multiplies and the loop partly
    shapes away.
    """
    common, differential = 0.0, 0.0
    for (y, state), (u, b1, _) in groups.items():
        if y != 1:
            continue
        if (-1, state) not in groups:
            raise RecordError(f"state {state}: no points at the other decision")
        u0, b0, _ = groups[(-1, state)]
        if not np.allclose(u, u0):
            raise RecordError(f"state {state}: the decisions' levels differ")
        common = max(common, float(np.max(np.abs(b1 + b0))) / 2)
        differential = max(differential, float(np.max(np.abs(b1 - b0))) / 2)
    return common, differential


def reached(groups):
    """The groups the loop reaches: a decision of +1 from X1 at or above 0, -1 from at or below.

    From the other side the test clock would carry X1 past 0.25 V, outside the range that the
    loop keeps it in, and its inverter out of its linear range.
    """
    return {key: g for key, g in groups.items() if key[0] * key[1] >= 0}


def worst_bend(groups):
    """The largest input-referred bend of the groups the loop reaches, V."""
    chosen = reached(groups)
    if not any(y > 0 for y, _ in chosen) or not any(y < 0 for y, _ in chosen):
        raise RecordError("the points do not hold both decisions at the states they reach")
    return max(float(np.max(np.abs(b))) for _, b, _ in chosen.values())


# ---- memory of the decision before -----------------------------------------------------------
def history_terms(pts):
    """Input-referred change of each test clock's step when the clock before it took the other
    decision, V: {(y, state): (u array, term array, slope)}, divided by the slope of the
    same-history line."""
    same, other = {}, {}
    for p in pts:
        (same if p.history == 1 else other).setdefault((p.y, p.state), {})[p.u] = p
    out = {}
    for key, g in same.items():
        if key not in other:
            continue
        u = np.array(sorted(g))
        if not np.allclose(u, sorted(other[key])):
            raise RecordError(f"decision {key[0]}, state {key[1]}: the histories' levels differ")
        step = np.array([g[v].step for v in u])
        slope = np.polyfit(u, step, 1)[0]
        change = np.array([other[key][v].step - g[v].step for v in u])
        out[key] = (u, change / slope, slope)
    if not out:
        raise RecordError("no test clock was run after both histories")
    return out


def term_shape(u, term):
    """A history term's mean, odd and even parts about u = 0, V: (mean, odd slope per V,
    even curvature per V^2), from a least-squares parabola."""
    c2, c1, c0 = np.polyfit(u, term, 2)
    return float(c0 + c2 * np.mean(u * u)), float(c1), float(c2)
