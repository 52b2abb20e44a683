# ----------------------------------------------------------------------------------------------
# model.py             Behavioural model of the second-order modulator
# ----------------------------------------------------------------------------------------------
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23
FS_HZ       = 5.12e6
OSR         = 128
VREF        = 0.35                       # full scale, V about vcm


class ModelError(ValueError):
    """Parameters that the model cannot use (a curve that is not monotonic, a missing value)."""


def lookup(xs, ys, x):
    """Linear interpolation in a rising table, held at its ends (np.interp for one value, in
    plain Python: the loop calls it four times a clock)."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    i = bisect_right(xs, x)
    x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# ---- one integrator's inverter ---------------------------------------------------------------
@dataclass
class Inverter:
    """Static transfer curve about the trip point: x = T(vg), both in V about VM.

    error(X) is the summing-node deviation e that holds the output at X, the inverse of T.
    """
    vg: np.ndarray
    x: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.x)
        self._x = np.asarray(self.x, float)[order]
        self._e = np.asarray(self.vg, float)[order]
        if np.any(np.diff(self._x) <= 0) or np.any(np.diff(self._e) >= 0):
            raise ModelError("transfer curve is not strictly falling over its sweep")
        self._xl, self._el = self._x.tolist(), self._e.tolist()

    def error(self, X):
        return lookup(self._xl, self._el, X)

    @classmethod
    def ideal(cls):
        """Infinite gain over +-1 V: e = 0 everywhere."""
        x = np.array([-1.0, 1.0])
        return cls(vg=np.array([1e-12, -1e-12]), x=x)


@dataclass
class Integrator:
    """An auto-zeroed inverter integrator: charge from its input capacitors into Ci.

    ctotal is every capacitor on the summing node (input capacitors, Ci, wiring and gate).
    The implicit step G(X') = Ci X' - ctotal e(X') = rhs is solved on the curve's own grid.
    """
    inverter: Inverter
    ci: float
    ctotal: float

    def __post_init__(self):
        x = self.inverter._x
        g = self.ci * x - self.ctotal * self.inverter._e
        if np.any(np.diff(g) <= 0):
            raise ModelError("integrator step is not monotonic in X")
        self._x, self._g = x.tolist(), g.tolist()

    def step(self, rhs):
        return lookup(self._g, self._x, rhs)

    def charge(self, X):
        """The right-hand side that lands on X, the step's inverse."""
        return lookup(self._x, self._g, X)


# ---- int1's measured transfer ---------------------------------------------------------------
@dataclass
class Transfer:
    """int1's input a clock as the transfer deck measured it: the charge moved into Ci1 is
    Cs1 q(u, y, X1), with q in V on a grid of input levels u and states X1 for each decision y.
    Between grid points q is interpolated, bilinearly; beyond them it is held. The change
    tables, if given, hold q after a clock of the other decision (y[n-1] = -y[n])."""
    levels: np.ndarray                   # u, V, rising
    states: dict                         # y -> X1 states, V, rising
    table: dict                          # y -> q[state, level], V
    change_states: dict = None           # the same after a change of decision
    change_table: dict = None

    def __post_init__(self):
        self._u = np.asarray(self.levels, float).tolist()
        self._x, self._q = self._grid(self.states, self.table)
        self._xc, self._qc = (self._grid(self.change_states, self.change_table)
                              if self.change_table is not None else (None, None))

    def _grid(self, states, table):
        xs = {y: np.asarray(x, float).tolist() for y, x in states.items()}
        qs = {y: [row.tolist() for row in np.asarray(q, float)] for y, q in table.items()}
        for y in (1.0, -1.0):
            if y not in qs:
                raise ModelError(f"transfer table has no decision {y:+.0f}")
            if np.any(np.diff(xs[y]) <= 0) or np.any(np.diff(self._u) <= 0):
                raise ModelError("transfer grid is not rising")
        return xs, qs

    def input(self, u, y, X1, y_prev=None):
        if self._qc is not None and y_prev is not None and y_prev != y:
            xs, rows = self._xc[y], self._qc[y]
        else:
            xs, rows = self._x[y], self._q[y]
        q = [lookup(self._u, row, u) for row in rows]
        return lookup(xs, q, X1) if len(xs) > 1 else q[0]

    def memory(self, y, X1):
        """q after a change of decision less q after the same decision, over the levels, V."""
        if self._qc is None:
            raise ModelError("transfer table holds one history only")
        return np.array([self.input(u, y, X1, -y) - self.input(u, y, X1, y) for u in self._u])

    def bend(self, y):
        """Each state's q less its own straight line over u, V (state by level)."""
        u = np.asarray(self._u)
        out = []
        for row in self._q[y]:
            row = np.asarray(row)
            out.append(row - np.polyval(np.polyfit(u, row, 1), u))
        return np.array(out)


def transfer_from_points(points, integrator, cs1):
    """A Transfer from measured points (u, y, X1 before, X1's step, history): each point's q
    inverts the integrator's own step, so the model run from that state and input lands where
    the transistors did. Points after a change of decision (history -1) give the change
    tables."""
    grids = {1: {}, -1: {}}
    for pt in points:
        xb = pt.x_before
        rhs = integrator.charge(xb + pt.step)
        q = (rhs - integrator.ci * xb + integrator.ci * integrator.inverter.error(xb)) / cs1
        grids[getattr(pt, "history", 1)].setdefault(float(pt.y), {}) \
            .setdefault(pt.state, []).append((pt.u, xb, q))
    levels = None
    tables = {}
    for history, grid in grids.items():
        states, table = {}, {}
        for y, by_state in grid.items():
            xs, rows = [], []
            for state in sorted(by_state):
                pts = sorted(by_state[state])
                u = [p[0] for p in pts]
                if levels is None:
                    levels = u
                elif not np.allclose(u, levels):
                    raise ModelError("transfer points are not on one grid of levels")
                xs.append(float(np.mean([p[1] for p in pts])))
                rows.append([p[2] for p in pts])
            states[y], table[y] = np.array(xs), np.array(rows)
        tables[history] = (states, table)
    change = tables[-1] if tables[-1][1] else (None, None)
    return Transfer(levels=np.array(levels), states=tables[1][0], table=tables[1][1],
                    change_states=change[0], change_table=change[1])


# ---- parameters ------------------------------------------------------------------------------
@dataclass
class Parameters:
    """Block figures at one corner (SI units, voltages about each inverter's trip point)."""
    int1: Inverter
    int2: Inverter
    cs1: float
    ci1: float
    cvg1: float                          # all of vg1's capacitance
    c2a: float
    c2b: float
    ci2: float
    cvg2: float
    threshold: float = 0.0               # comparator's x2 threshold about int2's trip point
    injection: tuple = (0.0, 0.0, 0.0)   # int1's residual drift per clock, c0 + c1 X + c2 X^2
    injection_span: tuple = (-0.25, 0.25)
    transfer: Transfer = None           # int1's measured input; None: exactly u - Vref y
    temp_c: float = 27.0
    # inverters' sampled noise at the summing node, V^2 (estimates from .noise)
    noise_az1: float = 0.0
    noise_int1: float = 0.0
    noise_az2: float = 0.0
    noise_int2: float = 0.0
    notes: dict = field(default_factory=dict)

    @property
    def kt(self):
        return K_BOLTZMANN * (self.temp_c + 273.15)

    def injection_at(self, X):
        lo, hi = self.injection_span
        X = min(max(X, lo), hi)
        c0, c1, c2 = self.injection
        return c0 + c1 * X + c2 * X * X


def ideal_parameters(p):
    """The same capacitors with ideal inverters and no residual offset."""
    return Parameters(int1=Inverter.ideal(), int2=Inverter.ideal(), cs1=p.cs1, ci1=p.ci1,
                      cvg1=p.cvg1, c2a=p.c2a, c2b=p.c2b, ci2=p.ci2, cvg2=p.cvg2,
                      temp_c=p.temp_c)


# ---- the loop --------------------------------------------------------------------------------
@dataclass
class Run:
    bits: np.ndarray                     # y[n] = +-1, decided at the end of p1 of clock n
    x1: np.ndarray                       # X1 at the end of p2
    x2: np.ndarray                       # X2 at the end of p1


def simulate(p, u, noise=False, seed=1, y_reset=None):
    """Clock the loop over the input samples u (V about vcm), from the reset state.

    Clock n:  p1  int2 takes C2a X1[n-1] and C2b's -Vref y[n-1]; y[n] = sign(X2 - threshold)
              p2  int1 takes Cs1 (u[n] - Vref y[n])
    Each step conserves charge on the summing node (e: the node's deviation that holds the
    output, m: the inverter's sampled noise):
      Ci1 X1' - Cvg1 e1(X1') = Ci1 X1 - Ci1 (e1(X1) + m1) + Cs1 (u - Vref y) + Cvg1 m1'
                               - (Cvg1 - Ci1) a1z + Ci1 d(X1)
      Ci2 X2' - Cvg2 e2(X2') = Ci2 X2 - Ci2 (e2(X2) + m2) + C2a X1 - C2b Vref y[n-1]
                               + Cvg2 m2' - (Cvg2 - Ci2) a2z
    with a1z, a2z the noise that each auto-zero leaves on its summing node and d(X1) int1's
    residual drift from its switches. With a measured transfer, Cs1 q(u, y, y[n-1], X1) stands
    for Cs1 (u - Vref y) + Ci1 d(X1): the table holds the drift and the memory of the decision
    before.
    """
    u = np.asarray(u, float)
    n = u.size
    i1 = Integrator(p.int1, p.ci1, p.cvg1)
    i2 = Integrator(p.int2, p.ci2, p.cvg2)
    rng = np.random.default_rng(seed)

    # noise draws, one set a clock
    zeros = np.zeros(n)
    if noise:
        ktc1 = rng.normal(0.0, np.sqrt(2 * p.kt / p.cs1), n)
        ktc2 = rng.normal(0.0, np.sqrt(2 * p.kt / p.c2b), n)
        az1  = rng.normal(0.0, np.sqrt(p.noise_az1), n)
        in1  = rng.normal(0.0, np.sqrt(p.noise_int1), n)
        az2  = rng.normal(0.0, np.sqrt(p.noise_az2), n)
        in2  = rng.normal(0.0, np.sqrt(p.noise_int2), n)
    else:
        ktc1 = ktc2 = az1 = in1 = az2 = in2 = zeros
    u, ktc1, ktc2, az1, in1, az2, in2 = (a.tolist() for a in (u, ktc1, ktc2, az1, in1, az2, in2))

    bits = np.empty(n)
    x1s = np.empty(n)
    x2s = np.empty(n)
    X1 = X2 = 0.0
    e1 = e2 = 0.0                        # summing nodes at reset: both Ci shorted
    m1 = m2 = 0.0
    y_prev = (1.0 if -p.threshold >= 0 else -1.0) if y_reset is None else float(y_reset)
    for k in range(n):
        # p1: int2 integrates, the comparator decides
        rhs2 = (p.ci2 * X2 - p.ci2 * (e2 + m2) + p.c2a * X1
                - p.c2b * (VREF * y_prev + ktc2[k])
                + p.cvg2 * in2[k] - (p.cvg2 - p.ci2) * az2[k])
        X2 = i2.step(rhs2)
        e2, m2 = p.int2.error(X2), in2[k]
        y = 1.0 if X2 >= p.threshold else -1.0

        # p2: int1 integrates
        if p.transfer is None:
            charge = p.cs1 * (u[k] - VREF * y) + p.ci1 * p.injection_at(X1)
        else:
            charge = p.cs1 * p.transfer.input(u[k], y, X1, y_prev)
        rhs1 = (p.ci1 * X1 - p.ci1 * (e1 + m1) + charge + p.cs1 * ktc1[k]
                + p.cvg1 * in1[k] - (p.cvg1 - p.ci1) * az1[k])
        X1 = i1.step(rhs1)
        e1, m1 = p.int1.error(X1), in1[k]

        bits[k], x1s[k], x2s[k] = y, X1, X2
        y_prev = y
    return Run(bits=bits, x1=x1s, x2=x2s)


# ---- noise terms (estimates) -----------------------------------------------------------------
def inband(variance):
    """In-band share of a white sampled variance."""
    return variance / OSR


def ktc_inband(p):
    """Cs1's sampled kT/C, both phases, input-referred and in band (V^2)."""
    return inband(2 * p.kt / p.cs1)


def inverter_noise_inband(p):
    """int1's inverter noise, sampled in both phases, input-referred and in band (V^2).

    An estimate: the white .noise floor times each phase's closed-loop noise bandwidth. Only
    the share (Cvg1 - Ci1)/Cs1 of the summing-node noise reaches the input in band; int2's
    noise is shaped by int1's gain and left out of this term (the loop run carries it).
    """
    gain = (p.cvg1 - p.ci1) / p.cs1
    return inband(gain * gain * (p.noise_az1 + p.noise_int1))


def sampled_noise(density_v2_hz, gm, c_load, beta):
    """Variance sampled from a single-pole loop: S (beta gm) / (4 C), white density S."""
    return density_v2_hz * beta * gm / (4.0 * c_load)


def db(x):
    return 10.0 * np.log10(x)
