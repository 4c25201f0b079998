import math
from dataclasses import dataclass, field

from .. import design as designs

KINDS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
RAILS = {"sg13_hv_nmos": "vss", "sg13_hv_pmos": "vdd"}


class ArrangeError(ValueError):
    pass


@dataclass
class Patch:
    """a block of slots, one line or two, each slot a device name"""
    columns: int
    lines: int
    slots: dict
    east: bool = False


@dataclass
class RowSpec:
    name: str
    model: str
    l: float
    finger: float
    columns: int
    lines: int
    slots: dict = field(default_factory=dict)

    @property
    def rail(self):
        return RAILS[self.model]


def terminals(chosen):
    """drain, gate, source and bulk of every mos device, read from the rendered netlist"""
    found = {}
    for line in designs.render(chosen).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        name = words[0][1:]
        if name in chosen.devices:
            found[name] = tuple(words[1:5])
    missing = sorted(set(chosen.devices) - set(found))
    if missing:
        raise ArrangeError(f"the netlist has no instance of {', '.join(missing)}")
    for name, nets in found.items():
        rail = RAILS[chosen.devices[name].model]
        if nets[3] != rail:
            raise ArrangeError(f"{name}: its bulk is {nets[3]}, not {rail}, and a row ties every bulk to its rail")
    return found


def number_name(value):
    return f"{value:g}".replace(".", "p")


def family_name(cell, model, length, finger):
    return f"{cell}_{KINDS[model]}{number_name(length)}x{number_name(finger)}"


def line_patch(sequence, east=False):
    return Patch(len(sequence), 1, {(0, column): name for column, name in enumerate(sequence)}, east)


def crossed_patch(first, second, columns, east=False):
    """two lines, the upper starting with the first device and the lower its complement"""
    slots = {}
    for column in range(columns):
        upper = first if column % 2 == 0 else second
        lower = second if upper == first else first
        slots[(1, column)] = upper
        slots[(0, column)] = lower
    return Patch(columns, 2, slots, east)


def split(count, capacity):
    """a count of columns over the fewest blocks of at most capacity, largest first"""
    blocks = math.ceil(count / capacity)
    base, extra = divmod(count, blocks)
    return [base + 1] * extra + [base] * (blocks - extra)


def group_patches(names, counts, capacity, east):
    """the plan's orders for a matched pair of devices"""
    first, second = names
    a, b = counts[first], counts[second]
    if a == 1 and b == 1:
        return [line_patch([first, second], east)]
    if min(a, b) == 1:
        single, many = (first, second) if a == 1 else (second, first)
        count = max(a, b)
        if count + 1 > capacity:
            raise ArrangeError(f"{single} in the centre of {many}: {count + 1} fingers do not fit a line "
                               f"of {capacity}")
        return [line_patch([many] * (count // 2) + [single] + [many] * (count - count // 2), east)]
    if a != b:
        raise ArrangeError(f"the matched group {first}, {second} has {a} and {b} fingers, and only equal "
                           "counts or one finger against many have an order")
    if a % 2 == 0 and 2 * a <= capacity:
        return [line_patch([first, second, second, first] * (a // 2), east)]
    return [crossed_patch(first, second, columns, east) for columns in split(a, capacity)]


def device_patches(name, count, capacity, folded):
    """a device of no group: one line, or both lines of a folded row column by column"""
    if not folded and count <= capacity:
        return [line_patch([name] * count)]
    patches = []
    for columns in split(math.ceil(count / 2), capacity):
        take = min(2 * columns, count)
        slots = {}
        for index in range(take):
            slots[(1 - index % 2, index // 2)] = name
        patches.append(Patch(columns, 2, slots))
        count -= take
    return patches


@dataclass
class _Open:
    lower: int = 0
    upper: int = 0
    closed: bool = False
    placed: list = field(default_factory=list)


def pack(patches, capacity):
    """first fit into cells of two lines of at most capacity columns; east patches come last and
    close their cell, so that nothing lies beyond them"""
    cells = []
    for patch in [p for p in patches if not p.east] + [p for p in patches if p.east]:
        for cell in cells:
            if cell.closed:
                continue
            if patch.lines == 2:
                start = max(cell.lower, cell.upper)
                if start + patch.columns <= capacity:
                    cell.placed.append((patch, start, 0))
                    cell.lower = cell.upper = start + patch.columns
                    break
            elif cell.lower + patch.columns <= capacity:
                cell.placed.append((patch, cell.lower, 0))
                cell.lower += patch.columns
                break
            elif cell.upper + patch.columns <= capacity:
                cell.placed.append((patch, cell.upper, 1))
                cell.upper += patch.columns
                break
        else:
            cell = _Open()
            cells.append(cell)
            if patch.columns > capacity:
                raise ArrangeError(f"a block of {patch.columns} columns does not fit a line of {capacity}")
            cell.placed.append((patch, 0, 0))
            cell.lower = patch.columns
            if patch.lines == 2:
                cell.upper = patch.columns
        if patch.east:
            cell.closed = True
    return cells


def finger(device):
    return round(device.w / device.ng, 6)


def families(chosen):
    """device names by model, length and finger width, in the design's order"""
    grouped = {}
    for name, device in chosen.devices.items():
        grouped.setdefault((device.model, device.l, finger(device)), []).append(name)
    return grouped


def check_groups(chosen, groups, east):
    grouped = set()
    for group in groups:
        if len(group) != 2:
            raise ArrangeError(f"the matched group {', '.join(group)} must name two devices")
        for name in group:
            if name not in chosen.devices:
                raise ArrangeError(f"the matched group {', '.join(group)} names {name}, which the design lacks")
            if name in grouped:
                raise ArrangeError(f"{name} is in two matched groups")
            grouped.add(name)
    for name in east:
        if name not in grouped:
            raise ArrangeError(f"the east end names {name}, which is in no matched group")
    return grouped


def arrange_family(chosen, key, names, groups, east, capacity, cell="clqc"):
    """one family packed into cells of one or two lines of at most capacity fingers"""
    model, length, width = key
    base = family_name(cell, model, length, width)
    if capacity < 2:
        raise ArrangeError(f"{base}: a line holds only {capacity} fingers")
    counts = {name: chosen.devices[name].ng for name in names}
    grouped = set()
    patches = []
    for group in groups:
        if not set(group) & set(names):
            continue
        if not set(group) <= set(names):
            raise ArrangeError(f"the matched group {', '.join(group)} mixes models, lengths or finger widths")
        patches += group_patches(group, counts, capacity, bool(set(group) & set(east)))
        grouped |= set(group)
    folded = sum(counts.values()) > capacity
    for name in names:
        if name not in grouped:
            patches += device_patches(name, counts[name], capacity, folded)

    rows = []
    for index, opened in enumerate(pack(patches, capacity), 1):
        row = RowSpec(f"{base}_{index}", model, length, width,
                      max(opened.lower, opened.upper), 2 if opened.upper else 1)
        for patch, start, line in opened.placed:
            for (patch_line, column), name in patch.slots.items():
                row.slots[(line + patch_line, start + column)] = name
        rows.append(row)
    return rows


def check_rows(rows, groups):
    """a group split over rows must hold both devices in the same proportion in each, or its
    centroid would depend on where the rows are placed"""
    for group in groups:
        totals = {name: sum(1 for row in rows for device in row.slots.values() if device == name)
                  for name in group}
        for row in rows:
            here = {name: sum(1 for device in row.slots.values() if device == name) for name in group}
            if any(here.values()) and any(here[name] * totals[group[0]] != here[group[0]] * totals[name]
                                          for name in group):
                raise ArrangeError(f"{row.name}: the matched group {', '.join(group)} is split unevenly")
