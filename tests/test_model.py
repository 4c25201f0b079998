import math
import re
from pathlib import Path

import numpy as np
import pytest

from hulq import __main__ as cli
from hulq import bench, bias, design, model, params

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "clqc.json"

# the fold, the three mirrors and the cascode gate made transparent, so that the model is the
# paper's with the input current split between v2 and the Gma1 node
PAPER = {"Gmc": 10e-3, "Rof": math.inf, "Cpf": 0.0, "Gmm": 10e-3, "Km": 1.0, "Rom": math.inf,
         "Cpm": 0.0, "Roc": 1.0, "Cpc": 0.0, "Cg1": 0.0, "Cg2": 0.0, "Cg3": 0.0, "Cd2": 0.0,
         "Gg1": 0.0, "Gg2": 0.0, "Gg3": 0.0, "Ra1": math.inf, "Ca1": 0.0, "Ka2": 1.0, "Ra2": 1e12,
         "Ca2": 0.0, "Gma": 10e-3, "Ka": 1.0, "Roa": math.inf, "Cpa": 0.0, "Gmd": 10e-3,
         "Rod": math.inf, "Cpd": 0.0, "G4": 0.0, "Gb4": 0.0, "Rb": 1.0, "Cg4": 0.0, "Cpr": 0.0,
         "Ctf": 0.0, "Ctl": 0.0, "Ct2": 0.0, "Cta": 0.0, "Ctm": 0.0, "Ctc2": 0.0, "Ctc1": 0.0,
         "Ctg": 0.0, "Ctd": 0.0, "Ctp": 0.0}

# second review case (S1): no damping current at 10 pF
S1 = PAPER | {"Gm1": 45e-6, "Gma1": 135e-6, "Cm1": 10e-12, "Gm2": 33e-6, "GmL": 290e-6,
              "Gmf": 290e-6, "Cp1": 0.15e-12, "Cp2": 0.15e-12, "Ro1": 50e6, "Ro2": 10e6,
              "Ro3": 200e3, "Cp3": 0.0, "Cm2": 0.5e-12, "CL": 10e-12}


@pytest.fixture(scope="module")
def nominal(solved_tables, first_cut):
    """the first cut's model at tt, 27 C, 3.3 V, at 10 pF, 100 pF and 1 nF"""
    return {item.load: item for item in model.predict(first_cut, solved_tables, model.AGREEMENT[0],
                                                      list(model.LOADS), 0.1)}


# the model against the same model built of ideal elements in ngspice

@pytest.mark.parametrize("load", ["10p", "1n"])
def test_ideal_elements(tmp_path, nominal, load):
    item = nominal[load]
    cell = tmp_path / "clqc.spice"
    cell.write_text(model.spice(item.values))
    figures = bench.run(ROOT / "benches" / "loop.sp", tmp_path / "run",
                        ["gain_db", "gbw_mhz", "pm_deg", "gain_margin_db", "settled"],
                        parameters={"cload": load}, cells={"clqc": cell})
    predicted = item.figures
    assert figures["settled"] == 1
    assert figures["gain_db"] == pytest.approx(predicted.gain_db, abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(predicted.gbw_mhz, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(predicted.pm_deg, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(predicted.gain_margin_db, abs=0.2)
    if load == "10p":
        assert figures["peak_db"] == pytest.approx(predicted.peak_db, abs=0.1)
        assert figures["cl_peak_db"] == pytest.approx(predicted.cl_peak_db, abs=0.1)


# a hand calculation: with no damping loop, no feed-forward, no buffer-node capacitance, no
# capacitance at v3 and a large load, the loop is Gm1 / (s Cm1) / (1 + s / p2), where v2 sees
# Cp1 and the output the load, and p2 = Gm2 Ro2 GmL Cm1 / (Cp1 (CL + Cm1)) is the pole that the
# Miller loop splits off. The crossing solves w^2 (1 + w^2 / p2^2) = (Gm1 / Cm1)^2.

def test_two_pole_miller():
    chosen = PAPER | {"Gm1": 50e-6, "Cm1": 5e-12, "Gma1": 10e-3, "Ro1": 1e12, "Cp1": 0.5e-12,
                      "Gm2": 20e-6, "Ro2": 1e6, "Cp2": 0.0, "GmL": 300e-6, "Gmf": 0.0, "Ro3": 1e6,
                      "Cp3": 0.0, "CL": 5e-9, "Gma2": 0.0, "Cm2": 0.5e-12}
    unity = 50e-6 / 5e-12
    split = 20e-6 * 1e6 * 300e-6 * 5e-12 / (0.5e-12 * (5e-9 + 5e-12))
    crossing = math.sqrt(split ** 2 / 2 * (math.sqrt(1 + 4 * unity ** 2 / split ** 2) - 1))
    figures = model.Loop(chosen).figures()
    assert figures.gbw_mhz == pytest.approx(crossing / (2 * math.pi * 1e6), rel=0.02)
    assert figures.pm_deg == pytest.approx(90 - math.degrees(math.atan(crossing / split)), abs=1)

    # the one-pole figure lies 18 % away, so the test tells the two apart
    assert abs(figures.gbw_mhz / (unity / (2 * math.pi * 1e6)) - 1) > 0.1


# review cases S1 and C2

@pytest.mark.parametrize("gma2, unstable", [(0.0, True), (30e-6, False)])
def test_review_case_s1(gma2, unstable):
    figures = model.Loop(S1 | {"Gma2": gma2}).figures(0.1)
    assert figures.unstable is unstable
    assert any("right half plane" in note for note in figures.notes) is unstable

    # the probe alone shows one wide crossing either way
    assert len(figures.crossings) == 1 and figures.crossings[0][1] > 90


def fit_damping(hz, response, centre_hz):
    """damping of the pair in a fit b(s) / ((s^2 + a1 s + a0)(s + p)) to a closed-loop response
    near the pair, by linear least squares on s in units of the pair's frequency. The real pole
    stands for the closed loop's dominant pole a few times lower, which bends a fit of the pair
    alone by more than 10 %."""
    s = 1j * hz / centre_hz
    rows = np.column_stack([-response, -response * s, -response * s ** 2, np.ones_like(s), s,
                            s ** 2])
    target = response * s ** 3
    solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    roots = np.roots([1, solution[2], solution[1], solution[0]])
    pair = min((root for root in roots if root.imag > 0), key=lambda root: abs(abs(root) - 1))
    return -pair.real / abs(pair)


def test_closed_loop_pair_against_a_fit(tmp_path, nominal):
    item = nominal["100p"]
    pair = item.figures.least
    assert 0.1 < pair.damping < 0.5

    cell = tmp_path / "clqc.spice"
    cell.write_text(model.spice(item.values))
    low, high = pair.hz / 1.3, pair.hz * 1.3
    bench.run(CASES / "model_closed_loop.sp", tmp_path / "run", ["points"],
              parameters={"cload": "100p", "start": f"{low:.6g}", "stop": f"{high:.6g}"},
              cells={"clqc": cell})
    data = np.loadtxt(tmp_path / "run" / "closed.txt")
    fitted = fit_damping(data[:, 0], data[:, 1] + 1j * data[:, 2], pair.hz)
    assert fitted == pytest.approx(pair.damping, rel=0.1)


def test_least_damped_pair_of_the_first_cut(solved_tables):
    # a fit of the first cut's closed loop found this pair near 30 MHz damped at 0.13 to 0.16
    # (design review, E2)
    first = design.load(ROOT / "runs" / "clqc_size" / "first_cut.json")
    item, = model.predict(first, solved_tables, model.AGREEMENT[0], ["10p"], 0.1)
    pair = item.figures.least
    assert 25e6 < pair.hz < 40e6
    assert 0.10 < pair.damping < 0.20


@pytest.mark.parametrize("dampings, flagged", [
    ((0.099, 0.5), True), ((0.5, 0.099), True), ((0.101, 0.5), False), ((0.5, 0.101), False),
    ((), False)])
def test_damping_floor(dampings, flagged):
    pairs = [model.Pair(1e6 * (k + 1), damping) for k, damping in enumerate(dampings)]
    assert model.underdamped(pairs, 0.1) is flagged


# margins taken as the loop bench takes them

def two_crossings(first, second):
    """a loop gain that crosses 0 dB at 1 MHz with a margin of first and again at 10 MHz with
    second"""
    hz = np.geomspace(1e5, 1e8, 301)
    db = np.interp(np.log(hz), np.log([1e5, 1e6, 3e6, 1e7, 1e8]), [20, 0, -5, 0, 5])
    degrees = np.interp(np.log(hz), np.log([1e6, 1e7]), [first - 180, second - 180])
    return hz, db, degrees


@pytest.mark.parametrize("first, second", [(60.0, 20.0), (20.0, 60.0)])
def test_worse_of_two_crossings(first, second):
    hz, db, degrees = two_crossings(first, second)
    unity, _ = model.margins(hz, db, degrees)
    assert len(unity) == 2
    assert model.worst(unity) == pytest.approx(min(first, second), abs=0.5)


def test_margin_past_half_a_turn_is_taken_a_turn_lower():
    hz = np.array([1e5, 1e6, 1e7])
    unity, _ = model.margins(hz, np.array([10.0, 1.0, -1.0]), np.array([0.0, 20.0, 20.0]))
    assert unity[0][1] == pytest.approx(-160)


@pytest.mark.parametrize("hz, db, degrees", [
    ([1e5, 1e6], [1.0, -1.0], [0.0]),
    ([1e5, 1e6], [1.0, math.nan], [0.0, -90.0]),
    ([1e6, 1e5], [1.0, -1.0], [0.0, -90.0]),
    ([1e5], [1.0], [0.0])])
def test_garbled_loop_gain_fails(hz, db, degrees):
    with pytest.raises(model.ModelError):
        model.margins(hz, db, degrees)


def test_no_crossing_has_no_margin():
    with pytest.raises(model.ModelError):
        model.worst([])


# inputs

@pytest.mark.parametrize("change, message", [
    ({"Cm1": -1e-12}, "Cm1"),
    ({"Gm1": math.nan}, "Gm1"),
    ({"Gm2": math.inf}, "Gm2"),
    ({"Ro1": 0.0}, "Ro1"),
    ({"Ro2": -1e6}, "Ro2"),
    ({"Gma2": "30u"}, "Gma2"),
    ({"Gma3": 30e-6}, "unknown parameter Gma3"),
])
def test_garbled_value_fails(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.Loop(S1 | {"Gma2": 30e-6} | change)


def test_missing_value_fails():
    chosen = S1 | {"Gma2": 30e-6}
    del chosen["Cm2"]
    with pytest.raises(model.ModelError, match="missing parameter Cm2"):
        model.Loop(chosen)


def test_dead_loop_fails():
    with pytest.raises(model.ModelError):
        model.Loop(S1 | {"Gma2": 30e-6, "Gm1": 0.0})


@pytest.mark.parametrize("case, message", [
    ("model_floor_missing.toml", "no model.damping_floor"),
    ("model_floor_zero.toml", "model.damping_floor: 0.0 lies outside"),
    ("model_floor_one.toml", "model.damping_floor: 1.0 lies outside"),
    ("model_floor_garbled.toml", "model.damping_floor: '0.1' is not a number")])
def test_garbled_damping_floor_fails(case, message):
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.damping_floor(CASES / case)


def test_damping_floor_of_the_specification():
    assert model.damping_floor(ROOT / "specs" / "clqc.toml") == 0.1


def test_unknown_load_fails(solved_tables, first_cut):
    with pytest.raises(model.ModelError, match="no load"):
        model.predict(first_cut, solved_tables, model.AGREEMENT[0], ["20p"], 0.1)


def test_unknown_corner_fails(solved_tables, first_cut):
    with pytest.raises(model.ModelError, match="nokit"):
        model.predict(first_cut, solved_tables, bias.Condition("nokit", 27, 3.3), ["10p"], 0.1)


# the values fed from the tables

def test_compensation_against_the_plates(solved_tables, first_cut):
    cm1, cm2 = model.compensation(first_cut, solved_tables, model.AGREEMENT[0])
    array = params.read(ROOT / first_cut.cells)["clqc_cm"]
    side, count = array["width"], array["rows"] * array["columns"]
    unit = 1.5e-15 * side * array["length"] + 40e-18 * 2 * (side + array["length"])
    assert cm1 == pytest.approx(count * unit, rel=0.005)
    plate = first_cut.capacitors["cm2"]
    assert cm2 == pytest.approx(1.5e-15 * plate.w * plate.l + 40e-18 * 2 * (plate.w + plate.l), rel=0.005)
    slow, _ = model.compensation(first_cut, solved_tables, model.AGREEMENT[1])
    assert slow / cm1 == pytest.approx(1.1, rel=0.01)


def test_values_name_the_devices(nominal):
    values = nominal["10p"].values
    assert set(values) == set(model.PARAMETERS)
    assert values["Gma1"] > values["Gm1"] > 0
    assert values["CL"] == 10e-12


def test_predict_command(capsys):
    assert cli.main(["predict", str(DESIGN)]) == 0
    printed = capsys.readouterr().out
    for condition in model.AGREEMENT:
        assert printed.count(condition.label) >= 3
