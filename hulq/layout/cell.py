from dataclasses import dataclass, field

from .. import magic


class LayoutError(ValueError):
    pass


@dataclass
class Cell:
    """one generated layout cell: its drawing body, schematic and report, and what the GDS
    step adds once Magic has written it"""
    name: str
    body: str
    schematic: str
    report: dict
    finish: object = None
    plan: object = field(default=None, repr=False)


def nm(value):
    return round(value * 1000)


def um(value):
    return value / 1000


def shape_tcl(kind, name, corners, ring_options, port_layer):
    """the Magic lines of a painted box, a guard ring or a port, corners in nm"""
    if kind == "paint":
        return [magic.box(*(um(value) for value in corners)), f"paint {name}"]
    if kind == "ring":
        left, bottom, right, top = corners
        cx, cy = (left + right) // 2, (bottom + top) // 2
        return [magic.box(um(cx), um(cy), um(cx), um(cy)),
                f"sg13g2::guard_ring {magic.number(um(right - left))} {magic.number(um(top - bottom))} "
                f"[dict merge $sg13g2::ruleset {{{ring_options}}}]"]
    if kind == "port":
        index, *rect = corners
        return magic.port(name, port_layer, tuple(um(value) for value in rect), index)
    raise ValueError(f"no drawing for a shape of kind {kind!r}")
