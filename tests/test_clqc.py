from pathlib import Path

import pytest

from hulq import bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_stage_signs(tmp_path):
    # inverting first stage, non-inverting second stage, and both output devices driven
    # in the inverting sense, so that the output stage works in class ab (review case R1)
    gains = bench.run(CASES / "clqc_stage_signs.sp", tmp_path,
                      ["first", "second", "output_from_v2", "output_from_v3", "overall"])
    assert gains["first"] < -100
    assert gains["second"] > 1
    assert gains["output_from_v2"] < -1
    assert gains["output_from_v3"] < -1
    assert gains["overall"] > 1e4


def test_falling_slew_is_not_quiescent_limited(tmp_path):
    # 1 nF fed by the whole quiescent current would fall at about 0.03 V/us
    quiescent = bench.run(ROOT / "benches" / "dc.sp", tmp_path / "dc", ["iq_ua"])["iq_ua"]
    slew = bench.run(ROOT / "benches" / "slew.sp", tmp_path / "slew", ["fall_v_per_us"],
                     parameters={"cload": "1n"})
    limited = quiescent * 1e-6 / 1e-9 / 1e6
    assert slew["fall_v_per_us"] > 5 * limited


def test_nominal_offset(tmp_path):
    # the damping current is returned by a matched sink, so the mean offset stays small (review case R4)
    figures = bench.run(ROOT / "benches" / "dc.sp", tmp_path, ["vos_mv"])
    assert abs(figures["vos_mv"]) < 1.0
