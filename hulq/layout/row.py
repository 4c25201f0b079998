import math
from dataclasses import dataclass

from .. import magic
from .cell import nm, shape_tcl, um

DUMMY = "dummy"

# the kit's nf = 1 units as drawn with UNIT_OPTIONS, in nm: the lower left corner of the
# diffusion from the placement point, and how far the unit's own layers reach beyond it
ORIGIN = {"sg13_hv_nmos": (0, 180), "sg13_hv_pmos": (620, 620)}
OUTLINE = {"sg13_hv_nmos": 270, "sg13_hv_pmos": 620}
UNIT_OPTIONS = "guard 0 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0"
DIFF_END = 340
COLUMN = 150
POLY_CONTACT = 220
POLY_END = 370
ACTIVE_SPACE = 400

# routing, in nm
VIA = 100
VIA_END = 50
VIA_INSET = 120
M1_STRAP = 105
BUS = 600
BUS_SPACE = 400
CHANNEL = 500
LINK_SPACE = 600
RAIL_END = 150

# Metal2 space of the kit (M2.b), and beside a line wider than WIDE (M2.e)
M2_SPACE = 210
M2_WIDE = 390
M2_WIDE_SPACE = 240

# ring, in nm; the taps are 0.36 um wide so that the thick oxide along them is wide enough (TGO.f)
RING_HALF = 180
RING_WELL = 620
RING_OPTIONS = {
    "sg13_hv_nmos": "plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub guard_sub_type psub "
                    "diff_width 0.36 full_metal 1",
    "sg13_hv_pmos": "plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell "
                    "guard_sub_surround 0.62 diff_width 0.36 full_metal 1",
}
TIE_DISTANCE_MAX = 20.0

# the gate's wire runs between the contact columns' wires, and the columns carry via strips
LENGTH_MIN = 0.45
FINGER_MIN = 1.0


class RowError(ValueError):
    pass


def widen(width_um, grid=10):
    """a width in um as nm, rounded up to the grid"""
    return grid * math.ceil(round(width_um * 1000 / grid, 6))


@dataclass(frozen=True)
class Unit:
    name: str
    device: str
    line: int
    column: int
    x: int
    y: int

    @property
    def dummy(self):
        return self.device == DUMMY


class Plan:
    """placement and wiring of one row cell, in nm"""

    def __init__(self, spec, nets, ring_space, currents=None, densities=None):
        self.spec = spec
        self.model = spec.model
        self.length = nm(spec.l)
        self.finger = nm(spec.finger)
        self.pitch = self.length + 2 * DIFF_END + ACTIVE_SPACE
        self.rail = spec.rail
        self.nets = {name: nets[name] for name in set(spec.slots.values())}
        self.ring_space = nm(ring_space)
        self.currents = {name: value for name, value in (currents or {}).items() if name in self.nets}
        if self.currents and not densities:
            raise RowError(f"{spec.name}: currents are given without the metal's current densities")
        self.densities = densities or {}
        outline = OUTLINE[self.model]

        # which nets each line reaches; the lower line's buses lie above it, the upper line's below
        reached = []
        for line in range(spec.lines):
            found = {self.rail}
            for (slot_line, _), device in spec.slots.items():
                if slot_line == line:
                    drain, gate, source, _ = self.nets[device]
                    found |= {drain, gate, source}
            reached.append(found)
        self.links = sorted((reached[0] & reached[1]) - {self.rail}) if spec.lines == 2 else []
        orders = [[self.rail] + sorted(found - {self.rail}) for found in reached]

        # units, a dummy at each end of every line and in every empty slot
        links_width = len(self.links) * LINK_SPACE
        self.left = links_width + (LINK_SPACE if self.links else 0)
        self.lower_y = outline
        self.buses = {}
        y = self.lower_y + self.finger + POLY_CONTACT + CHANNEL
        for net in orders[0]:
            width = self.bus_width(0, net)
            self.buses[(0, net)] = [0, y, 0, y + width]
            y += width + BUS_SPACE
        if spec.lines == 2:
            for net in reversed(orders[1]):
                width = self.bus_width(1, net)
                self.buses[(1, net)] = [0, y, 0, y + width]
                y += width + BUS_SPACE
            self.upper_y = y - BUS_SPACE + CHANNEL + POLY_CONTACT
            top_of = self.upper_y + self.finger + POLY_END
        else:
            top_of = y - BUS_SPACE
        line_y = [self.lower_y, self.upper_y if spec.lines == 2 else None]

        self.units = []
        counts = {}
        for line in range(spec.lines):
            for column in range(spec.columns + 2):
                device = spec.slots.get((line, column - 1), DUMMY) if 0 < column <= spec.columns else DUMMY
                counts[device] = counts.get(device, 0) + 1
                x = self.left + outline + column * self.pitch
                self.units.append(Unit(f"x{device}_{counts[device]}", device, line, column, x, line_y[line]))

        right = self.units[-1].x + self.length + 2 * DIFF_END + outline
        inner = (0, 0, right, top_of + outline)
        grow = self.ring_space + RING_HALF
        self.ring = (inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)
        outer = RING_HALF + (RING_WELL if self.model == "sg13_hv_pmos" else 0)
        self.bbox = (self.ring[0] - outer, self.ring[1] - outer, self.ring[2] + outer, self.ring[3] + outer)

        # each bus runs from its first to its last via; the rail reaches both sides of the ring
        # and a net on both lines reaches its link
        spans = {}
        for unit, terminal, x in ((unit, terminal, x) for unit in self.units for terminal, x in self.stubs(unit)):
            key = (unit.line, self.terminal_net(unit, terminal))
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
        for key, bus in self.buses.items():
            line, net = key
            low, high = spans.get(key, (None, None))
            if net == self.rail:
                bus[0], bus[2] = self.ring[0] - RAIL_END, self.ring[2] + RAIL_END
                continue
            if net in self.links:
                low = min(low if low is not None else self.link_x(net), self.link_x(net))
                high = max(high if high is not None else self.link_x(net), self.link_x(net))
            if low is None:
                raise RowError(f"{spec.name}: the bus of {net} has no via")
            bus[0], bus[2] = low - BUS // 2, high + BUS // 2
        self.check_stubs()

    def carried(self, line, net):
        """the current in mA that a bus of one line carries: every device of the line with a
        drain or source on the net, each in full"""
        total = 0.0
        for device in {name for (slot_line, _), name in self.spec.slots.items() if slot_line == line}:
            drain, _, source, _ = self.nets[device]
            if net in (drain, source):
                total += self.currents.get(device, 0.0)
        return total

    def bus_width(self, line, net):
        carried = self.carried(line, net)
        if not carried:
            return BUS
        return max(BUS, widen(carried / self.densities["m3"]))

    def finger_current(self, device):
        """a finger's share in mA, over the fingers of this row, which is the larger share when a
        device spans rows"""
        if device not in self.currents:
            return 0.0
        fingers = sum(1 for name in self.spec.slots.values() if name == device)
        return self.currents[device] / fingers

    def stub_width(self, unit, terminal):
        if unit.dummy or terminal == "g" or not self.finger_current(unit.device):
            return 2 * VIA
        return max(2 * VIA, widen(self.finger_current(unit.device) / self.densities["m2"]))

    def stub_rect(self, unit, terminal, x, low, high):
        """a stub widens away from the gate, the source to the west and the drain to the east"""
        width = self.stub_width(unit, terminal)
        if terminal == "s":
            return (x + VIA - width, low, x + VIA, high)
        return (x - VIA, low, x - VIA + width, high)

    def check_stubs(self):
        """a widened drain stub and the next finger's widened source stub face each other"""
        for line in range(self.spec.lines):
            units = [unit for unit in self.units if unit.line == line]
            for unit, following in zip(units, units[1:]):
                west = self.stub_rect(unit, "d", self.columns(unit)[1], 0, 1)
                east = self.stub_rect(following, "s", self.columns(following)[0], 0, 1)
                widest = max(west[2] - west[0], east[2] - east[0])
                space = M2_WIDE_SPACE if widest > M2_WIDE else M2_SPACE
                if east[0] - west[2] < space:
                    raise RowError(f"{self.spec.name}: the stubs of {unit.name} and {following.name} are "
                                   f"{east[0] - west[2]} nm apart, under the {space} nm of Metal2 beside "
                                   f"a {widest} nm line; the current asks for more fingers")

    def link_x(self, net):
        return self.left - LINK_SPACE * (self.links.index(net) + 1)

    def columns(self, unit):
        return unit.x + COLUMN, unit.x + self.length + 2 * DIFF_END - COLUMN

    def gate_x(self, unit):
        return unit.x + DIFF_END + self.length // 2

    def gate_y(self, unit):
        return unit.y + self.finger + POLY_CONTACT

    def terminal_net(self, unit, terminal):
        if unit.dummy:
            return self.rail
        drain, gate, source, _ = self.nets[unit.device]
        return {"d": drain, "g": gate, "s": source}[terminal]

    def stubs(self, unit):
        """the wire of each terminal: its x and which terminal"""
        source, drain = self.columns(unit)
        return [("s", source), ("g", self.gate_x(unit)), ("d", drain)]

    def shapes(self):
        """every drawn shape: (kind, layer or name, corners in nm)"""
        shapes = []
        for unit in self.units:
            x0, y0 = ORIGIN[self.model]
            shapes.append(("unit", unit.name, (unit.x - x0, unit.y - y0)))
        for unit in self.units:
            gate_y = self.gate_y(unit)
            source, drain = self.columns(unit)
            shapes.append(("paint", "m1", (source, gate_y - M1_STRAP, drain, gate_y + M1_STRAP)))
            for terminal, x in self.stubs(unit):
                bus = self.buses[(unit.line, self.terminal_net(unit, terminal))]
                if terminal == "g":
                    low, high = gate_y - VIA, gate_y + VIA
                else:
                    low, high = unit.y + VIA_INSET, unit.y + self.finger - VIA_INSET
                shapes.append(("paint", "via1", (x - VIA, low, x + VIA, high)))
                start = low - VIA_END if unit.line == 0 else high + VIA_END
                if unit.line == 0:
                    shapes.append(("paint", "m2", self.stub_rect(unit, terminal, x, start, bus[3] - VIA_END)))
                else:
                    shapes.append(("paint", "m2", self.stub_rect(unit, terminal, x, bus[1] + VIA_END, start)))
                shapes.append(("paint", "via2", (x - VIA, bus[1] + VIA, x + VIA, bus[3] - VIA)))
        for net in self.links:
            x = self.link_x(net)
            lower, upper = self.buses[(0, net)], self.buses[(1, net)]
            shapes.append(("paint", "m2", (x - VIA, lower[1] + VIA_END, x + VIA, upper[3] - VIA_END)))
            for bus in (lower, upper):
                shapes.append(("paint", "via2", (x - VIA, bus[1] + VIA, x + VIA, bus[3] - VIA)))
        for bus in self.buses.values():
            shapes.append(("paint", "m3", tuple(bus)))

        # ring, tied to the rail at both sides
        shapes.append(("ring", self.model, self.ring))
        for line in range(self.spec.lines):
            bus = self.buses[(line, self.rail)]
            for side in (self.ring[0], self.ring[2]):
                shapes.append(("paint", "m1", (side - VIA - 5, bus[1] + VIA_END, side + VIA + 5, bus[3] - VIA_END)))
                shapes.append(("paint", "m2", (side - VIA - 45, bus[1] + VIA_END, side + VIA + 45, bus[3] - VIA_END)))
                shapes.append(("paint", "via1", (side - VIA, bus[1] + VIA, side + VIA, bus[3] - VIA)))
                shapes.append(("paint", "via2", (side - VIA, bus[1] + VIA, side + VIA, bus[3] - VIA)))
        if self.model == "sg13_hv_pmos":
            shapes.append(("paint", "nwell", self.bbox))

        for index, net in enumerate(self.ports(), 1):
            bus = self.buses[(0, net)] if (0, net) in self.buses else self.buses[(1, net)]
            if net == self.rail:
                x = (self.ring[0] + self.ring[2]) // 2
            else:
                x = (bus[0] + bus[2]) // 2
            y = (bus[1] + bus[3]) // 2
            shapes.append(("port", net, (index, x - VIA, y - VIA, x + VIA, y + VIA)))
        return shapes

    def ports(self):
        nets = {net for _, net in self.buses}
        return sorted(nets - {self.rail}) + [self.rail]

    def tie_distance(self):
        """the farthest any point of the diffusion lies from the inner edge of the ring, in um"""
        left, bottom, right, top = (self.ring[0] + RING_HALF, self.ring[1] + RING_HALF,
                                    self.ring[2] - RING_HALF, self.ring[3] - RING_HALF)
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        farthest = 0.0
        for unit in self.units:
            x1, x2 = unit.x, unit.x + self.length + 2 * DIFF_END
            y1, y2 = unit.y, unit.y + self.finger
            x = min(max(middle_x, x1), x2)
            y = min(max(middle_y, y1), y2)
            farthest = max(farthest, min(x - left, right - x, y - bottom, top - y))
        return farthest / 1000

    def centre(self, unit):
        return (unit.x + DIFF_END + self.length / 2) / 1000, (unit.y + self.finger / 2) / 1000

    def width(self):
        return (self.bbox[2] - self.bbox[0]) / 1000

    def height(self):
        return (self.bbox[3] - self.bbox[1]) / 1000


def draw(plan):
    lines = ["# row"]
    for kind, name, corners in plan.shapes():
        if kind == "unit":
            x, y = corners
            lines += [magic.box(um(x), um(y), um(x), um(y)),
                      f"magic::gencell sg13g2::{plan.model} {name} w {magic.number(um(plan.finger))} "
                      f"l {magic.number(um(plan.length))} nf 1 {UNIT_OPTIONS}"]
    lines.append("# end of row")
    for kind, name, corners in plan.shapes():
        if kind != "unit":
            lines += shape_tcl(kind, name, corners, RING_OPTIONS.get(name), "m3")
    return "\n".join(lines) + "\n"


def schematic(plan, source):
    lines = [f"* {plan.spec.name}, generated by hulq layout from {source}; do not edit",
             f".subckt {plan.spec.name} {' '.join(plan.ports())}"]
    size = f"{plan.model} w={magic.number(plan.spec.finger)}u l={magic.number(plan.spec.l)}u ng=1"
    for unit in plan.units:
        if unit.dummy:
            nets = [plan.rail] * 4
        else:
            nets = list(plan.nets[unit.device])
        lines.append(f"{unit.name} {' '.join(nets)} {size}")
    lines.append(f".ends {plan.spec.name}")
    return "\n".join(lines) + "\n"


def order(plan, line):
    return " ".join("d" if unit.dummy else unit.device for unit in plan.units if unit.line == line)


def report(plan):
    devices = {}
    for unit in plan.units:
        if not unit.dummy:
            devices[unit.device] = devices.get(unit.device, 0) + 1
    return {
        "model": plan.model,
        "l_um": plan.spec.l,
        "finger_w_um": plan.spec.finger,
        "lines": [order(plan, line) for line in range(plan.spec.lines)],
        "fingers": devices,
        "dummies": sum(1 for unit in plan.units if unit.dummy),
        "size_um": [round(plan.width(), 3), round(plan.height(), 3)],
        "area_um2": round(plan.width() * plan.height(), 1),
        "tie_distance_um": round(plan.tie_distance(), 3),
        "ports": plan.ports(),
    }
