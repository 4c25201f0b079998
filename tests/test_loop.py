import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
from scipy.optimize import brentq

from hulq import bench, ngspice

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
BENCH = Path(__file__).parent.parent / "benches" / "loop.sp"

CROSSING = ["gbw_mhz", "peak_db", "cl_peak_db"]


def run(cell, folder, figures, **parameters):
    return bench.run(BENCH, folder, figures, cells={"clqc": CASES / cell}, parameters=parameters)


def band_pass(f, gain, centre_hz, q=10):
    x = 1j * f / (centre_hz * q)
    return gain * x / (1 + x - (f / centre_hz) ** 2)


def lag(f, pole_hz):
    return 1 / (1 + 1j * f / pole_hz)


# analytic reference

def reference(loop):
    """0 dB crossings as (Hz, 180 deg + unwrapped phase, a turn lower above 180 deg), negative real axis crossings as
    (Hz, -|T| dB) and local maxima of |T| dB above the first crossing, over the bench's sweep"""
    f = np.geomspace(1e-5, 1e9, 200001)
    t = loop(f)
    db = 20 * np.log10(np.abs(t))
    degrees = np.degrees(np.unwrap(np.angle(t)))

    unity = []
    for k in np.flatnonzero(np.diff(np.sign(db))):
        x = brentq(lambda x: np.log(np.abs(loop(x))), f[k], f[k + 1], rtol=1e-12)
        margin = 180 + degrees[k] + np.degrees(np.angle(loop(x) / t[k]))
        unity.append((x, margin - 360 if margin > 180 else margin))

    axis = []
    turns = np.floor((degrees + 180) / 360)
    for k in np.flatnonzero(np.diff(turns)):
        target = np.exp(1j * np.radians(360 * max(turns[k], turns[k + 1]) - 180))
        x = brentq(lambda x: np.angle(loop(x) / target), f[k], f[k + 1], rtol=1e-12)
        axis.append((x, -20 * np.log10(np.abs(loop(x)))))

    inner = np.flatnonzero((db[1:-1] > db[:-2]) & (db[1:-1] >= db[2:])) + 1
    peaks = [db[k] for k in inner if unity and f[k] > unity[0][0]]
    return unity, axis, peaks


# margins against a hand calculation

@pytest.mark.parametrize("dc_gain, poles_hz", [
    (1e4, (1e3, 20e6, 50e6)),
    (3e3, (10e3, 15e6, 60e6)),
])
def test_three_poles_match_closed_form(tmp_path, dc_gain, poles_hz):
    p1, p2, p3 = poles_hz
    figures = run("loop_three_poles.spice", tmp_path, ["gain_db", "gbw_mhz", "pm_deg", "gain_margin_db"],
                  dc_gain=dc_gain, pole1_hz=p1, pole2_hz=p2, pole3_hz=p3)

    # |T| = 1 where (1 + x/p1^2)(1 + x/p2^2)(1 + x/p3^2) = A0^2 with x = f^2, one positive root
    cubic = np.polynomial.Polynomial([1.0])
    for pole in poles_hz:
        cubic *= np.polynomial.Polynomial([1.0, pole ** -2])
    roots = (cubic - dc_gain ** 2).roots()
    unity_hz = np.sqrt(roots[(abs(roots.imag) < 1e-9 * abs(roots)) & (roots.real > 0)].real.item())
    margin_deg = 180 - np.degrees(sum(np.arctan(unity_hz / pole) for pole in poles_hz))

    # the phase is -180 deg where Im prod(1 + j f/p) = 0, that is f^2 = p1 p2 + p1 p3 + p2 p3
    axis_hz = np.sqrt(p1 * p2 + p1 * p3 + p2 * p3)
    gain_margin = 20 * np.log10(np.prod([abs(1 + 1j * axis_hz / pole) for pole in poles_hz]) / dc_gain)

    assert figures["gain_db"] == pytest.approx(20 * np.log10(dc_gain), abs=0.1)
    assert figures["gbw_mhz"] == pytest.approx(unity_hz / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin_deg, abs=1)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.2)
    assert "peak_db" not in figures


# several 0 dB crossings

def resonance(pole2_hz, bump_gain, dc_gain=1e4, pole1_hz=1e3, bump_hz=200e6, bump_q=10):
    def loop(f):
        bump = bump_gain / (1 + 1j * f / (bump_hz * bump_q) - (f / bump_hz) ** 2)
        return dc_gain * lag(f, pole1_hz) * lag(f, pole2_hz) + bump
    return loop


@pytest.mark.parametrize("pole2_hz, bump_gain, worst", [
    (20e6, 0.3, 2),
    (5e6, 0.12, 0),
], ids=["later_worse", "first_worse"])
def test_worst_phase_margin_over_crossings(tmp_path, pole2_hz, bump_gain, worst):
    figures = run("loop_resonance.spice", tmp_path, ["gain_db", "gbw_mhz", "pm_deg", "peak_db"],
                  pole2_hz=pole2_hz, bump_gain=bump_gain)
    loop = resonance(pole2_hz, bump_gain)
    unity, axis, peaks = reference(loop)

    # the planted loop: the main crossing and a pair around the bump, and the worst margin
    # well clear of the others so that a bench reading a single crossing fails
    margins = [margin for _, margin in unity]
    assert len(unity) == 3 and np.argmin(margins) == worst
    assert sorted(margins)[1] - min(margins) > 10

    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(loop(1e-5))), abs=0.1)
    assert figures["gbw_mhz"] == pytest.approx(unity[0][0] / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=1)
    assert figures["peak_db"] == pytest.approx(max(peaks), abs=0.1)

    # the resonance approaches -180 deg from above and never passes it
    assert not axis
    assert "gain_margin_db" not in figures


def test_margin_after_a_whole_turn(tmp_path):
    # two poles and a band-pass of gain 3; the third pole of the cell is put far out of the sweep
    figures = run("loop_two_bumps.spice", tmp_path, ["gbw_mhz", "pm_deg", "gain_margin_db"],
                  pole3_hz="1t", bump_gain=3)
    unity, axis, _ = reference(two_bumps(3, 0, pole3_hz=1e12))

    # the bump's crossings lie at about -289 and -430 deg from dc. this loop is stable, yet
    # both read as negative margins, and the falling one (-251 deg) is the worst. taken into
    # -180 to 180 deg instead, the rising one would read -109 deg and the falling one +109 deg.
    margins = [margin for _, margin in unity]
    assert len(unity) == 3 and np.argmin(margins) == 2
    assert margins[1] == pytest.approx(-109.2, abs=0.5) and margins[2] == pytest.approx(-250.7, abs=0.5)
    assert figures["gbw_mhz"] == pytest.approx(unity[0][0] / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margins[2], abs=1)
    assert figures["gain_margin_db"] == pytest.approx(min(margin for _, margin in axis), abs=0.2)


def test_crossing_past_a_whole_turn_fails(tmp_path):
    # a pole at 1 khz and four at 50 khz: the gain crosses once with the phase near -370 deg.
    # the closed loop has a right-half-plane pair, and a margin taken into -180 to 180 deg
    # would read +170 deg. the step does not settle either, so the probe's margin is in a note.
    figures = run("loop_five_poles.spice", tmp_path, ["gbw_mhz", "pm_deg", "settled"])

    def loop(f):
        return 1e4 * lag(f, 1e3) * lag(f, 50e3) ** 4

    unity, _, _ = reference(loop)
    assert len(unity) == 1 and unity[0][1] == pytest.approx(-190, abs=10)
    closed = np.roots(np.polymul([1 / (2 * np.pi * 1e3), 1], np.poly([-2 * np.pi * 50e3] * 4) / (2 * np.pi * 50e3) ** 4)
                      + np.pad([1e4], (5, 0)))
    assert max(closed.real) > 0

    probe = re.search(r"probe's worst phase margin was (\S+) deg", (tmp_path / "loop.log").read_text())
    assert float(probe.group(1)) == pytest.approx(unity[0][1], abs=1)
    assert figures["settled"] == 0
    assert figures["pm_deg"] < 0


def two_bumps(bump_gain, bump2_gain, dc_gain=1e4, pole1_hz=1e3, pole2_hz=20e6, pole3_hz=40e6,
              bump_hz=200e6, bump2_hz=600e6, bump_q=10):
    def loop(f):
        main = dc_gain * lag(f, pole1_hz) * lag(f, pole2_hz) * lag(f, pole3_hz)
        return main + band_pass(f, bump_gain, bump_hz, bump_q) + band_pass(f, bump2_gain, bump2_hz, bump_q)
    return loop


# an inverted band-pass turns the phase back above -180 deg and down through it again at its
# centre, where the gain margin is -20 log |bump_gain|
@pytest.mark.parametrize("bump_gain, worst", [(-0.5, 2), (-0.05, 0)], ids=["later_worse", "first_worse"])
def test_worst_gain_margin_over_axis_crossings(tmp_path, bump_gain, worst):
    figures = run("loop_two_bumps.spice", tmp_path, ["gbw_mhz", "pm_deg", "gain_margin_db"],
                  bump_gain=bump_gain)
    unity, axis, _ = reference(two_bumps(bump_gain, 0))

    margins = [margin for _, margin in axis]
    assert len(unity) == 1 and len(axis) == 3 and np.argmin(margins) == worst
    assert sorted(margins)[1] - min(margins) > 5
    assert figures["gain_margin_db"] == pytest.approx(min(margins), abs=0.2)
    assert figures["pm_deg"] == pytest.approx(unity[0][1], abs=1)


@pytest.mark.parametrize("bump_gain, bump2_gain", [(-0.5, 0.1), (-0.1, 0.5)],
                         ids=["first_higher", "second_higher"])
def test_peak_is_the_highest_maximum(tmp_path, bump_gain, bump2_gain):
    figures = run("loop_two_bumps.spice", tmp_path, ["gbw_mhz", "peak_db"],
                  bump_gain=bump_gain, bump2_gain=bump2_gain)
    _, _, peaks = reference(two_bumps(bump_gain, bump2_gain))

    # one maximum near each centre, at about 20 log |gain|, and the two far apart
    assert len(peaks) == 2 and abs(peaks[0] - peaks[1]) > 10
    assert figures["peak_db"] == pytest.approx(max(peaks), abs=0.1)


# no crossing

@pytest.mark.parametrize("conditions, gain_db, note", [
    ({"dc_gain": 0.5}, 20 * np.log10(0.5), "is below 0 dB at the lowest frequency"),
    ({"dc_gain": 10, "pole1_hz": "10g", "pole2_hz": "10g", "pole3_hz": "10g"}, 20,
     "never crosses 0 dB"),
], ids=["below", "above"])
def test_no_crossing_prints_no_figures(tmp_path, conditions, gain_db, note):
    figures = run("loop_three_poles.spice", tmp_path, ["gain_db"], **conditions)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.1)
    for name in CROSSING:
        assert name not in figures

    # a closed-loop gain of 1/3 or 10/11 leaves the step far from its target, and the margins
    # are printed as failing values
    assert figures["settled"] == 0
    assert figures["pm_deg"] == -180 and figures["gain_margin_db"] == -100
    assert f"note: the loop gain {note}" in (tmp_path / "loop.log").read_text()


# loaded probe

def loaded(rin, cin, cload, dc_gain=1e4, pole1_hz=1e3, pole2_hz=50e6, rout=1e3):
    """the loop gain and the voltage-injection ratio alone for loop_loaded.spice"""
    def gain(f):
        return dc_gain * lag(f, pole1_hz) * lag(f, pole2_hz)

    # h drives out through rout, and out is loaded by cload and by the input's rin || cin,
    # so T = h / (1 + rout (yin + s cload))
    def loop(f):
        s = 2j * np.pi * f
        return gain(f) / (1 + rout * (1 / rin + s * cin + s * cload))

    # the series source sees h' + zout yin instead, where h' is h divided down by rout and
    # cload and zout is rout || cload
    def voltage_only(f):
        s = 2j * np.pi * f
        return (gain(f) + rout * (1 / rin + s * cin)) / (1 + s * rout * cload)

    return loop, voltage_only


@pytest.mark.parametrize("rin, cin", [(1e3, 5e-12), (1e9, 20e-12)], ids=["rc", "c"])
def test_loaded_probe_matches_loop_gain(tmp_path, rin, cin):
    cload = 10e-12
    figures = run("loop_loaded.spice", tmp_path, ["gain_db", "gbw_mhz", "pm_deg"],
                  rin=rin, cin=cin, cload=cload)
    loop, voltage_only = loaded(rin, cin, cload)
    unity, axis, _ = reference(loop)
    assert len(unity) == 1

    # the voltage injection alone must miss by far more than the tolerances below
    misread, _, _ = reference(voltage_only)
    assert abs(misread[0][0] / unity[0][0] - 1) > 0.1 or abs(misread[0][1] - unity[0][1]) > 5

    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(loop(1e-5))), abs=0.1)
    assert figures["gbw_mhz"] == pytest.approx(unity[0][0] / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(unity[0][1], abs=1)
    if axis:
        assert figures["gain_margin_db"] == pytest.approx(min(margin for _, margin in axis), abs=0.2)
    else:
        assert "gain_margin_db" not in figures


# bad input

def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        run("loop_no_such_cell.spice", tmp_path, ["gain_db"])


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice reported"):
        run("loop_garbled.spice", tmp_path, ["gain_db"])


# closed-loop step and response

STEP, TICK, SPAN = 10e-3, 2e-9, 4000
WINDOW = TICK * SPAN
QUARTER = WINDOW / 4


def test_step_window_is_the_one_worked_below():
    assert ".param step=10m centre=0 sweep=1 tick=2n span=4000 step_at={100*tick}" in BENCH.read_text()

    # 20 time constants of the least crossing that the 1 nf rows allow
    assert WINDOW >= 20 / (2 * np.pi * 0.4e6)


# review case s1: the nodal model of the plan at 10 pf, which the probe passes with ~109 deg

S1 = {"cm1": 10e-12, "gm1": 45e-6, "gma1": 135e-6, "gm2": 33e-6, "gml": 290e-6, "gmf": 290e-6,
      "c2": 0.15e-12, "c3": 0.15e-12, "ro2": 50e6, "ro3": 10e6, "rout": 200e3, "cm2": 0.5e-12}
S1_LOAD = 10e-12


def s1_matrices(gma2):
    """conductance and capacitance matrices of loop_review_s1.spice, nodes v2 a1 v3 a2 out inn inp"""
    p = S1 | {"gma2": gma2}
    index = {name: k for k, name in enumerate(["v2", "a1", "v3", "a2", "out", "inn", "inp"])}
    g = np.zeros((7, 7))
    c = np.zeros((7, 7))

    def branch(matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in index and y in index:
                matrix[index[x], index[y]] += sign * value

    def source(plus, minus, control_plus, control_minus, value):
        for x, y, sign in ((plus, control_plus, 1), (plus, control_minus, -1),
                           (minus, control_plus, -1), (minus, control_minus, 1)):
            if x in index and y in index:
                g[index[x], index[y]] += sign * value

    source("vss", "v2", "inn", "inp", p["gm1"])
    source("v2", "a1", "vss", "a1", p["gma1"])
    branch(c, "out", "a1", p["cm1"])
    branch(g, "v2", "vss", 1 / p["ro2"])
    branch(c, "v2", "vss", p["c2"])
    source("vss", "v3", "v2", "vss", p["gm2"])
    branch(g, "v3", "vss", 1 / p["ro3"])
    branch(c, "v3", "vss", p["c3"])
    branch(c, "v3", "a2", p["cm2"])
    source("a2", "vss", "a2", "vss", p["gma2"])
    branch(g, "a2", "vss", 1e-12)
    source("v2", "vss", "a2", "vss", p["gma2"])
    source("out", "vss", "v3", "vss", p["gml"])
    source("out", "vss", "v2", "vss", p["gmf"])
    branch(g, "out", "vss", 1 / p["rout"])
    branch(c, "out", "vss", S1_LOAD)

    # the input rows hold inp at 0 and inn at 1 (open loop) or at out (closed)
    g[5:] = 0
    c[5:] = 0
    g[6, 6] = 1
    return g, c, index


def s1_loop(gma2):
    g, c, index = s1_matrices(gma2)
    g[5, 5] = 1
    rhs = np.zeros(7)
    rhs[5] = 1

    def loop(f):
        s = 2j * np.pi * np.atleast_1d(f)[:, None, None]
        gain = -np.linalg.solve(g + s * c, np.broadcast_to(rhs[:, None], (s.shape[0], 7, 1)))[:, index["out"], 0]
        return gain if np.ndim(f) else gain[0]
    return loop


def s1_closed_poles(gma2):
    g, c, index = s1_matrices(gma2)
    g[5, 5], g[5, index["out"]] = 1, -1
    poles = scipy.linalg.eigvals(g, -c)
    return poles[np.isfinite(poles)]


@pytest.mark.parametrize("gma2", [0, 30e-6], ids=["undamped", "damped"])
def test_review_case_s1(tmp_path, gma2):
    figures = run("loop_review_s1.spice", tmp_path, ["settled", "pm_deg", "gain_margin_db"],
                  **S1, gma2=gma2, cload=S1_LOAD)
    unity, axis, _ = reference(s1_loop(gma2))
    poles = s1_closed_poles(gma2)

    # the probe alone passes both
    assert min(margin for _, margin in unity) > 40
    assert figures["gbw_mhz"] == pytest.approx(unity[0][0] / 1e6, rel=0.01)
    if gma2 == 0:
        assert max(poles.real) > 0
        assert figures["settled"] == 0
        assert figures["pm_deg"] < 40 and figures["gain_margin_db"] < 6
    else:
        assert max(poles.real) < 0
        assert figures["settled"] == 1
        assert figures["pm_deg"] == pytest.approx(min(margin for _, margin in unity), abs=1)
        assert figures["gain_margin_db"] == pytest.approx(min(margin for _, margin in axis), abs=0.2)


# settling rule on loop_ringing.spice: a one-pole loop of gbw_hz, plus a pair from the input
# alone whose step response is ring_gain step e^(-z w0 t) sin(wd t) / sqrt(1 - z^2), divided by
# |1 + A(j w0)| on its way through the closed loop

def ringing(growth, end_pct, ring_hz=10e6, gbw_hz=1e6):
    """parameters of a pair that grows by growth a quarter and whose envelope ends at end_pct of
    the step, with the last-quarter peak and the growth read off the envelope by hand"""
    rate = np.log(growth) / QUARTER
    damping = -rate / (2 * np.pi * ring_hz)
    through = 1 / abs(1 + gbw_hz / (1j * ring_hz))
    gain = end_pct / 100 * np.sqrt(1 - damping ** 2) / through / np.exp(rate * WINDOW)
    late = end_pct * max(1, growth ** -1)
    return {"ring_gain": gain, "ring_damping": damping, "ring_hz": ring_hz, "gbw_hz": gbw_hz}, late


@pytest.mark.parametrize("growth, end_pct, settled", [
    (1.3, 0.5, 0),
    (1.25, 0.5, 0),
    (1.15, 0.5, 1),
    (1 / 1.3, 0.7, 1),
    (1.3, 0.11, 0),
    (1.3, 0.09, 1),
], ids=["grows", "grows_past_factor", "grows_inside_factor", "decays", "above_floor", "under_floor"])
def test_ringing(tmp_path, growth, end_pct, settled):
    parameters, late_pct = ringing(growth, end_pct)
    figures = run("loop_ringing.spice", tmp_path, ["settled", "step_late_pct", "step_growth"], **parameters)
    assert figures["step_growth"] == pytest.approx(growth, rel=0.02)
    assert figures["step_late_pct"] == pytest.approx(late_pct, rel=0.02)
    assert figures["settled"] == settled


def test_constant_residual_settles(tmp_path):
    # a dc gain of 19999 leaves step / 20000 = 0.5 uV, below the floor, and the same in both quarters
    figures = run("loop_ringing.spice", tmp_path, ["settled", "step_end_pct", "step_growth"], dc_gain=19999)
    assert figures["step_end_pct"] == pytest.approx(100 / 20000, rel=0.01)
    assert figures["step_growth"] == pytest.approx(1, abs=1e-3)
    assert figures["settled"] == 1


def test_offset_does_not_enter(tmp_path):
    # an input offset of twice the step moves the output's level before and after the step alike
    figures = run("loop_ringing.spice", tmp_path, ["gain_db", "settled", "step_end_pct"], offset="20m")
    assert figures["step_end_pct"] < 1e-3
    assert figures["settled"] == 1


@pytest.mark.parametrize("end_pct, settled", [(1.05, 0), (0.95, 1)], ids=["past", "inside"])
def test_slow_tail(tmp_path, end_pct, settled):
    # one pole alone: the deviation is the step times e^(-w t) at the window's end, w the
    # closed-loop pole 2 pi gbw_hz (1 + 1/A0)
    dc_gain = 1e6
    gbw_hz = -np.log(end_pct / 100) / WINDOW / (2 * np.pi * (1 + 1 / dc_gain))
    figures = run("loop_ringing.spice", tmp_path, ["settled", "step_end_pct"], dc_gain=dc_gain, gbw_hz=gbw_hz)
    assert figures["step_end_pct"] == pytest.approx(end_pct, rel=0.01)
    assert figures["settled"] == settled
    if not settled:
        assert figures["pm_deg"] < 40 and figures["gain_margin_db"] < 6



@pytest.mark.parametrize("late_pct, settled", [(1.05, 0), (0.95, 1)], ids=["past", "inside"])
def test_lasting_ring(tmp_path, late_pct, settled):
    # an undamped pair keeps its amplitude, so only the last quarter's peak tells it from a settled step
    parameters, _ = ringing(1, late_pct)
    figures = run("loop_ringing.spice", tmp_path, ["settled", "step_late_pct", "step_growth"], **parameters)
    assert figures["step_growth"] == pytest.approx(1, rel=0.02)
    assert figures["step_late_pct"] == pytest.approx(late_pct, rel=0.02)
    assert figures["settled"] == settled



def test_ring_on_a_slow_tail(tmp_path):
    # a lasting ring of about 0.4 % on a one-pole tail that ends at 0.5 %: the deviation never
    # crosses zero and ends within 1 % whatever the ring's phase, but the last quarter still
    # swings about its own mean
    dc_gain = 1e6
    gbw_hz = -np.log(0.5 / 100) / WINDOW / (2 * np.pi * (1 + 1 / dc_gain))
    parameters, _ = ringing(1, 0.4, gbw_hz=gbw_hz)
    figures = run("loop_ringing.spice", tmp_path, ["settled", "step_end_pct", "step_late_pct"],
                  dc_gain=dc_gain, **parameters)
    assert figures["step_end_pct"] < 1
    assert figures["step_late_pct"] > 1
    assert figures["settled"] == 0

    # the same tail alone settles
    figures = run("loop_ringing.spice", tmp_path / "alone", ["settled"], dc_gain=dc_gain, gbw_hz=gbw_hz)
    assert figures["settled"] == 1

# steps of either sign, from vdd/2 or centred on it, on a loop whose output clips 0.6 V either side
# of vdd/2: a 1 V step from vdd/2 stops 0.4 V short, and a centred one settles

@pytest.mark.parametrize("step, centre, settled", [(1, 1, 1), (-1, 1, 1), (1, 0, 0), (-1, 0, 0)],
                         ids=["rising_centred", "falling_centred", "rising_from_middle", "falling_from_middle"])
def test_step_sign_and_centre(tmp_path, step, centre, settled):
    figures = run("loop_window.spice", tmp_path, ["settled", "step_end_pct"], step=step, centre=centre, sweep=0)
    assert figures["settled"] == settled
    assert figures["step_end_pct"] == pytest.approx(0 if settled else 40, abs=0.01)


def test_step_alone(tmp_path):
    figures = run("loop_ringing.spice", tmp_path, ["settled", "step_end_pct"], sweep=0)
    assert figures["settled"] == 1
    assert not {"gain_db", "gbw_mhz", "pm_deg", "gain_margin_db", "cl_peak_db"} & set(figures)

# closed-loop peak: above five times the first crossing the closed loop of loop_ringing.spice is
# the pair's ring_gain / (2 ring_damping) at its centre, over the one pole's 1 / |1 + j f / gbw|

@pytest.mark.parametrize("gain, damping, peak_db", [
    (0.05, 0.01, 20 * np.log10(0.05 / 0.02)),
    (0.7, 0.7, 20 * np.log10(0.7 / 1.4)),
    (0.01, 0.7, 20 * np.log10(1 / abs(1 + 5j))),
], ids=["pair_underdamped", "pair_damped", "pole_higher"])
def test_closed_loop_peak(tmp_path, gain, damping, peak_db):
    figures = run("loop_ringing.spice", tmp_path, ["cl_peak_db"],
                  ring_gain=gain, ring_damping=damping, ring_hz="100meg")
    assert figures["cl_peak_db"] == pytest.approx(peak_db, abs=0.2)


# a step that fails

def test_runaway_step_fails(tmp_path):
    # the closed loop has a pole near +1e9 /s and leaves ngspice without a point after 0.19 us
    with pytest.raises(ngspice.SimulationError, match="short of its window"):
        run("loop_runaway.spice", tmp_path, ["settled"])


def test_deck_without_a_transient_fails(tmp_path):
    deck = tmp_path / "loop.sp"
    shutil.copyfile(BENCH, deck)
    subprocess.run(["patch", "-s", str(deck), str(FAULTS / "loop_no_transient.patch")], check=True)
    cells = {"clqc": CASES / "loop_three_poles.spice"} | {name: BENCH.parent.parent / "cells" / f"{name}.spice"
                                                         for name in ("clqc_pair", "clqc_cm")}
    with pytest.raises(ngspice.SimulationError, match="short of its window"):
        bench.run(deck, tmp_path / "run", ["settled"], cells=cells)
