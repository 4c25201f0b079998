import dataclasses
import re
from pathlib import Path

import pytest

from hulq import __main__ as cli
from hulq import bench, bias, design, gmid

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "clqc.toml"
DESIGN = ROOT / "designs" / "clqc.json"
MARGIN = 0.05


def resized(chosen, name, **sizes):
    devices = dict(chosen.devices)
    devices[name] = dataclasses.replace(devices[name], **sizes)
    return dataclasses.replace(chosen, devices=devices)


# against ngspice's operating point of the netlist (review case R5)

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_solved_gate_voltages(tmp_path, solved_tables, first_cut, corner):
    solution = bias.solve(first_cut, solved_tables, bias.Condition(corner, 27, 3.3), MARGIN)
    simulated = bench.run(CASES / "clqc_op.sp", tmp_path, ["vgs_pair_a", "vgs_mc2", "vgs_mnl"],
                          corner=corner)
    for name in ("pair_a", "mc2", "mnl"):
        assert solution.devices[name]["vgs"] == pytest.approx(simulated[f"vgs_{name}"], abs=0.010), name


@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ss", 125)])
def test_source_junctions(tmp_path, solved_tables, first_cut, corner, temperature):
    # mc2 and mg2 have even finger counts and mb4 one finger, so both of the kit's source
    # geometries are taken
    solution = bias.solve(first_cut, solved_tables, bias.Condition(corner, temperature, 3.3), MARGIN)
    names = ("mc2", "mg2", "mb4")
    simulated = bench.run(CASES / "clqc_op.sp", tmp_path, [f"csb_{name}" for name in names],
                          corner=corner, temperature=temperature)
    for name in names:
        assert solution.devices[name]["csb"] == pytest.approx(simulated[f"csb_{name}"], rel=0.02), name


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_large_damping_current_settles(tmp_path, solved_tables, corner):
    # at 4 uA mpg2 leaves saturation, and a full Gauss-Seidel step of dgo swung between two values
    chosen = design.load(CASES / "design_damping_4ua.json")
    cell = tmp_path / "clqc.spice"
    design.write(chosen, cell)
    solution = bias.solve(chosen, solved_tables, bias.Condition(corner, 27, 3.3), MARGIN)
    simulated = bench.run(CASES / "clqc_op.sp", tmp_path / "op", ["dgo", "v2"], corner=corner,
                          cells={"clqc": cell})
    assert solution.nodes["dgo"] == pytest.approx(simulated["dgo"], abs=0.010)
    assert solution.nodes["v2"] == pytest.approx(simulated["v2"], abs=0.010)


def test_solved_currents(tmp_path, solved_tables, first_cut):
    # mnl is a ratio of mn2 at another drain voltage, so its current and iq test the mirrors
    solution = bias.solve(first_cut, solved_tables, bias.Condition("ss", 125, 3.0, 0.15), MARGIN)
    simulated = bench.run(CASES / "clqc_op.sp", tmp_path, ["id_mnl", "iq"], corner="ss",
                          temperature=125, parameters={"vdd": 3.0, "ibias_tol": 0.15})
    assert solution.devices["mnl"]["id_ua"] == pytest.approx(simulated["id_mnl"] * 1e6, rel=0.02)
    assert solution.iq_ua == pytest.approx(simulated["iq"] * 1e6, rel=0.02)


def test_plan_follows_the_netlist():
    netlist = (ROOT / "cells" / "clqc.spice").read_text()
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("xm"):
            found[words[0][1:]] = tuple(words[1:5])
    pair = re.search(r"^xpair (\S+) (\S+) (\S+) (\S+) (\S+) clqc_pair", netlist, re.MULTILINE)
    inp, inn, d1, d2, source = pair.groups()
    found["pair_a"] = (d1, inp, source, source)
    # the buffer ties inn to the output
    assert inn == "inn"
    found["pair_b"] = (d2, "out", source, source)
    assert found == bias.NODES


# saturation edge

def test_near_edge_just_past_the_margin(solved_tables, first_cut):
    condition = bias.Condition("tt", 27, 3.3)
    room = bias.solve(first_cut, solved_tables, condition, MARGIN).devices["mc2"]["headroom"]
    assert "mc2" in bias.solve(first_cut, solved_tables, condition, room + 0.001).near_edge
    assert "mc2" not in bias.solve(first_cut, solved_tables, condition, room - 0.001).near_edge


def solution(rooms):
    devices = {name: {"headroom": room} for name, room in rooms.items()}
    return bias.Solution(condition=bias.Condition("tt", 27, 3.3), nodes={}, devices=devices,
                         iq_ua=0.0, vos_mv=0.0, margin=MARGIN, sweeps=1)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_worst_in_both_orders(order):
    assert solution(dict(list({"mc2": 0.2, "ms2": 0.1}.items())[::order])).least == ("ms2", 0.1)
    low, high = solution({"md": 0.01}), solution({"md": 0.3})
    assert bias.worst([low, high][::order]) is low


def test_worst_of_nothing_fails():
    with pytest.raises(bias.BiasError, match="no operating point"):
        bias.worst([])


# the design against its mirrors

def test_branch_currents(first_cut):
    currents = bias.check_currents(first_cut)
    assert currents["mnl"] == pytest.approx(first_cut.currents_ua["output"])
    tail = first_cut.currents_ua["tail"]
    wrong = dataclasses.replace(first_cut, currents_ua={**first_cut.currents_ua, "tail": tail + 1})
    with pytest.raises(bias.BiasError, match=f"tail is {tail + 1:g} uA but mt's mirror ratio gives {tail:g} uA"):
        bias.check_currents(wrong)


# refused inputs

def test_starved_cascode_fails(solved_tables, first_cut):
    starved = resized(first_cut, "ms1", w=8.0, ng=2)
    with pytest.raises(bias.BiasError, match="mc1 is left with"):
        bias.solve(starved, solved_tables, bias.Condition("tt", 27, 3.3), MARGIN)


def test_unswept_finger_fails(solved_tables, first_cut):
    with pytest.raises(gmid.GmidError, match="finger width 3.5 is not swept"):
        bias.solve(resized(first_cut, "mb0", w=7.0), solved_tables, bias.Condition("tt", 27, 3.3), MARGIN)


def test_unknown_corner_fails(solved_tables, first_cut):
    with pytest.raises(bias.BiasError, match="no corner 'nokit'"):
        bias.solve(first_cut, solved_tables, bias.Condition("nokit", 27, 3.3), MARGIN)


@pytest.mark.parametrize("case, message", [
    ("bias_margin_garbled.toml", "bias.saturation_margin: 'wide' is not a number"),
    ("bias_margin_negative.toml", "bias.saturation_margin: -0.05 is negative"),
    ("bias_margin_missing.toml", "no bias.saturation_margin"),
])
def test_bad_margin_fails(case, message):
    with pytest.raises(bias.BiasError, match=re.escape(message)):
        bias.margin(CASES / case)


def test_missing_tables_fail(tmp_path, capsys):
    assert cli.main(["bias", str(DESIGN), "--tables", str(tmp_path)]) == 1
    assert "no gm/ID tables" in capsys.readouterr().err


# report

def test_report(capsys):
    assert cli.main(["bias", str(DESIGN)]) == 0
    text = capsys.readouterr().out
    for corner in ("tt", "ss", "ff"):
        assert f"{corner}, 27 C, 3.3 V, bias +0 %: Iq" in text
    assert re.search(r"worst headroom over 135 conditions: \w+, -?\d+ mV", text)
    assert re.search(r"^mpg +-?\d+ mV  \w+, -?\d+ C, [\d.]+ V, bias [+-]\d+ %(  near the edge)?$", text,
                     re.MULTILINE)
