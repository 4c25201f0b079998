from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from hulq import bench, ngspice

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches" / "loop.sp"

CROSSING = ["gbw_mhz", "pm_deg", "gain_margin_db", "peak_db"]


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
    # would read +170 deg
    figures = run("loop_five_poles.spice", tmp_path, ["gbw_mhz", "pm_deg"])

    def loop(f):
        return 1e4 * lag(f, 1e3) * lag(f, 50e3) ** 4

    unity, _, _ = reference(loop)
    assert len(unity) == 1 and unity[0][1] == pytest.approx(-190, abs=10)
    closed = np.roots(np.polymul([1 / (2 * np.pi * 1e3), 1], np.poly([-2 * np.pi * 50e3] * 4) / (2 * np.pi * 50e3) ** 4)
                      + np.pad([1e4], (5, 0)))
    assert max(closed.real) > 0
    assert figures["pm_deg"] == pytest.approx(unity[0][1], abs=1)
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
