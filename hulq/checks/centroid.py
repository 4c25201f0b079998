import argparse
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


def read(path):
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
            role = NAME.fullmatch(name)
            if not role:
                raise CentroidError(f"{path}:{number}: unit {name} is not named xa, xb or xd with a number")
            if any(unit.name == name for unit in units):
                raise CentroidError(f"{path}:{number}: unit {name} is placed twice")
            words = rest.split()
            parameters = tuple(sorted(zip(words[::2], words[1::2])))
            units.append(Unit(name, role.group(1).upper(), device, parameters, *point))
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hulq.checks.centroid",
                                     description="check the common-centroid row of a generated Magic script")
    parser.add_argument("tcl", nargs="+")
    arguments = parser.parse_args(argv)
    status = 0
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
