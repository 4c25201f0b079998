import json
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import jinja2
from jinja2 import nodes

from . import kit
from .magic import number
from .params import Number, ParameterError

TEMPLATES = Path(__file__).parent / "templates"

KEYS = ("cell", "kit", "cells", "ibias_ua", "currents_ua", "devices", "resistors", "capacitors")
CURRENTS = ("bias", "cascode_bias", "tail", "sink", "damping", "second", "output")

# least drawn length of each device in um, and the finger width range in um
LENGTH_MIN = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
FINGER_MIN = 0.3
FINGER_MAX = 10.0

PASSIVES = {"resistors": "rppd", "capacitors": "cap_cmim"}

# resistors are drawn as equal straight segments in series, because LVS reads a bend that no
# pcell drew as longer. the longest segment keeps the resistor cell shorter than a device row.
SEGMENT_MAX = 80.0
SEGMENT_MIN = 0.5
GRID_NM = 10


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    ng: int


@dataclass(frozen=True)
class Passive:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Design:
    source: Path
    cell: str
    kit: str
    cells: Path
    ibias_ua: float
    currents_ua: dict
    devices: dict
    resistors: dict
    capacitors: dict


def segments(length, maximum=SEGMENT_MAX):
    """the fewest equal segments of a resistor, each at most maximum long and on the grid, as
    (count, segment length in um)"""
    steps = length * 1000 / GRID_NM
    if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{length} um is not on the {GRID_NM} nm grid")
    steps = round(steps)
    longest = round(maximum * 1000) // GRID_NM
    shortest = round(SEGMENT_MIN * 1000) // GRID_NM
    count = max(1, -(-steps // longest))
    while steps // count >= shortest:
        if steps % count == 0:
            return count, steps // count * GRID_NM / 1000
        count += 1
    raise DesignError(f"{length:g} um cannot be split into equal segments of {SEGMENT_MIN:g} to "
                      f"{maximum:g} um on the {GRID_NM} nm grid")


def chain(part, first, last):
    """the segments of a resistor in series from node first to node last, as (node, node,
    segment), with the inner nodes named after first"""
    count, length = segments(part.l)
    nodes = [first] + [f"{first}_{index}" for index in range(1, count)] + [last]
    return [(nodes[index], nodes[index + 1], replace(part, l=length)) for index in range(count)]


def resistance(tables, section, temperature, part):
    """a segmented resistor in ohm. Each segment carries its own contacts, so it is read from the
    rppd table alone and the segments are added."""
    count, length = segments(part.l)
    return count * tables.resistance(section, temperature, part.w, length)


# float() makes an undefined value raise here, where round() would only give a TypeError
def quantity(value):
    return number(float(value))


def sized(part):
    text = f"{part.model} w={quantity(part.w)}u l={quantity(part.l)}u"
    if isinstance(part, Device):
        text += f" ng={int(part.ng)}"
    return text


ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
ENVIRONMENT.filters["number"] = quantity
ENVIRONMENT.filters["sized"] = sized
ENVIRONMENT.filters["chain"] = chain


def template_name(cell):
    return f"{cell}.spice.j2"


def instances(cell):
    """the names that the cell's template takes from devices, resistors and capacitors"""
    source, _, _ = ENVIRONMENT.loader.get_source(ENVIRONMENT, template_name(cell))
    found = {"devices": set(), "resistors": set(), "capacitors": set()}
    for node in ENVIRONMENT.parse(source).find_all(nodes.Getattr):
        if isinstance(node.node, nodes.Name) and node.node.name in found:
            found[node.node.name].add(node.attr)
    return found


def dotted(where, key):
    return f"{where}.{key}" if where else key


def table(where, value, keys):
    """a JSON object with exactly the given keys"""
    if not isinstance(value, dict):
        raise DesignError(f"{where}: {value!r} is not a table" if where else "not a JSON object")
    for key in value:
        if key not in keys:
            raise DesignError(f"{dotted(where, key)}: unknown key")
    for key in keys:
        if key not in value:
            raise DesignError(f"{dotted(where, key)}: missing")
    return value


def positive(where, key, value, integer=False):
    value = Number(0, math.inf, integer).take(where, key, value)
    if value == 0:
        raise DesignError(f"{dotted(where, key)}: {value} is zero")
    return value


def device(where, value):
    table(where, value, ("model", "w", "l", "ng"))
    model = value["model"]
    if not isinstance(model, str) or model not in LENGTH_MIN:
        raise DesignError(f"{where}.model: {model!r} is not {' or '.join(LENGTH_MIN)}")
    width = positive(where, "w", value["w"])
    length = positive(where, "l", value["l"])
    fingers = positive(where, "ng", value["ng"], integer=True)

    if length < LENGTH_MIN[model] - 1e-9:
        raise DesignError(f"{where}.l: {length} um is shorter than the {LENGTH_MIN[model]} um "
                          f"that {model} allows")
    finger = width / fingers
    if not FINGER_MIN - 1e-9 <= finger <= FINGER_MAX + 1e-9:
        raise DesignError(f"{where}.w: {width} um on {fingers} fingers is {finger:.4g} um a finger, "
                          f"outside {FINGER_MIN} to {FINGER_MAX} um")
    return Device(model, width, length, fingers)


def passive(where, value, model):
    table(where, value, ("model", "w", "l"))
    if value["model"] != model:
        raise DesignError(f"{where}.model: {value['model']!r} is not {model}")
    part = Passive(model, positive(where, "w", value["w"]), positive(where, "l", value["l"]))
    if model == PASSIVES["resistors"]:
        try:
            segments(part.l)
        except DesignError as error:
            raise DesignError(f"{where}.l: {error}") from None
    return part


SIZING = {"command": str, "seed": int, "rounds": int, "trials": int, "ngspice_runs": int, "fom": float,
          "worst": dict}


def sizing(value):
    """the record that a sizing run leaves in the design file"""
    table("sizing", value, SIZING)
    for key, kind in SIZING.items():
        chosen = value[key]
        if kind is float:
            Number(0, math.inf).take("sizing", key, chosen)
        elif kind is int:
            Number(0, math.inf, integer=True).take("sizing", key, chosen)
        elif not isinstance(chosen, kind) or not chosen:
            raise DesignError(f"sizing.{key}: {chosen!r} is not a {kind.__name__} with content")
    for row, figure in value["worst"].items():
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise DesignError(f"sizing.worst.{row}: {figure!r} is not a number")
    return value


def resolve(source, data):
    if isinstance(data, dict) and "sizing" in data:
        sizing(data["sizing"])
        data = {key: value for key, value in data.items() if key != "sizing"}
    table("", data, KEYS)
    cell = data["cell"]
    if not isinstance(cell, str) or not (TEMPLATES / template_name(cell)).is_file():
        raise DesignError(f"cell: no template for {cell!r}")
    kit.check_name(data["kit"])
    if not isinstance(data["cells"], str) or not data["cells"]:
        raise DesignError(f"cells: {data['cells']!r} is not a file name")

    ibias = positive("", "ibias_ua", data["ibias_ua"])
    currents = {key: positive("currents_ua", key, value)
                for key, value in table("currents_ua", data["currents_ua"], CURRENTS).items()}

    # every instance of the template must be sized, and nothing else
    used = instances(cell)
    devices = {name: device(f"devices.{name}", value)
               for name, value in table("devices", data["devices"], used["devices"]).items()}
    passives = {}
    for group, model in PASSIVES.items():
        given = table(group, data[group], used[group])
        passives[group] = {name: passive(f"{group}.{name}", value, model)
                           for name, value in given.items()}

    return Design(source, cell, data["kit"], Path(data["cells"]), ibias, currents, devices, **passives)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: cannot be read as JSON ({error})") from None
    try:
        return resolve(path, data)
    except (DesignError, ParameterError, kit.KitError) as error:
        raise DesignError(f"{path}: {error}") from None


def render(design):
    values = {field.name: getattr(design, field.name) for field in fields(design)}
    try:
        return ENVIRONMENT.get_template(template_name(design.cell)).render(values)
    except jinja2.UndefinedError as error:
        raise DesignError(f"{design.source}: {template_name(design.cell)}: {error}") from None


def write(design, path):
    text = render(design)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def dumps(data):
    """a design file's text, with a device or a table of figures on a line of its own"""
    def line(value):
        return json.dumps(value, separators=(", ", ": "))

    parts = []
    for key, value in data.items():
        if key in ("devices", "sizing") and isinstance(value, dict):
            inner = ",\n".join(f"    {json.dumps(name)}: {line(entry)}" for name, entry in value.items())
            parts.append(f"  {json.dumps(key)}: {{\n{inner}\n  }}")
        else:
            parts.append(f"  {json.dumps(key)}: {line(value)}")
    return "{\n" + ",\n".join(parts) + "\n}\n"

