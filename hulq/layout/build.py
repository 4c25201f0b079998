import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import design as designs
from .. import magic, params
from ..cells import cm, pair
from . import arrange, capacitor, current, resistor, row, top
from .cell import Cell, LayoutError

SECTION = "clqc_rows"
GRID = 10


@dataclass(frozen=True)
class Settings:
    groups: list
    east: list
    ring_space: float
    limit: float
    currents: dict


def settings(spec_path):
    data = params.read(spec_path)
    table = data.get(SECTION)
    if not isinstance(table, dict):
        raise LayoutError(f"{spec_path}: no [{SECTION}] table")
    unknown = sorted(set(table) - {"groups", "east", "ring_space", "currents"})
    if unknown:
        raise LayoutError(f"{spec_path}: {SECTION}: unknown key {', '.join(unknown)}")
    for key in ("groups", "east", "ring_space"):
        if key not in table:
            raise LayoutError(f"{spec_path}: {SECTION}: missing value for {key}")
    groups = table["groups"]
    if not isinstance(groups, list) or not all(
            isinstance(group, list) and all(isinstance(name, str) for name in group) for group in groups):
        raise LayoutError(f"{spec_path}: {SECTION}.groups must be a list of device name lists")
    east = table["east"]
    if not isinstance(east, list) or not all(isinstance(name, str) for name in east):
        raise LayoutError(f"{spec_path}: {SECTION}.east must be a list of device names")
    ring_space = params.Number(0.4, 20.0).take(SECTION, "ring_space", table["ring_space"])
    currents = table.get("currents", {})
    if not isinstance(currents, dict):
        raise LayoutError(f"{spec_path}: {SECTION}.currents must be a table of device currents in mA")
    currents = {name: params.Number(0.0, 100.0).take(SECTION, f"currents.{name}", value)
                for name, value in currents.items()}

    # no row may be longer than the side of cm1
    if "clqc_cm" not in data:
        raise LayoutError(f"{spec_path}: no [clqc_cm] table, whose side bounds the rows")
    values = params.resolve("clqc_cm", data["clqc_cm"], cm.PARAMETERS)
    limit = min(cm.geometry(values)["size"])
    return Settings(groups, east, ring_space, limit, currents)


def check_design(chosen):
    for name, device in chosen.devices.items():
        finger = device.w / device.ng
        for label, value in (("finger width", finger), ("length", device.l)):
            steps = value * 1000 / GRID
            if abs(steps - round(steps)) > 1e-6:
                raise LayoutError(f"{name}: the {label} {value:g} um is off the {GRID} nm grid, so its half "
                                  "would miss the kit's 5 nm grid")
        if finger < row.FINGER_MIN:
            raise LayoutError(f"{name}: a finger of {finger:g} um is narrower than {row.FINGER_MIN:g} um, "
                              "too short for the via columns over its contacts")
        if device.l < row.LENGTH_MIN:
            raise LayoutError(f"{name}: a length of {device.l:g} um leaves no room for the gate's "
                              f"wire between the contact columns (at least {row.LENGTH_MIN:g} um)")


def densities():
    """the kit's current densities, with the rows' Metal2 and Metal3 under Magic's names"""
    table = current.densities(current.tech_lef())
    return table, {"m2": table.wires["Metal2"], "m3": table.wires["Metal3"]}


def fold(chosen, key, names, chosen_settings, nets, table=None):
    """one family's rows, folded until every cell fits the limit"""
    if chosen_settings.currents and table is None:
        table = densities()[1]
    model, length, _ = key
    pitch = (row.nm(length) + 2 * row.DIFF_END + row.ACTIVE_SPACE) / 1000
    capacity = int(chosen_settings.limit // pitch)
    while True:
        specs = arrange.arrange_family(chosen, key, names, chosen_settings.groups, chosen_settings.east, capacity)
        drawn = [row.Plan(spec, nets, chosen_settings.ring_space, chosen_settings.currents, table)
                 for spec in specs]
        if all(plan.width() <= chosen_settings.limit + 1e-9 for plan in drawn):
            return drawn
        capacity -= 1


def check_ties(plan, limit=row.TIE_DISTANCE_MAX):
    distance = plan.tie_distance()
    if distance > limit + 1e-9:
        raise LayoutError(f"{plan.spec.name}: a point of the diffusion lies {distance:.3f} um from the "
                          f"ring, beyond the {limit:g} um of LU.a")
    return distance


def plans(chosen, chosen_settings, table=None):
    """every row of the design"""
    nets = arrange.terminals(chosen)
    arrange.check_groups(chosen, chosen_settings.groups, chosen_settings.east)
    unknown = sorted(set(chosen_settings.currents) - set(chosen.devices))
    if unknown:
        raise LayoutError(f"{SECTION}.currents: {', '.join(unknown)} is no device of the design")
    made = []
    for key, names in arrange.families(chosen).items():
        made += fold(chosen, key, names, chosen_settings, nets, table)
    arrange.check_rows([plan.spec for plan in made], chosen_settings.groups)
    for plan in made:
        check_ties(plan)
    return made


def centroids(made, groups):
    """each matched group's centroid offset in um, over every row that holds it. Every row holds
    the same share of both devices (arrange.check_rows), so the offset does not depend on where
    the rows are placed and is summed row by row."""
    found = []
    for first, second in groups:
        holders = [plan for plan in made if any(unit.device in (first, second) for unit in plan.units)]
        if not holders:
            continue
        members = {name: [(plan, unit) for plan in holders for unit in plan.units if unit.device == name]
                   for name in (first, second)}
        means = {name: [sum(plan.centre(unit)[axis] for plan, unit in placed) / len(placed) for axis in (0, 1)]
                 for name, placed in members.items()}
        dx, dy = (means[first][axis] - means[second][axis] for axis in (0, 1))
        found.append({"devices": [first, second], "rows": [plan.spec.name for plan in holders],
                      "fingers": [len(members[first]), len(members[second])],
                      "offset_x_um": round(dx, 4) + 0.0, "offset_y_um": round(dy, 4) + 0.0,
                      "offset_um": round(math.hypot(dx, dy), 4)})
    return found


def cells(design_path, spec_path):
    """every generated cell of the design, checked before anything is written"""
    chosen = designs.load(design_path)
    chosen_settings = settings(spec_path)
    check_design(chosen)
    lef, table = densities()
    made = plans(chosen, chosen_settings, table)
    groups = centroids(made, chosen_settings.groups)
    source = f"{design_path} and {spec_path}"
    result = []
    for plan in made:
        report = row.report(plan)
        report["groups"] = [group for group in groups if plan.spec.name in group["rows"]]
        result.append(Cell(plan.spec.name, row.draw(plan), row.schematic(plan, source), report, plan=plan))

    result += [resistor.cell(chosen, chosen_settings.limit, source), capacitor.cell(chosen, spec_path, source)]
    result.append(top_cell(chosen, spec_path, result, lef, table))
    return result, groups


def top_cell(chosen, spec_path, made, lef, table):
    """the amplifier placed whole from the cells above and the pair and Cm1 of specs/cells.toml"""
    data = params.read(spec_path)
    values = {}
    for generator in (pair, cm):
        if generator.NAME not in data:
            raise LayoutError(f"{spec_path}: no [{generator.NAME}] table, and the top cell places it")
        values[generator.NAME] = params.resolve(generator.NAME, data[generator.NAME], generator.PARAMETERS)
    _, nets = top.instances(chosen)
    by_name = {cell.name: cell for cell in made}
    placed = [top.row_cell(cell.plan) for cell in made if isinstance(cell.plan, row.Plan)]
    placed += [top.pair_cell(values[pair.NAME], nets["pair"]),
               top.capacitor_cell(cm.NAME, values[cm.NAME], nets["cm1"]),
               top.capacitor_cell(capacitor.NAME, capacitor.values(chosen, spec_path), nets["cm2"]),
               top.resistor_cell(by_name[resistor.NAME].plan)]
    plan = top.Plan(placed, chosen, top.settings(spec_path), table)
    checked = current.check(plan.routes(), {}, lef)
    report = {**plan.report(), "routes": current.describe(checked),
              "routes_short": [route.name for route in current.failures(checked)]}
    gds = {cell.name: f"../../gds/{cell.name}.gds" for cell in plan.cells}
    return Cell(top.NAME, top.draw(plan, gds), None, report, plan=plan)


def write(made, build, schematics, layout=True):
    build, schematics = Path(build), Path(schematics)
    for cell in made:
        workdir = build / "layout" / cell.name
        gdsdir = build / "gds"
        for folder in (workdir, gdsdir, schematics):
            folder.mkdir(parents=True, exist_ok=True)
        tcl = workdir / f"{cell.name}.tcl"
        tcl.write_text(magic.script(cell.name, cell.body))
        (workdir / f"{cell.name}.json").write_text(json.dumps(cell.report, indent=2) + "\n")
        if cell.schematic is not None:
            (schematics / f"{cell.name}.spice").write_text(cell.schematic)
        if layout:
            gds = magic.run(tcl, workdir)
            if cell.finish:
                cell.finish(gds)
            shutil.copyfile(gds, gdsdir / f"{cell.name}.gds")


def write_groups(groups, build):
    folder = Path(build) / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "groups.json").write_text(json.dumps(groups, indent=2) + "\n")


def describe(groups):
    lines = []
    for group in groups:
        lines.append(f"{' '.join(group['devices'])}: {' and '.join(str(n) for n in group['fingers'])} fingers in "
                     f"{', '.join(group['rows'])}, centroid offset {group['offset_um']:.3f} um "
                     f"(x {group['offset_x_um']:.3f}, y {group['offset_y_um']:.3f})")
    return lines
