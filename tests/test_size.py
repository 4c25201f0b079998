import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hulq import bias, design, mismatch, model, params, size
from hulq.cells import cm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "clqc.toml"
TT = ("tt", 27.0, 3.3, 0.0)
SS = ("ss", 125.0, 3.0, -0.15)


@pytest.fixture(scope="module")
def chosen():
    return size.settings(SPEC)


@pytest.fixture(scope="module")
def base():
    return json.loads((ROOT / "designs" / "clqc.json").read_text())


@pytest.fixture(scope="module")
def array():
    return params.resolve(cm.NAME, params.read(ROOT / "specs" / "cells.toml")[cm.NAME], cm.PARAMETERS)


def row(chosen, name):
    return next(item for item in chosen.rows if item.name == name)


def entry(iq=30.0, vos=1.0, slew=0.3, headroom=0.2, gbw=0.5, pm=60.0, cl_peak=-3.0, damping=0.3,
          unstable=False, gain=120.0, iq_sigma=1.0, vos_sigma=1.0):
    loads = {load: {"gain_db": gain, "gbw_mhz": gbw, "pm_deg": pm, "cl_peak_db": cl_peak,
                    "unstable": unstable, "damping": damping} for load in model.LOADS}
    return {"iq": iq, "vos": vos, "slew": slew, "headroom": headroom, "edge": "mt", "loads": loads,
            "iq_sigma": iq_sigma, "vos_sigma": vos_sigma}


def only(chosen, keys):
    """the settings with every row held at the given conditions alone"""
    rows = tuple(dataclasses.replace(item, conditions=tuple(key for key in keys if key[0] == "tt" or not item.sigma))
                 for item in chosen.rows)
    return dataclasses.replace(chosen, rows=rows)


# targets and the worst of each row

FIELDS = {"dc_gain": "gain", "gbw_1n": "gbw", "pm_10p": "pm", "pm_1n": "pm", "slew_1n": "slew",
          "iq": "iq", "cl_peak": "cl_peak", "settled": "damping", "saturation": "headroom"}


@pytest.mark.parametrize("name", sorted(FIELDS))
def test_the_worst_of_two_conditions_is_taken_in_both_orders(chosen, name):
    target = row(chosen, name)
    keys = (TT, SS)
    settings = only(chosen, keys)
    good, bad = (target.target * 1.5 + 1, target.target - 1) if target.sense == "min" else \
        (target.target - 1, target.target + 1)
    for first, second in ((good, bad), (bad, good)):
        raw = {keys[0]: entry(**{FIELDS[name]: first}), keys[1]: entry(**{FIELDS[name]: second})}
        result = size.score(raw, settings, {})
        worst = result.worst[name]
        assert worst["value"] == pytest.approx(bad)
        assert worst["condition"] == keys[[first, second].index(bad)]
        assert result.violations[name] > 0


@pytest.mark.parametrize("name", sorted(FIELDS))
def test_a_figure_just_past_its_target_fails(chosen, name):
    target = row(chosen, name)
    settings = only(chosen, (TT,))
    step = 1e-3 * max(abs(target.target), 1.0)
    inside = target.target + step if target.sense == "min" else target.target - step
    past = target.target - step if target.sense == "min" else target.target + step
    assert size.score({TT: entry(**{FIELDS[name]: inside})}, settings, {}).violations[name] < 0
    assert size.score({TT: entry(**{FIELDS[name]: past})}, settings, {}).violations[name] > 0


def test_the_sampled_rows_add_three_of_their_sigma(chosen):
    key = ("tt", -40.0, 3.0, 0.15)
    settings = only(chosen, (key, ("tt", 27.0, 3.3, 0.0)))
    ratio = chosen.ratios["iq_mismatch"]
    target = row(chosen, "iq_mismatch").target
    inside = {key: entry(iq=target - 3 * ratio * 1.0 - 0.01), ("tt", 27.0, 3.3, 0.0): entry(vos=-1.0)}
    past = {key: entry(iq=target - 3 * ratio * 1.0 + 0.01), ("tt", 27.0, 3.3, 0.0): entry(vos=-1.0)}
    assert size.score(inside, settings, {}).violations["iq_mismatch"] < 0
    assert size.score(past, settings, {}).violations["iq_mismatch"] > 0
    offset = row(chosen, "offset").target
    ratio = chosen.ratios["offset"]
    for sign in (1, -1):
        near = {key: entry(), ("tt", 27.0, 3.3, 0.0): entry(vos=sign * (offset - 3 * ratio + 0.01))}
        assert size.score(near, settings, {}).violations["offset"] > 0


def test_a_failed_condition_is_a_miss_of_every_row_there(chosen):
    settings = only(chosen, (TT,))
    result = size.score({TT: {"error": "no operating point"}}, settings, {})
    assert all(value > 0 for value in result.violations.values())
    assert result.fom == 0.0


def test_a_figure_that_is_not_a_number_is_a_miss(chosen):
    settings = only(chosen, (TT,))
    result = size.score({TT: entry(gbw=math.nan)}, settings, {})
    assert result.violations["gbw_1n"] > 0


# closed-loop guards

def test_a_pole_in_the_right_half_plane_fails_whatever_the_margin(chosen):
    settings = only(chosen, (TT,))
    result = size.score({TT: entry(pm=85.0, damping=0.5, unstable=True)}, settings, {})
    assert result.worst["pm_10p"]["value"] == 85.0
    assert result.violations["pm_10p"] < 0
    assert result.violations["settled"] > 0


@pytest.mark.parametrize("damping, kept", [(0.05, False), (0.15, True)])
def test_the_damping_floor(chosen, damping, kept):
    settings = only(chosen, (TT,))
    result = size.score({TT: entry(damping=damping)}, settings, {})
    assert (result.violations["settled"] <= 0) == kept


def test_a_closed_loop_peak_far_above_the_crossing_fails(chosen):
    settings = only(chosen, (TT,))
    result = size.score({TT: entry(pm=80.0, cl_peak=1.0)}, settings, {})
    assert result.violations["cl_peak"] > 0


def test_the_unstable_variant_is_rejected_by_the_model(chosen, array, solved_tables):
    """the 0.75 uA damping variant oscillates in ngspice (review finding F1)"""
    variant = design.load(CASES / "design_damping_075ua.json")
    tables = size.crossed_tables(solved_tables)
    raw = size.evaluate(variant, array, tables, TT, tuple(model.LOADS), chosen, mismatch.coefficients(SPEC))
    assert raw["loads"]["10p"]["unstable"]
    result = size.score({TT: raw}, only(chosen, (TT,)), {})
    assert result.violations["settled"] > 0


# corrections from ngspice

def test_a_shortfall_in_ngspice_raises_that_conditions_target(chosen):
    settings = only(chosen, (TT, SS))
    raw = {TT: entry(gbw=0.50), SS: entry(gbw=0.50)}
    corrections = {}
    measured = {"gain_db": 120.0, "gbw_mhz": 0.46, "pm_deg": 60.0, "cl_peak_db": -3.0, "settled": 1.0}
    lines, missed = size.compare(settings, raw, measured, "loop", SS, "1n", corrections)
    assert corrections[("gbw_1n", SS, "1n")] == pytest.approx(0.04)
    assert ("gbw_1n", TT, "1n") not in corrections
    assert not missed
    target = row(settings, "gbw_1n")
    assert size.target_at(target, SS, "1n", corrections) == pytest.approx(target.target + 0.04)
    assert size.target_at(target, TT, "1n", corrections) == target.target

    # the same model figure now misses at that condition and still meets at the other
    again = {TT: entry(gbw=0.46), SS: entry(gbw=0.46)}
    result = size.score(again, settings, corrections)
    assert result.violations["gbw_1n"] > 0
    assert result.worst["gbw_1n"]["condition"] == SS


def test_ngspice_under_the_target_is_named(chosen):
    settings = only(chosen, (SS,))
    measured = {"gain_db": 120.0, "gbw_mhz": 0.43, "pm_deg": 60.0, "cl_peak_db": -3.0, "settled": 0.0}
    lines, missed = size.compare(settings, {SS: entry(gbw=0.5)}, measured, "loop", SS, "1n", {})
    assert any(item.startswith("gbw_1n") for item in missed)
    assert any(item.startswith("settled") for item in missed)


def test_a_surplus_in_ngspice_adds_no_correction(chosen):
    settings = only(chosen, (SS,))
    measured = {"gain_db": 130.0, "gbw_mhz": 0.55, "pm_deg": 70.0, "cl_peak_db": -5.0, "settled": 1.0}
    corrections = {}
    size.compare(settings, {SS: entry(gbw=0.5)}, measured, "loop", SS, "1n", corrections)
    assert not corrections


# the space

def test_the_first_cut_lies_in_the_space(base, array):
    point = size.point_of(base, array)
    data, side = size.design_data(base, point)
    assert data["devices"] == base["devices"]
    assert data["currents_ua"] == pytest.approx(base["currents_ua"])
    assert side == array["width"]


def test_every_corner_of_the_space_is_a_design(base):
    for pick in (0, -1):
        point = {name: values[pick] for name, values in size.SPACE.items()}
        data, _ = size.design_data(base, point)
        bias.check_currents(design.resolve(Path("trial"), data))


def test_a_point_outside_the_space_is_refused(base, array):
    point = size.point_of(base, array)
    with pytest.raises(size.SizingError, match="not in the space"):
        size.design_data(base, {**point, "output_ratio": 1000})
    with pytest.raises(size.SizingError, match="exactly its parameters"):
        size.design_data(base, {key: value for key, value in point.items() if key != "cm2_side"})


# the specification file

@pytest.mark.parametrize("case", ["size_garbled.toml", "size_missing_target.toml", "size_target_past_limit.toml",
                                  "size_no_such_file.toml"])
def test_a_bad_specification_fails_and_writes_nothing(tmp_path, case):
    result = subprocess.run([sys.executable, "-m", "hulq", "size", str(CASES / case), "--folder",
                             str(tmp_path / "size"), "--write-design", str(tmp_path / "clqc.json"),
                             "--write-cells", str(tmp_path / "cells.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "hulq:" in result.stderr
    assert not any(tmp_path.iterdir())


# wiring

def test_more_capacitance_at_v2_lowers_the_100p_margin(chosen, solved_tables):
    """on the first cut, whose 100 pF peak rose by 1.7 dB with 55 fF at v2 in ngspice
    (runs/clqc_v2_load)"""
    tables = size.crossed_tables(solved_tables)
    first = design.load(ROOT / "runs" / "clqc_size" / "first_cut.json")
    array = params.resolve(cm.NAME, params.read(ROOT / first.cells)[cm.NAME], cm.PARAMETERS)
    key = ("ff", -40.0, 3.6, 0.15)
    peaks = []
    for allowance in ({}, {"v2": 200e-15}):
        settings = dataclasses.replace(chosen, wiring=allowance)
        raw = size.evaluate(first, array, tables, key, ("100p",), settings, mismatch.coefficients(SPEC))
        peaks.append(raw["loads"]["100p"]["cl_peak_db"])
    assert peaks[1] > peaks[0] + 0.5


# the search

def test_the_same_seed_gives_the_same_trials(chosen):
    """past the first cut and its neighbours, where the sampler draws its own points"""
    settings = dataclasses.replace(only(chosen, (TT,)), workers=1)
    first = json.loads((ROOT / "runs" / "clqc_size" / "first_cut.json").read_text())
    array = params.resolve(cm.NAME, params.read(ROOT / first["cells"])[cm.NAME], cm.PARAMETERS)
    count = len(size.neighbours(size.point_of(first, array))) + 5
    found = []
    for _ in range(2):
        search = size.start(SPEC, ROOT / "runs" / "clqc_size" / "first_cut.json", ROOT / "build" / "gmid",
                            log=lambda line: None, chosen=settings)
        try:
            scores = [search.one() for _ in range(count)]
        finally:
            search.evaluator.close()
        found.append(([item.point for item in search.trials.values()], [item.fom for item in scores]))
    assert found[0] == found[1]
    drawn = [json.dumps(point, sort_keys=True) for point in found[0][0][-5:]]
    neighbours = {json.dumps(point, sort_keys=True) for point in found[0][0][:-5]}
    assert len(set(drawn)) > 1 and not set(drawn) <= neighbours


def test_the_fault_build_never_sizes():
    """the gma2_damping fault rebuilds the netlist and layout from the committed design (R8)"""
    result = subprocess.run(["make", "-n", "-B", "cells", "netlist"], cwd=ROOT, capture_output=True, text=True,
                            env=os.environ)
    assert result.returncode == 0, result.stderr
    assert "hulq netlist" in result.stdout
    assert "hulq size" not in result.stdout
    everything = subprocess.run(["make", "-n", "-B", "all"], cwd=ROOT, capture_output=True, text=True,
                                env=os.environ)
    assert "hulq size" in everything.stdout


def test_every_load_of_a_row_is_checked_in_ngspice(chosen):
    """the model reads the 100 pF peak high and the 10 pF one low, so its worst load alone is not
    enough (review finding G1)"""
    settings = only(chosen, (TT, SS))
    raw = {TT: entry(), SS: entry()}
    raw[SS]["loads"]["100p"]["cl_peak_db"] = -0.7
    result = size.score(raw, settings, {})
    assert result.worst["cl_peak"]["load"] == "100p"
    wanted = size.checks_of(result, settings)
    loads = {load for (kind, key, load), rows in wanted.items() if kind == "loop" and "cl_peak" in rows}
    assert loads == {"10p", "100p", "1n"}
    assert ("slew", result.worst["slew_1n"]["condition"], "1n") in wanted
    assert any(kind == "dc" for kind, _, _ in wanted)


def test_the_checked_netlist_carries_the_wiring(tmp_path, chosen, base, array):
    cells = size.netlists(base, array["width"], array, tmp_path, chosen.wiring)
    text = cells["clqc"].read_text()
    for node in model.WIRED:
        assert f"cwire_{node} {node} vss" in text
    assert text.index("cwire_v2") < text.index(".ends clqc")
    plain = size.netlists(base, array["width"], array, tmp_path / "plain")
    assert "cwire" not in plain["clqc"].read_text()


@pytest.mark.parametrize("edit, message", [
    (("[size.wiring]\n", "[size.wiring]\nnowhere = 5\n"), "exactly the nodes"),
    (("v3 = 20\n", ""), "exactly the nodes"),
    (("[size.targets]\n", "[size.targets]\nnorow = 1\n"), "names no binding row"),
    (("offset = 0.95\n", "offset = 0.95\niq = 1.0\n"), "names no sampled row"),
    (("a_vt_mv_um = 7.039\n", "a_vt_mv_um = \"7.039\"\n"), "not a number"),
])
def test_a_bad_setting_is_refused_before_any_worker_starts(tmp_path, edit, message):
    text = SPEC.read_text()
    assert edit[0] in text
    path = tmp_path / "clqc.toml"
    path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(size.SizingError, match=message):
        size.settings(path)



# rows with a step of their own, and loop rows on mismatch samples

def test_a_large_step_row_is_scored_as_settled(chosen):
    settled, large = row(chosen, "settled"), row(chosen, "settled_large")
    assert large.figure == settled.figure and large.target == settled.target
    assert large.loads == ("10p",)
    assert set(large.conditions) == set(settled.conditions)
    for name in ("settled_large", "settled_large_100p", "settled_large_1n"):
        assert f"{name} (scored by the closed loop's damping alone, the model sees no step)" in chosen.unscored


def test_a_row_keeps_to_its_corners(chosen):
    heavy = row(chosen, "settled_large_1n")
    assert heavy.loads == ("1n",)
    assert sorted(heavy.conditions) == [("ff", -40.0, vdd, tolerance) for vdd in (3.0, 3.6) for tolerance in (-0.15, 0.15)]


def test_a_loop_row_on_samples_is_left_to_the_sign_off(chosen):
    assert "settled_mismatch" not in {item.name for item in chosen.rows}
    left = [name for name, reason in size.unscored_rows(ROOT / "signoff" / "clqc.toml") if "samples" in reason]
    assert left == ["settled_mismatch"]
    assert any(line.startswith("settled_mismatch (loop.gain_margin_db on mismatch samples") for line in chosen.unscored)
    # the dc rows on samples are still scored
    assert row(chosen, "offset").sigma and row(chosen, "iq_mismatch").sigma


def write_config(tmp_path, extra, target):
    """the sign-off configuration with one more row, and the sizing settings that name it with its
    design target"""
    config = tmp_path / "clqc.toml"
    text = (ROOT / "signoff" / "clqc.toml").read_text()
    text = text.replace('include = "signoff/clqc.limits.toml"', f'include = "{ROOT / "signoff" / "clqc.limits.toml"}"')
    config.write_text(text + extra)
    spec = tmp_path / "spec.toml"
    text = SPEC.read_text().replace('signoff = "signoff/clqc.toml"', f'signoff = "{config}"')
    spec.write_text(text.replace("[size.targets]\n", f"[size.targets]\n{target}\n", 1))
    return spec


def test_a_step_on_another_figure_cannot_be_scored(tmp_path):
    spec = write_config(tmp_path, '\n[[spec]]\nname = "pm_step"\ncell = "clqc"\nfigure = "loop.pm_deg"\nmin = 40\n'
                                  'at = {vdd = 3.3, cload = "10p", step = "0.2"}\n', "pm_step = 45")
    with pytest.raises(size.SizingError, match="pm_step: the model cannot score the condition step"):
        size.settings(spec)


def test_a_sampled_dc_row_still_needs_its_statistic(tmp_path):
    # a sampled dc row is scored, so it needs its statistic
    spec = write_config(tmp_path, '\n[[spec]]\nname = "iq_every"\ncell = "clqc"\nfigure = "dc.iq_ua"\nmax = 40\n'
                                  'samples = 40\nat = {vdd = 3.3}\n', "iq_every = 36")
    with pytest.raises(size.SizingError, match="iq_every: the model scores only the 3sigma statistic"):
        size.settings(spec)


def test_a_row_on_an_unknown_corner_is_refused(tmp_path):
    spec = write_config(tmp_path, '\n[[spec]]\nname = "pm_unknown_corner"\ncell = "clqc"\nfigure = "loop.pm_deg"\nmin = 40\n'
                                  'corners = ["xx"]\nreason = "none"\nat = {vdd = 3.3, cload = "10p"}\n', "pm_unknown_corner = 45")
    with pytest.raises(size.SizingError, match="pm_unknown_corner: no corner xx"):
        size.settings(spec)

# the current buffers spread

def test_a_spread_that_misses_takes_the_trial_out(chosen):
    settings = only(chosen, (TT, SS))
    drawn = {TT: entry(), SS: entry()}
    spread = {TT: entry(damping=0.05), SS: entry()}
    search = size.Search(settings, evaluator=None, base=None, cells=None, study=None)
    for order in ([drawn, spread], [spread, drawn]):
        item = size.Trial(0, {}, {}, 0.0, order[0], True, spreads=[order[1]])
        result = search.judge(item)
        assert result.violations["settled"] > 0
        assert not result.feasible
    search.trials[0] = size.Trial(0, {}, {}, 0.0, drawn, True, spreads=[spread])
    search.trials[1] = size.Trial(1, {}, {}, 0.0, {TT: entry(gbw=0.46), SS: entry(gbw=0.46)}, True,
                                  spreads=[{TT: entry(gbw=0.46), SS: entry(gbw=0.46)}])
    best, _ = search.best()
    assert best.number == 1


def test_the_spreads_move_gma2_and_both_buffer_nodes_both_ways():
    assert len(size.SPREADS) == 4
    for spread in size.SPREADS:
        assert set(spread) == {"Gma2", "Ca1", "Ca2"}
        assert spread["Ca1"] == spread["Ca2"]
    assert {(spread["Gma2"], spread["Ca1"]) for spread in size.SPREADS} == {(0.8, 0.8), (0.8, 1.2), (1.2, 0.8),
                                                                            (1.2, 1.2)}
