import re
from dataclasses import dataclass

from .. import design as designs
from .. import magic, params
from ..cells import cm, pair
from . import capacitor, resistor, row
from .current import Route
from .cell import LayoutError, nm, um

NAME = "clqc"
SECTION = "clqc_top"

# routing, in nm
CHANNEL_CLEAR = 1500
TRUNK = 300
TRUNK_SPACE = 700
STUB_OVER = 100
VIA_INSET = 100
VIA_SIDE = 50
STRAP = 3000
STRAP_SPACE = 1500
STRAP_INSET = 2200
STRAP_VIA_INSET = 100
CAPACITOR_CLEAR = 1500
PIN = 600

# the via stack from a plate down to a trunk: cut area and pad of each layer, in nm
STACK_VIA = {"via5": 900, "via4": 600, "via3": 600, "via2": 600}
STACK_PAD = {"m5": 1300, "m4": 900, "m3": 900, "m2": 900}
PLATE_OVER = 1300
SHEET_TAP = 2500
SHEET_TAP_TOP = 500

# Magic's cut arrays (the kit's GDS output rules): border, size and space in nm, and the space
# that a via area at least LARGE wide on both sides gets
CUTS = {"via1": (5, 190, 220), "via2": (5, 190, 220), "via3": (5, 190, 220), "via4": (5, 190, 220),
        "via5": (100, 420, 420)}
LARGE = 1420
LARGE_SPACE = 290

LAYERS = ["m1", "m2", "m3", "m4", "m5", "m6"]
LEF_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "m6": "TopMetal1",
             "via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "via5": "TopVia1"}
SUPPLIES = ("vdd", "vss")
CURRENT_NETS = ("vdd", "vss", "out")


@dataclass(frozen=True)
class Settings:
    order: list
    tracks: list
    gap: float


@dataclass(frozen=True)
class Reach:
    """where a net of a placed cell can be reached, in the cell's own nm, and the cell's own name
    of the net"""
    net: str
    kind: str
    rect: tuple
    port: str


@dataclass
class Placed:
    name: str
    bbox: tuple
    reaches: list
    rail: str = None
    plan: object = None
    rotate: bool = False
    x: int = 0
    y: int = 0

    def move(self, rect):
        """a rect of the cell in top nm; a rotated cell is turned a quarter clockwise"""
        x1, y1, x2, y2 = rect
        if self.rotate:
            x1, y1, x2, y2 = y1, -x2, y2, -x1
        return (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def outline(self):
        return self.move(self.bbox)


def settings(spec_path):
    data = params.read(spec_path)
    table = data.get(SECTION)
    if not isinstance(table, dict):
        raise LayoutError(f"{spec_path}: no [{SECTION}] table")
    unknown = sorted(set(table) - {"order", "tracks", "gap"})
    if unknown:
        raise LayoutError(f"{spec_path}: {SECTION}: unknown key {', '.join(unknown)}")
    for key in ("order", "tracks", "gap"):
        if key not in table:
            raise LayoutError(f"{spec_path}: {SECTION}: missing value for {key}")
    for key in ("order", "tracks"):
        value = table[key]
        if not isinstance(value, list) or not value or not all(isinstance(name, str) for name in value):
            raise LayoutError(f"{spec_path}: {SECTION}.{key} must be a list of names")
        if len(set(value)) != len(value):
            raise LayoutError(f"{spec_path}: {SECTION}.{key} names an entry twice")
    # the pair's n-well is on tail and a pmos row's on vdd, and n-wells of different nets keep
    # 1.8 um apart (NW.b1)
    gap = params.Number(1.8, 20.0).take(SECTION, "gap", table["gap"])
    return Settings(table["order"], table["tracks"], gap)


def cuts(layer, width, height):
    """how many cuts Magic writes into a via area"""
    border, size, space = CUTS[layer]
    if layer != "via5" and min(width, height) >= LARGE:
        space = LARGE_SPACE

    def count(side):
        return max(0, (side - 2 * border + space) // (size + space))

    return count(width) * count(height)


def instances(chosen):
    """the top cell's ports and the nets of its subcircuit and passive instances, read from the
    rendered netlist"""
    text = designs.render(chosen)
    header = re.search(rf"^\.subckt\s+{NAME}\s+(.+)$", text, re.MULTILINE)
    if not header:
        raise LayoutError(f"the netlist has no .subckt {NAME}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("xpair", "xcm1"):
            found[words[0][1:]] = words[1:-1]
        elif len(words) >= 4 and words[0] == "xcm2":
            found["cm2"] = words[1:3]
    for name, count in (("pair", len(pair.PORTS)), ("cm1", 2), ("cm2", 2)):
        if name not in found or len(found[name]) != count:
            raise LayoutError(f"the netlist has no instance x{name} with {count} nets")
    return header[1].split(), found


def row_cell(plan):
    reaches = [Reach(net, "bus", tuple(bus), net) for (_, net), bus in plan.buses.items()]
    return Placed(plan.spec.name, plan.bbox, reaches, rail=plan.rail, plan=plan)


def pair_cell(values, nets):
    plan = pair.Plan(values)
    names = dict(zip(pair.PORTS, nets))
    reaches = [Reach(names[port], "bus", tuple(plan.buses[port]), port) for port in pair.PORTS]
    return Placed(pair.NAME, plan.bbox, reaches, plan=plan)


def capacitor_cell(name, values, nets):
    shapes = cm.geometry(values)
    top, bottom = nets
    sheet = tuple(nm(value) for value in shapes["sheet"])
    bus = tuple(nm(value) for value in shapes["top_bus"])
    reaches = [Reach(top, "plate", bus, "top"), Reach(bottom, "sheet", sheet, "bot")]
    bbox = (0, 0) + tuple(nm(value) for value in shapes["size"])
    return Placed(name, bbox, reaches)


def resistor_cell(plan):
    first, last = resistor.PORTS
    reaches = [Reach(first, "head", plan.head(0, True), first), Reach(last, "ring", plan.ring, last)]
    return Placed(resistor.NAME, plan.bbox, reaches, rotate=True, plan=plan)


def owners(placed):
    """the order's entries that each cell answers to: a device it holds, or its part"""
    parts = {pair.NAME: {"pair"}, cm.NAME: {"cm1"}, capacitor.NAME: {"cm2"}, resistor.NAME: {"rb"}}
    found = {}
    for cell in placed:
        if cell.name in parts:
            found[cell.name] = parts[cell.name]
        else:
            found[cell.name] = {unit.device for unit in cell.plan.units if not unit.dummy}
    return found


class Plan:
    """placement and wiring of the whole amplifier, in nm"""

    def __init__(self, placed, chosen, top_settings, densities):
        self.ports, _ = instances(chosen)
        self.densities = densities
        self.gap = nm(top_settings.gap)
        self.shapes_list = []
        self.routes_list = []
        self.cells = self.order(placed, top_settings.order)
        self.place()
        self.place_straps()
        self.place_tracks(top_settings.tracks)
        self.wire()

    def order(self, placed, order):
        held = owners(placed)
        known = set().union(*held.values())
        unknown = [entry for entry in order if entry not in known]
        if unknown:
            raise LayoutError(f"{SECTION}.order: {', '.join(unknown)} names no device or part of a cell")
        ordered = []
        for entry in order:
            found = sorted((cell for cell in placed if entry in held[cell.name] and cell not in ordered),
                           key=lambda cell: cell.name)
            if not found:
                raise LayoutError(f"{SECTION}.order: {entry} places nothing, its cell stands at an earlier entry")
            ordered += found
        missing = [cell.name for cell in placed if cell not in ordered]
        if missing:
            raise LayoutError(f"{SECTION}.order: no entry places {', '.join(missing)}")
        return ordered

    # placement

    def size(self, cell):
        x1, y1, x2, y2 = cell.move(cell.bbox)
        return x2 - x1, y2 - y1

    def place(self):
        """one column from south to north, east sides on one line; a capacitor whose rows lie
        within the straps' span is drawn west of them"""
        self.east = max(self.size(cell)[0] for cell in self.cells)
        railed = [index for index, cell in enumerate(self.cells) if cell.rail or cell.name == resistor.NAME]
        inside = range(min(railed), max(railed) + 1)
        y = 0
        for index, cell in enumerate(self.cells):
            shift = 0
            if index in inside and cell.name in (cm.NAME, capacitor.NAME):
                shift = STRAP_INSET + 2 * STRAP + STRAP_SPACE + CAPACITOR_CLEAR
            cell.x, cell.y = 0, 0
            x1, y1, x2, _ = cell.outline()
            cell.x, cell.y = self.east - shift - x2, y - y1
            y += self.size(cell)[1] + self.gap
        self.top = y - self.gap
        if min(cell.outline()[0] for cell in self.cells) < 0:
            raise LayoutError("a capacitor moved west of the straps reaches beyond the column")

    def place_straps(self):
        """vdd and vss on Metal4 over the east end of every row, from the lowest railed cell to
        the highest"""
        east = self.east - STRAP_INSET
        self.straps = {}
        for net in SUPPLIES:
            self.straps[net] = [east - STRAP, None, east, None]
            east -= STRAP + STRAP_SPACE
        for cell in self.cells:
            if not cell.rail:
                continue
            for reach in cell.reaches:
                if reach.net != cell.rail:
                    continue
                x1, _, x2, _ = cell.move(reach.rect)
                strap = self.straps[cell.rail]
                if x1 > strap[0] or x2 < strap[2]:
                    raise LayoutError(f"{cell.name}: its {cell.rail} rail does not reach under the {cell.rail} strap")
        railed = [cell for cell in self.cells if cell.rail or cell.name == resistor.NAME]
        low = min(cell.outline()[1] for cell in railed)
        high = max(cell.outline()[3] for cell in railed)
        for strap in self.straps.values():
            strap[1], strap[3] = low, high

    def place_tracks(self, tracks):
        # a net of one cell alone that is no port stays in its cell
        holders = {}
        for cell in self.cells:
            for net in {reach.net for reach in cell.reaches if reach.net != cell.rail}:
                holders[net] = holders.get(net, 0) + 1
        self.local = {net for net, count in holders.items() if count == 1 and net not in self.ports}
        needed = (set(holders) - self.local - set(SUPPLIES)) | (set(self.ports) - set(SUPPLIES))
        missing = sorted(needed - set(tracks))
        if missing:
            raise LayoutError(f"{SECTION}.tracks: no track for {', '.join(missing)}")
        extra = sorted(set(tracks) - needed)
        if extra:
            raise LayoutError(f"{SECTION}.tracks: {', '.join(extra)} reaches no cell")
        x = self.east + CHANNEL_CLEAR
        self.trunks = {}
        for net in tracks:
            width = max(TRUNK, row.widen(self.net_current(net) / self.densities["m2"]))
            self.trunks[net] = [x, None, x + width, None]
            x += width + TRUNK_SPACE
        self.right = x - TRUNK_SPACE

    def net_current(self, net):
        """the largest current that any one cell brings to a net"""
        return max((self.carried(cell, net) for cell in self.cells if cell.rail), default=0.0)

    # wiring

    def paint(self, layer, rect):
        self.shapes_list.append(("paint", layer, tuple(int(value) for value in rect)))

    def reach_trunk(self, net, y1, y2):
        trunk = self.trunks[net]
        trunk[1] = y1 if trunk[1] is None else min(trunk[1], y1)
        trunk[3] = y2 if trunk[3] is None else max(trunk[3], y2)

    def stub(self, net, start, y1, y2):
        """Metal3 from start east onto the net's trunk, with a via to it"""
        trunk = self.trunks[net]
        self.paint("m3", (start, y1, trunk[2] + STUB_OVER, y2))
        area = (trunk[0] + VIA_SIDE, y1 + VIA_INSET, trunk[2] - VIA_SIDE, y2 - VIA_INSET)
        self.paint("via2", area)
        self.reach_trunk(net, y1, y2)
        return cuts("via2", area[2] - area[0], area[3] - area[1])

    def stack(self, net, x, y, top):
        """pads and vias centred on a trunk, from layer top down to Metal2"""
        for upper in reversed(LAYERS[2:LAYERS.index(top) + 1]):
            lower = LAYERS[LAYERS.index(upper) - 1]
            half = STACK_VIA[f"via{LAYERS.index(upper)}"] // 2
            self.paint(f"via{LAYERS.index(upper)}", (x - half, y - half, x + half, y + half))
            if lower in STACK_PAD:
                pad = STACK_PAD[lower] // 2
                self.paint(lower, (x - pad, y - pad, x + pad, y + pad))
        self.reach_trunk(net, y - STACK_PAD["m2"] // 2, y + STACK_PAD["m2"] // 2)

    def wire(self):
        for cell in self.cells:
            if cell.name == resistor.NAME:
                self.wire_resistor(cell)
            elif cell.name in (cm.NAME, capacitor.NAME):
                self.wire_capacitor(cell)
            else:
                self.wire_buses(cell)
        for net, strap in self.straps.items():
            self.paint("m4", strap)
        for net, trunk in self.trunks.items():
            if trunk[1] is None:
                raise LayoutError(f"the track of {net} reaches nothing")
            self.paint("m2", trunk)

    def wire_buses(self, cell):
        """one stub a net from the bus that ends farthest east, and a via onto every rail under
        its strap"""
        chosen = {}
        for reach in cell.reaches:
            rect = cell.move(reach.rect)
            if reach.net == cell.rail:
                strap = self.straps[reach.net]
                area = (strap[0] + STRAP_VIA_INSET, rect[1] + STRAP_VIA_INSET,
                        strap[2] - STRAP_VIA_INSET, rect[3] - STRAP_VIA_INSET)
                self.paint("via3", area)
                count = cuts("via3", area[2] - area[0], area[3] - area[1])
                self.record_rail(cell, reach, rect, count)
                continue
            if reach.net in self.local:
                continue
            if reach.net not in chosen or rect[2] > chosen[reach.net][1][2]:
                chosen[reach.net] = (reach, rect)
        for net, (reach, rect) in sorted(chosen.items()):
            count = self.stub(net, rect[2] - PIN, rect[1], rect[3])
            self.record_stub(cell, reach, rect, count)

    def wire_capacitor(self, cell):
        for reach in cell.reaches:
            x1, y1, x2, y2 = cell.move(reach.rect)
            trunk = self.trunks[reach.net]
            x = (trunk[0] + trunk[2]) // 2
            if reach.kind == "plate":
                y = (y1 + y2) // 2
                self.paint("m6", (x2 - PIN, y1, x + PLATE_OVER, y2))
                self.stack(reach.net, x, y, "m6")
            else:
                top = y2 - SHEET_TAP_TOP
                self.paint("m5", (x2 - PIN, top - SHEET_TAP, x + PLATE_OVER, top))
                self.stack(reach.net, x, top - SHEET_TAP // 2, "m5")

    def wire_resistor(self, cell):
        for reach in cell.reaches:
            x1, y1, x2, y2 = cell.move(reach.rect)
            if reach.kind == "head":
                x, y = (x1 + x2) // 2, (y1 + y2) // 2
                self.paint("via1", (x - 100, y - 100, x + 100, y + 100))
                self.paint("m2", (x - 200, y - 200, x + 200, y + 200))
                self.paint("via2", (x - 100, y - 100, x + 100, y + 100))
                self.stub(reach.net, x - 300, y - 300, y + 300)
            else:
                # the ring's south side, under the strap of its net
                strap = self.straps[reach.net]
                y = y1
                low, high = strap[0] + STRAP_VIA_INSET, strap[2] - STRAP_VIA_INSET
                # the ring's own Metal1 is 0.2 um wide, too narrow to enclose a via
                self.paint("m1", (strap[0], y - 150, strap[2], y + 150))
                self.paint("via1", (low, y - 100, high, y + 100))
                for layer in ("m2", "m3"):
                    self.paint(layer, (strap[0], y - 300, strap[2], y + 300))
                for layer in ("via2", "via3"):
                    self.paint(layer, (low, y - 200, high, y + 200))

    # current paths

    def carried(self, cell, net):
        return max((cell.plan.carried(line, net) for line in range(cell.plan.spec.lines)
                    if (line, net) in cell.plan.buses), default=0.0)

    def record_rail(self, cell, reach, rect, count):
        carried = self.carried(cell, reach.net)
        if not carried:
            return
        self.route(reach.net, f"{reach.net} strap", "m4", um(STRAP), "via3", count, self.net_current(reach.net))
        self.route(reach.net, f"{cell.name} {reach.net} bus", "m3", um(rect[3] - rect[1]), "via3", count, carried)
        self.record_fingers(cell, reach.net)

    def record_stub(self, cell, reach, rect, count):
        carried = self.carried(cell, reach.net) if cell.rail else 0.0
        if not carried:
            return
        self.route(reach.net, f"{cell.name} {reach.net} bus and stub", "m3", um(rect[3] - rect[1]), "via2", count,
                   carried)
        if carried >= self.net_current(reach.net):
            trunk = self.trunks[reach.net]
            self.route(reach.net, f"{reach.net} trunk", "m2", um(trunk[2] - trunk[0]), "via2", count, carried)
        self.record_fingers(cell, reach.net)

    def record_fingers(self, cell, net):
        """every finger's stub onto the bus of its line: its width and the fewer of its via1 and
        via2 cuts"""
        plan = cell.plan
        for unit in plan.units:
            if unit.dummy or not plan.finger_current(unit.device):
                continue
            for terminal, _ in plan.stubs(unit):
                if terminal == "g" or plan.terminal_net(unit, terminal) != net:
                    continue
                bus = plan.buses[(unit.line, net)]
                along = cuts("via1", 2 * row.VIA, plan.finger - 2 * row.VIA_INSET)
                onto = cuts("via2", 2 * row.VIA, bus[3] - bus[1] - 2 * row.VIA)
                layer, count = ("via2", onto) if onto <= along else ("via1", along)
                side = "drain" if terminal == "d" else "source"
                self.route(net, f"{cell.name} {unit.device} {side} stubs", "m2", um(plan.stub_width(unit, terminal)),
                           layer, count, plan.finger_current(unit.device))

    def route(self, net, name, layer, width_um, via_layer, vias, current_ma):
        self.routes_list.append(Route(net, name, LEF_NAMES[layer], width_um, LEF_NAMES[via_layer], vias, current_ma))

    def routes(self):
        unique = []
        for route in self.routes_list:
            if route not in unique:
                unique.append(route)
        missing = [net for net in CURRENT_NETS if not any(route.net == net for route in unique)]
        if missing:
            raise LayoutError(f"no current is given for a route of {', '.join(missing)}; [clqc_rows] currents "
                              "must name the output devices")
        return unique

    # views

    def labels(self):
        """a name on every track that is no port, so that extraction keeps the schematic's nets"""
        found = []
        for net, trunk in self.trunks.items():
            if net not in self.ports:
                x1, _, x2, y2 = trunk
                found.append((net, "m2", (x1, y2 - PIN, x2, y2)))
        return found

    def pins(self):
        found = []
        for index, net in enumerate(self.ports, 1):
            if net in self.straps:
                x1, _, x2, y2 = self.straps[net]
                found.append((net, "m4", index, (x1, y2 - STRAP, x2, y2)))
            else:
                x1, _, x2, y2 = self.trunks[net]
                found.append((net, "m2", index, (x1, y2 - PIN, x2, y2)))
        return found

    def bbox(self):
        left = min(cell.outline()[0] for cell in self.cells)
        bottom = min(cell.outline()[1] for cell in self.cells)
        return left, bottom, self.right, self.top

    def report(self):
        x1, y1, x2, y2 = self.bbox()
        width, height = um(x2 - x1), um(y2 - y1)
        return {
            "cells": [{"name": cell.name, "origin_um": [um(cell.x), um(cell.y)], "rotated": cell.rotate}
                      for cell in self.cells],
            "tracks": {net: [um(trunk[0]), um(trunk[2] - trunk[0]), um(trunk[1]), um(trunk[3])]
                       for net, trunk in self.trunks.items()},
            "size_um": [round(width, 3), round(height, 3)],
            "area_um2": round(width * height, 1),
            "ports": list(self.ports),
        }


def draw(plan, gds):
    """the top cell: every cell read from its own GDS and placed, then the wiring"""
    lines = ["gds readonly true"]
    for cell in plan.cells:
        lines.append(f"gds read {{{gds[cell.name]}}}")
    lines.append(f"load {NAME}")
    for cell in plan.cells:
        orientation = " 90" if cell.rotate else ""
        lines.append(f"getcell {cell.name}{orientation} child 0 0 parent "
                     f"{magic.number(um(cell.x))}um {magic.number(um(cell.y))}um")
    for _, layer, rect in plan.shapes_list:
        lines += [magic.box(*(um(value) for value in rect)), f"paint {layer}"]
    for net, layer, rect in plan.labels():
        lines += [magic.box(*(um(value) for value in rect)), f"label {net} c {layer}"]
    for net, layer, index, rect in plan.pins():
        lines += magic.port(net, layer, tuple(um(value) for value in rect), index)
    return "\n".join(lines) + "\n"
