import dataclasses
import re
from pathlib import Path

import pytest

from hulq import __main__ as command
from hulq import design
from hulq.layout import build, current, row, top
from hulq.layout.cell import LayoutError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "clqc.json"
SPEC = ROOT / "specs" / "cells.toml"


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def whole():
    made, _ = build.cells(DESIGN, SPEC)
    return made[-1]


def overlaps(first, second, gap=0):
    return not (first[2] + gap <= second[0] or second[2] + gap <= first[0] or
                first[3] + gap <= second[1] or second[3] + gap <= first[1])


def replan(sized, **changes):
    """the top plan again, with some of [clqc_top] changed"""
    made, _ = build.cells(DESIGN, SPEC)
    plan = made[-1].plan
    chosen = dataclasses.replace(top.settings(SPEC), **changes)
    placed = [dataclasses.replace(cell, x=0, y=0) for cell in plan.cells]
    return top.Plan(placed, sized, chosen, build.densities()[1])


# cut arrays, against Magic's rule counted by hand

@pytest.mark.parametrize("layer, width, height, count", [
    ("via2", 200, 400, 1),
    ("via2", 200, 200, 1),
    ("via2", 200, 1300, 3),
    ("via2", 1400, 1300, 9),
    ("via3", 2800, 400, 7),
    ("via3", 2800, 1300, 21),
    ("via2", 609, 200, 1),
    ("via2", 610, 200, 2),
    ("via2", 1500, 1500, 9),
    ("via5", 900, 900, 1),
    ("via5", 1460, 620, 2),
])
def test_cuts_by_hand(layer, width, height, count):
    assert top.cuts(layer, width, height) == count


# placement

def test_every_cell_once_in_one_column(whole):
    plan = whole.plan
    names = [cell.name for cell in plan.cells]
    assert len(names) == len(set(names)) == 16
    outlines = [cell.outline() for cell in plan.cells]
    for index, first in enumerate(outlines):
        for second in outlines[index + 1:]:
            assert not overlaps(first, second, plan.gap - 1)
    bottoms = [outline[1] for outline in outlines]
    assert bottoms == sorted(bottoms)


def test_order_of_the_plan(whole):
    names = [cell.name for cell in whole.plan.cells]
    assert names[0] == "clqc_cm" and names[-1] == "clqc_rb"
    assert names.index("clqc_pair") < names.index("clqc_cm2")
    assert names.index("clqc_n8x4_1") < names.index("clqc_pair") < names.index("clqc_n1x10_1")


def test_east_sides_line_up_but_cm2_clears_the_straps(whole):
    plan = whole.plan
    for cell in plan.cells:
        if cell.name != "clqc_cm2":
            assert cell.outline()[2] == plan.east
    cm2 = next(cell for cell in plan.cells if cell.name == "clqc_cm2").outline()
    for strap in plan.straps.values():
        assert cm2[2] + top.CAPACITOR_CLEAR <= strap[0]
        assert strap[1] < cm2[1] and strap[3] > cm2[3]


def test_straps_cross_every_rail(whole):
    plan = whole.plan
    for cell in plan.cells:
        if not cell.rail:
            continue
        strap = plan.straps[cell.rail]
        for reach in cell.reaches:
            if reach.net == cell.rail:
                x1, y1, x2, y2 = cell.move(reach.rect)
                assert x1 <= strap[0] and x2 >= strap[2] and strap[1] <= y1 and strap[3] >= y2


def test_tracks_in_the_listed_order(whole):
    plan = whole.plan
    lefts = [plan.trunks[net][0] for net in top.settings(SPEC).tracks]
    assert lefts == sorted(lefts)
    assert lefts[0] == plan.east + top.CHANNEL_CLEAR
    assert plan.trunks["out"][2] - plan.trunks["out"][0] == 1500
    assert plan.trunks["v2"][2] - plan.trunks["v2"][0] == top.TRUNK
    assert {"dgs", "dgo"} == plan.local


def test_rotated_resistor_by_hand(whole):
    rb = next(cell for cell in whole.plan.cells if cell.name == "clqc_rb")
    x1, y1, x2, y2 = rb.bbox
    assert rb.outline() == (y1 + rb.x, -x2 + rb.y, y2 + rb.x, -x1 + rb.y)


# wiring

def test_stub_of_every_net(whole):
    plan = whole.plan
    stubs = [rect for kind, layer, rect in plan.shapes_list if layer == "m3"]
    for net, trunk in plan.trunks.items():
        assert any(rect[0] < trunk[0] and rect[2] > trunk[2] and trunk[1] <= rect[1] and rect[3] <= trunk[3]
                   for rect in stubs), net


def test_no_two_stubs_touch(whole):
    stubs = [rect for kind, layer, rect in whole.plan.shapes_list if layer == "m3"]
    for index, first in enumerate(stubs):
        for second in stubs[index + 1:]:
            if first[1] == second[1] and first[3] == second[3] and overlaps(first, second):
                continue
            assert not overlaps(first, second) or first[0] == second[0], (first, second)


def test_unknown_order_entry(sized):
    entries = top.settings(SPEC).order + ["mx9"]
    with pytest.raises(LayoutError, match="mx9 names no device or part of a cell"):
        replan(sized, order=entries)


def test_order_must_place_every_cell(sized):
    entries = [entry for entry in top.settings(SPEC).order if entry != "rb"]
    with pytest.raises(LayoutError, match="no entry places clqc_rb"):
        replan(sized, order=entries)


def test_track_missing(sized):
    tracks = [net for net in top.settings(SPEC).tracks if net != "v2"]
    with pytest.raises(LayoutError, match="no track for v2"):
        replan(sized, tracks=tracks)


def test_track_of_no_net(sized):
    tracks = top.settings(SPEC).tracks + ["spare"]
    with pytest.raises(LayoutError, match="spare reaches no cell"):
        replan(sized, tracks=tracks)


@pytest.mark.parametrize("text, message", [
    ("[clqc_top]\norder = []\ntracks = ['a']\ngap = 2.0\n", "order must be a list of names"),
    ("[clqc_top]\norder = ['a', 'a']\ntracks = ['a']\ngap = 2.0\n", "names an entry twice"),
    ("[clqc_top]\norder = ['a']\ntracks = ['a']\n", "missing value for gap"),
    ("[clqc_top]\norder = ['a']\ntracks = ['a']\ngap = 2.0\nspare = 1\n", "unknown key spare"),
    ("[clqc_rows]\n", "no [clqc_top] table"),
])
def test_garbled_settings(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    path.write_text('kit = "ihp-sg13g2"\n' + text)
    with pytest.raises(LayoutError, match=re.escape(message)):
        top.settings(path)


# current paths

def test_routes_hold_on_the_sized_design(whole):
    assert whole.report["routes_short"] == []
    assert whole.report["routes"][-1] == "all 11 routes hold"


def test_mpl_routes_by_hand(whole):
    routes = {route.name: route for route in whole.plan.routes()}
    bus = routes["clqc_p0p5x10_1 vdd bus"]
    assert (bus.layer, bus.width_um, bus.via_layer, bus.vias, bus.current_ma) == ("Metal3", 1.5, "Via3", 21, 3.0)
    stub = routes["clqc_p0p5x10_1 mpl drain stubs"]
    assert (stub.width_um, stub.vias, stub.current_ma) == (0.25, 3, 0.5)
    trunk = routes["out trunk"]
    assert (trunk.layer, trunk.width_um, trunk.vias) == ("Metal2", 1.5, 9)


@pytest.mark.parametrize("ma, bus_nm, stub_nm", [(3.0, 1500, 250), (3.01, 1510, 260)])
def test_rows_widen_with_the_current(sized, ma, bus_nm, stub_nm):
    chosen = dataclasses.replace(build.settings(SPEC), currents={"mpl": ma})
    plan = next(plan for plan in build.plans(sized, chosen) if plan.spec.name == "clqc_p0p5x10_1")
    assert plan.bus_width(0, "vdd") == plan.bus_width(0, "out") == bus_nm
    assert plan.bus_width(0, "v3") == row.BUS
    unit = next(unit for unit in plan.units if unit.device == "mpl")
    assert plan.stub_width(unit, "d") == stub_nm and plan.stub_width(unit, "g") == 2 * row.VIA


def test_short_route_writes_nothing(tmp_path, capsys, monkeypatch):
    # a strap 5 nm narrower than the vdd current needs
    monkeypatch.setattr(top, "STRAP", 1495)
    status = command.main(["layout", str(DESIGN), "--spec", str(SPEC), "--build", str(tmp_path / "build"),
                           "--schematics", str(tmp_path / "cells")])
    captured = capsys.readouterr()
    assert status == 1
    assert "vdd strap" in captured.err
    assert "vdd vdd strap" in captured.out and "fails" in captured.out
    assert not any(tmp_path.iterdir())


def test_unknown_current_device(sized):
    chosen = dataclasses.replace(build.settings(SPEC), currents={"mx9": 1.0})
    with pytest.raises(LayoutError, match="mx9 is no device of the design"):
        build.plans(sized, chosen)


# the drawing

def test_script_places_and_labels(whole):
    body = whole.body
    for cell in whole.plan.cells:
        assert f"gds read {{../../gds/{cell.name}.gds}}" in body
        assert re.search(rf"^getcell {cell.name}( 90)? child 0 0 parent ", body, re.MULTILINE)
    ports = re.findall(r"^label (\w+) c (\w+)\nselect area label\nport make (\d+)$", body, re.MULTILINE)
    assert [(name, int(index)) for name, _, index in ports] == [
        ("vdd", 1), ("vss", 2), ("inp", 3), ("inn", 4), ("out", 5), ("ibias", 6)]
    labels = set(re.findall(r"^label (\w+) c m2$", body, re.MULTILINE))
    assert {"v2", "v3", "f1", "f2", "b"} <= labels


def test_top_has_no_schematic_of_its_own(whole):
    assert whole.schematic is None


def test_densities_of_the_rows():
    lef, table = build.densities()
    assert table == {"m2": 2.0, "m3": 2.0}
    assert isinstance(lef, current.Densities)


# guards from the review of the top cell (findings T2 to T8 in "Design review")

@pytest.mark.parametrize("ma, fails", [(4.08, False), (4.14, True)])
def test_widened_stubs_keep_metal2_space(sized, ma, fails):
    # 0.68 mA a finger draws 340 nm stubs 220 nm apart, 0.69 mA 350 nm stubs 200 nm apart
    chosen = dataclasses.replace(build.settings(SPEC), currents={"mpl": ma, "mnl": 1.2})
    if fails:
        with pytest.raises(row.RowError, match="200 nm apart, under the 210 nm"):
            build.plans(sized, chosen)
    else:
        build.plans(sized, chosen)


def test_every_current_net_has_a_route(monkeypatch):
    original = build.settings

    def without_mnl(path):
        return dataclasses.replace(original(path), currents={"mpl": 3.0})

    monkeypatch.setattr(build, "settings", without_mnl)
    with pytest.raises(LayoutError, match="no current is given for a route of vss"):
        build.cells(DESIGN, SPEC)


def test_missing_lef_ends_cleanly(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(current, "tech_lef", lambda: tmp_path / "nokit.lef")
    status = command.main(["layout", str(DESIGN), "--spec", str(SPEC), "--build", str(tmp_path / "build"),
                           "--schematics", str(tmp_path / "cells")])
    assert status == 1
    assert "nokit.lef" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_entry_that_places_nothing(sized):
    entries = top.settings(SPEC).order
    entries = entries[:entries.index("ms1") + 1] + ["ms2"] + entries[entries.index("ms1") + 1:]
    with pytest.raises(LayoutError, match="ms2 places nothing"):
        replan(sized, order=entries)


@pytest.mark.parametrize("gap, fails", [(1.79, True), (1.8, False)])
def test_gap_keeps_wells_apart(tmp_path, gap, fails):
    path = tmp_path / "cells.toml"
    path.write_text(f'kit = "ihp-sg13g2"\n[clqc_top]\norder = ["a"]\ntracks = ["a"]\ngap = {gap}\n')
    if fails:
        with pytest.raises(Exception, match="gap"):
            top.settings(path)
    else:
        assert top.settings(path).gap == gap


@pytest.mark.xfail(strict=True, reason="the rows order their buses by name after the rail, so out lies "
                   "beside v2 in clqc_n0p7x2_1 and beside v3 in clqc_p0p5x10_1 (design review T2, "
                   "hulq:miss:out_beside_gates)")
def test_out_bus_beside_no_high_impedance_node(whole):
    quiet = {"v2", "v3", "b", "f1", "f2"}
    for cell in whole.plan.cells:
        plan = cell.plan
        if not isinstance(plan, row.Plan):
            continue
        for line in range(plan.spec.lines):
            buses = sorted((bus[1], net) for (bus_line, net), bus in plan.buses.items() if bus_line == line)
            names = [net for _, net in buses]
            for index, net in enumerate(names):
                if net == "out":
                    assert not quiet & set(names[max(0, index - 1):index + 2]), (cell.name, names)
