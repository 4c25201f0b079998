import math
from dataclasses import dataclass, field
from pathlib import Path

from . import design as designs
from . import gmid, params
from .cells import pair

ROOT = Path(__file__).resolve().parents[1]
PAIR = ("pair_a", "pair_b")
SWEEPS = 400
SETTLED = 1e-9
RELAX = 0.5


class BiasError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float
    vdd: float
    ibias_tol: float = 0.0

    @property
    def label(self):
        return (f"{self.corner}, {self.temperature:g} C, {self.vdd:g} V, "
                f"bias {self.ibias_tol * 100:+.0f} %")


@dataclass(frozen=True)
class Geometry:
    model: str
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng


# nodes of every mos device (drain, gate, source, bulk), as cells/clqc.spice connects them; the
# input devices are one side each of clqc_pair with inp at vdd/2 and inn at the output
NODES = {
    "mb0": ("ibias", "ibias", "vss", "vss"),
    "mb1": ("vbp", "ibias", "vss", "vss"),
    "mb2": ("vbp", "vbp", "vdd", "vdd"),
    "mb3": ("vcn", "vbp", "vdd", "vdd"),
    "mb4": ("vcn", "vcn", "rb", "vss"),
    "mt": ("tail", "vbp", "vdd", "vdd"),
    "pair_a": ("f2", "inp", "tail", "tail"),
    "pair_b": ("f1", "out", "tail", "tail"),
    "ms1": ("f1", "ibias", "vss", "vss"),
    "ms2": ("f2", "ibias", "vss", "vss"),
    "mc1": ("m", "vcn", "f1", "vss"),
    "mc2": ("v2", "vcn", "f2", "vss"),
    "mp1a": ("m", "m", "vdd", "vdd"),
    "mp1b": ("v2", "m", "vdd", "vdd"),
    "md": ("b", "ibias", "vss", "vss"),
    "mg2": ("dgc", "vcn", "b", "vss"),
    "mpgc": ("dgc", "vbp", "dgs", "vdd"),
    "mpg": ("dgs", "dgc", "vdd", "vdd"),
    "mpg2": ("dgo", "dgc", "vdd", "vdd"),
    "mpoc": ("v2", "vbp", "dgo", "vdd"),
    "mr": ("v2", "ibias", "vss", "vss"),
    "mn2": ("a", "v2", "vss", "vss"),
    "mp2a": ("a", "a", "vdd", "vdd"),
    "mp2b": ("v3", "a", "vdd", "vdd"),
    "mn3": ("v3", "ibias", "vss", "vss"),
    "mpl": ("out", "v3", "vdd", "vdd"),
    "mnl": ("out", "v2", "vss", "vss"),
}

# branch of the design's currents and the device whose mirror ratio gives it
BRANCHES = {"bias": "mb1", "cascode_bias": "mb3", "tail": "mt", "sink": "ms2", "damping": "md",
            "second": "mn3", "output": "mnl"}


def geometries(design):
    """every mos device with its size, the two input devices of clqc_pair included"""
    chosen = {name: Geometry(device.model, device.w, device.l, device.ng)
              for name, device in design.devices.items()}
    try:
        cells = params.read(ROOT / design.cells)
        values = params.resolve(pair.NAME, cells.get(pair.NAME), pair.PARAMETERS)
    except params.ParameterError as error:
        raise BiasError(f"the input pair's parameters: {error}") from None
    for name in PAIR:
        chosen[name] = Geometry(pair.DEVICE, 2 * values["w"], values["l"], 2 * values["nf"])
    unknown = sorted(set(chosen) - set(NODES))
    missing = sorted(set(NODES) - set(chosen))
    if unknown or missing:
        raise BiasError(f"the bias plan does not fit the design (unknown {unknown}, missing {missing})")
    return chosen


def ratio_currents(design):
    """each mirror's current from ibias and the W/L ratios alone, in uA"""
    sizes = geometries(design)

    def ratio(output, reference):
        return (sizes[output].w / sizes[output].l) / (sizes[reference].w / sizes[reference].l)

    reference = design.ibias_ua
    currents = {"mb0": reference}
    for name in ("mb1", "ms1", "ms2", "md", "mr", "mn3"):
        currents[name] = reference * ratio(name, "mb0")
    currents["mb2"] = currents["mb1"]
    for name in ("mb3", "mt"):
        currents[name] = currents["mb2"] * ratio(name, "mb2")
    currents["mn2"] = currents["mn3"] * ratio("mp2a", "mp2b")
    currents["mnl"] = currents["mn2"] * ratio("mnl", "mn2")
    return currents


def check_currents(design, tolerance=0.01):
    """the design's branch currents against its mirror ratios"""
    currents = ratio_currents(design)
    wrong = []
    for branch, device in BRANCHES.items():
        expected = design.currents_ua[branch]
        if abs(currents[device] - expected) > tolerance * expected:
            wrong.append(f"{branch} is {expected:g} uA but {device}'s mirror ratio gives "
                         f"{currents[device]:.4g} uA")
    if wrong:
        raise BiasError(f"{design.source}: " + "; ".join(wrong))
    return currents


class _Device:
    """one device at one condition; voltages are magnitudes referred to the source, so a pmos
    takes vsg, vsd and vbs"""

    def __init__(self, name, geometry, table):
        self.name = name
        self.geometry = geometry
        self.table = table
        self.width = geometry.w * 1e-6

    def current(self, vgs, vds, vsb=0.0):
        return self.table.at_vgs(vgs, vds, vsb)["id"] * self.width

    def vgs(self, current, vds, vsb=0.0):
        if not current > 0:
            raise BiasError(f"{self.name} is left with {current * 1e6:.3g} uA")
        return self.table.at_density(current / self.width, vds, vsb)["vgs"]

    def diode(self, current, vsb=0.0):
        vgs = 0.8
        for _ in range(SWEEPS):
            update = self.vgs(current, vgs, vsb)
            if abs(update - vgs) < SETTLED:
                return update
            vgs = update
        raise BiasError(f"{self.name}: the diode voltage did not settle")


@dataclass
class Solution:
    condition: Condition
    nodes: dict
    devices: dict
    iq_ua: float
    vos_mv: float
    margin: float
    sweeps: int
    near_edge: list = field(default_factory=list)

    @property
    def least(self):
        name = min(self.devices, key=lambda name: self.devices[name]["headroom"])
        return name, self.devices[name]["headroom"]


def solve(design, tables, condition, margin):
    """the operating point of the unity-gain buffer with the input at vdd/2, from the tables of
    the condition's corner: currents from ibias through each mirror at its own drain voltage,
    gate voltages by inverting the tables, and the node voltages from those"""
    corners = tables.record["corners"]
    if condition.corner not in corners:
        raise BiasError(f"no corner {condition.corner!r}; the corners are {', '.join(corners)}")
    process = corners[condition.corner]["mos"].removeprefix("mos_")
    section = corners[condition.corner]["res"].removeprefix("res_")
    sizes = geometries(design)
    devices = {name: _Device(name, size, tables.device(size.model, process, condition.temperature,
                                                       size.l, size.finger))
               for name, size in sizes.items()}
    if set(design.resistors) != {"rb"}:
        raise BiasError("the bias plan needs exactly the resistor rb")
    resistor = design.resistors["rb"]
    rb = designs.resistance(tables, section, condition.temperature, resistor)

    vdd = condition.vdd
    reference = design.ibias_ua * 1e-6 * (1 + condition.ibias_tol)
    half = vdd / 2
    v = {"vdd": vdd, "vss": 0.0, "inp": half, "out": half, "ibias": 0.7, "vbp": vdd - 0.9,
         "vcn": 1.0, "rb": 0.25, "tail": half + 0.9, "f1": 0.3, "f2": 0.3, "m": vdd - 0.9,
         "v2": 0.6, "b": 0.3, "dgc": vdd - 1.0, "dgs": vdd - 0.1, "dgo": vdd - 0.1, "a": vdd - 0.9,
         "v3": vdd - 0.9}
    i = {}
    d = devices

    for sweep in range(1, SWEEPS + 1):
        before = dict(v)

        # bias
        v["ibias"] = d["mb0"].diode(reference)
        i["mb0"] = reference
        i["mb1"] = d["mb1"].current(v["ibias"], v["vbp"])
        i["mb2"] = i["mb1"]
        vsg_bias = d["mb2"].diode(i["mb2"])
        v["vbp"] = vdd - vsg_bias
        i["mb3"] = d["mb3"].current(vsg_bias, vdd - v["vcn"])
        i["mb4"] = i["mb3"]
        v["rb"] = i["mb3"] * rb
        v["vcn"] = v["rb"] + d["mb4"].diode(i["mb3"], v["rb"])

        # first stage; the pair splits its tail so that the currents at v2 balance
        i["mt"] = d["mt"].current(vsg_bias, vdd - v["tail"])
        for name in ("ms1", "ms2", "md", "mr"):
            i[name] = d[name].current(v["ibias"], v[NODES[name][0]])
        i["mg2"] = i["mpgc"] = i["mpg"] = i["md"]
        v["b"] = v["vcn"] - d["mg2"].vgs(i["md"], v["dgc"] - v["b"], v["b"])
        vsg_mirror = d["mpg"].vgs(i["md"], vdd - v["dgs"])
        v["dgc"] = vdd - vsg_mirror
        v["dgs"] = v["vbp"] + d["mpgc"].vgs(i["md"], v["dgs"] - v["dgc"], vdd - v["dgs"])
        i["mpg2"] = i["mpoc"] = d["mpg2"].current(vsg_mirror, vdd - v["dgo"])
        # mpg2 leaves saturation at a large damping current, and there a full step of dgo
        # swings between two values for ever, so it takes half a step
        target = v["vbp"] + d["mpoc"].vgs(i["mpoc"], v["dgo"] - v["v2"], vdd - v["dgo"])
        v["dgo"] += RELAX * (target - v["dgo"])

        split = i.get("split", 0.0)
        i["pair_a"] = i["mt"] / 2 + split
        i["pair_b"] = i["mt"] / 2 - split
        i["mc1"] = i["mp1a"] = i["ms1"] - i["pair_b"]
        i["mc2"] = i["ms2"] - i["pair_a"]
        v["f1"] = v["vcn"] - d["mc1"].vgs(i["mc1"], v["m"] - v["f1"], v["f1"])
        v["f2"] = v["vcn"] - d["mc2"].vgs(i["mc2"], v["v2"] - v["f2"], v["f2"])
        vsg_load = d["mp1a"].diode(i["mp1a"])
        v["m"] = vdd - vsg_load
        i["mp1b"] = d["mp1b"].current(vsg_load, vdd - v["v2"])
        mirror = i["mp1b"] / i["mp1a"]
        i["split"] = (i["ms2"] - i["mt"] / 2 + i["mr"] - i["mpoc"]
                      - mirror * (i["ms1"] - i["mt"] / 2)) / (1 + mirror)
        vsg_a = d["pair_a"].vgs(i["pair_a"], v["tail"] - v["f2"])
        vsg_b = d["pair_b"].vgs(i["pair_b"], v["tail"] - v["f1"])
        v["tail"] = v["inp"] + vsg_a
        v["out"] = v["tail"] - vsg_b

        # second stage: mn3 sets what mp2b carries, and mp2a and mn2 follow from the shared gate
        i["mn3"] = d["mn3"].current(v["ibias"], v["v3"])
        i["mp2b"] = i["mn3"]
        vsg_second = d["mp2b"].vgs(i["mn3"], vdd - v["v3"])
        v["a"] = vdd - vsg_second
        i["mp2a"] = i["mn2"] = d["mp2a"].current(vsg_second, vsg_second)
        v["v2"] = d["mn2"].vgs(i["mn2"], v["a"])

        # output stage
        i["mnl"] = i["mpl"] = d["mnl"].current(v["v2"], v["out"])
        v["v3"] = vdd - d["mpl"].vgs(i["mpl"], vdd - v["out"])

        if max(abs(v[node] - before[node]) for node in v) < SETTLED:
            break
    else:
        raise BiasError(f"{condition.label}: the operating point did not settle in {SWEEPS} sweeps")

    result = {}
    for name, (drain, gate, source, bulk) in NODES.items():
        sign = gmid.SIGNS[sizes[name].model]
        vgs, vds, vsb = (round(sign * value, 9) + 0.0 for value in
                         (v[gate] - v[source], v[drain] - v[source], v[source] - v[bulk]))
        point = devices[name].table.at_vgs(vgs, vds, vsb)
        width = devices[name].width
        entry = {"id_ua": i[name] * 1e6, "vgs": vgs, "vds": vds, "vsb": vsb,
                 "vdsat": point["vdsat"], "headroom": vds - point["vdsat"], "gm_id": point["gm_id"]}
        for quantity in ("gm", "gmb", "gds"):
            entry[quantity] = point[quantity] * width
        entry.update(gmid.capacitances(point, sizes[name].finger * 1e-6, sizes[name].ng))

        # the source junction, with the drain junction's density at the least swept VDS, where
        # the drain sits at the source's own reverse bias
        junction = devices[name].table.at_vgs(vgs, min(tables.record["vds"]), vsb)
        area, perimeter = gmid.source(sizes[name].finger * 1e-6, sizes[name].ng)
        entry["csb"] = junction["cj_area"] * area + junction["cj_perimeter"] * perimeter
        result[name] = entry

    supplied = ("mb2", "mb3", "mt", "mp1a", "mp1b", "mpg", "mpg2", "mp2a", "mp2b", "mpl")
    iq = (reference + sum(i[name] for name in supplied)) * 1e6
    solution = Solution(condition=condition, nodes=v, devices=result, iq_ua=iq,
                        vos_mv=(v["out"] - v["inp"]) * 1e3, margin=margin, sweeps=sweep)
    solution.near_edge = [name for name, entry in result.items() if entry["headroom"] < margin]
    return solution


# conditions

def margin(spec_path):
    try:
        return params.setting(spec_path, "bias", "saturation_margin", params.Number(0.0, math.inf))
    except params.ParameterError as error:
        raise BiasError(str(error)) from None


def grid(settings, limits_path):
    """every corner, temperature, supply and bias tolerance that the binding rows name"""
    limits = gmid.read_toml(limits_path)
    supplies, tolerances = set(), {0.0}
    for row in limits.get("spec", []):
        if row.get("stretch"):
            continue
        at = row.get("at", {})
        for key, chosen in (("vdd", supplies), ("ibias_tol", tolerances)):
            values = at.get(key, [])
            chosen.update(values if isinstance(values, list) else [values])
    return [Condition(corner, temperature, vdd, tolerance)
            for corner in settings.corners for temperature in settings.temperatures
            for vdd in sorted(supplies) for tolerance in sorted(tolerances)]


# report

COLUMNS = (("device", 7, "{}"), ("ID uA", 8, "{:.3f}"), ("VGS", 6, "{:.3f}"), ("VDS", 6, "{:.3f}"),
           ("VSB", 6, "{:.3f}"), ("Vdsat", 6, "{:.3f}"), ("room", 7, "{:.3f}"), ("gm/ID", 6, "{:.2f}"),
           ("gm uS", 8, "{:.2f}"), ("gds nS", 8, "{:.3f}"), ("Cgg fF", 8, "{:.2f}"),
           ("Cdb fF", 7, "{:.2f}"))


def _row(values):
    cells = [fmt.format(value) for (_, _, fmt), value in zip(COLUMNS, values)]
    return " ".join(f"{cell:<{width}}" if index == 0 else f"{cell:>{width}}"
                    for index, ((_, width, _), cell) in enumerate(zip(COLUMNS, cells)))


def table(solution):
    header = " ".join(f"{title:<{width}}" if index == 0 else f"{title:>{width}}"
                      for index, (title, width, _) in enumerate(COLUMNS))
    lines = [f"{solution.condition.label}: Iq {solution.iq_ua:.2f} uA, offset {solution.vos_mv:+.2f} mV",
             header]
    for name, entry in solution.devices.items():
        values = (name, entry["id_ua"], entry["vgs"], entry["vds"], entry["vsb"], entry["vdsat"],
                  entry["headroom"], entry["gm_id"], entry["gm"] * 1e6, entry["gds"] * 1e9,
                  entry["cgg"] * 1e15, entry["cdb"] * 1e15)
        flag = "  near the edge" if name in solution.near_edge else ""
        lines.append(_row(values) + flag)
    nodes = ", ".join(f"{node} {value:.3f}" for node, value in solution.nodes.items()
                      if node not in ("vdd", "vss"))
    lines.append(f"nodes (V): {nodes}")
    if solution.near_edge:
        lines.append(f"within {solution.margin * 1e3:.0f} mV of the edge of saturation: "
                     + ", ".join(solution.near_edge))
    return "\n".join(lines) + "\n"


def worst(solutions):
    """the solution whose least headroom is the smallest"""
    if not solutions:
        raise BiasError("no operating point to compare")
    return min(solutions, key=lambda solution: solution.least[1])


def report(design_path, spec_path, tables_folder):
    design = designs.load(design_path)
    settings = gmid.settings(spec_path)
    limits_path = ROOT / gmid.read_toml(spec_path)["limits"]
    tables = gmid.Tables(tables_folder, settings)
    edge = margin(spec_path)
    check_currents(design)

    solutions, failed = [], []
    for condition in grid(settings, limits_path):
        try:
            solutions.append(solve(design, tables, condition, edge))
        except (BiasError, gmid.GmidError) as error:
            failed.append(f"{condition.label}: {error}")
    if failed:
        raise BiasError("no operating point at " + "; ".join(failed))

    shown = {Condition(corner, 27, 3.3) for corner in ("tt", "ss", "ff")}
    text = [table(solution) + "\n" for solution in solutions if solution.condition in shown]
    if len(text) != len(shown):
        raise BiasError("the conditions of the binding rows leave out tt, ss or ff at 27 C, 3.3 V")
    least = worst(solutions)
    name, room = least.least
    text.append(f"worst headroom over {len(solutions)} conditions: {name}, {room * 1e3:.0f} mV, "
                f"at {least.condition.label}\n")
    text.append(table(least))
    text.append(f"\nleast headroom of each device over the {len(solutions)} conditions:\n")
    for name in NODES:
        solution = min(solutions, key=lambda solution: solution.devices[name]["headroom"])
        room = solution.devices[name]["headroom"]
        flag = "  near the edge" if room < edge else ""
        text.append(f"{name:<7} {room * 1e3:6.0f} mV  {solution.condition.label}{flag}\n")
    return "".join(text)
