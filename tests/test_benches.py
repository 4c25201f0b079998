import math
import shutil
import subprocess
from pathlib import Path

import pytest

from hulq import bench, ngspice

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
BENCHES = Path(__file__).parent.parent / "benches"

SLEW = ["rise_v_per_us", "fall_v_per_us", "avg_v_per_us"]
PSRR = ["psrr_db", "psrr_10khz_db", "psrr_100khz_db"]
NOISE = ["vn_nv", "vn_10hz_nv", "vn_100khz_nv", "vn_rms_uv"]
BOLTZMANN = 1.380649e-23


def run(deck, cell, folder, figures, **conditions):
    return bench.run(BENCHES / deck, folder, figures, cells={"clqc": CASES / cell}, **conditions)


def printed(folder, names):
    """the figures of names that a failed run's log still shows"""
    log = next(Path(folder).glob("*.log")).read_text()
    return [name for name in names if any(line.strip().startswith(f"{name} =") for line in log.splitlines())]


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


# supply rejection

@pytest.mark.parametrize("fraction", [1e-3, 0.02])
def test_psrr_of_a_fixed_supply_gain(tmp_path, fraction):
    figures = run("psrr.sp", "psrr_supply_fraction.spice", tmp_path, PSRR,
                  parameters={"supply_fraction": fraction})
    expected = -20 * math.log10(fraction)
    for name in PSRR:
        assert figures[name] == pytest.approx(expected, abs=0.01)


def test_psrr_frequencies(tmp_path):
    figures = run("psrr.sp", "psrr_supply_highpass.spice", tmp_path, PSRR)

    # vdd reaches the output through a high-pass at 1 MHz, so the rejection falls 20 dB a decade
    def rejection(hz):
        x = hz / 1e6
        return -20 * math.log10(x / math.sqrt(1 + x * x))

    for name, hz in zip(PSRR, (1e3, 1e4, 1e5)):
        assert figures[name] == pytest.approx(rejection(hz), abs=0.01)


# noise

def thermal(ohms, celsius):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms)


@pytest.mark.parametrize("celsius", [27, 125])
def test_noise_of_a_series_resistor(tmp_path, celsius):
    # the cell's gain is 2, so only a figure referred to the input reads sqrt(4kTR)
    figures = run("noise.sp", "noise_series_resistor.spice", tmp_path, NOISE,
                  temperature=celsius, parameters={"rseries": "10k"})
    density = thermal(10e3, celsius)
    for name in ("vn_nv", "vn_10hz_nv", "vn_100khz_nv"):
        assert figures[name] == pytest.approx(density * 1e9, rel=2e-3)
    assert figures["vn_rms_uv"] == pytest.approx(density * math.sqrt(1e5 - 10) * 1e6, rel=2e-3)


@pytest.mark.parametrize("corner_hz", [1e3, 3e3])
def test_noise_frequencies(tmp_path, corner_hz):
    figures = run("noise.sp", "noise_shaped.spice", tmp_path, NOISE,
                  parameters={"rshaped": "10k", "corner_hz": corner_hz})

    # the resistor's noise behind its own pole, and its power integrated over 10 Hz to 100 kHz
    flat = thermal(10e3, 27)
    for name, hz in zip(("vn_10hz_nv", "vn_nv", "vn_100khz_nv"), (10, 1e3, 1e5)):
        assert figures[name] == pytest.approx(flat / math.sqrt(1 + (hz / corner_hz) ** 2) * 1e9, rel=2e-3)
    power = flat ** 2 * corner_hz * (math.atan(1e5 / corner_hz) - math.atan(10 / corner_hz))
    assert figures["vn_rms_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=5e-3)


# bad input

@pytest.mark.parametrize("deck, figure", [("dc.sp", "iq_ua"), ("slew.sp", "avg_v_per_us"),
                                          ("psrr.sp", "psrr_db"), ("noise.sp", "vn_nv")])
def test_missing_cell_file_fails(tmp_path, deck, figure):
    with pytest.raises(bench.BenchError, match="does not exist"):
        run(deck, "no_such_cell.spice", tmp_path, [figure])


@pytest.mark.parametrize("cell", ["bench_garbled.spice", "bench_no_value.spice"])
@pytest.mark.parametrize("deck, figure", [("dc.sp", "iq_ua"), ("slew.sp", "avg_v_per_us"),
                                          ("psrr.sp", "psrr_db"), ("noise.sp", "vn_nv")])
def test_garbled_cell_fails(tmp_path, deck, figure, cell):
    with pytest.raises(ngspice.SimulationError, match="ngspice reported"):
        run(deck, cell, tmp_path, [figure])


@pytest.mark.parametrize("deck, figures, message", [
    ("psrr.sp", PSRR, "output carries no ripple"),
    ("noise.sp", NOISE, "noise density is not positive"),
])
def test_ideal_cell_prints_no_figure(tmp_path, deck, figures, message):
    # an ideal follower has neither ripple nor noise at its output, and no logarithm of 0
    with pytest.raises(ngspice.SimulationError, match=message):
        run(deck, "bench_offset_plus.spice", tmp_path, figures)
    assert printed(tmp_path, figures) == []


@pytest.mark.parametrize("deck, figures", [("psrr.sp", PSRR), ("noise.sp", NOISE)])
def test_failed_analysis_prints_no_figure(tmp_path, deck, figures):
    with pytest.raises(ngspice.SimulationError, match="operating point failed"):
        run(deck, "bench_no_operating_point.spice", tmp_path, figures)
    assert printed(tmp_path, figures) == []


@pytest.mark.parametrize("deck, patch, cell, figures, message", [
    ("psrr.sp", "psrr_short_sweep.patch", "psrr_supply_fraction.spice", PSRR, "does not hold 1, 10 and 100 kHz"),
    ("noise.sp", "noise_short_sweep.patch", "noise_series_resistor.spice", NOISE, "is not 10 Hz to 100 kHz"),
    ("noise.sp", "noise_wide_sweep.patch", "noise_series_resistor.spice", NOISE, "is not 10 Hz to 100 kHz"),
])
def test_sweep_without_its_frequencies_prints_no_figure(tmp_path, deck, patch, cell, figures, message):
    copy = tmp_path / deck
    shutil.copyfile(BENCHES / deck, copy)
    subprocess.run(["patch", "-s", str(copy), str(FAULTS / patch)], check=True)
    cells = {"clqc": CASES / cell} | {
        name: BENCHES.parent / "cells" / f"{name}.spice" for name in ("clqc_pair", "clqc_cm")}
    with pytest.raises(ngspice.SimulationError, match=message):
        bench.run(copy, tmp_path / "run", figures, cells=cells)
    assert printed(tmp_path / "run", figures) == []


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
