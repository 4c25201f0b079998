from pathlib import Path

import pytest

from hulq import __main__ as cli
from hulq import kit
from hulq.params import Number, ParameterError, resolve

CASES = Path(__file__).parent / "cases"


def build(tmp_path, case):
    output = tmp_path / "out"
    status = cli.main(["cells", "--spec", str(CASES / case), "--build", str(output / "build"),
                       "--schematics", str(output / "cells"), "clqc_pair", "clqc_cm"])
    return status, output


@pytest.mark.parametrize("case, message", [
    ("params_missing.toml", "missing value for l"),
    ("params_garbled_value.toml", "'sixty' is not a number"),
    ("params_negative.toml", "clqc_pair.l: -1.0 is negative"),
    ("params_fraction.toml", "clqc_pair.nf: 2.5 is not a whole number"),
    ("params_unknown.toml", "unknown parameter width"),
    ("params_no_array.toml", "no parameters for clqc_cm"),
    ("params_nokit.toml", "kit 'nokit' is not supported"),
    ("params_no_kit.toml", "no kit is named"),
    ("params_garbled_file.toml", "cannot be read as TOML"),
    ("params_absent.toml", "no such parameter file"),
])
def test_bad_input_is_refused_and_writes_nothing(tmp_path, capsys, case, message):
    status, output = build(tmp_path, case)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_kit_name():
    kit.check_name("ihp-sg13g2")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_name("nokit")


@pytest.mark.parametrize("value, good", [
    (0.4, True), (0.399, False), (100.0, True), (100.001, False), (-0.4, False),
    (float("nan"), False), (float("inf"), False), (True, False), ("1.0", False), (None, False),
])
def test_number_limits(value, good):
    rule = Number(0.4, 100.0)
    if good:
        assert rule.take("cell", "l", value) == value
    else:
        with pytest.raises(ParameterError):
            rule.take("cell", "l", value)


@pytest.mark.parametrize("value, good", [(1, True), (64, True), (0, False), (65, False), (3.0, True),
                                         (3.5, False)])
def test_count_limits(value, good):
    rule = Number(1, 64, integer=True)
    if good:
        assert rule.take("cell", "nf", value) == int(value)
    else:
        with pytest.raises(ParameterError):
            rule.take("cell", "nf", value)


def test_resolve_needs_every_key_and_no_other():
    schema = {"w": Number(0.15, 10.0), "l": Number(0.4, 10.0)}
    assert resolve("cell", {"w": 1.0, "l": 1.0}, schema) == {"w": 1.0, "l": 1.0}
    with pytest.raises(ParameterError, match="missing value for l"):
        resolve("cell", {"w": 1.0}, schema)
    with pytest.raises(ParameterError, match="unknown parameter nf"):
        resolve("cell", {"w": 1.0, "l": 1.0, "nf": 2}, schema)
    with pytest.raises(ParameterError, match="no parameter table"):
        resolve("cell", 3.0, schema)
