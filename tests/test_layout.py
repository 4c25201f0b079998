import dataclasses
import json
import tomllib
from pathlib import Path

import pytest

from hulq import __main__ as command
from hulq import design
from hulq.checks import centroid
from hulq.layout import arrange, build, row

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "clqc.json"
SIZED = ROOT / "runs" / "clqc_size" / "sized.json"
SPEC = ROOT / "specs" / "cells.toml"
CASES = ROOT / "tests" / "cases"

BUS_PITCH = (row.BUS + row.BUS_SPACE) / 1000


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def settings():
    return build.settings(SPEC)


@pytest.fixture(scope="module")
def made(sized, settings):
    return build.plans(sized, settings)


@pytest.fixture(scope="module")
def made_sized(settings):
    """the rows of the sizing run's design, whose damping rows have odd finger counts"""
    return build.plans(design.load(SIZED), settings)


def offsets(made, groups):
    return {tuple(group["devices"]): group for group in build.centroids(made, groups)}


def pitch(length):
    return length + 0.68 + row.ACTIVE_SPACE / 1000


def line_distance(finger, lower_nets, upper_nets):
    """centre to centre of the two lines: gate contact and channel on each side, then the buses"""
    side = 0.22 + row.CHANNEL / 1000
    return finger + 2 * side + (lower_nets + upper_nets) * BUS_PITCH - row.BUS_SPACE / 1000


def plan_of(made, name):
    return next(plan for plan in made if plan.spec.name == name)


# the row order, against hand calculations from the finger and line pitch

def test_centroid_offsets_by_hand(made, made_sized, settings):
    found = offsets(made, settings.groups)

    # one against one, side by side: one finger pitch of the 3 um pmos
    assert found[("mp1a", "mp1b")]["offset_um"] == pytest.approx(pitch(3.0), abs=1e-4)
    assert found[("mp1a", "mp1b")]["offset_y_um"] == 0

    # one against fourteen, in the centre of seven and seven
    assert found[("mn2", "mnl")]["offset_um"] == pytest.approx(0, abs=1e-4)
    assert plan_of(made, "clqc_n0p7x2_1").spec.lines == 1

    # four against four, mr md mr md over md mr md mr: centred in both directions
    assert found[("md", "mr")]["offset_um"] == pytest.approx(0, abs=1e-4)

    # three against three in the sized design, md mr md over mr md mr: a third of the line
    # distance, with the nets vss, b, ibias, v2 on each line
    found_sized = offsets(made_sized, settings.groups)
    assert found_sized[("md", "mr")]["offset_x_um"] == pytest.approx(0, abs=1e-4)
    assert found_sized[("md", "mr")]["offset_um"] == pytest.approx(line_distance(4.0, 4, 4) / 3, abs=1e-4)

    # eleven against eleven, six columns in one cell and five in the next: only the five-column
    # block is uneven, by one finger on each line, so 1/11 of its line distance; both of its
    # lines also hold mb1, so each reaches vss, f1, f2, ibias and vbp
    assert found[("ms1", "ms2")]["offset_x_um"] == pytest.approx(0, abs=1e-4)
    assert found[("ms1", "ms2")]["offset_um"] == pytest.approx(line_distance(4.0, 5, 5) / 11, abs=1e-4)


@pytest.mark.parametrize("group", [["mn2", "mnl"], ["ms1", "ms2"], ["md", "mr"], ["mp1a", "mp1b"]])
def test_both_orders_give_the_same_offset(sized, settings, group):
    swapped = [list(reversed(each)) if each == group else each for each in settings.groups]
    backward = dataclasses.replace(settings, groups=swapped)
    ahead = offsets(build.plans(sized, settings), settings.groups)[tuple(group)]
    behind = offsets(build.plans(sized, backward), backward.groups)[tuple(reversed(group))]
    assert ahead["offset_um"] == pytest.approx(behind["offset_um"], abs=1e-4)


def test_plan_orders(made, made_sized):
    assert plan_of(made, "clqc_n0p7x2_1").spec.slots[(0, 7)] == "mn2"
    lines = [row.order(plan_of(made, "clqc_n8x4_3"), line) for line in range(2)]
    assert lines == ["d mr md mr md d", "d md mr md mr d"]
    lines = [row.order(plan_of(made_sized, "clqc_n8x4_3"), line) for line in range(2)]
    assert lines == ["d mr md mr d", "d md mr md d"]
    assert row.order(plan_of(made, "clqc_p3x9_1"), 0) == "d mp1a mp1b d"


def test_east_group_ends_its_row(made):
    plan = plan_of(made, "clqc_n8x4_3")
    east = max(unit.column for unit in plan.units if unit.device in ("md", "mr"))
    assert all(unit.dummy for unit in plan.units if unit.column > east)


def test_every_line_ends_in_dummies(made):
    for plan in made:
        for line in range(plan.spec.lines):
            units = sorted((unit for unit in plan.units if unit.line == line), key=lambda unit: unit.x)
            assert units[0].dummy and units[-1].dummy


def test_every_finger_is_drawn(made, sized):
    drawn = {}
    for plan in made:
        for unit in plan.units:
            if not unit.dummy:
                drawn[unit.device] = drawn.get(unit.device, 0) + 1
    assert drawn == {name: device.ng for name, device in sized.devices.items()}


# folding at the limit of cm1's side

def one_line_width(fingers, length, model):
    outer = 0.18 + (0.62 if model == "sg13_hv_pmos" else 0)
    outline = row.OUTLINE[model] / 1000
    return (fingers + 2) * pitch(length) - row.ACTIVE_SPACE / 1000 + 2 * outline + 2 * (0.6 + 0.18) + 2 * outer


@pytest.mark.parametrize("margin, lines", [(0.005, 1), (-0.005, 2)])
def test_fold_at_the_limit(sized, settings, margin, lines):
    # mb4, mc1 and mc2 share 1 um and 10 um fingers, 11 fingers in one line
    key = ("sg13_hv_nmos", 1.0, 10.0)
    names = arrange.families(sized)[key]
    width = one_line_width(11, 1.0, "sg13_hv_nmos")
    limit = dataclasses.replace(settings, limit=width + margin)
    drawn = build.fold(sized, key, names, limit, arrange.terminals(sized))
    assert len(drawn) == 1
    assert drawn[0].spec.lines == lines
    assert drawn[0].width() <= width + margin
    if lines == 1:
        assert drawn[0].width() == pytest.approx(width, abs=1e-6)


def test_rows_fit_cm1(made, settings):
    assert settings.limit == pytest.approx(89.2)
    assert all(plan.width() <= settings.limit for plan in made)


# ties

def test_ring_distance_by_hand(made):
    # mn3 alone: 6 um of diffusion, then gate contact, channel and three buses (vss, ibias, v3)
    # up to the ring; the middle of the ring lies inside the diffusion
    plan = plan_of(made, "clqc_n8x6_1")
    inner = 0.27 + 6.0 + 0.22 + row.CHANNEL / 1000 + 3 * BUS_PITCH - row.BUS_SPACE / 1000 + 0.27
    assert plan.tie_distance() == pytest.approx(inner / 2 + 0.6, abs=1e-6)


@pytest.mark.parametrize("past, fails", [(0.005, True), (-0.005, False)])
def test_ring_distance_at_the_limit(sized, settings, past, fails):
    key = ("sg13_hv_nmos", 8.0, 6.0)
    inner = 0.27 + 6.0 + 0.22 + row.CHANNEL / 1000 + 3 * BUS_PITCH - row.BUS_SPACE / 1000 + 0.27
    space = row.TIE_DISTANCE_MAX - inner / 2 + past
    wide = dataclasses.replace(settings, ring_space=space, limit=200.0)
    plan = build.fold(sized, key, ["mn3"], wide, arrange.terminals(sized))[0]
    if fails:
        with pytest.raises(build.LayoutError, match=r"20\.005 um from the ring, beyond the 20 um of LU\.a"):
            build.check_ties(plan)
    else:
        assert build.check_ties(plan) == pytest.approx(19.995, abs=1e-6)


# designs that must be refused, with nothing written

@pytest.mark.parametrize("case, message", [
    ("layout_finger_grid.json", "mn3: the finger width 6.003 um is off the 10 nm grid"),
    ("layout_zero_fingers.json", "devices.mnl.ng: 0 is zero"),
    ("design_model.json", "devices.mb0.model: 'sg13_lv_nmos' is not sg13_hv_nmos or sg13_hv_pmos"),
    ("no_such_design.json", "no such design file"),
    ("design_garbled_file.json", "cannot be read as JSON"),
])
def test_bad_design_writes_nothing(tmp_path, capsys, case, message):
    status = command.main(["layout", str(CASES / case), "--spec", str(SPEC),
                           "--build", str(tmp_path / "build"), "--schematics", str(tmp_path / "cells")])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1 and message in error
    assert not any(tmp_path.iterdir())


def test_missing_spec(tmp_path, capsys):
    status = command.main(["layout", str(DESIGN), "--spec", str(tmp_path / "cells.toml"),
                           "--build", str(tmp_path / "build"), "--schematics", str(tmp_path / "cells")])
    assert status == 1
    assert "no such parameter file" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_group_with_a_missing_device(sized, settings):
    odd = dataclasses.replace(settings, groups=[["ms1", "mx9"]])
    with pytest.raises(arrange.ArrangeError, match="names mx9, which the design lacks"):
        build.plans(sized, odd)


def test_unequal_group_is_refused(sized, settings):
    odd = dataclasses.replace(settings, groups=[["ms1", "md"]], east=[])
    with pytest.raises(arrange.ArrangeError, match="11 and 4 fingers"):
        build.plans(sized, odd)


# generated files

def test_schematics_are_committed(monkeypatch):
    monkeypatch.chdir(ROOT)
    made, _ = build.cells("designs/clqc.json", "specs/cells.toml")
    for cell in made:
        if cell.schematic is None:
            continue
        committed = ROOT / "cells" / f"{cell.name}.spice"
        assert committed.is_file(), f"{committed.name} is not committed"
        assert committed.read_text() == cell.schematic


def test_signoff_lists_every_row():
    with (ROOT / "signoff" / "clqc.toml").open("rb") as stream:
        listed = set(tomllib.load(stream)["library"]["cells"])
    made, _ = build.cells(DESIGN, SPEC)
    assert {cell.name for cell in made} <= listed


def test_row_schematic(made):
    text = row.schematic(plan_of(made, "clqc_n0p7x2_1"), "designs/clqc.json")
    lines = text.splitlines()
    assert lines[1] == ".subckt clqc_n0p7x2_1 a out v2 vss"
    assert sum(line.startswith("xmnl_") for line in lines) == 14
    assert "xmn2_1 a v2 vss vss sg13_hv_nmos w=2u l=0.7u ng=1" in lines
    assert "xdummy_2 vss vss vss vss sg13_hv_nmos w=2u l=0.7u ng=1" in lines


# the script check reads every group back from the drawn rows

@pytest.fixture(scope="module")
def written(tmp_path_factory, sized, settings):
    folder = tmp_path_factory.mktemp("layout")
    made, groups = build.cells(DESIGN, SPEC)
    build.write([cell for cell in made if cell.plan], folder / "build", folder / "cells", layout=False)
    build.write_groups(groups, folder / "build")
    return folder / "build" / "layout"


def test_script_check_passes(written):
    assert centroid.main(["--groups", str(written / "groups.json")]) == 0


def test_script_check_catches_a_wrong_offset(written, tmp_path, capsys):
    groups = json.loads((written / "groups.json").read_text())
    groups[2]["offset_y_um"] += 0.01
    wrong = written / "groups_wrong.json"
    wrong.write_text(json.dumps(groups))
    assert centroid.main(["--groups", str(wrong)]) == 1
    assert "md mr: the drawn offset in y" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [("[", "cannot be read as JSON"), ("[]", "no groups"),
                                           ('[{"devices": ["a", "b"]}]', "must hold exactly")])
def test_script_check_refuses_garbled_groups(tmp_path, text, message):
    path = tmp_path / "groups.json"
    path.write_text(text)
    with pytest.raises(centroid.CentroidError, match=message):
        centroid.read_groups(path)


def test_script_check_needs_its_rows(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.read_groups(tmp_path / "groups.json")


def test_script_check_needs_end_dummies(written, tmp_path):
    text = (written / "clqc_p3x9_1" / "clqc_p3x9_1.tcl").read_text()
    folder = tmp_path / "clqc_p3x9_1"
    folder.mkdir()
    (folder / "clqc_p3x9_1.tcl").write_text(text.replace("xdummy_2 ", "xmp1a_2 "))
    group = {"devices": ["mp1a", "mp1b"], "rows": ["clqc_p3x9_1"], "fingers": [1, 1],
             "offset_x_um": -4.08, "offset_y_um": 0.0, "offset_um": 4.08}
    with pytest.raises(centroid.CentroidError, match="no dummy at its right end"):
        centroid.check_group(tmp_path, group)
