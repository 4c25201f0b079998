import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import scipy.linalg
import sympy
from scipy.optimize import brentq, minimize_scalar

from . import bias, gmid, params
from . import design as designs
from .cells import cm

ROOT = Path(__file__).resolve().parents[1]


class ModelError(ValueError):
    pass


# parameters of the small-signal model, as (kind, meaning); a kind of "R" is a resistance in
# ohm, "G" a transconductance or conductance in S, "C" a capacitance in F and "K" a current gain
PARAMETERS = {
    # the reference paper's model
    "Gm1": ("G", "transconductance of one input device"),
    "Ro1": ("R", "output resistance of the first stage at v2"),
    "Cp1": ("C", "lumped capacitance at v2"),
    "Gm2": ("G", "second stage's input device mn2, from v2 into its mirror"),
    "Ro2": ("R", "output resistance at v3"),
    "Cp2": ("C", "lumped capacitance at v3"),
    "GmL": ("G", "output pmos, v3 to vout"),
    "Gmf": ("G", "feed-forward nmos, v2 to vout"),
    "Ro3": ("R", "output resistance at vout"),
    "Cp3": ("C", "capacitance at vout without the load"),
    "CL": ("C", "load"),
    "Cm1": ("C", "cascode Miller capacitor, vout to the Gma1 node"),
    "Cm2": ("C", "local Q-control capacitor, v3 to the Gma2 node"),
    "Gma1": ("G", "current buffer into v2 (gm + gmb of mc2)"),
    "Ra1": ("R", "resistance at the Gma1 node besides the buffer"),
    "Ca1": ("C", "parasitic capacitance at the Gma1 node"),
    "Gma2": ("G", "damping current buffer (gm + gmb of mg2)"),
    "Ka2": ("K", "ratio of the damping mirror that returns the Gma2 current into v2"),
    "Ra2": ("R", "resistance at the Gma2 node besides the buffer"),
    "Ca2": ("C", "parasitic capacitance at the Gma2 node"),
    # the mirrors of the second stage and of the damping current
    "Gma": ("G", "diode of the second-stage mirror (mp2a)"),
    "Ka": ("K", "ratio of the second-stage mirror"),
    "Roa": ("R", "resistance at the second-stage mirror node besides the diode"),
    "Cpa": ("C", "capacitance at the second-stage mirror node"),
    "Gmd": ("G", "diode of the damping mirror (mpg)"),
    "Rod": ("R", "resistance at the damping mirror node besides the diode"),
    "Cpd": ("C", "capacitance at the damping mirror node"),
    # the fold and mirror of the first stage
    "Gmm": ("G", "diode of the first-stage mirror (mp1a)"),
    "Km": ("K", "ratio of the first-stage mirror"),
    "Rom": ("R", "resistance at the mirror node besides the diode"),
    "Cpm": ("C", "capacitance at the mirror node"),
    "Gmc": ("G", "mirror-side cascode (gm + gmb of mc1)"),
    "Rof": ("R", "resistance at the mirror-side fold node besides the cascode"),
    "Cpf": ("C", "parasitic capacitance at the mirror-side fold node"),
    # the common gate of the cascodes and the Gma2 buffer (vcn)
    "Roc": ("R", "resistance at the cascode gate node besides mb4 (mb3)"),
    "Cpc": ("C", "capacitance of the cascode gate node to ground"),
    "G4": ("G", "gm + gds of the diode mb4 that sets the cascode gate"),
    "Gb4": ("G", "gmb of mb4"),
    "Rb": ("R", "the resistor rb under mb4"),
    "Cg4": ("C", "gate-source capacitance of mb4"),
    "Cpr": ("C", "capacitance at the top of rb"),
    # drain transcapacitances (cdg less cgd), the charge that a drain takes from its gate
    "Ctf": ("C", "of mnl, from v2 into vout"),
    "Ctl": ("C", "of mpl, from v3 into vout"),
    "Ct2": ("C", "of mn2, from v2 into the second-stage mirror node"),
    "Cta": ("C", "of mp2b, from the second-stage mirror node into v3"),
    "Ctm": ("C", "of mp1b, from the first-stage mirror node into v2"),
    "Ctc2": ("C", "of mc2, from the cascode gate into v2 and out of the Gma1 node"),
    "Ctc1": ("C", "of mc1, from the cascode gate into the mirror node and out of f1"),
    "Ctg": ("C", "of mg2, from the cascode gate into the damping mirror and out of the Gma2 node"),
    "Ctd": ("C", "of mpg2, from the damping mirror node into v2"),
    "Ctp": ("C", "of the inn input device, from vout into f1"),
    "Cg1": ("C", "gate-source capacitance of mc1"),
    "Cg2": ("C", "gate-source capacitance of mc2"),
    "Cg3": ("C", "gate-source capacitance of mg2"),
    "Cd2": ("C", "gate-drain capacitance of mc2, from v2 to the cascode gate node"),
    "Gg1": ("G", "gate transconductance of mc1"),
    "Gg2": ("G", "gate transconductance of mc2"),
    "Gg3": ("G", "gate transconductance of mg2"),
}

# model nodes and the cell's nodes they stand for
NODES = {"v2": "v2", "v3": "v3", "vout": "out", "va1": "f2", "va2": "b", "vm": "m", "vf": "f1",
         "vc": "vcn", "va": "a", "vd": "dgc", "vr": "rb"}

# the loop bench's sweep, over which crossings, peaks and the margins are taken as it takes them
SWEEP_HZ = (1e-5, 1e9)
CLOSED_FROM = 5
GRID_PER_DECADE = 2000
REFERENCE_RAD = 2 * math.pi * 1e6


# symbolic loop gain

def _symbol(name):
    return f"G_{name}" if PARAMETERS[name][0] == "R" else name


@dataclass(frozen=True)
class Symbolic:
    """the loop gain T(s) = N(s) / D(s) of the unity-gain buffer. D is the determinant of the
    open loop's admittance matrix and N that of the closed loop's less D, both kept as the
    cofactor expansion, unexpanded; resistances enter as conductances G_name."""
    names: tuple
    symbols: tuple
    s: object
    numerator: object
    denominator: object

    def expression(self):
        return self.numerator / self.denominator


# the model's elements. ("shunt", a, b, name) is a conductance (the inverse of a resistance)
# between two nodes, None being ground; ("capacitor", a, b, name) a capacitance;
# ("source", node, control, name, gain, sign) a current of sign times the transconductance, times
# the current gain where one is named, times v(control), driven into node; and
# ("transcap", drain, gate, source, name) a current s C (v(gate) - v(source)) driven into the
# drain and taken out of the source
ELEMENTS = (
    # first stage and its output
    ("shunt", "v2", None, "Ro1"),
    ("capacitor", "v2", None, "Cp1"),
    ("shunt", "va1", None, "Gma1"),
    ("shunt", "va1", None, "Ra1"),
    ("capacitor", "va1", None, "Ca1"),
    ("source", "v2", "va1", "Gma1", None, 1),
    ("capacitor", "va1", "vout", "Cm1"),
    ("shunt", "vf", None, "Gmc"),
    ("shunt", "vf", None, "Rof"),
    ("capacitor", "vf", None, "Cpf"),
    ("source", "vm", "vf", "Gmc", None, 1),
    ("shunt", "vm", None, "Gmm"),
    ("shunt", "vm", None, "Rom"),
    ("capacitor", "vm", None, "Cpm"),
    ("source", "v2", "vm", "Gmm", "Km", -1),

    # second stage and the damping loop
    ("source", "va", "v2", "Gm2", None, -1),
    ("shunt", "va", None, "Gma"),
    ("shunt", "va", None, "Roa"),
    ("capacitor", "va", None, "Cpa"),
    ("source", "v3", "va", "Gma", "Ka", -1),
    ("shunt", "v3", None, "Ro2"),
    ("capacitor", "v3", None, "Cp2"),
    ("capacitor", "va2", "v3", "Cm2"),
    ("shunt", "va2", None, "Gma2"),
    ("shunt", "va2", None, "Ra2"),
    ("capacitor", "va2", None, "Ca2"),
    ("source", "vd", "va2", "Gma2", None, 1),
    ("shunt", "vd", None, "Gmd"),
    ("shunt", "vd", None, "Rod"),
    ("capacitor", "vd", None, "Cpd"),
    ("source", "v2", "vd", "Gmd", "Ka2", -1),

    # output stage
    ("source", "vout", "v3", "GmL", None, -1),
    ("source", "vout", "v2", "Gmf", None, -1),
    ("shunt", "vout", None, "Ro3"),
    ("capacitor", "vout", None, "Cp3"),
    ("capacitor", "vout", None, "CL"),

    # cascode gate node
    ("shunt", "vc", None, "Roc"),
    ("capacitor", "vc", None, "Cpc"),
    ("shunt", "vc", "vr", "G4"),
    ("source", "vc", "vr", "Gb4", None, 1),
    ("shunt", "vr", None, "Gb4"),
    ("shunt", "vr", None, "Rb"),
    ("capacitor", "vc", "vr", "Cg4"),
    ("capacitor", "vr", None, "Cpr"),
    ("capacitor", "vc", "vf", "Cg1"),
    ("capacitor", "vc", "va1", "Cg2"),
    ("capacitor", "vc", "va2", "Cg3"),
    ("capacitor", "vc", "v2", "Cd2"),
    ("source", "vf", "vc", "Gg1", None, 1),
    ("source", "vm", "vc", "Gg1", None, -1),
    ("source", "va1", "vc", "Gg2", None, 1),
    ("source", "v2", "vc", "Gg2", None, -1),
    ("source", "va2", "vc", "Gg3", None, 1),
    ("source", "vd", "vc", "Gg3", None, -1),

    # drain transcapacitances
    ("transcap", "vout", "v2", None, "Ctf"),
    ("transcap", "vout", "v3", None, "Ctl"),
    ("transcap", "va", "v2", None, "Ct2"),
    ("transcap", "v3", "va", None, "Cta"),
    ("transcap", "v2", "vm", None, "Ctm"),
    ("transcap", "v2", "vc", "va1", "Ctc2"),
    ("transcap", "vm", "vc", "vf", "Ctc1"),
    ("transcap", "vd", "vc", "va2", "Ctg"),
    ("transcap", "v2", "vd", None, "Ctd"),
    ("transcap", "vf", "vout", None, "Ctp"),
)

# the pair's currents per volt of (inp - inn) as (node, sign, share of Gm1); each input device
# carries half of the difference
DRIVE = (("va1", -1, 0.5), ("vf", 1, 0.5))


def _stamp(p, s, zero):
    """the admittance matrix and the pair's drive vector, from ELEMENTS and DRIVE"""
    nodes = list(NODES)
    index = {node: k for k, node in enumerate(nodes)}
    y = [[zero] * len(nodes) for _ in nodes]

    def branch(a, b, value):
        for x, z, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in index and z in index:
                y[index[x]][index[z]] += sign * value

    for kind, *rest in ELEMENTS:
        if kind == "shunt":
            a, b, name = rest
            branch(a, b, p[name])
        elif kind == "capacitor":
            a, b, name = rest
            branch(a, b, s * p[name])
        elif kind == "transcap":
            drain, gate, source, name = rest
            for node, sign in ((drain, 1), (source, -1)):
                if node in index:
                    for control, polarity in ((gate, 1), (source, -1)):
                        if control in index:
                            y[index[node]][index[control]] -= sign * polarity * s * p[name]
        else:
            node, control, name, gain, sign = rest
            y[index[node]][index[control]] -= sign * p[name] * (p[gain] if gain else 1)

    drive = [zero] * len(nodes)
    for node, sign, share in DRIVE:
        drive[index[node]] = sign * share * p["Gm1"]
    return y, drive, index


def _determinant(matrix):
    """cofactor expansion along the sparsest row, each minor built once and shared"""
    minors = {}

    def minor(rows, columns):
        if not rows:
            return sympy.Integer(1)
        key = (rows, columns)
        if key in minors:
            return minors[key]
        row = min(rows, key=lambda r: sum(1 for c in columns if matrix[r][c] != 0))
        rest = tuple(r for r in rows if r != row)
        position = rows.index(row)
        terms = []
        for k, column in enumerate(columns):
            entry = matrix[row][column]
            if entry != 0:
                sign = -1 if (position + k) % 2 else 1
                terms.append(sign * entry * minor(rest, tuple(c for c in columns if c != column)))
        minors[key] = sympy.Add(*terms)
        return minors[key]

    size = len(matrix)
    return minor(tuple(range(size)), tuple(range(size)))


def _closed(y, drive, index):
    """inn tied to vout: the pair's drive moves into vout's column"""
    closed = [row[:] for row in y]
    for row, value in zip(closed, drive):
        row[index["vout"]] += value
    return closed


@lru_cache(maxsize=1)
def symbolic():
    """the loop gain, derived once by nodal analysis"""
    names = tuple(PARAMETERS)
    symbols = tuple(sympy.Symbol(_symbol(name)) for name in names)
    s = sympy.Symbol("s")
    y, drive, index = _stamp(dict(zip(names, symbols)), s, sympy.Integer(0))
    open_loop = _determinant(y)
    closed = _determinant(_closed(y, drive, index))
    return Symbolic(names=names, symbols=symbols, s=s, numerator=closed - open_loop,
                    denominator=open_loop)


@lru_cache(maxsize=1)
def _compiled():
    """N and D as one numpy function of s and the parameters, with the shared minors computed
    once"""
    model = symbolic()
    return sympy.lambdify((model.s, *model.symbols), [model.numerator, model.denominator],
                          "numpy", cse=True)


# checked values

def check(values):
    """the model's parameters, every one given, known, finite and not negative; a resistance may
    be infinite and must be above zero"""
    if not isinstance(values, dict):
        raise ModelError("the model's parameters must be a table of names and values")
    unknown = sorted(set(values) - set(PARAMETERS))
    missing = sorted(set(PARAMETERS) - set(values))
    if unknown or missing:
        raise ModelError("; ".join(part for part in (
            f"unknown parameter {', '.join(unknown)}" if unknown else "",
            f"missing parameter {', '.join(missing)}" if missing else "") if part))
    checked = {}
    for name, value in values.items():
        kind, meaning = PARAMETERS[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            raise ModelError(f"{name} ({meaning}) is {value!r}, not a number")
        value = float(value)
        if math.isnan(value) or value < 0 or (kind != "R" and math.isinf(value)):
            raise ModelError(f"{name} ({meaning}) is {value:g}")
        if kind == "R" and value == 0:
            raise ModelError(f"{name} ({meaning}) is 0 ohm")
        checked[name] = value
    return checked


def _vector(values):
    return np.array([1 / values[name] if PARAMETERS[name][0] == "R" else values[name]
                     for name in PARAMETERS])


# the loop at one set of values

@dataclass
class Pair:
    hz: float
    damping: float


@dataclass
class Figures:
    gain_db: float
    gbw_mhz: float
    pm_deg: float
    gain_margin_db: float
    peak_db: float
    cl_peak_db: float
    crossings: list
    axis: list
    pole_hz: float
    zero_hz: float
    pair_hz: float
    pair_q: float
    closed_pairs: list
    least: Pair
    unstable: bool
    notes: list = field(default_factory=list)


class Loop:
    """T(s) at one set of values: the response from the lambdified N and D, and the poles and
    zeros as generalized eigenvalues of the same nodal matrices, with s in units of 2 pi 1 MHz"""

    def __init__(self, values):
        self.values = check(values)
        self.vector = _vector(self.values)
        self.scalars = [float(value) for value in self.vector]
        p = dict(zip(PARAMETERS, self.vector))
        conductance, drive, index = _stamp(p, 0.0, 0.0)
        admittance, _, _ = _stamp(p, 1.0, 0.0)
        self.g = np.array(conductance, dtype=float)
        self.c = np.array(admittance, dtype=float) - self.g
        self.drive = np.array(drive, dtype=float)
        self.output = index["vout"]
        if not np.any(self.drive):
            raise ModelError("the loop gain is zero for these values")

    def parts(self, hz):
        if np.ndim(hz) == 0:
            # a lone frequency runs on python complex numbers, some twenty times faster than
            # numpy's scalars, which the root finders call for again and again
            return _compiled()(2j * math.pi * float(hz), *self.scalars)
        s = 2j * math.pi * np.asarray(hz, dtype=float)
        numerator, denominator = _compiled()(s, *self.vector)
        return np.broadcast_to(numerator, s.shape), np.broadcast_to(denominator, s.shape)

    def __call__(self, hz):
        numerator, denominator = self.parts(hz)
        if np.any(denominator == 0):
            raise ModelError("the open loop's determinant is zero at a swept frequency")
        return numerator / denominator

    def closed(self, hz):
        numerator, denominator = self.parts(hz)
        return numerator / (denominator + numerator)

    def _eigenvalues(self, g, c):
        values = scipy.linalg.eigvals(g, -c * REFERENCE_RAD)
        return values[np.isfinite(values) & (np.abs(values) < 1e9)] * REFERENCE_RAD

    def poles(self):
        return self._eigenvalues(self.g, self.c)

    def zeros(self):
        # the zeros of the transfer from the drive to vout, from the bordered system matrix
        size = len(self.g)
        g = np.zeros((size + 1, size + 1))
        c = np.zeros((size + 1, size + 1))
        g[:size, :size], c[:size, :size] = self.g, self.c
        g[:size, size] = -self.drive
        g[size, self.output] = 1.0
        return self._eigenvalues(g, c)

    def closed_poles(self):
        g = self.g.copy()
        g[:, self.output] += self.drive
        return self._eigenvalues(g, self.c)

    def figures(self, damping_floor=None, per_decade=GRID_PER_DECADE):
        return measure(self, damping_floor, per_decade)


@lru_cache(maxsize=4)
def _grid(per_decade=GRID_PER_DECADE):
    low, high = SWEEP_HZ
    count = int(round(math.log10(high / low) * per_decade)) + 1
    grid = np.geomspace(low, high, count)
    grid.flags.writeable = False
    return grid


def margins(hz, db, degrees):
    """0 dB crossings as (Hz, margin) and crossings of the negative real axis as (Hz, margin dB)
    on a sampled loop gain, by the loop bench's rules: the margin at a crossing is 180 deg plus
    the phase unwrapped from the lowest frequency, taken a turn lower above 180 deg, and the gain
    margin is the loop gain's distance below 0 dB where the phase passes -180 deg plus any turn"""
    hz, db, degrees = (np.asarray(values, dtype=float) for values in (hz, db, degrees))
    if not (hz.shape == db.shape == degrees.shape) or hz.ndim != 1 or len(hz) < 2:
        raise ModelError("a loop gain needs matching frequency, gain and phase points")
    if not (np.all(np.isfinite(hz)) and np.all(np.isfinite(db)) and np.all(np.isfinite(degrees))):
        raise ModelError("the loop gain holds a value that is not finite")
    if np.any(np.diff(hz) <= 0) or hz[0] <= 0:
        raise ModelError("the frequencies of a loop gain must rise from above 0 Hz")

    logs = np.log10(hz)
    below, above = db[:-1], db[1:]
    found = np.flatnonzero((below >= 0) != (above >= 0))
    share = below[found] / (below[found] - above[found])
    margin = 180 + degrees[found] + share * (degrees[found + 1] - degrees[found])
    margin = np.where(margin > 180, margin - 360, margin)
    at = 10 ** (logs[found] + share * (logs[found + 1] - logs[found]))
    unity = [(float(x), float(y)) for x, y in zip(at, margin)]

    turns = np.floor((degrees + 180) / 360)
    found = np.flatnonzero(turns[1:] != turns[:-1])
    edge = np.maximum(turns[found + 1], turns[found])
    share = (edge * 360 - 180 - degrees[found]) / (degrees[found + 1] - degrees[found])
    at = 10 ** (logs[found] + share * (logs[found + 1] - logs[found]))
    lost = -(db[found] + share * (db[found + 1] - db[found]))
    axis = [(float(x), float(y)) for x, y in zip(at, lost)]
    return unity, axis


def worst(pairs):
    """the least margin of (Hz, margin) pairs"""
    if not pairs:
        raise ModelError("no crossing to take a margin from")
    return min(margin for _, margin in pairs)


def _refine(loop, grid, degrees, found, target):
    """each crossing found on the grid, placed exactly with the phase carried from the grid"""
    refined = []
    for at, margin in found:
        k = int(np.searchsorted(grid, at))
        low, high = grid[k - 1], grid[k]
        exact = brentq(lambda x: target(loop, x), low, high, xtol=1e-12 * low, rtol=1e-12)
        phase = degrees[k - 1] + np.degrees(np.angle(loop(exact) / loop(low)))
        refined.append((exact, phase))
    return refined


def _peak(loop, chosen, closed):
    """the closed loop's largest gain in dB, placed between the grid's neighbours of its
    sampled maximum"""
    k = int(np.argmax(closed))
    low, high = chosen[max(k - 1, 0)], chosen[min(k + 1, len(chosen) - 1)]
    if high <= low:
        return float(closed[k])
    found = minimize_scalar(lambda x: -abs(loop.closed(10 ** x)), bounds=(math.log10(low), math.log10(high)),
                            method="bounded", options={"xatol": 1e-7})
    return max(float(closed[k]), 20 * math.log10(-found.fun))


def measure(loop, damping_floor=None, per_decade=GRID_PER_DECADE):
    """the loop bench's figures on a sweep of per_decade points a decade; a sweep coarser than
    the bench's own places the closed-loop peak between its points"""
    grid = _grid(per_decade)
    response = loop(grid)
    db = 20 * np.log10(np.abs(response))
    degrees = np.degrees(np.unwrap(np.angle(response)))
    unity, axis = margins(grid, db, degrees)
    notes = []

    crossings = []
    for at, phase in _refine(loop, grid, degrees, unity, lambda loop, x: np.log(np.abs(loop(x)))):
        margin = 180 + phase
        crossings.append((at, margin - 360 if margin > 180 else margin))
    axis_points = []
    for at, phase in _refine(loop, grid, degrees, axis, lambda loop, x: math.remainder(
            float(np.degrees(np.angle(loop(x)))) + 180, 360)):
        axis_points.append((at, -20 * math.log10(abs(loop(at)))))

    gain_db = float(db[0])
    gbw_mhz = crossings[0][0] / 1e6 if crossings and gain_db > 0 else math.nan
    pm_deg = worst(crossings) if crossings and gain_db > 0 else math.nan
    gain_margin_db = worst(axis_points) if axis_points and crossings else math.nan
    peak_db = cl_peak_db = math.nan
    if crossings:
        above = grid > crossings[0][0]
        inner = np.flatnonzero((db[1:-1] > db[:-2]) & (db[1:-1] >= db[2:])) + 1
        inner = [k for k in inner if above[k]]
        if inner:
            peak_db = float(max(db[k] for k in inner))
        chosen = grid[grid >= CLOSED_FROM * crossings[0][0]]
        if per_decade < GRID_PER_DECADE:
            chosen = np.concatenate(([CLOSED_FROM * crossings[0][0]], chosen))
        if len(chosen):
            closed_db = 20 * np.log10(np.abs(loop.closed(chosen)))
            cl_peak_db = float(np.max(closed_db))
            if per_decade < GRID_PER_DECADE:
                cl_peak_db = _peak(loop, chosen, closed_db)
    else:
        notes.append("the loop gain never crosses 0 dB in the sweep")

    # placement of the open loop
    poles, zeros = loop.poles(), loop.zeros()
    pole_hz = float(np.min(np.abs(poles))) / (2 * math.pi)
    left = [zero for zero in zeros if zero.real < 0]
    zero_hz = float(min(abs(zero) for zero in left)) / (2 * math.pi) if left else math.nan
    complex_poles = [pole for pole in poles if pole.imag > 0]
    if complex_poles:
        pair = min(complex_poles, key=abs)
        pair_hz, pair_q = abs(pair) / (2 * math.pi), abs(pair) / (2 * abs(pair.real))
    else:
        pair_hz = pair_q = math.nan

    # closed loop
    closed = loop.closed_poles()
    unstable = bool(np.any(closed.real > 0))
    pairs = sorted((Pair(abs(pole) / (2 * math.pi), -pole.real / abs(pole))
                    for pole in closed if pole.imag > 0), key=lambda pair: pair.damping)
    least = pairs[0] if pairs else Pair(math.nan, math.nan)
    if unstable:
        notes.append("a closed-loop pole lies in the right half plane, so the buffer is unstable "
                     "whatever its margin")
    if damping_floor is not None and underdamped(pairs, damping_floor):
        notes.append(f"a closed-loop pair at {least.hz / 1e6:.3g} MHz is damped at "
                     f"{least.damping:.3g}, under {damping_floor:g}")
    return Figures(gain_db=gain_db, gbw_mhz=gbw_mhz, pm_deg=pm_deg, gain_margin_db=gain_margin_db,
                   peak_db=peak_db, cl_peak_db=cl_peak_db, crossings=crossings, axis=axis_points,
                   pole_hz=pole_hz, zero_hz=zero_hz, pair_hz=pair_hz, pair_q=pair_q,
                   closed_pairs=pairs, least=least, unstable=unstable, notes=notes)


def underdamped(pairs, floor):
    """whether the least damped of the closed-loop pairs lies under the floor"""
    return bool(pairs) and min(pair.damping for pair in pairs) < floor


# values from the bias solve

def _cgb(entry):
    return entry["cgg"] - entry["cgs"] - entry["cgd"]


def _drain(entry):
    return entry["cdb"] + entry["cgd"]


def _cascode(entry, below):
    """output conductance of a cascode over a conductance below its source"""
    return entry["gds"] * below / (entry["gm"] + entry["gmb"] + entry["gds"] + below)


def compensation(design, tables, condition, array=None):
    """Cm1 and Cm2 in F at a condition, from the capacitor tables of its corner; the Cm1 array
    is that of the design's cells file unless another is given"""
    section = tables.record["corners"][condition.corner]["cap"].removeprefix("cap_")
    if array is None:
        try:
            cells = params.read(ROOT / design.cells)
            array = params.resolve(cm.NAME, cells.get(cm.NAME), cm.PARAMETERS)
        except params.ParameterError as error:
            raise ModelError(f"the Cm1 array's parameters: {error}") from None
    if set(design.capacitors) != {"cm2"}:
        raise ModelError("the model needs exactly the capacitor cm2 in the design")
    unit = tables.capacitor(section, condition.temperature, array["width"], array["length"])
    chosen = design.capacitors["cm2"]
    return (array["rows"] * array["columns"] * unit,
            tables.capacitor(section, condition.temperature, chosen.w, chosen.l))


def values(solution, rb, cm1, cm2, load):
    """the model's parameters from a solved operating point: each node's conductance and
    capacitance is summed from the devices that touch it, and a gate-drain capacitance whose far
    end is not a model node is counted at both of its ends as a capacitance to ground"""
    d = solution.devices
    sink1 = d["ms1"]["gds"] + d["pair_b"]["gds"]
    sink2 = d["ms2"]["gds"] + d["pair_a"]["gds"]
    chosen = {
        "Gm1": (d["pair_a"]["gm"] + d["pair_b"]["gm"]) / 2,
        "Ro1": 1 / (d["mp1b"]["gds"] + _cascode(d["mc2"], sink2) + d["mr"]["gds"]
                    + _cascode(d["mpoc"], d["mpg2"]["gds"])),
        "Cp1": sum(_drain(d[name]) for name in ("mp1b", "mr", "mpoc")) + d["mc2"]["cdb"]
               + d["mn2"]["cgg"] + d["mnl"]["cgg"],
        "Gm2": d["mn2"]["gm"],
        "Gma": d["mp2a"]["gm"],
        "Ka": d["mp2b"]["gm"] / d["mp2a"]["gm"],
        "Roa": 1 / (d["mp2a"]["gds"] + d["mn2"]["gds"]),
        "Cpa": d["mp2a"]["cgg"] - d["mp2a"]["cgd"] + d["mp2a"]["cdb"] + d["mp2b"]["cgg"]
               + _drain(d["mn2"]),
        "Ro2": 1 / (d["mp2b"]["gds"] + d["mn3"]["gds"]),
        "Cp2": _drain(d["mp2b"]) + _drain(d["mn3"]) + d["mpl"]["cgg"],
        "GmL": d["mpl"]["gm"],
        "Gmf": d["mnl"]["gm"],
        "Ro3": 1 / (d["mpl"]["gds"] + d["mnl"]["gds"]),
        "Cp3": _drain(d["mpl"]) + _drain(d["mnl"]) + d["pair_b"]["cgg"],
        "CL": load,
        "Cm1": cm1,
        "Cm2": cm2,
        "Gma1": d["mc2"]["gm"] + d["mc2"]["gmb"],
        "Ra1": 1 / sink2,
        "Ca1": _drain(d["ms2"]) + _drain(d["pair_a"]) + d["mc2"]["csb"],
        "Gma2": d["mg2"]["gm"] + d["mg2"]["gmb"],
        "Ka2": d["mpg2"]["gm"] / d["mpg"]["gm"],
        "Gmd": d["mpg"]["gm"],
        "Rod": 1 / _cascode(d["mg2"], d["md"]["gds"]),
        "Cpd": d["mpg"]["cgg"] + d["mpg2"]["cgg"] + _drain(d["mpgc"]) + _drain(d["mg2"]),
        "Ra2": 1 / d["md"]["gds"],
        "Ca2": _drain(d["md"]) + d["mg2"]["csb"],
        "Gmm": d["mp1a"]["gm"],
        "Km": d["mp1b"]["gm"] / d["mp1a"]["gm"],
        "Rom": 1 / (d["mp1a"]["gds"] + _cascode(d["mc1"], sink1)),
        "Cpm": d["mp1a"]["cgg"] - d["mp1a"]["cgd"] + d["mp1a"]["cdb"] + d["mp1b"]["cgs"] + _cgb(d["mp1b"])
               + d["mp1b"]["cgd"] + _drain(d["mc1"]),
        "Gmc": d["mc1"]["gm"] + d["mc1"]["gmb"],
        "Rof": 1 / sink1,
        "Cpf": _drain(d["ms1"]) + _drain(d["pair_b"]) + d["mc1"]["csb"],
        "Roc": 1 / d["mb3"]["gds"],
        "G4": d["mb4"]["gm"] + d["mb4"]["gds"],
        "Gb4": d["mb4"]["gmb"],
        "Rb": rb,
        "Cg4": d["mb4"]["cgs"],
        "Cpr": d["mb4"]["csb"],
        "Ctf": d["mnl"]["ctrans"],
        "Ctl": d["mpl"]["ctrans"],
        "Ct2": d["mn2"]["ctrans"],
        "Cta": d["mp2b"]["ctrans"],
        "Ctm": d["mp1b"]["ctrans"],
        "Ctc2": d["mc2"]["ctrans"],
        "Ctc1": d["mc1"]["ctrans"],
        "Ctg": d["mg2"]["ctrans"],
        "Ctd": d["mpg2"]["ctrans"],
        "Ctp": d["pair_b"]["ctrans"],
        "Cpc": d["mc1"]["cgd"] + d["mg2"]["cgd"] + sum(_cgb(d[name]) for name in ("mc1", "mc2", "mg2"))
               + _cgb(d["mb4"]) + d["mb4"]["cdb"] + _drain(d["mb3"]),
        "Cg1": d["mc1"]["cgs"],
        "Cg2": d["mc2"]["cgs"],
        "Cg3": d["mg2"]["cgs"],
        "Cd2": d["mc2"]["cgd"],
        "Gg1": d["mc1"]["gm"],
        "Gg2": d["mc2"]["gm"],
        "Gg3": d["mg2"]["gm"],
    }
    return check(chosen)


# the model's capacitance at each node that carries a wiring allowance
WIRED = {"v2": "Cp1", "v3": "Cp2", "out": "Cp3", "f1": "Cpf", "f2": "Ca1", "b": "Ca2"}


def wired(values, allowance):
    """the values with each node's wiring capacitance (F) added"""
    unknown = sorted(set(allowance) - set(WIRED))
    if unknown:
        raise ModelError(f"no wiring allowance for node {', '.join(unknown)}; the nodes are {', '.join(WIRED)}")
    chosen = dict(values)
    for node, capacitance in allowance.items():
        if not math.isfinite(capacitance) or capacitance < 0:
            raise ModelError(f"the wiring allowance of {node} is {capacitance!r}")
        chosen[WIRED[node]] += capacitance
    return check(chosen)


# prediction

LOADS = {"10p": 10e-12, "100p": 100e-12, "1n": 1e-9}

# the conditions of the agreement table
AGREEMENT = (bias.Condition("tt", 27, 3.3, 0.0), bias.Condition("ss", 125, 3.0, -0.15),
             bias.Condition("ff", -40, 3.6, 0.15))


def damping_floor(spec_path):
    try:
        return params.setting(spec_path, "model", "damping_floor", params.Number(0.001, 0.999))
    except params.ParameterError as error:
        raise ModelError(str(error)) from None


@dataclass
class Prediction:
    condition: bias.Condition
    load: str
    values: dict
    figures: Figures


def predict(design, tables, condition, loads, floor, margin=0.0):
    """the model at one condition and each load, fed by that corner's tables"""
    try:
        solution = bias.solve(design, tables, condition, margin)
        section = tables.record["corners"][condition.corner]["res"].removeprefix("res_")
        if set(design.resistors) != {"rb"}:
            raise ModelError("the model needs exactly the resistor rb in the design")
        resistor = design.resistors["rb"]
        rb = designs.resistance(tables, section, condition.temperature, resistor)
        cm1, cm2 = compensation(design, tables, condition)
    except (bias.BiasError, gmid.GmidError) as error:
        raise ModelError(f"{condition.label}: {error}") from None
    predictions = []
    for load in loads:
        if load not in LOADS:
            raise ModelError(f"no load {load!r}; the loads are {', '.join(LOADS)}")
        chosen = values(solution, rb, cm1, cm2, LOADS[load])
        predictions.append(Prediction(condition, load, chosen, Loop(chosen).figures(floor)))
    return predictions


def _number(value, fmt):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else fmt.format(value)


def report(predictions, floor):
    header = (f"{'condition':<34} {'load':<5} {'GBW MHz':>8} {'PM deg':>7} {'GM dB':>6} {'gain dB':>8} "
              f"{'pole Hz':>8} {'zero MHz':>9} {'pair MHz':>9} {'Q':>5} {'least MHz':>10} {'damping':>8} "
              f"{'cl dB':>6}")
    lines = [header]
    notes = []
    for item in predictions:
        f = item.figures
        lines.append(
            f"{item.condition.label:<34} {item.load:<5} {_number(f.gbw_mhz, '{:.3f}'):>8} "
            f"{_number(f.pm_deg, '{:.1f}'):>7} {_number(f.gain_margin_db, '{:.1f}'):>6} "
            f"{f.gain_db:>8.1f} {_number(f.pole_hz, '{:.3g}'):>8} "
            f"{_number(f.zero_hz / 1e6, '{:.3g}'):>9} {_number(f.pair_hz / 1e6, '{:.3g}'):>9} "
            f"{_number(f.pair_q, '{:.2f}'):>5} {_number(f.least.hz / 1e6, '{:.3g}'):>10} "
            f"{_number(f.least.damping, '{:.3f}'):>8} {_number(f.cl_peak_db, '{:.1f}'):>6}")
        for note in f.notes:
            notes.append(f"{item.condition.label}, {item.load}: {note}")
        if len(f.crossings) > 1:
            notes.append(f"{item.condition.label}, {item.load}: crossings at " + ", ".join(
                f"{at / 1e6:.3g} MHz ({margin:.1f} deg)" for at, margin in f.crossings))
    lines.append(f"pole: the open loop's dominant pole; zero: its lowest left-half-plane zero; pair and Q: "
                 f"its lowest complex pair; least and damping: the least damped closed-loop pair "
                 f"(floor {floor:g}); cl dB: the closed-loop peak above {CLOSED_FROM} times the crossing")
    return "\n".join(lines + notes) + "\n"


# the same model in ngspice

def spice(values, name="clqc"):
    """the model as a subcircuit of ideal elements with the amplifier's ports; the load is left
    to the bench, so CL is not drawn"""
    v = check(values)
    node = {"v2": "v2", "v3": "v3", "vout": "out", "va1": "a1", "va2": "a2", "vm": "m", "vf": "f",
            "vc": "c", "va": "a", "vd": "d", "vr": "r", None: "vss"}
    lines = [f".subckt {name} vdd vss inp inn out ibias"]
    for number, (kind, *rest) in enumerate(ELEMENTS, 1):
        if kind == "shunt":
            a, b, chosen = rest
            if PARAMETERS[chosen][0] == "R":
                if math.isfinite(v[chosen]):
                    lines.append(f"r{number} {node[a]} {node[b]} {v[chosen]:.9g}")
            else:
                lines.append(f"g{number} {node[a]} {node[b]} {node[a]} {node[b]} {v[chosen]:.9g}")
        elif kind == "capacitor":
            a, b, chosen = rest
            if chosen != "CL" and v[chosen] > 0:
                lines.append(f"c{number} {node[a]} {node[b]} {v[chosen]:.9g}")
        elif kind == "transcap":
            # the gate-source voltage copied onto a node of its own, whose capacitor current is
            # sensed and driven into the drain and out of the source
            drain, gate, source, chosen = rest
            if v[chosen] > 0:
                lines += [f"e{number} t{number} vss {node[gate]} {node[source]} 1",
                          f"c{number} t{number} s{number} {v[chosen]:.9g}",
                          f"v{number} s{number} vss 0",
                          f"f{number} {node[source]} {node[drain]} v{number} 1"]
        else:
            # a g element drives its current out of its first node and into its second
            target, control, chosen, gain, sign = rest
            value = sign * v[chosen] * (v[gain] if gain else 1)
            lines.append(f"g{number} vss {node[target]} {node[control]} vss {value:.9g}")
    for number, (target, sign, share) in enumerate(DRIVE, 1):
        lines.append(f"gp{number} vss {node[target]} inp inn {sign * share * v['Gm1']:.9g}")

    # the buffers' nodes keep a path to ground when a buffer's transconductance is zero
    for number, where in enumerate(("a1", "a2", "f", "m", "c", "a", "d"), 1):
        lines.append(f"rs{number} {where} vss 1e15")
    lines.append("vbias ibias vss 0")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def prediction_report(design_path, spec_path, tables_folder):
    chosen = designs.load(design_path)
    settings = gmid.settings(spec_path)
    tables = gmid.Tables(tables_folder, settings)
    floor = damping_floor(spec_path)
    predictions = []
    for condition in AGREEMENT:
        predictions += predict(chosen, tables, condition, list(LOADS), floor)
    return report(predictions, floor)
