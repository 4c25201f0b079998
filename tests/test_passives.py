import re
import subprocess
from pathlib import Path

import pytest

from hulq import bias, design, kit, model, ngspice, size
from hulq.layout import build, capacitor, resistor

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SOURCE = "designs/clqc.json and specs/cells.toml"
LIMIT = build.settings(ROOT / "specs" / "cells.toml").limit


# segment rule

@pytest.mark.parametrize("length", [20.0, 80.0, 80.01, *size.SPACE["rb_length"]])
def test_segments_add_up_to_the_strip(length):
    count, segment = design.segments(length)
    assert segment <= design.SEGMENT_MAX
    assert round(segment * 100) == pytest.approx(segment * 100, abs=1e-9)

    # the sum of the segments' squares is the strip's
    width = 0.5
    assert count * segment / width == pytest.approx(length / width, rel=1e-12)


def test_design_rb_is_eight_segments(first_cut):
    assert design.segments(first_cut.resistors["rb"].l) == (8, 62.5)
    assert design.segments(80.0) == (1, 80.0)


@pytest.mark.parametrize("length, message", [
    (500.005, "not on the 10 nm grid"),
    (500.21, "cannot be split"),
    (80.09, "cannot be split"),
    (0.49, "cannot be split"),
])
def test_length_that_cannot_be_split_is_refused(length, message):
    with pytest.raises(design.DesignError, match=message):
        design.segments(length)


def test_design_with_an_unsplittable_rb_fails():
    with pytest.raises(design.DesignError, match=r"resistors\.rb\.l: 500\.21 um cannot be split"):
        design.load(CASES / "design_rb_unsplit.json")


def test_cell_refuses_a_segment_past_the_maximum():
    resistor.Plan(0.5, 80.0, 1, LIMIT)
    with pytest.raises(build.LayoutError, match="longer than the 80 um"):
        resistor.Plan(0.5, 80.01, 1, LIMIT)
    with pytest.raises(build.LayoutError, match="beyond the rows"):
        resistor.Plan(0.5, 62.5, 8, 60.0)


# resistance

def kit_values():
    """rppd's sheet resistance (cornerRES.lib, res_typ), its width offsets (the weff of the rppd
    subcircuit and the model card's xw, both 6 nm) and its end resistance (rzspec over w at each
    end, resistors_mod.lib)"""
    corners = (kit.models() / "cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB res_typ\n(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    assert typical, "cornerRES.lib has no res_typ section"
    sheet = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", typical[1])
    cards = (kit.models() / "resistors_mod.lib").read_text()
    rppd = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", cards, re.MULTILINE | re.DOTALL)
    assert sheet and rppd, "the kit's rppd cards have moved"
    values = {"sheet": float(sheet[1])}
    for key, pattern in (("weff", r"\+weff=w\+([0-9.eE+-]+)"), ("xw", r"\+xw=([0-9.eE+-]+)"),
                         ("rzspec", r"\+rzspec=([0-9.eE+-]+)")):
        found = re.search(pattern, rppd[1])
        assert found, f"resistors_mod.lib: no {key} in rppd"
        values[key] = float(found[1])
    return values


def hand_ohm(width_um, length_um, values):
    # weff is given in m and xw in um, as r3_cmc reads it
    width = width_um + values["weff"] * 1e6 + values["xw"]
    ends = 2 * values["rzspec"] / (width_um * 1e-6)
    return values["sheet"] * length_um / width + ends


def test_hand_resistance_of_one_segment(tmp_path, first_cut):
    part = first_cut.resistors["rb"]
    _, length = design.segments(part.l)
    deck = f"""* one segment of rb
.lib cornerRES.lib res_typ
.temp 27
vtop top 0 0.3
xr top 0 0 rppd w={part.w:g}u l={length:g}u
.control
op
let resistance = 0.3 / abs(i(vtop))
print resistance
.endc
.end
"""
    measured = ngspice.simulate(deck, tmp_path, ["resistance"], name="segment.sp")["resistance"]
    values = kit_values()
    assert hand_ohm(part.w, length, values) == pytest.approx(measured, rel=0.05)

    # the same bar with the sheet resistance taken twice over
    doubled = {**values, "sheet": 2 * values["sheet"]}
    assert abs(hand_ohm(part.w, length, doubled) / measured - 1) > 0.05


def test_bias_and_model_read_rb_as_segments(solved_tables, first_cut):
    part = first_cut.resistors["rb"]
    count, length = design.segments(part.l)
    segmented = count * solved_tables.resistance("typ", 27.0, part.w, length)
    strip = solved_tables.resistance("typ", 27.0, part.w, part.l)
    assert segmented == pytest.approx(count * hand_ohm(part.w, length, kit_values()), rel=0.005)
    assert segmented - strip == pytest.approx(7 * 2 * kit_values()["rzspec"] / 0.5e-6, rel=0.05)

    condition = bias.Condition("tt", 27, 3.3)
    solution = bias.solve(first_cut, solved_tables, condition, 0.05)
    read = solution.nodes["rb"] / (solution.devices["mb3"]["id_ua"] * 1e-6)
    assert read == pytest.approx(segmented, rel=1e-6)
    [prediction] = model.predict(first_cut, solved_tables, condition, ["10p"], None)
    assert prediction.values["Rb"] == pytest.approx(segmented, rel=1e-9)


# schematics

def body(text, name):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[-1] == f".ends {name}"
    return lines


def test_resistor_schematic(first_cut):
    lines = body(resistor.schematic(first_cut.resistors["rb"], SOURCE), resistor.NAME)
    assert lines[0] == ".subckt clqc_rb rb vss"
    segments = [line.split() for line in lines[1:-1]]
    assert len(segments) == 8
    assert [words[1] for words in segments] == ["rb"] + [f"rb_{index}" for index in range(1, 8)]
    assert [words[2] for words in segments] == [f"rb_{index}" for index in range(1, 8)] + ["vss"]
    assert {" ".join(words[3:]) for words in segments} == {"vss rppd w=0.5u l=62.5u"}


def test_netlist_holds_the_cell_segments(first_cut):
    cell = body(resistor.schematic(first_cut.resistors["rb"], SOURCE), resistor.NAME)[1:-1]
    netlist = [line for line in (ROOT / "cells" / "clqc.spice").read_text().splitlines()
               if line.startswith("xrb")]
    assert netlist == cell


def test_capacitor_schematic(first_cut):
    made = capacitor.cell(first_cut, ROOT / "specs" / "cells.toml", SOURCE)
    assert body(made.schematic, capacitor.NAME)[:-1] == [".subckt clqc_cm2 top bot",
                                                          "xc1_1 top bot cap_cmim w=13.5u l=13.5u"]
    assert made.report["units"] == 1


def test_committed_schematics_are_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    made, _ = build.cells("designs/clqc.json", "specs/cells.toml")
    chosen = {cell.name: cell for cell in made}
    for name in (resistor.NAME, capacitor.NAME):
        assert chosen[name].schematic == (ROOT / "cells" / f"{name}.spice").read_text(), name


# EXTBlock

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strips")
    subprocess.run(["klayout", "-b", "-r", str(CASES / "extblock_strips.py"), "-rd", f"folder={folder}"],
                   check=True, capture_output=True)
    return folder


def test_extblock_joins_close_strips(cases):
    assert resistor.add_extblock(cases / "close.gds") == 1
    assert resistor.add_extblock(cases / "apart.gds") == 2


def test_extblock_fails_without_a_resistor(cases):
    with pytest.raises(build.LayoutError, match="no PolyRes"):
        resistor.add_extblock(cases / "bare.gds")


def test_extblock_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(build.LayoutError, match="no such GDS"):
        resistor.add_extblock(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((CASES / "extblock_garbled.txt").read_bytes())
    with pytest.raises(build.LayoutError, match="wrote nothing"):
        resistor.add_extblock(garbled)


def test_extblock_fails_without_klayout(tmp_path, monkeypatch):
    target = tmp_path / "strips.gds"
    target.write_bytes(b"")
    monkeypatch.setattr(resistor.shutil, "which", lambda name: None)
    with pytest.raises(build.LayoutError, match="klayout is not on PATH"):
        resistor.add_extblock(target)


# layout

def test_passives_are_drawn(tmp_path, first_cut):
    made = [resistor.cell(first_cut, LIMIT, SOURCE),
            capacitor.cell(first_cut, ROOT / "specs" / "cells.toml", SOURCE)]
    build.write(made, tmp_path / "build", tmp_path / "cells")
    for cell in made:
        assert (tmp_path / "build" / "gds" / f"{cell.name}.gds").stat().st_size > 0

    # the step has already run once; a second pass finds the one merged area it drew
    assert resistor.add_extblock(tmp_path / "build" / "gds" / "clqc_rb.gds") == 1
