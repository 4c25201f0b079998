import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# one step of the 5 nm layout grid
TOLERANCE = 0.005

START = "# row"
END = "# end of row"
PLACE = re.compile(r"box\s+values\s+(\S+)um\s+(\S+)um\s+(\S+)um\s+(\S+)um")
GENCELL = re.compile(r"magic::gencell\s+(\S+::\S+)\s+(\S+)((?:\s+\S+\s+\S+)*)")
NAME = re.compile(r"x([abd])\d+")
ROW_NAME = re.compile(r"x([a-z][a-z0-9]*)_\d+")
DUMMY = "dummy"


class CentroidError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    role: str
    device: str
    parameters: tuple
    x: float
    y: float


@dataclass(frozen=True)
class Row:
    units: tuple
    order: str
    centroid_a: float
    centroid_b: float

    @property
    def offset(self):
        return abs(self.centroid_a - self.centroid_b)


def _number(path, number, text):
    try:
        return float(text)
    except ValueError:
        raise CentroidError(f"{path}:{number}: {text!r} is not a number") from None


def read(path, names=NAME):
    """the units of the row block, in the order they are placed"""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines, 1) if line.strip() == START]
    ends = [number for number, line in enumerate(lines, 1) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CentroidError(f"{path}: needs exactly one row block from {START!r} to {END!r}, "
                            f"found {len(starts)} start and {len(ends)} end")
    for number, line in enumerate(lines, 1):
        if "magic::gencell" in line and not starts[0] < number < ends[0]:
            raise CentroidError(f"{path}:{number}: a unit placed outside the row block")

    units, point = [], None
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number - 1].strip()
        if not line:
            continue
        place, gencell = PLACE.fullmatch(line), GENCELL.fullmatch(line)
        if place:
            if point:
                raise CentroidError(f"{path}:{number}: a second placement before any unit")
            x1, y1, x2, y2 = (_number(path, number, text) for text in place.groups())
            if (x1, y1) != (x2, y2):
                raise CentroidError(f"{path}:{number}: a placement must be a point, not an area")
            point = (x1, y1)
        elif gencell:
            device, name, rest = gencell.groups()
            if not point:
                raise CentroidError(f"{path}:{number}: unit {name} has no placement before it")
            role = names.fullmatch(name)
            if not role:
                expected = "xa, xb or xd with a number" if names is NAME else "x, a device and a number"
                raise CentroidError(f"{path}:{number}: unit {name} is not named {expected}")
            if any(unit.name == name for unit in units):
                raise CentroidError(f"{path}:{number}: unit {name} is placed twice")
            words = rest.split()
            parameters = tuple(sorted(zip(words[::2], words[1::2])))
            label = role.group(1).upper() if names is NAME else role.group(1)
            units.append(Unit(name, label, device, parameters, *point))
            point = None
        else:
            raise CentroidError(f"{path}:{number}: cannot read {line!r}")
    if point:
        raise CentroidError(f"{path}: the last placement has no unit")
    if not units:
        raise CentroidError(f"{path}: no units in the row block")
    return units


def check(path, tolerance=TOLERANCE):
    """the row must be common-centroid with exactly one dummy at each end"""
    units = read(path)
    devices = {role: [unit for unit in units if unit.role == role] for role in "AB"}
    for role, members in devices.items():
        if not members:
            raise CentroidError(f"{path}: device {role} has no units")
    kinds = {(unit.device, unit.parameters) for unit in devices["A"] + devices["B"]}
    if len(kinds) != 1:
        # the placement gives lower left corners, which say nothing about centroids of unequal units
        raise CentroidError(f"{path}: the units of A and B are not all the same device with the same parameters")
    if len({unit.y for unit in units}) != 1:
        raise CentroidError(f"{path}: the units are not in one row")
    ordered = sorted(units, key=lambda unit: unit.x)
    for left, right in zip(ordered, ordered[1:]):
        if left.x == right.x:
            raise CentroidError(f"{path}: units {left.name} and {right.name} are placed at the same point")

    order = "".join(unit.role for unit in ordered)
    centroids = {role: sum(unit.x for unit in members) / len(members) for role, members in devices.items()}
    row = Row(tuple(ordered), order, centroids["A"], centroids["B"])
    problems = []
    if row.offset > tolerance:
        problems.append(f"the centroids of A ({row.centroid_a:.4f} um) and B ({row.centroid_b:.4f} um) "
                        f"lie {row.offset:.4f} um apart, more than {tolerance} um")
    for side, end, inner in (("left", order[:1], order[1:2]), ("right", order[-1:], order[-2:-1])):
        if end != "D":
            problems.append(f"no dummy at the {side} end")
        elif inner == "D":
            problems.append(f"more than one dummy at the {side} end")
    if problems:
        raise CentroidError(f"{path}: row {' '.join(order)}: " + "; ".join(problems))
    return row


def read_groups(path):
    """the matched groups and their printed offsets, as the layout tool wrote them"""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such file")
    try:
        groups = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CentroidError(f"{path}: cannot be read as JSON ({error})") from None
    keys = {"devices", "rows", "fingers", "offset_x_um", "offset_y_um", "offset_um"}
    if not isinstance(groups, list) or not groups:
        raise CentroidError(f"{path}: no groups")
    for group in groups:
        if not isinstance(group, dict) or set(group) != keys:
            raise CentroidError(f"{path}: a group must hold exactly {', '.join(sorted(keys))}")
        if len(group["devices"]) != 2 or not group["rows"]:
            raise CentroidError(f"{path}: group {group['devices']} needs two devices and a row")
        for key in ("offset_x_um", "offset_y_um", "offset_um"):
            value = group[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CentroidError(f"{path}: group {' '.join(group['devices'])}: {key} {value!r} is not a number")
    return groups


def check_lines(path, units):
    """every line of a row starts and ends with a dummy"""
    for y in sorted({unit.y for unit in units}):
        line = sorted((unit for unit in units if unit.y == y), key=lambda unit: unit.x)
        for side, unit in (("left", line[0]), ("right", line[-1])):
            if unit.role != DUMMY:
                raise CentroidError(f"{path}: the line at y = {y:g} um has no dummy at its {side} end")


def check_group(folder, group, tolerance=TOLERANCE):
    """the group's offset from the drawn placements, against the offset the tool printed"""
    first, second = group["devices"]
    totals = {first: 0, second: 0}
    rows = {}
    for name in group["rows"]:
        path = Path(folder) / name / f"{name}.tcl"
        units = read(path, ROW_NAME)
        check_lines(path, units)
        members = [unit for unit in units if unit.role in totals]
        if len({(unit.device, unit.parameters) for unit in members}) != 1:
            raise CentroidError(f"{path}: the units of {first} and {second} are not all the same device "
                                "with the same parameters")
        rows[path] = members
        for unit in members:
            totals[unit.role] += 1
    for device, count in totals.items():
        if count == 0:
            raise CentroidError(f"{' '.join(group['devices'])}: device {device} has no units in {', '.join(group['rows'])}")
    if [totals[first], totals[second]] != list(group["fingers"]):
        raise CentroidError(f"{' '.join(group['devices'])}: {totals[first]} and {totals[second]} units drawn, "
                            f"{group['fingers'][0]} and {group['fingers'][1]} printed")

    # a group over several rows has the same share of each device in every row, or its offset
    # would depend on where the rows are placed
    dx = dy = 0.0
    for path, members in rows.items():
        here = {device: [unit for unit in members if unit.role == device] for device in totals}
        if len(here[first]) * totals[second] != len(here[second]) * totals[first]:
            raise CentroidError(f"{path}: {first} and {second} are not in the same proportion as in the whole group")
        dx += sum(unit.x for unit in here[first]) / totals[first] - sum(unit.x for unit in here[second]) / totals[second]
        dy += sum(unit.y for unit in here[first]) / totals[first] - sum(unit.y for unit in here[second]) / totals[second]
    for axis, drawn, printed in (("x", dx, group["offset_x_um"]), ("y", dy, group["offset_y_um"])):
        if abs(drawn - printed) > tolerance:
            raise CentroidError(f"{' '.join(group['devices'])}: the drawn offset in {axis} is {drawn:.4f} um, "
                                f"the printed {printed:.4f} um")
    return dx, dy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hulq.checks.centroid",
                                     description="check the common-centroid row of a generated Magic script")
    parser.add_argument("tcl", nargs="*")
    parser.add_argument("--groups", help="groups.json of the layout tool, beside the rows' folders")
    arguments = parser.parse_args(argv)
    if not arguments.tcl and not arguments.groups:
        parser.error("give a row script or --groups")
    status = 0
    if arguments.groups:
        try:
            groups = read_groups(arguments.groups)
        except CentroidError as error:
            print(f"FAIL {error}")
            return 1
        for group in groups:
            try:
                dx, dy = check_group(Path(arguments.groups).parent, group)
            except CentroidError as error:
                print(f"FAIL {error}")
                status = 1
            else:
                print(f"PASS {' '.join(group['devices'])}: centroids {math.hypot(dx, dy):.4f} um apart "
                      f"(x {dx:.4f}, y {dy:.4f}) in {', '.join(group['rows'])}, as printed")
    for path in arguments.tcl:
        try:
            row = check(path)
        except CentroidError as error:
            print(f"FAIL {error}")
            status = 1
        else:
            print(f"PASS {path}: row {' '.join(row.order)}, centroids {row.offset:.4f} um apart")
    return status


if __name__ == "__main__":
    sys.exit(main())
