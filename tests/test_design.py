import re
from dataclasses import replace
from pathlib import Path

import pytest

from hulq import __main__ as cli
from hulq import design

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIRST_CUT = CASES / "clqc_first_cut.spice"

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[a-z]?)", re.IGNORECASE)


def value(text):
    match = VALUE.fullmatch(text)
    assert match, f"cannot read {text!r}"
    return float(f"{float(match[1]) * SCALE[match[2].lower()]:.12g}")


def instances(text):
    """instance -> (nodes, model or subcircuit, parameters in metres)"""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found[words[0].lower()] = (tuple(positional[1:-1]), positional[-1],
                                   {key: value(number) for key, number in parameters.items()})
    return found


def differences(reference, text):
    expected, rendered = instances(reference), instances(text)
    names = sorted(expected.keys() | rendered.keys())
    return [f"{name}: {expected.get(name)} in the first cut, {rendered.get(name)} rendered"
            for name in names if expected.get(name) != rendered.get(name)]


@pytest.fixture(scope="module")
def hand_sized():
    """the first cut, from which the sizing run started"""
    return design.load(ROOT / "runs" / "clqc_size" / "first_cut.json")


def test_design_gives_the_first_cut(hand_sized):
    assert differences(FIRST_CUT.read_text(), design.render(hand_sized)) == []


def test_committed_netlist_is_current(tmp_path, monkeypatch):
    # the title line names the design file as given, so it is given from the root
    monkeypatch.chdir(ROOT)
    output = tmp_path / "clqc.spice"
    assert cli.main(["netlist", "designs/clqc.json", "--output", str(output)]) == 0
    assert output.read_text() == (ROOT / "cells" / "clqc.spice").read_text()


def test_changed_width_is_caught(hand_sized):
    tail = replace(hand_sized.devices["mt"], w=33.0)
    changed = replace(hand_sized, devices={**hand_sized.devices, "mt": tail})
    found = differences(FIRST_CUT.read_text(), design.render(changed))
    assert len(found) == 1 and found[0].startswith("xmt:")


def test_no_multiplier(first_cut):
    for line in design.render(first_cut).splitlines():
        assert not re.search(r"(^|\s)m\s*=", line, re.IGNORECASE), line


@pytest.mark.parametrize("case, message", [
    ("design_missing.json", "devices.mb0.l: missing"),
    ("design_negative.json", "devices.mb0.l: -1.0 is negative"),
    ("design_zero.json", "currents_ua.tail: 0.0 is zero"),
    ("design_currents.json", "tail is 5 uA but mt's mirror ratio gives 4 uA"),
    ("design_garbled_value.json", "devices.mt.w: 'thirty-two' is not a number"),
    ("design_nan.json", "devices.mt.w: 'nan' is not a number"),
    ("design_infinite.json", "ibias_ua: inf is not finite"),
    ("design_fraction.json", "devices.mnl.ng: 20.5 is not a whole number"),
    ("design_unknown.json", "devices.mb0.m: unknown key"),
    ("design_model.json", "devices.mb0.model: 'sg13_lv_nmos' is not sg13_hv_nmos or sg13_hv_pmos"),
    ("design_resistor_model.json", "resistors.rb.model: 'rsil' is not rppd"),
    ("design_nokit.json", "kit 'nokit' is not supported"),
    ("design_no_device.json", "devices.mn3: missing"),
    ("design_extra_device.json", "devices.mn4: unknown key"),
    ("design_short.json", "devices.mn2.l: 0.3 um is shorter than the 0.45 um"),
    ("design_finger.json", "devices.mpl.w: 66.0 um on 6 fingers is 11 um a finger"),
    ("design_garbled_file.json", "cannot be read as JSON"),
    ("design_absent.json", "no such design file"),
])
def test_bad_design_is_refused_and_writes_nothing(tmp_path, capsys, case, message):
    output = tmp_path / "clqc.spice"
    assert cli.main(["netlist", str(CASES / case), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("hulq: ") and case in error and message in error
    assert not output.exists()
