from pathlib import Path

import pytest

from hulq import bench, ngspice

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"

SLEW = ["rise_v_per_us", "fall_v_per_us", "avg_v_per_us"]


def run(deck, cell, folder, figures, **conditions):
    return bench.run(BENCHES / deck, folder, figures, cells={"clqc": CASES / cell}, **conditions)


# operating point

@pytest.mark.parametrize("vdd, tolerance", [(3.3, 0), (3.3, 0.15), (2.7, 0), (2.7, -0.15)])
def test_dc_quiescent_current(tmp_path, vdd, tolerance):
    figures = run("dc.sp", "bench_supply.spice", tmp_path, ["iq_ua"],
                  parameters={"vdd": vdd, "ibias_tol": tolerance})
    # 1 Mohm across the supply plus the whole bias current, in uA
    expected = (vdd / 1e6 + 1e-6 * (1 + tolerance)) * 1e6
    assert figures["iq_ua"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("cell, offset_mv", [
    ("bench_offset_plus.spice", 2.0),
    ("bench_offset_minus.spice", -3.0),
])
def test_dc_offset(tmp_path, cell, offset_mv):
    figures = run("dc.sp", cell, tmp_path, ["vos_mv"])
    assert figures["vos_mv"] == pytest.approx(offset_mv, rel=1e-3)


# slew rate

@pytest.mark.parametrize("cell, rise_current, fall_current", [
    ("bench_slew_rise_fast.spice", 1e-3, 0.5e-3),
    ("bench_slew_fall_fast.spice", 0.5e-3, 1e-3),
])
def test_slew_rates(tmp_path, cell, rise_current, fall_current):
    figures = run("slew.sp", cell, tmp_path, SLEW, parameters={"cload": "1n"})
    # I / C in V/us
    rise = rise_current / 1e-9 / 1e6
    fall = fall_current / 1e-9 / 1e6
    assert figures["rise_v_per_us"] == pytest.approx(rise, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(fall, rel=0.01)
    assert figures["avg_v_per_us"] == pytest.approx((rise + fall) / 2, rel=0.01)


def test_slew_swing_past_half_step(tmp_path):
    figures = run("slew.sp", "bench_swing_055.spice", tmp_path, SLEW, parameters={"cload": "1n"})
    assert figures["high"] - figures["low"] == pytest.approx(0.55, rel=0.01)

    # a smaller swing leaves the ramp at 1 mA and 0.5 mA into 1 nF
    assert figures["rise_v_per_us"] == pytest.approx(1e-3 / 1e-9 / 1e6, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(0.5e-3 / 1e-9 / 1e6, rel=0.01)
    assert figures["avg_v_per_us"] == pytest.approx((1.0 + 0.5) / 2, rel=0.01)


@pytest.mark.parametrize("cell", ["bench_swing_045.spice", "bench_stuck.spice"])
def test_slew_refuses_small_swing(tmp_path, cell):
    with pytest.raises(ngspice.SimulationError, match="less than half the 1 V step"):
        run("slew.sp", cell, tmp_path, SLEW, parameters={"cload": "1n"})


# bad input

@pytest.mark.parametrize("deck, figure", [("dc.sp", "iq_ua"), ("slew.sp", "avg_v_per_us")])
def test_missing_cell_file_fails(tmp_path, deck, figure):
    with pytest.raises(bench.BenchError, match="does not exist"):
        run(deck, "no_such_cell.spice", tmp_path, [figure])


@pytest.mark.parametrize("cell", ["bench_garbled.spice", "bench_no_value.spice"])
@pytest.mark.parametrize("deck, figure", [("dc.sp", "iq_ua"), ("slew.sp", "avg_v_per_us")])
def test_garbled_cell_fails(tmp_path, deck, figure, cell):
    with pytest.raises(ngspice.SimulationError, match="ngspice reported"):
        run(deck, cell, tmp_path, [figure])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no corner 'xx'"):
        run("dc.sp", "bench_supply.spice", tmp_path, ["iq_ua"], corner="xx")


# corner sections

@pytest.mark.parametrize("corner, sections", [
    ("ss", ("mos_ss", "cap_wcs", "res_wcs")),
    ("ff", ("mos_ff", "cap_bcs", "res_bcs")),
    ("fs", ("mos_fs", "cap_typ", "res_typ")),
])
def test_render_sets_every_library(corner, sections):
    text = bench.render(BENCHES / "loop.sp", corner=corner)
    mos, cap, res = sections
    assert f".lib cornerMOShv.lib {mos}\n" in text
    assert f".lib cornerCAP.lib {cap}\n" in text
    assert f".lib cornerRES.lib {res}\n" in text
    assert "mos_tt" not in text


def test_render_takes_a_section_apart_from_the_corner():
    text = bench.render(BENCHES / "loop.sp", corner="ff", sections={"RES": "res_wcs"})
    assert ".lib cornerMOShv.lib mos_ff\n" in text and ".lib cornerCAP.lib cap_bcs\n" in text
    assert ".lib cornerRES.lib res_wcs\n" in text and "res_bcs" not in text


def test_render_refuses_an_unknown_library():
    with pytest.raises(bench.BenchError, match="no library HBT"):
        bench.render(BENCHES / "loop.sp", sections={"HBT": "hbt_typ"})
