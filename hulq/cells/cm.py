import math

from .. import kit, ngspice
from ..params import Number, ParameterError

NAME = "clqc_cm"
PARAMETERS = {
    "width": Number(2.0, 30.0),
    "length": Number(2.0, 30.0),
    "columns": Number(1, 8, integer=True),
    "rows": Number(1, 8, integer=True),
    "spacing": Number(0.6, 20.0),
    "strap": Number(1.64, 10.0),
}

# typical coefficients of cmim_core: cap_carea of cap_typ in cornerCAP.lib,
# CJSW of the model card in capacitors_mod.lib
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04

# drawing rules of the kit's cap_cmim generator and deck, in um
MIM_ENCLOSURE = 0.6
PLATE_INSET = 0.2
TOP_METAL_SPACE = 1.64

# half of every length must land on Magic's 5 nm grid
GRID = 0.01

TOLERANCE = 0.01


class CapacitanceError(ValueError):
    pass


def defaults():
    return {"width": 27.2, "length": 27.2, "columns": 3, "rows": 3, "spacing": 2.0, "strap": 2.0}


def check(values):
    for key in ("width", "length", "spacing", "strap"):
        steps = values[key] / GRID
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(f"{NAME}.{key}: {values[key]} is not on the {GRID} um grid")

    # neighbouring top plates are TopMetal1 and sit inset from their MIM
    least = TOP_METAL_SPACE - 2 * PLATE_INSET
    if values["spacing"] < least - 1e-9:
        raise ParameterError(f"{NAME}.spacing: {values['spacing']} um leaves the top plates "
                             f"closer than {TOP_METAL_SPACE} um; use at least {least:.2f} um")

    plate = min(values["width"], values["length"]) - 2 * PLATE_INSET
    if values["strap"] > plate + 1e-9:
        raise ParameterError(f"{NAME}.strap: {values['strap']} um is wider than a top plate ({plate:.2f} um)")


def units(values):
    """(row, column) of every unit, bottom row first"""
    return [(row, column) for row in range(1, values["rows"] + 1)
            for column in range(1, values["columns"] + 1)]


def geometry(values):
    """corners of every drawn shape in um, with the cell's lower-left corner at the origin"""
    width, length = values["width"], values["length"]
    spacing, strap = values["spacing"], values["strap"]
    pitch_x, pitch_y = width + spacing, length + spacing
    core_x = (values["columns"] - 1) * pitch_x + width
    core_y = (values["rows"] - 1) * pitch_y + length
    left, bottom = MIM_ENCLOSURE, MIM_ENCLOSURE + strap

    mims = {(row, column): (left + (column - 1) * pitch_x, bottom + (row - 1) * pitch_y)
            for row, column in units(values)}
    sheet = (0.0, 0.0, core_x + 2 * MIM_ENCLOSURE, bottom + core_y + MIM_ENCLOSURE)

    # the bus keeps a full TopMetal1 space from the top row's plates, or the column straps
    # leave notches between them
    plate_top = bottom + core_y - PLATE_INSET
    top_bus = (0.0, plate_top + TOP_METAL_SPACE, sheet[2], plate_top + TOP_METAL_SPACE + strap)
    bottom_bus = (0.0, 0.0, sheet[2], strap)

    rows = []
    for row in range(values["rows"]):
        middle = bottom + row * pitch_y + length / 2
        rows.append((left + PLATE_INSET, middle - strap / 2,
                     left + core_x - PLATE_INSET, middle + strap / 2))
    columns = []
    for column in range(values["columns"]):
        middle = left + column * pitch_x + width / 2
        columns.append((middle - strap / 2, bottom + PLATE_INSET, middle + strap / 2, top_bus[3]))

    return {"mims": mims, "sheet": sheet, "top_bus": top_bus, "bottom_bus": bottom_bus,
            "rows": rows, "columns": columns, "size": (sheet[2], top_bus[3])}


def number(value):
    return f"{round(value, 4):g}"


def box(corners):
    return "box values " + " ".join(f"{number(value)}um" for value in corners)


def draw(values):
    shapes = geometry(values)
    lines = []

    # units; the generator's own labels are left off so that only the ports name nets
    for (row, column), (x, y) in shapes["mims"].items():
        lines.append(f"box position {number(x - MIM_ENCLOSURE)}um {number(y - MIM_ENCLOSURE)}um")
        lines.append(f"magic::gencell sg13g2::cap_cmim xc{row}_{column} "
                     f"w {number(values['width'])} l {number(values['length'])} doports 0")

    # bottom plates: one Metal5 sheet with a bus along the south edge
    lines.append(box(shapes["sheet"]))
    lines.append("paint m5")

    # top plates: TopMetal1 straps along every row and column, into a bus along the north edge
    for strap in shapes["rows"] + shapes["columns"] + [shapes["top_bus"]]:
        lines.append(box(strap))
        lines.append("paint m6")

    # ports, top plate first
    for index, (name, layer, corners) in enumerate(
            [("top", "m6", shapes["top_bus"]), ("bot", "m5", shapes["bottom_bus"])], 1):
        lines.append(box(corners))
        lines.append(f"label {name} c {layer}")
        lines.append("select area label")
        lines.append(f"port make {index}")
        lines.append("select clear")

    return "\n".join(lines) + "\n"


def schematic(values):
    size = f"w={number(values['width'])}u l={number(values['length'])}u"
    lines = ["* generated by hulq from specs/cells.toml; do not edit",
             f".subckt {NAME} top bot"]
    lines += [f"xc{row}_{column} top bot cap_cmim {size}" for row, column in units(values)]
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def unit_ff(values):
    width, length = values["width"], values["length"]
    return AREA_FF_PER_UM2 * width * length + PERIMETER_FF_PER_UM * 2 * (width + length)


def report(values):
    count = values["rows"] * values["columns"]
    width, height = geometry(values)["size"]
    return {
        "units": count,
        "unit_ff": round(unit_ff(values), 3),
        "capacitance_pf": round(count * unit_ff(values) / 1000, 4),
        "width_um": round(width, 3),
        "height_um": round(height, 3),
    }


def compare(expected_pf, measured_pf, tolerance=TOLERANCE):
    """relative error of a measured capacitance; raises past the tolerance"""
    for label, value in (("expected", expected_pf), ("measured", measured_pf)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CapacitanceError(f"{label} capacitance {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"{label} capacitance {value} pF is not a positive finite value")
    error = abs(measured_pf - expected_pf) / expected_pf
    if error > tolerance:
        raise CapacitanceError(f"measured {measured_pf:.4g} pF is {100 * error:.2f} % away from "
                               f"{expected_pf:.4g} pF, more than {100 * tolerance:g} %")
    return error


def measure(netlist, folder, frequency=1e6):
    """capacitance in pF from the current into top at one frequency, bot grounded"""
    if not netlist.is_file():
        raise ngspice.SimulationError(f"{netlist}: no such netlist")
    deck = f"""\
* clqc_cm capacitance at {frequency:g} Hz
.lib {kit.models() / 'cornerCAP.lib'} cap_typ
.include {netlist.resolve()}
.temp 27
vdrive top 0 dc 0 ac 1
xcm top 0 {NAME}
.control
ac lin 1 {frequency:g} {frequency:g}
let cap_pf = mag(i(vdrive)) / (2 * pi * {frequency:g}) * 1e12
echo "cap_pf = $&cap_pf"
quit
.endc
.end
"""
    return ngspice.simulate(deck, folder, ["cap_pf"], name="clqc_cm_ac.sp")["cap_pf"]
