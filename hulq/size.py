import copy
import dataclasses
import json
import math
import multiprocessing
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from . import bench, bias, gmid, mismatch, model, montecarlo, ngspice, params
from . import design as designs
from .cells import cm

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


class SizingError(RuntimeError):
    pass


# search space. each entry is a list of the values a parameter takes; optuna draws an index, so
# that neighbouring values stay neighbours for the sampler

def _steps(low, high, step):
    count = int(round((high - low) / step)) + 1
    return tuple(round(low + index * step, 6) for index in range(count))


SPACE = {
    "tail_fingers": tuple(range(6, 13)),
    "sink_extra": tuple(range(3, 10)),
    "damping_fingers": tuple(range(2, 7)),
    "second_finger": (2.0, 4.0, 6.0, 8.0),
    "second_fingers": (1, 2),
    "output_length": (0.45, 0.7, 1.0, 2.0),
    "mn2_fingers": (1, 2, 3),
    "output_ratio": tuple(range(10, 29)),
    "mpl_length": (0.4, 0.5, 1.0),
    "mpl_fingers": tuple(range(4, 11)),
    "load_length": (2.0, 3.0, 4.0),
    "load_fingers": (1, 2, 3),
    "cascode_length": (0.45, 0.7, 1.0, 2.0),
    "cascode_fingers": tuple(range(2, 9)),
    "gma2_length": (0.7, 1.0, 2.0),
    "gma2_fingers": (1, 2, 3),
    "mirror_length": (0.5, 1.0, 2.0),
    "mirror_fingers": (1, 2, 3, 4),
    "mirror_cascode_length": (0.4, 0.5, 1.0),
    "mirror_cascode_fingers": tuple(range(1, 9)),
    "rb_length": _steps(400.0, 650.0, 50.0),
    "cm1_side": _steps(18.0, 30.0, 2.0),
    "cm2_side": _steps(9.0, 16.0, 0.5),
}

# finger widths and mirror lengths that the space holds fixed, in um
TAIL = ("sg13_hv_pmos", 4.0, 4.0)
SINK = ("sg13_hv_nmos", 4.0, 8.0)
SECOND_LENGTH = 8.0
OUTPUT_FINGER = 2.0
MPL_FINGER = 10.0
LOAD_FINGER = 9.0
CASCODE_FINGER = 10.0
GMA2_FINGER = 8.0
MIRROR_FINGER = 8.0


def _device(model_name, finger, length, fingers):
    return {"model": model_name, "w": round(finger * fingers, 6), "l": length, "ng": fingers}


def design_data(base, chosen):
    """a design file's data, and the Cm1 array, for one point of the space"""
    unknown = sorted(set(chosen) - set(SPACE))
    missing = sorted(set(SPACE) - set(chosen))
    if unknown or missing:
        raise SizingError(f"a point of the space needs exactly its parameters "
                          f"(unknown {unknown}, missing {missing})")
    for name, value in chosen.items():
        if value not in SPACE[name]:
            raise SizingError(f"{name}: {value!r} is not in the space")
    c = chosen
    data = copy.deepcopy(base)
    devices = data["devices"]
    tail_fingers = c["tail_fingers"]
    sink_fingers = tail_fingers // 2 + c["sink_extra"]
    devices["mt"] = _device(TAIL[0], TAIL[1], TAIL[2], tail_fingers)
    for name in ("ms1", "ms2"):
        devices[name] = _device(SINK[0], SINK[1], SINK[2], sink_fingers)
    for name in ("md", "mr"):
        devices[name] = _device(SINK[0], SINK[1], SINK[2], c["damping_fingers"])
    devices["mn3"] = _device("sg13_hv_nmos", c["second_finger"], SECOND_LENGTH, c["second_fingers"])
    devices["mn2"] = _device("sg13_hv_nmos", OUTPUT_FINGER, c["output_length"], c["mn2_fingers"])
    devices["mnl"] = _device("sg13_hv_nmos", OUTPUT_FINGER, c["output_length"],
                             c["mn2_fingers"] * c["output_ratio"])
    devices["mpl"] = _device("sg13_hv_pmos", MPL_FINGER, c["mpl_length"], c["mpl_fingers"])
    for name in ("mp1a", "mp1b"):
        devices[name] = _device("sg13_hv_pmos", LOAD_FINGER, c["load_length"], c["load_fingers"])
    for name in ("mc1", "mc2"):
        devices[name] = _device("sg13_hv_nmos", CASCODE_FINGER, c["cascode_length"], c["cascode_fingers"])
    devices["mg2"] = _device("sg13_hv_nmos", GMA2_FINGER, c["gma2_length"], c["gma2_fingers"])
    for name in ("mpg", "mpg2"):
        devices[name] = _device("sg13_hv_pmos", MIRROR_FINGER, c["mirror_length"], c["mirror_fingers"])
    for name in ("mpgc", "mpoc"):
        devices[name] = _device("sg13_hv_pmos", MIRROR_FINGER, c["mirror_cascode_length"],
                                c["mirror_cascode_fingers"])
    data["capacitors"]["cm2"] = {"model": "cap_cmim", "w": c["cm2_side"], "l": c["cm2_side"]}
    data["resistors"]["rb"] = {**data["resistors"]["rb"], "l": c["rb_length"]}

    # the branch currents follow from the mirror ratios against mb0 and mb2
    reference = devices["mb0"]
    unit = data["ibias_ua"] / (reference["w"] / reference["l"])
    pmos_unit = data["ibias_ua"] * (devices["mb1"]["w"] / devices["mb1"]["l"]) / (reference["w"] / reference["l"]) \
        / (devices["mb2"]["w"] / devices["mb2"]["l"])
    second = unit * devices["mn3"]["w"] / devices["mn3"]["l"]
    data["currents_ua"].update({
        "tail": round(pmos_unit * devices["mt"]["w"] / devices["mt"]["l"], 6),
        "sink": round(unit * devices["ms2"]["w"] / devices["ms2"]["l"], 6),
        "damping": round(unit * devices["md"]["w"] / devices["md"]["l"], 6),
        "second": round(second, 6),
        "output": round(second * c["output_ratio"], 6),
    })
    data.pop("sizing", None)
    return data, float(c["cm1_side"])


def point_of(data, array):
    """the point of the space that gives a design, where it lies in the space"""
    d = data["devices"]
    chosen = {
        "tail_fingers": d["mt"]["ng"],
        "sink_extra": d["ms2"]["ng"] - d["mt"]["ng"] // 2,
        "damping_fingers": d["md"]["ng"],
        "second_finger": d["mn3"]["w"] / d["mn3"]["ng"],
        "second_fingers": d["mn3"]["ng"],
        "output_length": d["mn2"]["l"],
        "mn2_fingers": d["mn2"]["ng"],
        "output_ratio": d["mnl"]["ng"] // d["mn2"]["ng"],
        "mpl_length": d["mpl"]["l"],
        "mpl_fingers": d["mpl"]["ng"],
        "load_length": d["mp1a"]["l"],
        "load_fingers": d["mp1a"]["ng"],
        "cascode_length": d["mc2"]["l"],
        "cascode_fingers": d["mc2"]["ng"],
        "gma2_length": d["mg2"]["l"],
        "gma2_fingers": d["mg2"]["ng"],
        "mirror_length": d["mpg"]["l"],
        "mirror_fingers": d["mpg"]["ng"],
        "mirror_cascode_length": d["mpgc"]["l"],
        "mirror_cascode_fingers": d["mpgc"]["ng"],
        "rb_length": data["resistors"]["rb"]["l"],
        "cm1_side": array["width"],
        "cm2_side": data["capacitors"]["cm2"]["w"],
    }
    rebuilt, _ = design_data(data, chosen)
    if rebuilt["devices"] != data["devices"] or rebuilt["capacitors"] != data["capacitors"] \
            or rebuilt["resistors"] != data["resistors"] \
            or array["width"] != array["length"]:
        raise SizingError("the design does not lie in the sizing space")
    return chosen


# settings

def _target(row, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise params.ParameterError(f"size.targets.{row}: {value!r} is not a finite number")
    return float(value)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    target: float
    scale: float
    conditions: tuple
    loads: tuple = ()
    sigma: bool = False


@dataclass(frozen=True)
class Settings:
    seed: int
    rounds: int
    trials: int
    workers: int
    per_decade: int
    wiring: dict
    ratios: dict
    rows: tuple
    floor: float
    margin: float
    signoff: Path
    unscored: tuple = ()


def _number(path, table, key, rule):
    try:
        return params.setting(path, table, key, rule)
    except params.ParameterError as error:
        raise SizingError(str(error)) from None


def _table(path, data, dotted):
    value = data
    for key in dotted.split("."):
        value = value.get(key) if isinstance(value, dict) else None
    if not isinstance(value, dict):
        raise SizingError(f"{path}: no [{dotted}] table")
    return value


def _toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: cannot be read as TOML ({error})") from None


# the corners that the locked ones leave out, as (transistor corner, passive section)
CROSSED = {"ss_bcs": ("ss", "bcs"), "ff_wcs": ("ff", "wcs")}

# how far a row's figure may move before its violation counts as one unit
SCALES = {"loop.cl_peak_db": 1.0, "loop.settled": 0.1, "loop.pm_deg": 10.0, "loop.gain_db": 10.0}


def settings(spec_path):
    spec_path = Path(spec_path)
    try:
        data = params.read(spec_path)
    except params.ParameterError as error:
        raise SizingError(str(error)) from None
    size = _table(spec_path, data, "size")
    targets = _table(spec_path, data, "size.targets")
    wiring = _table(spec_path, data, "size.wiring")
    ratios = _table(spec_path, data, "size.sample_ratio")
    count = params.Number(1, 100000, integer=True)
    seed = _number(spec_path, "size", "seed", params.Number(0, 2 ** 31, integer=True))
    rounds = _number(spec_path, "size", "rounds", count)
    trials = _number(spec_path, "size", "trials", count)
    workers = _number(spec_path, "size", "workers", params.Number(1, 64, integer=True))
    per_decade = _number(spec_path, "size", "per_decade", params.Number(20, model.GRID_PER_DECADE, integer=True))
    if not isinstance(size.get("signoff"), str):
        raise SizingError(f"{spec_path}: size.signoff names no sign-off configuration")
    signoff = ROOT / size["signoff"]

    try:
        allowance = {node: params.Number(0, 10000).take("size.wiring", node, value) * 1e-15
                     for node, value in wiring.items()}
        sample_ratios = {row: params.Number(0.5, 10).take("size.sample_ratio", row, value)
                         for row, value in ratios.items()}
        chosen = {row: _target(row, value) for row, value in targets.items()}
    except params.ParameterError as error:
        raise SizingError(f"{spec_path}: {error}") from None
    unknown = sorted(set(allowance) - set(model.WIRED))
    missing = sorted(set(model.WIRED) - set(allowance))
    if unknown or missing:
        raise SizingError(f"{spec_path}: size.wiring must give exactly the nodes {', '.join(model.WIRED)}"
                          f" (unknown {unknown}, missing {missing})")
    try:
        mismatch.coefficients(spec_path)
    except mismatch.MismatchError as error:
        raise SizingError(str(error)) from None
    floor = model.damping_floor(spec_path)
    if "saturation_margin" not in chosen or chosen["saturation_margin"] < 0:
        raise SizingError(f"{spec_path}: size.targets.saturation_margin is missing or negative")
    margin = chosen.pop("saturation_margin")
    rows = binding_rows(signoff, chosen, sample_ratios, floor, data.get("gmid", {}).get("temperatures"), margin)
    unscored = tuple(f"{name} ({reason})" for name, reason in unscored_rows(signoff))
    unknown = sorted(set(chosen) - {row.name for row in rows})
    if unknown:
        raise SizingError(f"{spec_path}: size.targets names no binding row {', '.join(unknown)}")
    unknown = sorted(set(sample_ratios) - {row.name for row in rows if row.sigma})
    if unknown:
        raise SizingError(f"{spec_path}: size.sample_ratio names no sampled row {', '.join(unknown)}")
    return Settings(seed=seed, rounds=rounds, trials=trials, workers=workers, per_decade=per_decade,
                    wiring=allowance, ratios=sample_ratios, rows=rows, floor=floor, margin=margin,
                    signoff=signoff, unscored=unscored)


def _list(value):
    return tuple(value) if isinstance(value, list) else (value,)


# the size of a step, its centring and the step run alone are the bench's; the model scores the
# closed loop's damping whatever the step
STEP = ("step", "centre", "sweep")


def _unscored(row):
    """why the model cannot score a binding row, or None"""
    if row.get("samples") and not row.get("figure", "").startswith("dc."):
        return f"{row['figure']} on mismatch samples, which the model draws for dc figures only"
    return None


def _rows(config_path):
    config = _toml(config_path)
    included = config.get("include")
    if not isinstance(included, str):
        raise SizingError(f"{config_path}: includes no limits file")
    limits = _toml(ROOT / included)
    return included, limits, [row for row in limits.get("spec", []) + config.get("spec", [])
                              if not row.get("stretch") and "." in row.get("figure", "")]


def unscored_rows(config_path):
    """the binding rows that the model leaves to the sign-off, and those whose step it cannot
    see, each with the reason"""
    _, _, rows = _rows(config_path)
    found = [(row["name"], _unscored(row)) for row in rows if _unscored(row)]
    found += [(row["name"], "scored by the closed loop's damping alone, the model sees no step")
              for row in rows if not _unscored(row) and row["figure"] == "loop.settled"
              and set(row.get("at", {})) & set(STEP)]
    return found


def binding_rows(config_path, targets, ratios, floor, temperatures, margin):
    """the binding rows of the sign-off configuration and the limits file it includes, each with
    its design target and the conditions the model scores it at"""
    included, limits, binding = _rows(config_path)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if "tt" not in corners:
        raise SizingError(f"{included}: no tt corner")
    every = tuple(corners) + tuple(CROSSED)
    rows = []
    for row in binding:
        if _unscored(row):
            continue
        name = row["name"]
        if name not in targets and row.get("figure") != "loop.settled":
            raise SizingError(f"the binding row {name} has no design target in [size.targets]")
        at = {key: value for key, value in row.get("at", {}).items()
              if not (row["figure"] == "loop.settled" and key in STEP)}
        unknown = sorted(set(at) - {"temp", "vdd", "ibias_tol", "cload"})
        if unknown:
            raise SizingError(f"row {name}: the model cannot score the condition {', '.join(unknown)}")
        sampled = bool(row.get("samples"))
        if sampled and row.get("statistic") != "3sigma":
            raise SizingError(f"row {name}: the model scores only the 3sigma statistic of samples")
        if sampled and name not in ratios:
            raise SizingError(f"row {name}: no [size.sample_ratio] for its samples")
        named = tuple(row.get("corners", ()))
        unknown = sorted(set(named) - set(every))
        if unknown:
            raise SizingError(f"row {name}: no corner {', '.join(unknown)}")
        temps = _list(at.get("temp", temperatures))
        conditions = tuple(
            (corner, float(temp), float(vdd), float(tolerance))
            for corner in (named or (("tt",) if sampled else every))
            for temp in temps for vdd in _list(at["vdd"]) for tolerance in _list(at.get("ibias_tol", 0.0)))
        loads = _list(at["cload"]) if "cload" in at else ()
        unknown = sorted(set(loads) - set(model.LOADS))
        if unknown:
            raise SizingError(f"row {name}: no load {', '.join(unknown)} in the model")
        figure = row["figure"]
        if figure == "loop.settled":
            sense, target = "min", floor
        elif "min" in row and "max" in row:
            # a window about zero is held as the largest magnitude
            sense, target = "max", targets[name]
            if figure != "dc.vos_mv" or row["min"] != -row["max"]:
                raise SizingError(f"row {name}: only the offset may have two bounds, about zero")
            if not 0 < target <= row["max"]:
                raise SizingError(f"row {name}: the target {target:g} lies outside the limit {row['max']:g}")
        else:
            sense = "min" if "min" in row else "max"
            target = targets[name]
            limit = row[sense]
            if (sense == "min" and target < limit) or (sense == "max" and target > limit):
                raise SizingError(f"row {name}: the target {target:g} lies outside the limit {limit:g}")
        if figure not in FIGURES:
            raise SizingError(f"row {name}: the model gives no {figure}")
        scale = SCALES.get(figure, abs(target) or 1.0)
        rows.append(Row(name, figure, sense, target, scale, conditions, loads, sampled))
    saturation = Row("saturation", "saturation", "min", margin, 0.05,
                     tuple(sorted({condition for row in rows for condition in row.conditions})))
    return tuple(rows) + (saturation,)


# the model's figure of a row at one condition and load, from a raw evaluation

def _loop(quantity):
    return lambda raw, load, ratio: raw["loads"][load][quantity]


def _settled(raw, load, ratio):
    entry = raw["loads"][load]
    return -1.0 if entry["unstable"] else entry["damping"]


def _iq(raw, load, ratio):
    return raw["iq"] + 3 * ratio * raw["iq_sigma"] if ratio else raw["iq"]


def _offset(raw, load, ratio):
    return abs(raw["vos"]) + 3 * ratio * raw["vos_sigma"]


FIGURES = {
    "loop.gain_db": _loop("gain_db"),
    "loop.gbw_mhz": _loop("gbw_mhz"),
    "loop.pm_deg": _loop("pm_deg"),
    "loop.cl_peak_db": _loop("cl_peak_db"),
    "loop.settled": _settled,
    "slew.avg_v_per_us": lambda raw, load, ratio: raw["slew"],
    "dc.iq_ua": _iq,
    "dc.vos_mv": _offset,
    "saturation": lambda raw, load, ratio: raw["headroom"],
}


# one condition of the model

def _condition(key):
    corner, temperature, vdd, tolerance = key
    return bias.Condition(corner, temperature, vdd, tolerance)


def label(key):
    return _condition(key).label


def crossed_tables(tables):
    """a view of the tables with the crossed corners added to their record of corners"""
    corners = dict(tables.record["corners"])
    for name, (process, passive) in CROSSED.items():
        corners[name] = {"mos": f"mos_{process}", "res": f"res_{passive}", "cap": f"cap_{passive}"}
    view = copy.copy(tables)
    view.record = {**tables.record, "corners": corners}
    return view


def evaluate(design, array, tables, key, loads, settings, pelgrom, spread=None):
    """the model's raw figures at one condition: the operating point's figures, the loop's at
    each load with the wiring allowance, and the mismatch spreads where a sampled row needs them.
    spread scales some of the model's parameters by a factor each."""
    condition = _condition(key)
    try:
        solution = bias.solve(design, tables, condition, settings.margin)
        section = tables.record["corners"][condition.corner]["res"].removeprefix("res_")
        resistor = design.resistors["rb"]
        rb = designs.resistance(tables, section, condition.temperature, resistor)
        cm1, cm2 = model.compensation(design, tables, condition, array)
        edge, room = solution.least
        raw = {"iq": solution.iq_ua, "vos": solution.vos_mv, "headroom": room, "edge": edge,
               "slew": solution.devices["mt"]["id_ua"] * 1e-6 / cm1 / 1e6, "loads": {}}
        if condition.corner == "tt":
            sizes = bias.geometries(design)
            raw["iq_sigma"] = mismatch.iq_sigma_ua(solution, sizes, pelgrom)
            raw["vos_sigma"] = mismatch.offset_sigma_mv(solution, sizes, pelgrom)
        for load in loads:
            values = model.wired(model.values(solution, rb, cm1, cm2, model.LOADS[load]), settings.wiring)
            for name, factor in (spread or {}).items():
                values[name] *= factor
            figures = model.Loop(values).figures(None, settings.per_decade)
            raw["loads"][load] = {
                "gain_db": figures.gain_db, "gbw_mhz": figures.gbw_mhz, "pm_deg": figures.pm_deg,
                "cl_peak_db": figures.cl_peak_db, "unstable": figures.unstable,
                "damping": figures.least.damping if figures.closed_pairs else 1.0}
    except (bias.BiasError, gmid.GmidError, model.ModelError, mismatch.MismatchError) as error:
        return {"error": str(error)}
    return raw


# scoring

@dataclass
class Score:
    worst: dict
    violations: dict
    fom: float
    complete: bool
    loads: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.complete and all(value <= 0 for value in self.violations.values())


def _shortfall(row, value, target):
    """how far a figure falls short of its target, in units of the row's scale; nan is a miss"""
    if value is None or isinstance(value, str) or not math.isfinite(value):
        return 10.0
    miss = target - value if row.sense == "min" else value - target
    return miss / row.scale


def target_at(row, key, load, corrections):
    """a row's target at a condition and load, with the shortfall that ngspice found there"""
    extra = corrections.get((row.name, key, load), 0.0)
    return row.target + extra if row.sense == "min" else row.target - extra


def score(raw, settings, corrections, complete=True):
    """each row's worst figure and the condition that gives it, its shortfall against the
    target there (positive where missed), and the worst-case figure of merit"""
    worst, violations, by_load = {}, {}, {}
    for row in settings.rows:
        ratio = settings.ratios.get(row.name, 0.0)
        chosen = None
        each = by_load.setdefault(row.name, {})
        for key in row.conditions:
            if key not in raw:
                continue
            entry = raw[key]
            for load in row.loads or (None,):
                if "error" in entry:
                    value, miss = entry["error"], 10.0
                else:
                    value = FIGURES[row.figure](entry, load, ratio)
                    miss = _shortfall(row, value, target_at(row, key, load, corrections))
                if chosen is None or miss > chosen[0]:
                    chosen = (miss, value, key, load)
                if load not in each or miss > each[load][0]:
                    each[load] = (miss, value, key)
        if chosen is None:
            raise SizingError(f"row {row.name}: no condition of it was evaluated")
        violations[row.name] = chosen[0]
        worst[row.name] = {"value": chosen[1], "condition": chosen[2], "load": chosen[3]}

    gbw = [entry["loads"]["1n"]["gbw_mhz"] for entry in raw.values()
           if "error" not in entry and "1n" in entry["loads"]]
    iq = [entry["iq"] for entry in raw.values() if "error" not in entry]
    usable = gbw and iq and all(math.isfinite(value) for value in gbw) and len(iq) == len(raw)
    fom = min(gbw) * 1000 / max(iq) if usable else 0.0
    return Score(worst, violations, fom, complete, by_load)


# evaluation over many conditions, shared among worker processes. each worker keeps its own
# corners and temperatures, so that its table cache holds only those

_STATE = {}


def _setup(tables_folder, spec_path, chosen, cache):
    gmid.CACHED = cache
    tables = gmid.Tables(tables_folder, gmid.settings(spec_path))
    _STATE["tables"] = crossed_tables(tables)
    _STATE["settings"] = chosen
    _STATE["pelgrom"] = mismatch.coefficients(spec_path)


def _work(job):
    data, side, keys, spread = job
    design = designs.resolve(Path("trial"), data)
    base = _STATE["cells"]
    array = {**base, "width": side, "length": side}
    loads = _STATE["loads"]
    return {key: evaluate(design, array, _STATE["tables"], key, loads[key], _STATE["settings"],
                          _STATE["pelgrom"], spread) for key in keys}


def _serve(connection, tables_folder, spec_path, chosen, cells, loads, cache):
    _setup(tables_folder, spec_path, chosen, cache)
    _STATE["cells"] = cells
    _STATE["loads"] = loads
    while True:
        job = connection.recv()
        if job is None:
            return
        try:
            connection.send(("done", _work(job)))
        except Exception as error:  # noqa: BLE001 - the worker reports and the parent raises
            connection.send(("failed", f"{type(error).__name__}: {error}"))


class Evaluator:
    def __init__(self, tables_folder, spec_path, cells, chosen, workers, cache=400):
        self.settings = chosen
        keys = sorted({key for row in chosen.rows for key in row.conditions})
        self.loads = {key: tuple(sorted({load for row in chosen.rows if key in row.conditions
                                         for load in row.loads}, key=list(model.LOADS).index))
                      for key in keys}
        self.keys = keys
        groups = sorted({(CROSSED.get(key[0], (key[0],))[0], key[1]) for key in keys})
        self.owner = {group: index % workers for index, group in enumerate(groups)}
        self.workers = []
        if workers == 1:
            _setup(tables_folder, spec_path, chosen, cache)
            _STATE["cells"] = cells
            _STATE["loads"] = self.loads
            return
        context = multiprocessing.get_context("fork")
        for _ in range(workers):
            parent, child = context.Pipe()
            process = context.Process(target=_serve, args=(child, tables_folder, spec_path, chosen, cells,
                                                           self.loads, cache), daemon=True)
            process.start()
            self.workers.append((process, parent))

    def run(self, data, side, keys=None, spread=None):
        keys = self.keys if keys is None else keys
        if not self.workers:
            return _work((data, side, keys, spread))
        shares = {}
        for key in keys:
            group = (CROSSED.get(key[0], (key[0],))[0], key[1])
            shares.setdefault(self.owner[group], []).append(key)
        for index, share in shares.items():
            self.workers[index][1].send((data, side, share, spread))
        raw = {}
        for index in shares:
            status, result = self.workers[index][1].recv()
            if status != "done":
                raise SizingError(f"a model worker failed: {result}")
            raw.update(result)
        return {key: raw[key] for key in keys}

    def close(self):
        for process, connection in self.workers:
            connection.send(None)
            process.join()
        self.workers = []


# the chosen design again with the current buffers moved: Gma2 and the capacitances at the
# sources of mc2 (f2) and mg2 (b), each by 20 % either way
SPREADS = tuple({"Gma2": gain, "Ca1": capacitance, "Ca2": capacitance}
                for gain in (0.8, 1.2) for capacitance in (0.8, 1.2))


def spread_lines(search, item):
    """the report's lines on the chosen design with the current buffers spread"""
    lines = []
    for spread, raw in zip(SPREADS, item.spreads):
        result = score(raw, search.settings, search.corrections)
        name = ", ".join(f"{key} x{value:g}" for key, value in spread.items())
        misses = [row for row, value in result.violations.items() if value > 0]
        lines.append(f"  {name}: " + ("misses " + ", ".join(misses) if misses else "meets every target")
                     + f"; least damping {result.worst['settled']['value']:.3f}, worst cl_peak "
                       f"{result.worst['cl_peak']['value']:.2f} dB")
    return lines


# ngspice at the conditions that the model ranks worst

LOOP_FIGURES = ("gain_db", "gbw_mhz", "pm_deg", "cl_peak_db", "settled")
RUNS = {"loop": ("loop.sp", LOOP_FIGURES), "slew": ("slew.sp", ("avg_v_per_us",)),
        "dc": ("dc.sp", ("iq_ua", "vos_mv"))}


def netlists(data, side, cells, folder, wiring=None):
    """the trial's amplifier and Cm1 array written into a folder, for the benches. the wiring
    allowance is drawn as a capacitor to vss at each of its nodes, so that ngspice checks the
    design as the model scored it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = designs.resolve(folder / "clqc.json", data)
    bias.check_currents(chosen)
    amplifier = folder / "clqc.spice"
    designs.write(chosen, amplifier)
    if wiring:
        text = amplifier.read_text()
        lines = "".join(f"cwire_{node} {node} vss {value:.6g}\n" for node, value in sorted(wiring.items()))
        text, found = re.subn(r"^\.ends clqc\s*$", lines + ".ends clqc", text, flags=re.MULTILINE)
        if found != 1:
            raise SizingError(f"{amplifier}: no single .ends line to draw the wiring before")
        amplifier.write_text(text)
    array = {**cells, "width": side, "length": side}
    cm.check(array)
    capacitor = folder / "clqc_cm.spice"
    capacitor.write_text(cm.schematic(array))
    return {"clqc": amplifier, "clqc_cm": capacitor}


def simulate(kind, key, load, cells, folder):
    deck, figures = RUNS[kind]
    corner, temperature, vdd, tolerance = key
    process, passive = CROSSED.get(corner, (corner, None))
    sections = {"RES": f"res_{passive}", "CAP": f"cap_{passive}"} if passive else {}
    parameters = {"vdd": vdd, "ibias_tol": tolerance}
    if load:
        parameters["cload"] = load
    text = bench.render(BENCHES / deck, corner=process, temperature=temperature, parameters=parameters,
                        cells=cells, sections=sections)
    return ngspice.simulate(text, folder, figures, name=deck)


# which bench gives which row
BENCH_OF = {"loop.gain_db": ("loop", "gain_db"), "loop.gbw_mhz": ("loop", "gbw_mhz"),
            "loop.pm_deg": ("loop", "pm_deg"), "loop.cl_peak_db": ("loop", "cl_peak_db"),
            "loop.settled": ("loop", "settled"), "slew.avg_v_per_us": ("slew", "avg_v_per_us"),
            "dc.iq_ua": ("dc", "iq_ua")}


def checks_of(result, settings):
    """the ngspice runs that check a candidate: for every row that needs no samples, the bench at
    the condition where the model leaves the least room, at each of the row's loads, because the
    model's error changes sign from one load to another"""
    wanted = {}
    for row in settings.rows:
        if row.sigma or row.figure not in BENCH_OF:
            continue
        kind = BENCH_OF[row.figure][0]
        for load, (_, _, key) in result.loads[row.name].items():
            load = load if kind == "loop" else ("1n" if kind == "slew" else None)
            wanted.setdefault((kind, key, load), []).append(row.name)
    return wanted


def compare(settings, raw, measured, kind, key, load, corrections):
    """for every row that the run covers at its condition: the model's figure, ngspice's, and
    the correction where ngspice falls short of the model. returns the lines for the report and
    the rows whose target ngspice misses"""
    lines, missed = [], []
    for row in settings.rows:
        if row.sigma or row.figure not in BENCH_OF or BENCH_OF[row.figure][0] != kind:
            continue
        if key not in row.conditions or (row.loads and load not in row.loads):
            continue
        name = BENCH_OF[row.figure][1]
        found = measured[name]
        predicted = FIGURES[row.figure](raw[key], load, 0.0)
        if row.figure == "loop.settled":
            short = 0.0 if found >= 1 else max(predicted - row.target, 0.0) + 0.05
            meets = found >= 1
        else:
            short = predicted - found if row.sense == "min" else found - predicted
            target = row.target
            meets = found >= target if row.sense == "min" else found <= target
        where = (row.name, key, load)
        if short > 0:
            corrections[where] = max(corrections.get(where, 0.0), short)
        if not meets:
            missed.append(f"{row.name} at {label(key)}{', ' + load if load else ''}")
        lines.append(f"  {row.name:<10} {label(key):<30} {load or '-':>4}  model {predicted:10.4g}  "
                     f"ngspice {found:10.4g}  target {row.target:g}{'' if meets else '  missed'}")
    return lines, missed


# samples, run once on the final candidate with the sign-off's seeds

SAMPLE_SEEDS = 40
# candidates whose samples are run before the run gives up
FINAL_CANDIDATES = 2


def sampled(settings, raw, cells, folder, counter):
    """each sampled row at the condition the model ranks worst, from 40 fixed seeds. the dc bench
    takes the amplifier alone, since Cm1 and the wiring carry no current there."""
    results, lines, missed = {}, [], []
    for row in settings.rows:
        if not row.sigma:
            continue
        ratio = settings.ratios[row.name]
        key = max(row.conditions, key=lambda key: _shortfall(row, FIGURES[row.figure](raw[key], None, ratio),
                                                              row.target))
        seeds = range(1, SAMPLE_SEEDS + 1)
        corner, temperature, vdd, tolerance = key
        iq, vos = montecarlo.dc_samples(cells["clqc"], corner, temperature, vdd, tolerance, seeds,
                                        Path(folder) / row.name, settings.workers)
        counter += [("dc", key, None, seed) for seed in seeds]
        values = vos if row.figure == "dc.vos_mv" else iq
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        figure = (abs(mean) if row.figure == "dc.vos_mv" else mean) + 3 * sigma
        meets = figure <= row.target
        results[row.name] = {"value": figure, "mean": mean, "sigma": sigma, "condition": key}
        predicted = FIGURES[row.figure](raw[key], None, ratio)
        lines.append(f"  {row.name:<12} {label(key):<30} model {predicted:8.3f}  40 seeds: mean {mean:8.3f}, "
                     f"sigma {sigma:6.3f}, figure {figure:8.3f}  target {row.target:g}"
                     f"{'' if meets else '  missed'}")
        if not meets:
            missed.append(f"{row.name} at {label(key)} ({figure:.3f} against {row.target:g})")
    return results, lines, missed


# the search

@dataclass
class Trial:
    number: int
    point: dict
    data: dict
    side: float
    raw: dict
    complete: bool
    spreads: list = field(default_factory=list)


@dataclass
class Search:
    """a sizing run's state: the study, every trial's model figures, the corrections that
    ngspice has made to the targets, the conditions that screen a trial before it is scored
    everywhere, and the ngspice runs so far"""
    settings: Settings
    evaluator: Evaluator
    base: dict
    cells: dict
    study: optuna.Study
    trials: dict = field(default_factory=dict)
    corrections: dict = field(default_factory=dict)
    screen: set = field(default_factory=set)
    runs: list = field(default_factory=list)
    log: object = print

    def _screen_with(self, result):
        for row, worst in result.worst.items():
            self.screen.add(worst["condition"])

    def one(self):
        trial = self.study.ask()
        point = {name: values[trial.suggest_int(name, 0, len(values) - 1)] for name, values in SPACE.items()}
        data, side = design_data(self.base, point)
        complete = True
        if self.screen:
            keys = sorted(self.screen)
            raw = self.evaluator.run(data, side, keys)
            result = score(raw, self.settings, self.corrections, complete=False)
            if any(value > 0 for value in result.violations.values()):
                complete = False
            else:
                raw.update(self.evaluator.run(data, side, [key for key in self.evaluator.keys
                                                         if key not in self.screen]))
        else:
            raw = self.evaluator.run(data, side)
        result = score(raw, self.settings, self.corrections, complete)
        item = Trial(trial.number, point, data, side, raw, complete)
        if complete:
            self._screen_with(result)
        if result.feasible:
            # a trial that meets every target is scored again with the current buffers spread,
            # and its shortfall is the worst of the five
            item.spreads = [self.evaluator.run(data, side, spread=spread) for spread in SPREADS]
            result = self.judge(item)
        for row in self.settings.rows:
            trial.set_constraint(row.name, result.violations[row.name])
        self.study.tell(trial, result.fom)
        self.trials[trial.number] = item
        return result

    def judge(self, item):
        """a trial's score, each row's shortfall the worst of the design as drawn and of its
        spreads where those were scored"""
        result = score(item.raw, self.settings, self.corrections, item.complete)
        for raw in item.spreads:
            other = score(raw, self.settings, self.corrections)
            for row, value in other.violations.items():
                result.violations[row] = max(result.violations[row], value)
        return result

    def best(self):
        """the trial of the highest figure of merit that meets every target, as drawn and with
        its current buffers spread, under today's corrections"""
        chosen = None
        for item in self.trials.values():
            if item.complete and item.spreads:
                result = self.judge(item)
                if result.feasible and (chosen is None or result.fom > chosen[1].fom):
                    chosen = (item, result)
        return chosen


def neighbours(first):
    """the first cut, then each parameter a step either side of it. these stand in for the
    sampler's random start, because the first cut lies close to every target and a random point
    of the space seldom does."""
    points = [first]
    for name, values in SPACE.items():
        index = values.index(first[name])
        for step in (-1, 1):
            if 0 <= index + step < len(values):
                points.append({**first, name: values[index + step]})
    return points


def start(spec_path, design_path, tables_folder, log=print, chosen=None):
    chosen = chosen or settings(spec_path)
    design_path = Path(design_path)
    designs.load(design_path)
    base = json.loads(design_path.read_text())
    try:
        cells_data = params.read(ROOT / base["cells"])
        array = params.resolve(cm.NAME, cells_data.get(cm.NAME), cm.PARAMETERS)
    except params.ParameterError as error:
        raise SizingError(f"the Cm1 array: {error}") from None
    first = point_of(base, array)
    evaluator = Evaluator(tables_folder, spec_path, array, chosen, chosen.workers)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=chosen.seed, multivariate=True, n_startup_trials=0)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    for point in neighbours(first):
        study.enqueue_trial({name: SPACE[name].index(value) for name, value in point.items()})
    return Search(chosen, evaluator, base, array, study, log=log)


def verify(search, item, folder):
    """the candidate in ngspice at the conditions that the model ranks worst; the corrections
    grow where ngspice falls short of the model, and the rows missed are returned"""
    result = score(item.raw, search.settings, search.corrections)
    cells = netlists(item.data, item.side, search.cells, Path(folder) / "netlist", search.settings.wiring)
    lines, missed = [], []
    for (kind, key, load), rows in sorted(checks_of(result, search.settings).items(), key=str):
        run_folder = Path(folder) / f"{kind}_{len(search.runs) + 1}"
        measured = simulate(kind, key, load, cells, run_folder)
        search.runs.append((kind, key, load))
        more, misses = compare(search.settings, item.raw, measured, kind, key, load, search.corrections)
        lines += more
        missed += misses
    return lines, missed


def closest(search):
    """the rows and conditions that the complete trial of least shortfall misses"""
    complete = [item for item in search.trials.values() if item.complete]
    if not complete:
        return ["  no trial was scored at every condition"]
    results = [(search.judge(item), item) for item in complete]
    result, item = min(results, key=lambda pair: (sum(max(value, 0.0) for value in pair[0].violations.values()),
                                                  pair[1].number))
    lines = [f"  trial {item.number}:"]
    for line in worst_lines(score(item.raw, search.settings, search.corrections), search.settings):
        if line.endswith("missed"):
            lines.append(line)
    if item.spreads:
        lines += spread_lines(search, item)
    errors = sorted({entry["error"] for entry in item.raw.values() if "error" in entry})
    lines += [f"  no operating point: {error}" for error in errors[:3]]
    return lines


def worst_lines(result, settings):
    lines = []
    for row in settings.rows:
        worst = result.worst[row.name]
        value = worst["value"]
        shown = f"{value:.4g}" if isinstance(value, float) else str(value)
        load = f", {worst['load']}" if worst["load"] else ""
        lines.append(f"  {row.name:<12} {shown:>10}  target {row.target:g}  at {label(worst['condition'])}{load}"
                     f"{'  missed' if result.violations[row.name] > 0 else ''}")
    return lines


def run(spec_path, design_path, tables_folder, folder, log=print, chosen=None):
    """the whole sizing: rounds of trials, each closed by ngspice at the worst conditions of its
    best trial, and the sampled rows once on the final candidate. returns the report's lines,
    the chosen trial (None where no design meets every target) and its record"""
    folder = Path(folder)
    search = start(spec_path, design_path, tables_folder, log, chosen)
    chosen = search.settings
    report = [f"sizing of {design_path} against {chosen.signoff.relative_to(ROOT)}: seed {chosen.seed}, "
              f"{chosen.rounds} rounds of {chosen.trials} trials, {len(search.evaluator.keys)} conditions"]
    report += [f"not scored in full: {row}" for row in chosen.unscored] + [""]
    passed = []
    stopped = []
    try:
        for number in range(1, chosen.rounds + 1):
            for count in range(1, chosen.trials + 1):
                result = search.one()
                if count % 10 == 0 or count == chosen.trials:
                    best = search.best()
                    log(f"round {number}, trial {count}/{chosen.trials}: "
                        + (f"best figure of merit {best[1].fom:.2f}" if best else "no trial meets every target yet")
                        + f", {len(search.screen)} screening conditions, {len(search.runs)} ngspice runs")
            best = search.best()
            report.append(f"round {number}")
            if best is None:
                report.append("  no trial meets every target; the closest misses")
                report += closest(search)
                continue
            item, result = best
            report.append(f"  best trial {item.number}, figure of merit {result.fom:.2f}, with the current "
                          "buffers spread:")
            report += spread_lines(search, item)
            lines, missed = verify(search, item, folder / f"round_{number}")
            report += lines
            if missed:
                stopped = missed
                report.append("  ngspice misses " + "; ".join(missed))
            else:
                passed.append((result.fom, item.number))
                report.append("  ngspice meets every target it checked")
            log(report[-1])

        if not passed:
            report += ["", "no candidate met every target in ngspice: " + ("; ".join(stopped) or "none was found")]
            return report, None, None
        standing = [(fom, number) for fom, number in passed
                    if search.judge(search.trials[number]).feasible]
        if not standing:
            report += ["", "no candidate that ngspice passed still meets every target under the last corrections"]
            return report, None, None
        # the sampled rows on the best candidate, and on the next where they miss
        for _, number in sorted(set(standing), reverse=True)[:FINAL_CANDIDATES]:
            item = search.trials[number]
            result = score(item.raw, chosen, {})
            cells = netlists(item.data, item.side, search.cells, folder / f"final_{number}" / "netlist")
            samples, lines, missed = sampled(chosen, item.raw, cells, folder / f"final_{number}", search.runs)
            report += ["", f"final candidate: trial {number}, figure of merit {result.fom:.2f}", "sampled rows:"] + lines
            if not missed:
                break
            report.append("  the sampled rows miss: " + "; ".join(missed))
        report += ["worst figures of the model over every condition:"] + worst_lines(result, chosen)
        report.append(f"ngspice runs inside the loop: {len(search.runs)}")
        if missed:
            report += ["", "not written; the sampled rows miss on every candidate tried"]
            return report, None, None
        worst = {row.name: (samples[row.name]["value"] if row.sigma else result.worst[row.name]["value"])
                 for row in chosen.rows}
        record = {"seed": chosen.seed, "rounds": chosen.rounds, "trials": chosen.rounds * chosen.trials,
                  "ngspice_runs": len(search.runs), "fom": round(result.fom, 4),
                  "worst": {name: round(value, 4) for name, value in worst.items()}}
        return report, item, record
    finally:
        search.evaluator.close()


def write(item, record, command, design_output, cells_source, cells_output):
    """the design file with its sizing record, and the cells file with the chosen Cm1 array"""
    data = copy.deepcopy(item.data)
    cells_output = Path(cells_output)
    data["cells"] = str(cells_output.resolve().relative_to(ROOT)) if cells_output.resolve().is_relative_to(ROOT) \
        else str(cells_output)
    data["sizing"] = {"command": command, **record}
    text = Path(cells_source).read_text()
    for key in ("width", "length"):
        text, found = re.subn(rf"(\[{cm.NAME}\][^\[]*?^{key}\s*=\s*)[0-9.]+", rf"\g<1>{item.side:g}", text,
                              count=1, flags=re.MULTILINE | re.DOTALL)
        if found != 1:
            raise SizingError(f"{cells_source}: no {key} in [{cm.NAME}]")
    cells_output.parent.mkdir(parents=True, exist_ok=True)
    cells_output.write_text(text)
    design_output = Path(design_output)
    design_output.parent.mkdir(parents=True, exist_ok=True)
    design_output.write_text(designs.dumps(data))
    designs.load(design_output)


def main(arguments, argv):
    """hulq size: the report is printed and written beside the run folders, and the design is
    written only where it meets every target"""
    folder = Path(arguments.folder)
    chosen = settings(arguments.spec)
    if arguments.workers is not None:
        if not 1 <= arguments.workers <= 64:
            raise SizingError(f"--workers {arguments.workers} lies outside 1 to 64")
        chosen = dataclasses.replace(chosen, workers=arguments.workers)
    report, item, record = run(arguments.spec, arguments.design, arguments.tables, folder / "runs",
                               log=lambda line: print(line, flush=True), chosen=chosen)
    command = "hulq " + " ".join(argv)
    text = "\n".join([f"command: {command}"] + report) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    if item is None:
        print("hulq size: no design meets every target; the committed design stays", file=sys.stderr)
        return 1
    cells_source = ROOT / json.loads(Path(arguments.design).read_text())["cells"]
    write(item, record, command, arguments.write_design, cells_source, arguments.write_cells)
    print(f"wrote {arguments.write_design} and {arguments.write_cells}")
    return 0
