import math
import numbers
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .. import kit


class CurrentError(ValueError):
    pass


WIRES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TECH_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# lef blocks closed by END and their own name, and sections closed by END and the keyword
NAMED_BLOCKS = {"VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE"}
SECTIONS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"}
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")

# widths in um and currents in mA are taken on this grid, then compared exactly
SCALE = 10**9


@dataclass(frozen=True)
class Densities:
    wires: dict
    cuts: dict


@dataclass(frozen=True)
class Route:
    net: str
    name: str
    layer: str
    width_um: float
    via_layer: str
    vias: int
    current_ma: float | None = None


@dataclass(frozen=True)
class Row:
    net: str
    name: str
    current_ma: float
    layer: str
    width_um: float
    width_needed_um: float
    via_layer: str
    vias: int
    vias_needed: int
    wide_enough: bool
    vias_enough: bool

    @property
    def holds(self):
        return self.wide_enough and self.vias_enough


def tech_lef():
    return kit.root() / TECH_LEF


# lef reading

def words(text):
    found = re.findall(r'"[^"]*"|#[^\n]*|[^\s#]+', text)
    return [word for word in found if not word.startswith("#")]


def closing(tokens, start, name, path):
    for index in range(start, len(tokens) - 1):
        if tokens[index].upper() == "END" and tokens[index + 1].upper() == name.upper():
            return index
    raise CurrentError(f"{path}: {name} has no END {name}")


def statement_end(tokens, start, path):
    for index in range(start, len(tokens)):
        if tokens[index] == ";":
            return index
    raise CurrentError(f"{path}: {' '.join(tokens[start:start + 4])} ... has no closing ;")


def layer_blocks(tokens, path):
    blocks = {}
    index = 0
    while index < len(tokens):
        keyword = tokens[index].upper()
        if keyword in {"LAYER", *NAMED_BLOCKS}:
            if index + 1 >= len(tokens):
                raise CurrentError(f"{path}: {keyword} without a name at the end of the file")
            name = tokens[index + 1]
            end = closing(tokens, index + 2, name, path)
            if keyword == "LAYER":
                if name in blocks:
                    raise CurrentError(f"{path}: layer {name} is defined twice")
                blocks[name] = tokens[index + 2:end]
            index = end + 2
        elif keyword in SECTIONS:
            index = closing(tokens, index + 1, keyword, path) + 2
        elif keyword == "BEGINEXT":
            upper = [token.upper() for token in tokens[index:]]
            if "ENDEXT" not in upper:
                raise CurrentError(f"{path}: BEGINEXT has no ENDEXT")
            index += upper.index("ENDEXT") + 1
        elif keyword == "END":
            break
        else:
            index = statement_end(tokens, index, path) + 1
    return blocks


def statements(tokens, name, path):
    found = []
    current = []
    for token in tokens:
        if token == ";":
            if current:
                found.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise CurrentError(f"{path}: layer {name}: {' '.join(current)} has no closing ;")
    return found


def figure(name, body, path):
    kind = None
    figures = []
    for statement in statements(body, name, path):
        head = statement[0].upper()
        if head == "TYPE" and len(statement) > 1:
            kind = statement[1].upper()
        elif head == "DCCURRENTDENSITY":
            figures.append(statement)
    if not figures:
        return kind, None
    if len(figures) > 1:
        raise CurrentError(f"{path}: layer {name} gives DCCURRENTDENSITY {len(figures)} times")

    # width and cut area tables are not read, so a layer that uses one fails here
    statement = figures[0]
    if len(statement) != 3 or statement[1].upper() != "AVERAGE":
        raise CurrentError(f"{path}: layer {name}: '{' '.join(statement)}' is not a single average "
                           "DC current density")
    text = statement[2]
    if not NUMBER.fullmatch(text):
        raise CurrentError(f"{path}: layer {name}: DC current density {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise CurrentError(f"{path}: layer {name}: DC current density {text} is not a positive figure")
    return kind, value


def densities(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurrentError(f"cannot read the technology LEF {path}: {error.strerror or error}") from None

    wires = {}
    cuts = {}
    kinds = {}
    for name, body in layer_blocks(words(text), path).items():
        kind, value = figure(name, body, path)
        kinds[name] = kind
        if value is None:
            continue
        if kind == "ROUTING":
            wires[name] = value
        elif kind == "CUT":
            # the cut figure is taken as mA a cut, although lef reads a cut layer's density per um2
            # of cut. the kit's figures are exactly the per-via limits of its process spec (0.4 mA a
            # Via1 cut), and read per area they would allow about 28 times less.
            cuts[name] = value

    for names, kind, table in ((WIRES, "ROUTING", wires), (CUTS, "CUT", cuts)):
        for name in names:
            if name not in kinds:
                raise CurrentError(f"{path}: no layer {name}")
            if kinds[name] != kind:
                raise CurrentError(f"{path}: layer {name} is of type {kinds[name]}, not {kind}")
            if name not in table:
                raise CurrentError(f"{path}: layer {name} has no DCCURRENTDENSITY")
    return Densities(wires, cuts)


# route check

def exact(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CurrentError(f"{what} {value!r} is not a number")
    if not math.isfinite(value) or value < 0:
        raise CurrentError(f"{what} {value!r} is not a finite, non-negative figure")
    return Fraction(round(value * SCALE), SCALE)


def density(table, name, label, what):
    if name not in table:
        raise CurrentError(f"{label}: the density table has no {what} {name!r}")
    value = exact(table[name], f"{label}: the density of {name}")
    if value == 0:
        raise CurrentError(f"{label}: the density of {name} is zero")
    return value


def check_route(route, currents, table):
    label = f"route {route.name!r} of net {route.net!r}"
    if route.current_ma is not None:
        current = route.current_ma
    elif route.net in currents:
        current = currents[route.net]
    else:
        raise CurrentError(f"{label}: net {route.net!r} has no current and the route gives none")
    amount = exact(current, f"{label}: current")
    width = exact(route.width_um, f"{label}: width")
    if isinstance(route.vias, bool) or not isinstance(route.vias, int) or route.vias < 0:
        raise CurrentError(f"{label}: via count {route.vias!r} is not a whole number of cuts")
    wire = density(table.wires, route.layer, label, "routing layer")
    cut = density(table.cuts, route.via_layer, label, "cut layer")

    width_needed = amount / wire
    vias_needed = max(1, math.ceil(amount / cut))
    return Row(route.net, route.name, float(amount), route.layer, route.width_um, float(width_needed),
               route.via_layer, route.vias, vias_needed, width >= width_needed, route.vias >= vias_needed)


def check(routes, currents, table):
    routes = list(routes)
    if not routes:
        raise CurrentError("no routes to check")
    for net, value in currents.items():
        exact(value, f"the current of net {net!r}")
    return [check_route(route, currents, table) for route in routes]


def failures(rows):
    return [row for row in rows if not row.holds]


def describe(rows):
    rows = list(rows)
    if not rows:
        raise CurrentError("no routes to describe")
    labels = [f"{row.net} {row.name}" for row in rows]
    pad = max(len(label) for label in labels)
    lines = []
    for label, row in zip(labels, rows):
        cuts = "cut" if row.vias == 1 else "cuts"
        lines.append(f"{label:<{pad}}  {row.current_ma:g} mA  "
                     f"{row.layer} {row.width_um:g} um, needs {row.width_needed_um:g} um  "
                     f"{row.via_layer} {row.vias} {cuts}, needs {row.vias_needed}  "
                     f"{'holds' if row.holds else 'fails'}")

    failed = failures(rows)
    if failed:
        lines.append("routes that do not hold: " + ", ".join(f"{row.name} ({row.net})" for row in failed))
    else:
        lines.append(f"all {len(rows)} routes hold")
    return lines
