import json
import math
import re
import shutil
from dataclasses import replace
from functools import cache, partial
from pathlib import Path

import numpy as np
import pytest

from hulq import gmid, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "clqc.toml"
BUILD = ROOT / "build" / "gmid"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# L and finger width (um), ID/W (A/m), VDS and VSB (V), near mc1 and mp1a of the first cut
POINTS = {
    "sg13_hv_nmos": (1.0, 10.0, 0.37, 1.3, 0.4),
    "sg13_hv_pmos": (3.0, 9.0, 0.23, 1.3, 0.0),
}

DECK = gmid.Deck("sg13_hv_nmos", "tt", 27.0, 1.0)


# the built tables are read, never rebuilt here, so a missing build fails every test that needs it

@cache
def specification():
    return gmid.settings(SPEC)


@cache
def tables():
    return gmid.Tables(BUILD, specification())


def point_table(device, temperature=27.0):
    length, finger_width, *_ = POINTS[device]
    return tables().device(device, "tt", temperature, length, finger_width)


# settings() wants ten VGS steps or more, so the small sweeps are made by replacing fields
def small_settings(**changes):
    devices = {device: {"lengths": (1.0,), "finger_widths": (2.0,)} for device in gmid.SIGNS}
    values = dict(vgs_step=0.05, vgs_max=0.1, vds=(0.5, 1.0), vsb=(0.0,), devices=devices)
    values.update(changes)
    return replace(specification(), **values)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def refusal(lookup):
    with pytest.raises(gmid.GmidError) as caught:
        lookup()
    return str(caught.value)


def swept_range(message):
    match = re.search(r"outside the swept (\S+) to (\S+)", message)
    assert match, message
    return float(match[1]), float(match[2])


# second simulation

def operating_point(folder, device, temperature, length, finger_width, vgs, vds, vsb, fingers=2):
    """ID, gm, Cgg, Cgd, Cdb and Cdg of a device; gm and the capacitances come from the currents
    at 10 kHz of one copy driven at the gate and one driven at the drain, each with its own bulk.
    ctrans is the operating point's cdg less cgd of the copy driven at the gate."""
    sign = gmid.SIGNS[device]
    instance = f"{device} w={fingers * finger_width:g}u l={length:g}u ng={fingers}"
    text = f"""* {device} at one bias point, {fingers} fingers
.lib cornerMOShv.lib mos_tt
.temp {temperature:g}

vg g 0 {sign * vgs:.6f} ac 1
vd d 0 {sign * vds:.6f}
vb b 0 {-sign * vsb:.6f}
x1 d g 0 b {instance}

vg2 g2 0 {sign * vgs:.6f}
vd2 d2 0 {sign * vds:.6f} ac 1
vb2 b2 0 {-sign * vsb:.6f}
x2 d2 g2 0 b2 {instance}

.control
op
let drain = abs(i(vd))
let ctrans = @n.x1.n{device}[cdg] - @n.x1.n{device}[cgd]
print drain ctrans
ac lin 1 10k 10k
let gm = abs(real(i(vd)))
let cgg = abs(imag(i(vg))) / (2 * pi * 10k)
let cgd = abs(imag(i(vg2))) / (2 * pi * 10k)
let cdb = abs(imag(i(vb2))) / (2 * pi * 10k)
let cdg = abs(imag(i(vd))) / (2 * pi * 10k)
print gm cgg cgd cdb cdg
.endc
.end
"""
    return ngspice.simulate(text, folder, ["drain", "gm", "cgg", "cgd", "cdb", "cdg", "ctrans"],
                            name="point.sp")


def test_tables_are_built_from_the_specification():
    assert tables().manifest["decks"] == [deck.name for deck in gmid.decks(specification())]


@pytest.mark.parametrize("temperature", [27.0, 125.0])
@pytest.mark.parametrize("device", list(POINTS))
def test_current_and_gm_match_a_second_simulation(tmp_path, device, temperature):
    length, finger_width, density, vds, vsb = POINTS[device]
    point = point_table(device, temperature).at_density(density, vds, vsb)
    assert vds > point["vdsat"] + 0.3

    measured = operating_point(tmp_path, device, temperature, length, finger_width, point["vgs"], vds, vsb)
    width = 2 * finger_width * 1e-6
    assert measured["drain"] == pytest.approx(density * width, rel=0.01)
    assert measured["gm"] == pytest.approx(point["gm"] * width, rel=0.01)


# the kit's overlap and drain junction do not scale with the finger count, so odd and even
# counts and a long row are checked against the table's one- and two-finger fit
@pytest.mark.parametrize("fingers", [1, 3, 20])
@pytest.mark.parametrize("device", list(POINTS))
def test_capacitances_match_an_ac_measurement(tmp_path, device, fingers):
    length, finger_width, density, vds, vsb = POINTS[device]
    point = point_table(device).at_density(density, vds, vsb)
    measured = operating_point(tmp_path, device, 27.0, length, finger_width, point["vgs"], vds, vsb,
                               fingers)
    table = gmid.capacitances(point, finger_width * 1e-6, fingers)
    for name in ("cgg", "cgd", "cdb"):
        # approx would otherwise allow 1 pF absolute
        assert measured[name] == pytest.approx(table[name], rel=0.02, abs=0), name

    # the drain takes more charge from the gate than the gate from the drain, by ctrans. ngspice's
    # ac current parts from the operating point's figure by a share that grows with the finger
    # count (8 % at 20 nmos fingers here), which the tables do not hold, so that bar is 10 %
    assert measured["ctrans"] == pytest.approx(table["ctrans"], rel=0.02, abs=0)
    assert measured["cdg"] - measured["cgd"] == pytest.approx(table["ctrans"], rel=0.1, abs=0)


# gm/ID in weak inversion by hand (design review D4)

def weak_inversion_error(cold, hot):
    """gm/ID of the hot table against 1/(n UT) at 125 C, with n from the cold table's slope"""
    step = cold.at_density(1e-3, 1.0)["vgs"] - cold.at_density(1e-4, 1.0)["vgs"]
    slope = step / (thermal_voltage(27) * math.log(10))
    return hot.at_density(3e-4, 1.0)["gm_id"] * slope * thermal_voltage(125) - 1


@pytest.mark.parametrize("device", list(POINTS))
def test_weak_inversion_gm_id_follows_the_temperature(device):
    cold, hot = point_table(device, 27.0), point_table(device, 125.0)
    assert abs(weak_inversion_error(cold, hot)) < 0.10

    # a 125 C table swept at 27 C must fail the same check
    assert weak_inversion_error(cold, cold) > 0.20


# rppd

def test_rppd_matches_a_second_simulation_and_the_sheet_resistance(tmp_path):
    resistance = tables().resistance("typ", 27.0, 0.5, 500.0)
    text = """* rppd strip, 0.5 um by 500 um
.lib cornerRES.lib res_typ
.temp 27
vtop top 0 1
xr top 0 0 rppd w=0.5u l=500u
.control
op
let resistance = 1 / abs(i(vtop))
print resistance
.endc
.end
"""
    measured = ngspice.simulate(text, tmp_path, ["resistance"], name="rppd.sp")["resistance"]
    assert resistance == pytest.approx(measured, rel=0.005)
    assert resistance == pytest.approx(260.0 * 500.0 / 0.5, rel=0.05)


# lookup range

def test_lookup_refuses_a_density_outside_the_sweep():
    table = point_table("sg13_hv_nmos")
    low, high = swept_range(refusal(lambda: table.at_density(1e-30, 1.3, 0.4)))
    table.at_density(low * 1.01, 1.3, 0.4)
    table.at_density(high / 1.01, 1.3, 0.4)
    for density in (low / 1.01, high * 1.01):
        message = refusal(lambda: table.at_density(density, 1.3, 0.4))
        assert message.startswith(table.name)
        assert f"ID/W {density:.4g} A/m lies outside the swept" in message


@pytest.mark.parametrize("axis, edge, outside", [
    ("VDS", 0.02, 0.019),
    ("VDS", 3.6, 3.601),
    ("VSB", 0.0, -0.001),
    ("VSB", 1.5, 1.501),
])
def test_lookup_refuses_a_bias_outside_the_sweep(axis, edge, outside):
    table = point_table("sg13_hv_nmos")
    bias = {"vds": 1.3, "vsb": 0.0}
    table.at_density(0.01, **{**bias, axis.lower(): edge})
    message = refusal(lambda: table.at_density(0.01, **{**bias, axis.lower(): outside}))
    assert f"{axis} {outside:g} V lies outside the swept" in message


def test_lookup_refuses_a_gate_voltage_outside_the_sweep():
    table = point_table("sg13_hv_nmos")
    low, high = swept_range(refusal(lambda: table.at_vgs(-1.0, 1.3, 0.4)))
    table.at_vgs(low + 0.001, 1.3, 0.4)
    table.at_vgs(high - 0.001, 1.3, 0.4)
    for vgs in (low - 0.001, high + 0.001):
        message = refusal(lambda: table.at_vgs(vgs, 1.3, 0.4))
        assert f"VGS {vgs:g} V lies outside the swept" in message


@pytest.mark.parametrize("corner, temperature, length, finger_width, message", [
    ("tt_stat", 27.0, 1.0, 10.0, "no such MOS corner; the tables hold ff, fs, sf, ss, tt"),
    ("tt", 85.0, 1.0, 10.0, "temperature 85 is not swept; the tables hold -40, 27, 125"),
    ("tt", 27.0, 1.5, 10.0, "L 1.5 is not swept"),
    ("tt", 27.0, 1.0, 3.0, "finger width 3 is not swept"),
])
def test_lookup_refuses_a_device_that_is_not_swept(corner, temperature, length, finger_width, message):
    with pytest.raises(gmid.GmidError, match=re.escape(message)):
        tables().device("sg13_hv_nmos", corner, temperature, length, finger_width)


@pytest.mark.parametrize("length", [19.0, 1001.0])
def test_resistance_refuses_a_length_outside_the_sweep(length):
    with pytest.raises(gmid.GmidError, match=f"length {length:g} um lies outside the swept 20 to 1000 um"):
        tables().resistance("typ", 27.0, 0.5, length)



# cap_cmim plates against the kit's area and perimeter coefficients: 1.5 fF/um2 and 40 aF/um in
# cap_typ, the area part 0.9 and 1.1 times that in cap_bcs and cap_wcs
@pytest.mark.parametrize("section, area", [("typ", 1.5e-15), ("bcs", 1.35e-15), ("wcs", 1.65e-15)])
@pytest.mark.parametrize("width, length", [(26.0, 26.0), (12.5, 12.5), (8.0, 40.0)])
def test_capacitor_matches_the_plate(section, area, width, length):
    expected = area * width * length + 40e-18 * 2 * (width + length)
    assert tables().capacitor(section, 27.0, width, length) == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("width, length", [(4.9, 26.0), (26.0, 50.1)])
def test_capacitor_refuses_a_plate_outside_the_sweep(width, length):
    with pytest.raises(gmid.GmidError, match="outside the swept 5 to 50 um"):
        tables().capacitor("typ", 27.0, width, length)


def test_capacitor_refuses_an_unknown_section():
    with pytest.raises(gmid.GmidError, match="no such capacitor section"):
        tables().capacitor("nokit", 27.0, 26.0, 26.0)


# broken tables

def copy_build(folder, table=True):
    (folder / "tables").mkdir(parents=True)
    shutil.copyfile(BUILD / "tables.json", folder / "tables.json")
    path = folder / "tables" / f"{DECK.name}.npz"
    if table:
        shutil.copyfile(BUILD / "tables" / path.name, path)
    return path


def lookup(folder, settings=None):
    return gmid.Tables(folder, settings).device("sg13_hv_nmos", "tt", 27.0, 1.0, 10.0)


def test_missing_table_fails(tmp_path):
    copy_build(tmp_path, table=False)
    with pytest.raises(gmid.GmidError, match=f"{DECK.name}.npz: no such table"):
        lookup(tmp_path)


def test_truncated_table_fails(tmp_path):
    path = copy_build(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(gmid.GmidError, match=f"{DECK.name}.npz: cannot be read"):
        lookup(tmp_path)


def test_table_with_nan_fails(tmp_path):
    path = copy_build(tmp_path)
    with np.load(path) as stored:
        data = stored["data"]
    data[-1, 2, 5, 100, gmid.QUANTITIES.index("gm")] = np.nan
    np.savez(path, data=data)
    with pytest.raises(gmid.GmidError, match="finger 10 um: the table holds a value that is not finite"):
        lookup(tmp_path)


def test_missing_manifest_fails(tmp_path):
    copy_build(tmp_path)
    (tmp_path / "tables.json").unlink()
    with pytest.raises(gmid.GmidError, match="no gm/ID tables; build them with make"):
        lookup(tmp_path, specification())


def test_manifest_from_other_settings_fails(tmp_path):
    copy_build(tmp_path)
    manifest = tmp_path / "tables.json"
    other = replace(specification(), vds=specification().vds[:-1])
    record = json.loads(manifest.read_text())
    record.update(settings=other.record(), fingerprint=gmid.fingerprint(other))
    manifest.write_text(json.dumps(record))
    with pytest.raises(gmid.GmidError, match="built from other settings"):
        lookup(tmp_path, specification())


# parsing

# one finger width of 2 um, VSB 0, VDS 0.5 and 1.0 V, VGS 0 to 0.1 V, with a drain junction of
# 2 fF/um2 and 0.5 fF/um
WIDTH = 2e-6
JUNCTION = (2e-3, 5e-10)


def sweep_rows():
    (area1, perimeter1), (area2, perimeter2) = gmid.drain(WIDTH, 1), gmid.drain(WIDTH, 2)
    junction1 = JUNCTION[0] * area1 + JUNCTION[1] * perimeter1
    junction2 = JUNCTION[0] * area2 + JUNCTION[1] * perimeter2
    rows = []
    for vds, rise in ((0.5, 1.0), (1.0, 1.02)):
        for step, current in enumerate((1e-12, 6e-12, 36e-12)):
            current *= rise
            gate = 2e-15 + step * 1e-16
            raw = {"id": current, "gm": 28 * current, "gmb": 7 * current, "gds": 0.1 * current,
                   "vdsat": 0.05, "cgg1": gate, "cgd1": 5e-16, "cgs1": 9e-16, "cbd1": 1e-17,
                   "cjd1": junction1, "cgg2": 1.9 * gate, "cgd2": 9e-16, "cgs2": 1.8e-15,
                   "cjd2": junction2, "ctrans1": 3e-16}
            rows.append([f"{value:.12e}" for value in [0.05 * step, vds, 0.0]
                         + [raw[name] for name in gmid.RAW]])
    return rows


def sweep_file(folder, rows):
    path = folder / "sweep.txt"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    return path


def test_parse_reduces_per_finger_width(tmp_path):
    data = gmid.parse(sweep_file(tmp_path, sweep_rows()), DECK, small_settings())
    assert data.shape == (1, 1, 2, 3, len(gmid.QUANTITIES))
    quantity = {name: data[0, 0, ..., slot] for slot, name in enumerate(gmid.QUANTITIES)}
    same = partial(np.testing.assert_allclose, rtol=1e-9)
    same(quantity["id"], [[0.5e-6, 3.0e-6, 18.0e-6], [0.51e-6, 3.06e-6, 18.36e-6]])
    same(quantity["gm"][1, 2], 28 * 18.36e-6)
    same(quantity["vdsat"], 0.05)

    # two fingers less one per finger, and twice one less two at the ends
    same(quantity["cgg"][0, 2], 0.9 * 2.2e-15 / WIDTH)
    same(quantity["cgg_end"][0, 2], 0.1 * 2.2e-15)
    same(quantity["cgd"], 4e-16 / WIDTH)
    same(quantity["cgd_end"], 1e-16)
    same(quantity["cgs_end"], 0.0, atol=1e-30)
    same(quantity["cdb"], 1e-17 / WIDTH)
    same(quantity["cj_area"], JUNCTION[0])
    same(quantity["cj_perimeter"], JUNCTION[1])
    same(quantity["ctrans"], 3e-16 / WIDTH)


def test_capacitances_follow_the_finger_count():
    point = {"cgg": 1e-9, "cgg_end": 1e-16, "cgd": 2e-10, "cgd_end": 0.0, "cgs": 5e-10,
             "cgs_end": 0.0, "cdb": 1e-11, "cj_area": JUNCTION[0], "cj_perimeter": JUNCTION[1],
             "ctrans": 3e-10}
    # 3 fingers of 2 um: drain 2 um by (0.34 + 0.38) um, perimeter 2 (2 x 2 + 0.34 + 0.38) um
    three = gmid.capacitances(point, WIDTH, 3)
    assert three["cgg"] == pytest.approx(1e-9 * 6e-6 + 1e-16, rel=1e-12)
    assert three["ctrans"] == pytest.approx(3e-10 * 6e-6, rel=1e-12)
    assert three["cdb"] == pytest.approx(1e-11 * 6e-6 + 2e-3 * 1.44e-12 + 5e-10 * 9.44e-6, rel=1e-12)
    # 4 fingers: two inner drains, 2 um by 0.19 um a finger, perimeter (2 + 0.38) um a finger
    four = gmid.capacitances(point, WIDTH, 4)
    assert four["cdb"] == pytest.approx(1e-11 * 8e-6 + 2e-3 * 1.52e-12 + 5e-10 * 9.52e-6, rel=1e-12)


def broken(rows, kind):
    rows = [list(row) for row in rows]
    if kind == "truncated":
        rows[-1] = rows[-1][:-1]
    elif kind == "garbled":
        rows[2][4] = "x1.0e-12"
    elif kind == "nan":
        rows[2][4] = "nan"
    elif kind == "off_grid":
        rows[4][1] = "7.0e-01"
    elif kind == "falling":
        rows[1][3], rows[2][3] = rows[2][3], rows[1][3]
    return rows


@pytest.mark.parametrize("kind, message", [
    ("truncated", "holds 107 values, not 6 rows of 18"),
    ("garbled", "holds a value that is not a number"),
    ("nan", "holds a value that is not finite"),
    ("off_grid", "is not on the swept grid of VSB, VDS and VGS"),
    ("falling", "the drain current does not rise with VGS"),
])
def test_parse_refuses_a_broken_sweep(tmp_path, kind, message):
    path = sweep_file(tmp_path, broken(sweep_rows(), kind))
    with pytest.raises(gmid.GmidError, match=message) as caught:
        gmid.parse(path, DECK, small_settings())
    assert str(caught.value).startswith(f"{DECK.name}: ")


def test_parse_refuses_a_missing_sweep(tmp_path):
    with pytest.raises(gmid.GmidError, match=f"{DECK.name}: no output sweep.txt"):
        gmid.parse(tmp_path / "sweep.txt", DECK, small_settings())


# failed decks and builds

@pytest.mark.parametrize("case, message", [
    ("gmid_deck_error.sp", "ngspice reported"),
    ("gmid_deck_one_sweep.sp", "1 sweeps ran, not 2"),
])
def test_failed_deck_names_the_deck(tmp_path, monkeypatch, case, message):
    monkeypatch.setattr(gmid, "render", lambda deck, settings, output="sweep.txt": (CASES / case).read_text())
    with pytest.raises(gmid.GmidError, match=message) as caught:
        gmid.run_deck(DECK, small_settings(), tmp_path)
    assert str(caught.value).startswith(f"{DECK.name}: ")
    assert not (tmp_path / "tables").exists()


def test_failed_build_leaves_no_manifest(tmp_path, monkeypatch):
    devices = {device: {"lengths": (1.0,), "finger_widths": (4.0,)} for device in gmid.SIGNS}
    settings = small_settings(corners={"tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"}},
                              temperatures=(27.0,),
                              vgs_max=2.0, vds=(1.0,), devices=devices, workers=1)
    gmid.build(settings, tmp_path, report=lambda line: None)
    assert gmid.Tables(tmp_path, settings).manifest["decks"] == [
        "sg13_hv_nmos_tt_27_l1", "sg13_hv_pmos_tt_27_l1", "rppd_typ_27", "cap_cmim_typ_27"]

    # the pmos deck breaks on the second build, and the manifest of the first must not survive
    render = gmid.render

    def broken(deck, settings, output="sweep.txt"):
        if deck.device == "sg13_hv_pmos":
            return (CASES / "gmid_deck_error.sp").read_text()
        return render(deck, settings, output)

    monkeypatch.setattr(gmid, "render", broken)
    with pytest.raises(gmid.GmidError, match="sg13_hv_pmos_tt_27_l1: "):
        gmid.build(settings, tmp_path, report=lambda line: None)
    assert not (tmp_path / "tables.json").exists()


# specification

@pytest.mark.parametrize("case, message", [
    ("gmid_no_table.toml", "no [gmid] table"),
    ("gmid_unknown_key.toml", "gmid: unknown key vgs_min"),
    ("gmid_lengths_fall.toml", "gmid.sg13_hv_nmos.lengths: the values must rise strictly"),
    ("gmid_temperatures.toml", "gmid.temperatures: the limits need -40 C too"),
    ("gmid_nokit.toml", "kit 'nokit' is not supported"),
])
def test_bad_specification_is_refused(case, message):
    with pytest.raises(gmid.GmidError, match=re.escape(message)):
        gmid.settings(CASES / case)
