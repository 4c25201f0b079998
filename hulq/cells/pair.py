from .. import magic
from ..params import Number, ParameterError

NAME = "clqc_pair"
DEVICE = "sg13_hv_pmos"
PORTS = ("inp", "inn", "d1", "d2", "s")
PARAMETERS = {
    "w": Number(0.15, 1000.0),
    "l": Number(0.4, 100.0),
    "nf": Number(1, 64, integer=True),
    "guard": Number(0, 1, integer=True),
}

# D A B B A D, each device two equal units
ROW = "DABBAD"
GATE_AREA_MIN = 100.0
FINGER_MIN = 1.0
TIE_DISTANCE_MAX = 20.0
TIE_MARGIN = 2.0

# the kit's sg13_hv_pmos unit as drawn with UNIT_OPTIONS, in nm from its lower left corner
WELL = 620
EDGE = 150
SPAN = 380
CONTACT_END = 70
POLY_CONTACT = 220
# the kit's own via columns end 0.105 um below its gate strap (M2.b), so the vias are drawn here
UNIT_OPTIONS = "guard 0 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0"

# routing, in nm
VIA = 100
VIA_END = 50
M1_STRAP = 105
M2_STRAP = 145
M2_SPACE = 230
BUS = 600
BUS_SPACE = 400

# ring, in nm
# a 0.3 um tap gives ThickGateOx 0.84 um wide along the ring (TGO.f needs 0.86), so it is drawn 0.36 um
RING_HALF = 180
RING_CLEAR = 400
RING_WELL = 620
RING_OPTIONS = ("plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell "
                "guard_sub_type nwell guard_sub_surround 0.62 diff_width 0.36 full_metal 1")


def defaults():
    return {"w": 60.0, "l": 1.0, "nf": 6, "guard": 1}


def _nm(value):
    return round(value * 1000)


def _um(nm):
    return nm / 1000


class Plan:
    """placement and wiring of the row, in nm"""

    def __init__(self, values):
        self.finger = _nm(values["w"]) // values["nf"]
        self.length = _nm(values["l"])
        self.nf = values["nf"]
        self.guard = values["guard"] == 1
        self.pitch = self.length + SPAN
        self.width = self.nf * self.pitch + 2 * EDGE + 2 * WELL
        self.height = self.finger + 2 * WELL
        self.units = []
        counts = {}
        for index, role in enumerate(ROW):
            counts[role] = counts.get(role, 0) + 1
            self.units.append((f"x{role.lower()}{counts[role]}", role, index * self.width, 0))

        # gate strap and the buses above and below the row
        self.gate_y = WELL + self.finger + POLY_CONTACT
        self.buses = {}
        self.buses["inp"] = self._bus(*self._span("A"), self.gate_y - BUS // 2)
        self.buses["inn"] = self._bus(*self._span("B"), self.gate_y + BUS // 2 + BUS_SPACE)
        left, right = 0, len(ROW) * self.width
        top, bottom = self.buses["inn"][3], -(3 * BUS + 2 * BUS_SPACE)
        if self.guard:
            self.ring = (left - RING_CLEAR - RING_HALF, bottom - RING_CLEAR - RING_HALF,
                         right + RING_CLEAR + RING_HALF, top + RING_CLEAR + RING_HALF)
            source = (self.ring[0] - BUS // 2, self.ring[2] + BUS // 2)
        else:
            self.ring = None
            source = (left, right)
        self.buses["s"] = self._bus(*source, -BUS)
        self.buses["d1"] = self._bus(*self._span("A", drains=True), -2 * BUS - BUS_SPACE)
        self.buses["d2"] = self._bus(*self._span("B", drains=True), -3 * BUS - 2 * BUS_SPACE)
        if self.ring:
            outer = RING_HALF + RING_WELL
            self.bbox = (self.ring[0] - outer, self.ring[1] - outer, self.ring[2] + outer, self.ring[3] + outer)
        else:
            self.bbox = (left, bottom, right, top)

    def column(self, x, k):
        return x + WELL + EDGE + k * self.pitch

    def gate(self, x, j):
        return self.column(x, j) + self.pitch // 2

    def _span(self, role, drains=False):
        xs = [x for _, r, x, _ in self.units if r == role]
        if drains:
            return self.column(min(xs), 1) - BUS // 2, self.column(max(xs), self.nf - 1) + BUS // 2
        return self.column(min(xs), 0), self.column(max(xs), self.nf)

    @staticmethod
    def _bus(x1, x2, y):
        return (x1, y, x2, y + BUS)

    def tie_distance(self):
        """the farthest any point of the diffusion lies from the ring, in um"""
        if not self.ring:
            return None
        ring = (self.ring[0] + RING_HALF, self.ring[1] + RING_HALF, self.ring[2] - RING_HALF, self.ring[3] - RING_HALF)
        low, high = WELL, WELL + self.finger
        middle = min(max((ring[1] + ring[3]) / 2, low), high)
        return min(middle - ring[1], ring[3] - middle) / 1000


def _finger(values):
    return values["w"] / values["nf"]


def check(values):
    area = 2 * values["w"] * values["l"]
    if area < GATE_AREA_MIN - 1e-9:
        raise ParameterError(
            f"{NAME}: each device has {area:g} um2 of gate (two units of w = {values['w']:g} um, "
            f"l = {values['l']:g} um), under the {GATE_AREA_MIN:g} um2 that the offset budget needs")
    if values["nf"] % 2:
        raise ParameterError(f"{NAME}.nf: {values['nf']} is odd, and a unit must end in source columns on both sides")
    finger = _finger(values)
    if finger < FINGER_MIN:
        raise ParameterError(f"{NAME}: a finger of {finger:g} um is narrower than {FINGER_MIN:g} um, "
                             "too short for the via columns over its contacts")
    for key, value in (("w / nf", finger), ("l", values["l"])):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise ParameterError(f"{NAME}: {key} = {value:g} um is off the 10 nm grid")
    distance = Plan(values).tie_distance()
    if distance is not None and distance > TIE_DISTANCE_MAX - TIE_MARGIN:
        raise ParameterError(f"{NAME}: the middle of a finger lies {distance:.2f} um from the ring, "
                             f"beyond {TIE_DISTANCE_MAX - TIE_MARGIN:g} um (LU.a allows {TIE_DISTANCE_MAX:g})")


class _Tcl:
    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines += ["", f"# {text}"]

    def paint(self, layer, x1, y1, x2, y2):
        self.lines += [magic.box(_um(x1), _um(y1), _um(x2), _um(y2)), f"paint {layer}"]

    def via(self, layer, x, y1, y2):
        self.paint(layer, x - VIA, y1, x + VIA, y2)

    def port(self, text, index, x1, y1, x2, y2):
        self.lines += magic.port(text, "m3", (_um(x1), _um(y1), _um(x2), _um(y2)), index)


def draw(values):
    plan = Plan(values)
    tcl = _Tcl()
    finger, length, nf = plan.finger, plan.length, plan.nf

    # the row block is read back by hulq.checks.centroid: a placement point, then its unit
    tcl.lines.append("# row")
    for name, _, x, y in plan.units:
        tcl.lines += [magic.box(_um(x), _um(y), _um(x), _um(y)),
                      f"magic::gencell sg13g2::{DEVICE} {name} w {magic.number(_um(finger))} "
                      f"l {magic.number(_um(length))} "
                      f"nf {nf} {UNIT_OPTIONS}"]
    tcl.lines.append("# end of row")

    tcl.comment("common n-well")
    low, high = plan.bbox[1], plan.bbox[3]
    if not plan.ring:
        low, high = 0, plan.height
    tcl.paint("nwell", plan.bbox[0], low, plan.bbox[2], high)

    gate_y = plan.gate_y
    column_top = gate_y - M2_STRAP - M2_SPACE
    column_via = (WELL + CONTACT_END + VIA_END, column_top - VIA_END)
    for name, role, x, _ in plan.units:
        tcl.comment(f"{name} gate strap")
        tcl.paint("m1", plan.column(x, 0), gate_y - M1_STRAP, plan.column(x, nf), gate_y + M1_STRAP)
        tcl.paint("m2", plan.column(x, 0) - VIA, gate_y - M2_STRAP, plan.column(x, nf) + VIA, gate_y + M2_STRAP)
        for j in range(nf):
            tcl.via("via1", plan.gate(x, j), gate_y - VIA, gate_y + VIA)

        tcl.comment(f"{name} source and drain columns")
        for k in range(nf + 1):
            cx = plan.column(x, k)
            tcl.via("via1", cx, *column_via)
            if role == "D" or k % 2 == 0:
                bus = plan.buses["s"]
            else:
                bus = plan.buses["d1" if role == "A" else "d2"]
            top = gate_y if role == "D" else column_top
            tcl.paint("m2", cx - VIA, bus[1] + VIA_END, cx + VIA, top)
            tcl.via("via2", cx, bus[1] + VIA, bus[3] - VIA)

        if role == "A":
            tcl.comment(f"{name} gate to inp")
            for k in range(1, nf):
                tcl.via("via2", plan.column(x, k), gate_y - VIA, gate_y + VIA)
        elif role == "B":
            tcl.comment(f"{name} gate to inn")
            bus = plan.buses["inn"]
            for k in range(1, nf):
                cx = plan.column(x, k)
                tcl.paint("m2", cx - VIA, gate_y, cx + VIA, bus[3] - VIA_END)
                tcl.via("via2", cx, bus[1] + VIA, bus[3] - VIA)

    tcl.comment("buses")
    for name in PORTS:
        tcl.paint("m3", *plan.buses[name])

    if plan.ring:
        left, bottom, right, top = plan.ring
        tcl.comment("guard ring, tied to s")
        cx, cy = (left + right) // 2, (bottom + top) // 2
        tcl.lines += [magic.box(_um(cx), _um(cy), _um(cx), _um(cy)),
                      f"sg13g2::guard_ring {magic.number(_um(right - left))} {magic.number(_um(top - bottom))} "
                      f"[dict merge $sg13g2::ruleset {{{RING_OPTIONS}}}]"]
        bus = plan.buses["s"]
        for side in (left, right):
            tcl.paint("m1", side - VIA - 5, bus[1] + VIA_END, side + VIA + 5, bus[3] - VIA_END)
            tcl.paint("m2", side - M2_STRAP, bus[1] + VIA_END, side + M2_STRAP, bus[3] - VIA_END)
            tcl.via("via1", side, bus[1] + VIA, bus[3] - VIA)
            tcl.via("via2", side, bus[1] + VIA, bus[3] - VIA)

    tcl.comment("ports")
    for index, name in enumerate(PORTS, 1):
        x1, y1, x2, y2 = plan.buses[name]
        cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
        tcl.port(name, index, cx - VIA, cy - VIA, cx + VIA, cy + VIA)
    return "\n".join(tcl.lines) + "\n"


def schematic(values):
    w, l, nf = values["w"], values["l"], values["nf"]
    nets = {"D": "s s s s", "A": "d1 inp s s", "B": "d2 inn s s"}
    lines = [f"* {NAME}, generated by hulq from specs/cells.toml",
             f".subckt {NAME} {' '.join(PORTS)}"]
    for name, role, _, _ in Plan(values).units:
        lines.append(f"{name.upper()} {nets[role]} {DEVICE} w={w:g}u l={l:g}u ng={nf}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def report(values):
    plan = Plan(values)
    x1, y1, x2, y2 = plan.bbox
    device = {"units": 2, "w_um": 2 * values["w"], "l_um": values["l"],
              "gate_area_um2": round(2 * values["w"] * values["l"], 6),
              "fingers": 2 * values["nf"], "finger_w_um": _finger(values)}
    return {
        "row": " ".join(ROW),
        "devices": {"A": dict(device, gate="inp", drain="d1"), "B": dict(device, gate="inn", drain="d2")},
        "dummies": {"units": ROW.count("D"), "tied_to": "s"},
        "guard": values["guard"],
        "size_um": [(x2 - x1) / 1000, (y2 - y1) / 1000],
        "tie_distance_um": plan.tie_distance(),
    }
