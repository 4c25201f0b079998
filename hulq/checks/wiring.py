import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .. import params

TABLE = "size.wiring"

# with parasitics "rc" the other pieces of a net are named after it, as in v2__label2xt3
PIECE = "__"

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)", re.IGNORECASE)
SCALES = {"f": "1e-15", "p": "1e-12", "n": "1e-9", "u": "1e-6", "m": "1e-3", "mil": "25.4e-6",
          "k": "1e3", "meg": "1e6", "g": "1e9", "t": "1e12"}
FEMTO = Decimal("1e15")

# magic's own ext2spice marks a net with no path to the substrate by a bare **FLOATING after the value
COMMENT = re.compile(r"(\s\$|;|\s\*\*FLOATING\b).*$")
INCLUDES = (".include", ".inc", ".lib")

# capacitance to the substrate in aF/um2 of area and aF/um of perimeter: defaultareacap and
# defaultperimeter of metal2 and metal3 in the nominal variant of the kit's Magic extraction rules
# (Device and Parasitic extraction, Parasitic capacitance values). the process specification's
# table 2.17, Parasitic Capacitances, gives Metal1 alone against the substrate.
SUBSTRATE = {"metal2": (18.180, 34.798), "metal3": (11.994, 31.352)}


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: Decimal
    line: int


@dataclass(frozen=True)
class Netlist:
    capacitors: tuple
    nets: frozenset


@dataclass(frozen=True)
class Node:
    name: str
    extracted: float
    allowance: float
    above: bool


def number(text):
    """a SPICE value in its base unit, with ngspice's scale letters and any unit letters after them"""
    match = NUMBER.fullmatch(text)
    if not match:
        raise WiringError(f"{text!r} is not a number")
    mantissa, scale, _ = match.groups()
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        raise WiringError(f"{text!r} is not a number") from None
    return value * Decimal(SCALES[scale.lower()]) if scale else value


def cards(path):
    """the lines of a netlist with continuations joined, each with the number of its first line"""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    joined = []
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        text = COMMENT.sub("", text).strip()
        if text.startswith("+"):
            if not joined:
                raise WiringError(f"{path}:{index}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {text[1:]}")
        elif text:
            joined.append((index, text))
    return joined


def read(path):
    """the capacitors of a flat netlist and every net that any line names"""
    capacitors, nets = [], set()
    for index, text in cards(path):
        fields = re.sub(r"\s*=\s*", "=", text).lower().split()
        bare = [field for field in fields if "=" not in field]
        kind = fields[0][0]

        if kind == ".":
            if fields[0] in INCLUDES:
                raise WiringError(f"{path}:{index}: {fields[0]} names another file, which is not read")
            if fields[0] == ".subckt":
                nets.update(bare[2:])
            continue
        if kind == "x":
            nets.update(bare[1:-1])
            continue
        if kind != "c":
            nets.update(bare[1:5 if kind == "m" else 3])
            continue

        if len(bare) < 4:
            raise WiringError(f"{path}:{index}: capacitor {fields[0]} needs two nets and a value: {text!r}")
        if len(bare) > 4:
            raise WiringError(f"{path}:{index}: capacitor {fields[0]} has more than two nets and a value: {text!r}")
        try:
            farads = number(bare[3])
            for field in fields:
                key, _, value = field.partition("=")
                if value and key == "m":
                    farads *= number(value)
        except WiringError as error:
            raise WiringError(f"{path}:{index}: capacitor {fields[0]}: {error}") from None
        if farads < 0:
            raise WiringError(f"{path}:{index}: capacitor {fields[0]} is negative ({bare[3]})")
        capacitors.append(Capacitor(fields[0], bare[1], bare[2], farads, index))
        nets.update(bare[1:3])
    return Netlist(tuple(capacitors), frozenset(nets))


def on(net, node):
    return net == node or net.startswith(node + PIECE)


def node_capacitance(netlist, node):
    """the wiring capacitance on a node and its pieces (fF); a coupling capacitor counts in full"""
    node = node.lower()
    total, found = Decimal(0), False
    for capacitor in netlist.capacitors:
        if on(capacitor.first, node) != on(capacitor.second, node):
            total += capacitor.farads
            found = True
    if not found:
        if not any(on(net, node) for net in netlist.nets):
            raise WiringError(f"node {node} does not appear in the netlist")
        raise WiringError(f"node {node} appears in the netlist, but no capacitor joins it to another net")
    return total * FEMTO


def allowances(spec_path):
    """the sizer's wiring allowance of each node (fF)"""
    try:
        data = params.read(spec_path)
    except params.ParameterError as error:
        raise WiringError(str(error)) from None
    table = data.get("size")
    table = table.get("wiring") if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise WiringError(f"{spec_path}: no [{TABLE}] table")
    if not table:
        raise WiringError(f"{spec_path}: [{TABLE}] names no node")
    rule = params.Number(0, 10000)
    try:
        return {node: Decimal(repr(rule.take(f"{spec_path}: {TABLE}", node, value)))
                for node, value in table.items()}
    except params.ParameterError as error:
        raise WiringError(str(error)) from None


def compare(netlist_path, spec_path):
    """every node of the allowance table against its extracted wiring"""
    limits = allowances(spec_path)
    netlist = read(netlist_path)
    if not netlist.capacitors:
        raise WiringError(f"{netlist_path}: no capacitors, so it holds no wiring")
    nodes = []
    for node, allowance in limits.items():
        try:
            extracted = node_capacitance(netlist, node)
        except WiringError as error:
            raise WiringError(f"{netlist_path}: {error}") from None
        nodes.append(Node(node, float(extracted), float(allowance), extracted > allowance))
    return nodes


def report(nodes):
    lines = [f"{'node':<8}{'extracted fF':>14}{'allowance fF':>14}  above"]
    for node in nodes:
        lines.append(f"{node.name:<8}{node.extracted:>14.3f}{node.allowance:>14.3f}  {'yes' if node.above else 'no'}")
    above = [node.name for node in nodes if node.above]
    lines.append(f"above their allowance: {', '.join(above)}" if above else "no node is above its allowance")
    return "\n".join(lines) + "\n"


# hand figure

def outline(rectangles):
    """area (um2) and perimeter (um) of the union of rectangles (x1, y1, x2, y2 in um)"""
    boxes = []
    for rectangle in rectangles:
        x1, y1, x2, y2 = (float(value) for value in rectangle)
        left, right, bottom, top = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        if left == right or bottom == top:
            raise WiringError(f"rectangle {tuple(rectangle)} has no area")
        boxes.append((left, bottom, right, top))
    if not boxes:
        raise WiringError("no rectangles")

    # overlapping rectangles are cut on every edge into a grid, so that each cell is wholly in or out
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    inside = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)
              if any(box[0] <= xs[i] and xs[i + 1] <= box[2] and box[1] <= ys[j] and ys[j + 1] <= box[3]
                     for box in boxes)}
    area = perimeter = 0.0
    for i, j in inside:
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        area += width * height
        perimeter += width * (((i, j - 1) not in inside) + ((i, j + 1) not in inside))
        perimeter += height * (((i - 1, j) not in inside) + ((i + 1, j) not in inside))
    return area, perimeter


def substrate_capacitance(rectangles, layer):
    """a lone wire's capacitance to the substrate (fF), from its drawn rectangles on one layer.
    neighbours within Magic's side halo of 8 um take part of the fringe, which this leaves out."""
    if layer not in SUBSTRATE:
        raise WiringError(f"no substrate capacitance for {layer!r}, only for {', '.join(SUBSTRATE)}")
    area_cap, fringe_cap = SUBSTRATE[layer]
    area, perimeter = outline(rectangles)
    return (area * area_cap + perimeter * fringe_cap) / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hulq.checks.wiring",
                                     description="compare the extracted wiring of each node with the sizer's allowance")
    parser.add_argument("netlist")
    parser.add_argument("--spec", default="specs/clqc.toml")
    arguments = parser.parse_args(argv)
    try:
        nodes = compare(arguments.netlist, arguments.spec)
    except WiringError as error:
        print(f"FAIL {error}")
        return 1
    print(report(nodes), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
