from .. import params
from ..cells import cm
from .cell import Cell, LayoutError

NAME = "clqc_cm2"


def values(chosen, spec_path):
    """cm2 as a one-unit array of clqc_cm, with Cm1's strap and spacing"""
    if "cm2" not in chosen.capacitors:
        raise LayoutError(f"{NAME}: the design has no capacitor cm2")
    data = params.read(spec_path)
    if "clqc_cm" not in data:
        raise LayoutError(f"{spec_path}: no [clqc_cm] table, whose strap {NAME} takes")
    array = params.resolve("clqc_cm", data["clqc_cm"], cm.PARAMETERS)
    part = chosen.capacitors["cm2"]
    given = {**array, "width": part.w, "length": part.l, "columns": 1, "rows": 1}
    chosen_values = params.resolve(NAME, given, cm.PARAMETERS)
    cm.check(chosen_values)
    return chosen_values


def cell(chosen, spec_path, source):
    chosen_values = values(chosen, spec_path)
    report = {**cm.report(chosen_values), "ports": ["top", "bot"]}
    schematic = cm.schematic(chosen_values, NAME, f"hulq layout from {source}")
    return Cell(NAME, cm.draw(chosen_values), schematic, report)
