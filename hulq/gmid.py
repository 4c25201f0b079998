import bisect
import hashlib
import json
import math
import shutil
import time
import zipfile
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import kit, ngspice, params

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "gmid.sp.j2"
RESISTOR_TEMPLATE = ROOT / "benches" / "rppd.sp.j2"
CAPACITOR_TEMPLATE = ROOT / "benches" / "cmim.sp.j2"
# a sweep writes RAW for each finger width, from its one-finger and two-finger instances; the
# tables keep QUANTITIES: the first four per metre of width, then vdsat, then the capacitances as a
# part per metre of width and a part per device (the gate ends) or per drain area and perimeter,
# and last the drain's transcapacitance (cdg less cgd) per metre of width
RAW = ("id", "gm", "gmb", "gds", "vdsat", "cgg1", "cgd1", "cgs1", "cbd1", "cjd1", "cgg2", "cgd2",
       "cgs2", "cjd2", "ctrans1")
QUANTITIES = ("id", "gm", "gmb", "gds", "vdsat", "cgg", "cgd", "cgs", "cdb", "cgg_end", "cgd_end",
              "cgs_end", "cj_area", "cj_perimeter", "ctrans")
GATE = ("cgg", "cgd", "cgs")
SIGNS = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
RATIOS = ("gm", "gmb", "gds")
# the diffusion lengths and least finger width of the kit's mos subcircuits, in m
DIFFUSION = {"z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}
LOG_STEP = math.log(10) / 30
# the frequency at which each cap_cmim plate is measured, Hz
MEASURE_HZ = 1e6
CACHED = 64
KIT_FILES = ("models/cornerMOShv.lib", "models/sg13g2_moshv_mod.lib", "models/sg13g2_moshv_parm.lib",
             "models/cornerRES.lib", "models/resistors_mod.lib", "models/cornerCAP.lib",
             "models/capacitors_mod.lib", "osdi/psp103.osdi", "osdi/r3_cmc.osdi")


class GmidError(RuntimeError):
    pass


# settings

@dataclass(frozen=True)
class Settings:
    corners: dict
    temperatures: tuple
    vgs_step: float
    vgs_max: float
    vds: tuple
    vsb: tuple
    devices: dict
    resistor: dict
    capacitor: dict
    workers: int

    @property
    def vgs(self):
        return vgs_grid(self.vgs_step, self.vgs_max)

    def record(self):
        return {"corners": self.corners, "temperatures": list(self.temperatures),
                "vgs_step": self.vgs_step, "vgs_max": self.vgs_max, "vds": list(self.vds),
                "vsb": list(self.vsb),
                "devices": {name: {key: list(values) for key, values in lists.items()}
                            for name, lists in self.devices.items()},
                "resistor": {key: list(values) for key, values in self.resistor.items()},
                "capacitor": {key: list(values) for key, values in self.capacitor.items()}}


def _numbers(where, values, minimum=0.0, allow_equal=False):
    if not isinstance(values, list) or not values:
        raise GmidError(f"{where}: not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GmidError(f"{where}: {value!r} is not a number")
        if value < minimum or (value == minimum and not allow_equal):
            raise GmidError(f"{where}: {value} is out of range")
    if sorted(values) != values or len(set(values)) != len(values):
        raise GmidError(f"{where}: the values must rise strictly")
    return tuple(float(value) for value in values)


def read_toml(path):
    """a specification or limits file, which must name the kit"""
    try:
        return params.read(path)
    except params.ParameterError as error:
        raise GmidError(str(error)) from None


def settings(spec_path):
    """the sweep settings of a specification file, with the corners of its limits file"""
    spec_path = Path(spec_path)
    spec = read_toml(spec_path)
    if "limits" not in spec:
        raise GmidError(f"{spec_path}: no limits file is named")
    limits = read_toml(ROOT / spec["limits"])
    table = spec.get("gmid")
    if not isinstance(table, dict):
        raise GmidError(f"{spec_path}: no [gmid] table")

    corners = {}
    for corner in limits.get("corner", []):
        process = corner.get("process")
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise GmidError(f"{spec['limits']}: corner {corner.get('name')!r} has no MOS process")
        corners[corner["name"]] = {"mos": f"mos_{process}", "res": f"res_{corner.get('res', 'typ')}",
                                   "cap": f"cap_{corner.get('cap', 'typ')}"}
    if not corners:
        raise GmidError(f"{spec['limits']}: no corners")

    where = f"{spec_path}: gmid"
    expected = {"workers", "temperatures", "vgs_step", "vgs_max", "vds", "vsb", RESISTOR, CAPACITOR,
                *SIGNS}
    unknown = sorted(set(table) - expected)
    missing = sorted(expected - set(table))
    if unknown or missing:
        raise GmidError(f"{where}: " + "; ".join(
            part for part in (f"unknown key {', '.join(unknown)}" if unknown else "",
                              f"missing key {', '.join(missing)}" if missing else "") if part))
    temperatures = _numbers(f"{where}.temperatures", table["temperatures"], minimum=-273.0)
    needed = set()
    for row in limits.get("spec", []):
        chosen = row.get("at", {}).get("temp", [])
        needed.update(chosen if isinstance(chosen, list) else [chosen])
    uncovered = sorted(needed - set(temperatures))
    if uncovered:
        raise GmidError(f"{where}.temperatures: the limits need {', '.join(map(str, uncovered))} C too")
    workers = table["workers"]
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise GmidError(f"{where}.workers: {workers!r} is not a positive whole number")
    vgs_step, = _numbers(f"{where}.vgs_step", [table["vgs_step"]])
    vgs_max, = _numbers(f"{where}.vgs_max", [table["vgs_max"]])
    if abs(vgs_max / vgs_step - round(vgs_max / vgs_step)) > 1e-6 or vgs_max / vgs_step < 10:
        raise GmidError(f"{where}: vgs_max must be ten or more whole steps")

    devices = {}
    for device in SIGNS:
        lists = table[device]
        if not isinstance(lists, dict) or set(lists) != {"lengths", "finger_widths"}:
            raise GmidError(f"{where}.{device}: needs exactly lengths and finger_widths")
        devices[device] = {key: _numbers(f"{where}.{device}.{key}", lists[key]) for key in lists}
    resistor = table[RESISTOR]
    if not isinstance(resistor, dict) or set(resistor) != {"widths", "lengths"}:
        raise GmidError(f"{where}.{RESISTOR}: needs exactly widths and lengths")
    resistor = {key: _numbers(f"{where}.{RESISTOR}.{key}", resistor[key]) for key in resistor}
    if len(resistor["lengths"]) < 2:
        raise GmidError(f"{where}.{RESISTOR}.lengths: two or more are needed for the fit")
    capacitor = table[CAPACITOR]
    if not isinstance(capacitor, dict) or set(capacitor) != {"widths", "lengths"}:
        raise GmidError(f"{where}.{CAPACITOR}: needs exactly widths and lengths")
    capacitor = {key: _numbers(f"{where}.{CAPACITOR}.{key}", capacitor[key]) for key in capacitor}
    if min(len(values) for values in capacitor.values()) < 2:
        raise GmidError(f"{where}.{CAPACITOR}: two or more widths and lengths are needed")

    return Settings(corners=corners, temperatures=temperatures, vgs_step=vgs_step, vgs_max=vgs_max,
                    vds=_numbers(f"{where}.vds", table["vds"]),
                    vsb=_numbers(f"{where}.vsb", table["vsb"], allow_equal=True),
                    devices=devices, resistor=resistor, capacitor=capacitor, workers=workers)


def vgs_grid(step, maximum):
    count = round(maximum / step)
    return np.linspace(0.0, count * step, count + 1)


# decks

@dataclass(frozen=True)
class Deck:
    device: str
    corner: str
    temperature: float
    length: float = 0.0

    @property
    def name(self):
        temperature = f"m{-self.temperature:g}" if self.temperature < 0 else f"{self.temperature:g}"
        if self.device in (RESISTOR, CAPACITOR):
            return f"{self.device}_{self.corner}_{temperature}"
        return f"{self.device}_{self.corner}_{temperature}_l{self.length:g}"


def processes(record):
    """each MOS section once, named by its process"""
    return sorted({value["mos"].removeprefix("mos_") for value in record["corners"].values()})


def resistor_sections(record):
    return sorted({value["res"].removeprefix("res_") for value in record["corners"].values()})


def capacitor_sections(record):
    return sorted({value["cap"].removeprefix("cap_") for value in record["corners"].values()})


def decks(settings):
    chosen = []
    for device, lists in settings.devices.items():
        for process in processes(settings.record()):
            for temperature in settings.temperatures:
                for length in lists["lengths"]:
                    chosen.append(Deck(device, process, temperature, length))
    for section in resistor_sections(settings.record()):
        for temperature in settings.temperatures:
            chosen.append(Deck(RESISTOR, section, temperature))
    for section in capacitor_sections(settings.record()):
        for temperature in settings.temperatures:
            chosen.append(Deck(CAPACITOR, section, temperature))
    return chosen


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)), trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True,
                              undefined=jinja2.StrictUndefined)


def render(deck, settings, output="sweep.txt"):
    if deck.device == RESISTOR:
        template = _environment().get_template(RESISTOR_TEMPLATE.name)
        return template.render(section=f"res_{deck.corner}", temperature=f"{deck.temperature:g}",
                               widths=settings.resistor["widths"], lengths=settings.resistor["lengths"])
    if deck.device == CAPACITOR:
        template = _environment().get_template(CAPACITOR_TEMPLATE.name)
        return template.render(section=f"cap_{deck.corner}", temperature=f"{deck.temperature:g}",
                               widths=settings.capacitor["widths"], lengths=settings.capacitor["lengths"],
                               frequency=f"{MEASURE_HZ:g}")
    template = _environment().get_template(TEMPLATE.name)
    return template.render(device=deck.device, section=f"mos_{deck.corner}",
                           temperature=f"{deck.temperature:g}", length=f"{deck.length:g}",
                           widths=settings.devices[deck.device]["finger_widths"],
                           sign=SIGNS[deck.device], vsb_values=settings.vsb, vds_values=settings.vds,
                           vgs_max=settings.vgs_max, vgs_step=settings.vgs_step, output=output)


def sweeps(deck, settings):
    """dc analyses in one deck"""
    if deck.device in (RESISTOR, CAPACITOR):
        return 1
    return len(settings.vds) * len(settings.vsb)


# parsing

def parse(path, deck, settings):
    """the sweep's output as (finger width, vsb, vds, vgs, quantity), per metre of width"""
    path = Path(path)
    widths = settings.devices[deck.device]["finger_widths"]
    vgs = settings.vgs
    columns = 3 + len(RAW) * len(widths)
    rows = len(settings.vsb) * len(settings.vds) * len(vgs)
    if not path.is_file():
        raise GmidError(f"{deck.name}: no output {path.name}")
    try:
        values = np.array(path.read_text().split(), dtype=float)
    except ValueError as error:
        raise GmidError(f"{deck.name}: {path.name} holds a value that is not a number ({error})") from None
    if values.size != rows * columns:
        raise GmidError(f"{deck.name}: {path.name} holds {values.size} values, not {rows} rows of "
                        f"{columns}; the deck stopped early or wrote a partial table")
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{deck.name}: {path.name} holds a value that is not finite")
    values = values.reshape(len(settings.vsb), len(settings.vds), len(vgs), columns)

    sign = SIGNS[deck.device]
    grid = np.stack(np.meshgrid(settings.vsb, settings.vds, vgs, indexing="ij"), axis=-1)
    read = np.stack([-sign * values[..., 2], sign * values[..., 1], sign * values[..., 0]], axis=-1)
    if not np.allclose(read, grid, rtol=0, atol=1e-6):
        raise GmidError(f"{deck.name}: {path.name} is not on the swept grid of VSB, VDS and VGS")

    raw = values[..., 3:].reshape(len(settings.vsb), len(settings.vds), len(vgs), len(widths), len(RAW))
    raw = np.moveaxis(raw, 3, 0)
    if np.any(raw[..., 0] <= 0) or np.any(np.diff(raw[..., 0], axis=-1) <= 0):
        raise GmidError(f"{deck.name}: the drain current does not rise with VGS over the whole sweep")
    data = np.empty(raw.shape[:-1] + (len(QUANTITIES),))
    for slot, width in enumerate(widths):
        data[slot] = reduce(dict(zip(RAW, np.moveaxis(raw[slot], -1, 0))), width * 1e-6)
    return data


def reduce(raw, width):
    """table quantities from the raw columns of one finger width (m): a device of ng fingers has
    ng times the two-finger less the one-finger capacitance, plus twice the one-finger less the
    two-finger capacitance, and its drain junction follows the kit's drain area and perimeter"""
    values = {name: raw[name] / width for name in ("id", "gm", "gmb", "gds")}
    values["vdsat"] = raw["vdsat"]
    for name in GATE:
        values[name] = (raw[f"{name}2"] - raw[f"{name}1"]) / width
        values[f"{name}_end"] = 2 * raw[f"{name}1"] - raw[f"{name}2"]
    values["cdb"] = raw["cbd1"] / width
    values["ctrans"] = raw["ctrans1"] / width
    (area1, perimeter1), (area2, perimeter2) = drain(width, 1), drain(width, 2)
    determinant = area1 * perimeter2 - area2 * perimeter1
    values["cj_area"] = (raw["cjd1"] * perimeter2 - raw["cjd2"] * perimeter1) / determinant
    values["cj_perimeter"] = (area1 * raw["cjd2"] - area2 * raw["cjd1"]) / determinant
    return np.stack([values[name] for name in QUANTITIES], axis=-1)


def drain(finger, fingers):
    """drain area (m2) and perimeter (m) as the kit's sg13_hv_nmos and sg13_hv_pmos set them"""
    finger = max(finger, DIFFUSION["wmin"])
    end, inner = DIFFUSION["z1"], DIFFUSION["z2"]
    if fingers % 2:
        pairs = (fingers - 1) / 2
        return finger * (end + pairs * inner), 2 * (finger * (pairs + 1) + end + pairs * inner)
    return finger * inner / 2 * fingers, (finger + inner) * fingers


def source(finger, fingers):
    """source area (m2) and perimeter (m) as the kit's sg13_hv_nmos and sg13_hv_pmos set them"""
    if fingers % 2:
        return drain(finger, fingers)
    finger = max(finger, DIFFUSION["wmin"])
    end, inner = DIFFUSION["z1"], DIFFUSION["z2"]
    pairs = max(0, (fingers - 2) / 2)
    return finger * (2 * end + pairs * inner), 2 * (finger * (2 + pairs) + 2 * end + pairs * inner)


def capacitances(point, finger, fingers):
    """the capacitances in F of a device of the given finger width (m) and finger count"""
    width = finger * fingers
    result = {name: point[name] * width + point[f"{name}_end"] for name in GATE}
    area, perimeter = drain(finger, fingers)
    result["cdb"] = point["cdb"] * width + point["cj_area"] * area + point["cj_perimeter"] * perimeter
    result["ctrans"] = point["ctrans"] * width
    return result


def resistor_figures(settings):
    widths, lengths = settings.resistor["widths"], settings.resistor["lengths"]
    return [[f"r{row}_{column}" for column in range(len(lengths))] for row in range(len(widths))]


def capacitor_figures(settings):
    widths, lengths = settings.capacitor["widths"], settings.capacitor["lengths"]
    return [[f"c{row}_{column}" for column in range(len(lengths))] for row in range(len(widths))]


def capacitances_of(printed, deck, settings):
    """the printed capacitance of each swept plate as (width, length), in F"""
    capacitance = np.array([[printed[name] for name in row] for row in capacitor_figures(settings)])
    if np.any(capacitance <= 0):
        raise GmidError(f"{deck.name}: a capacitance is not positive")
    return capacitance


def resistances(printed, deck, settings):
    """the printed resistance of each swept strip as (width, length), in ohm"""
    resistance = np.array([[printed[name] for name in row] for row in resistor_figures(settings)])
    if np.any(resistance <= 0):
        raise GmidError(f"{deck.name}: a resistance is not positive")
    return resistance


# building

def _table_path(folder, deck):
    return Path(folder) / "tables" / f"{deck.name}.npz"


def fingerprint(settings):
    digest = hashlib.sha256()
    for path in (TEMPLATE, RESISTOR_TEMPLATE, CAPACITOR_TEMPLATE):
        digest.update(path.read_bytes())
    for name in KIT_FILES:
        path = kit.root() / "libs.tech" / "ngspice" / name
        if not path.is_file():
            raise GmidError(f"the kit has no {name}")
        digest.update(path.read_bytes())
    digest.update(json.dumps(settings.record(), sort_keys=True).encode())
    return digest.hexdigest()


def run_deck(deck, settings, folder):
    """one deck in its own run folder; the text output is removed once the table is stored"""
    work = Path(folder) / "runs" / deck.name
    if work.exists():
        shutil.rmtree(work)
    output = work / "sweep.txt"
    figures = ["sweeps"]
    if deck.device == RESISTOR:
        figures += [name for row in resistor_figures(settings) for name in row]
    if deck.device == CAPACITOR:
        figures += [name for row in capacitor_figures(settings) for name in row]
    try:
        printed = ngspice.simulate(render(deck, settings), work, figures, name="sweep.sp")
    except ngspice.SimulationError as error:
        raise GmidError(f"{deck.name}: {error}") from None
    if printed["sweeps"] != sweeps(deck, settings):
        raise GmidError(f"{deck.name}: {printed['sweeps']:g} sweeps ran, not {sweeps(deck, settings)}")
    target = _table_path(folder, deck)
    target.parent.mkdir(parents=True, exist_ok=True)
    if deck.device == RESISTOR:
        np.savez(target, resistance=resistances(printed, deck, settings))
    elif deck.device == CAPACITOR:
        np.savez(target, capacitance=capacitances_of(printed, deck, settings))
    else:
        np.savez(target, data=parse(output, deck, settings).astype(np.float32))
        output.unlink()
    return deck


def build(settings, folder, report=print):
    """run every deck on the settings' workers and write the manifest last, so that a failed or
    interrupted build never leaves tables that look complete"""
    folder = Path(folder)
    manifest = folder / "tables.json"
    manifest.unlink(missing_ok=True)
    chosen = decks(settings)
    start = time.monotonic()
    done = 0
    with ThreadPoolExecutor(max_workers=settings.workers) as pool:
        futures = {pool.submit(run_deck, deck, settings, folder): deck for deck in chosen}
        try:
            for future in as_completed(futures):
                deck = future.result()
                done += 1
                report(f"gmid: {done}/{len(chosen)} {deck.name}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    seconds = time.monotonic() - start
    analyses = sum(sweeps(deck, settings) for deck in chosen)
    record = {"fingerprint": fingerprint(settings), "settings": settings.record(),
              "decks": [deck.name for deck in chosen], "ngspice_runs": len(chosen),
              "dc_analyses": analyses, "workers": settings.workers, "seconds": round(seconds, 1)}
    manifest.write_text(json.dumps(record, indent=1) + "\n")
    report(f"gmid: {len(chosen)} ngspice runs ({analyses} dc analyses) on {settings.workers} workers "
           f"in {seconds:.0f} s")
    return record


# lookup

class Table:
    """one device, corner, temperature, length and finger width. Each swept slice of VDS and VSB
    is resampled onto a common grid of log(ID/W), so that VDS and VSB are interpolated at a fixed
    current density, where VGS moves with the threshold and gm/ID hardly moves at all. The
    quantities are those of QUANTITIES; capacitances() turns them into a device's own."""

    def __init__(self, name, vgs, vds, vsb, data):
        self.name = name
        self.vds = np.asarray(vds, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.axes = (tuple(float(value) for value in self.vsb), tuple(float(value) for value in self.vds))
        data = np.asarray(data, dtype=float)
        expected = (len(self.vsb), len(self.vds), len(vgs), len(QUANTITIES))
        if data.shape != expected:
            raise GmidError(f"{name}: the table's shape {data.shape} is not {expected}")
        if not np.all(np.isfinite(data)):
            raise GmidError(f"{name}: the table holds a value that is not finite")
        current = data[..., 0]
        if np.any(current <= 0) or np.any(np.diff(current, axis=-1) <= 0):
            raise GmidError(f"{name}: the drain current does not rise with VGS")

        # each slice covers its own range of density, and is left undefined outside it
        logs = np.log(current)
        low, high = logs[..., 0].min(), logs[..., -1].max()
        count = int(math.ceil((high - low) / LOG_STEP)) + 1
        self.logs = np.linspace(low, high, count)
        self.step = self.logs[1] - self.logs[0]
        columns = [np.broadcast_to(np.asarray(vgs, dtype=float), current.shape)]
        for slot, quantity in enumerate(QUANTITIES[1:], 1):
            column = data[..., slot]
            columns.append(column / current if quantity in RATIOS else column)
        self.grid = np.empty(logs.shape[:2] + (count, len(columns)))
        for slot_s in range(logs.shape[0]):
            for slot_d in range(logs.shape[1]):
                for slot, column in enumerate(columns):
                    self.grid[slot_s, slot_d, :, slot] = np.interp(
                        self.logs, logs[slot_s, slot_d], column[slot_s, slot_d],
                        left=np.nan, right=np.nan)

    def _bracket(self, axis, value, label):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise GmidError(f"{self.name}: {label} {value:g} V lies outside the swept "
                            f"{axis[0]:g} to {axis[-1]:g} V")
        if len(axis) == 1:
            return 0, 0, 0.0
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, min(max(fraction, 0.0), 1.0)

    def _weights(self, axis, value, label, order, logarithmic=False):
        """grid indices and weights: linear, or lagrange through the three nearest points"""
        low, high, fraction = self._bracket(axis, value, label)
        if logarithmic and high != low:
            fraction = math.log(max(value, axis[low]) / axis[low]) / math.log(axis[high] / axis[low])
            fraction = min(fraction, 1.0)
        if order == 1 or len(axis) < 3:
            return [(low, 1 - fraction), (high, fraction)]
        start = min(max(low if fraction >= 0.5 else low - 1, 0), len(axis) - 3)
        points = axis[start:start + 3]
        weights = []
        for index, point in enumerate(points):
            weight = 1.0
            for other in points:
                if other != point:
                    weight *= (value - other) / (point - other)
            weights.append((start + index, weight))
        return weights

    def _mix(self, vds, vsb, rows=slice(None)):
        total = 0.0
        for slot_s, weight_s in self._weights(self.axes[0], vsb, "VSB", 2):
            for slot_d, weight_d in self._weights(self.axes[1], vds, "VDS", 1, logarithmic=True):
                total = total + (weight_s * weight_d) * self.grid[slot_s, slot_d, rows]
        return total

    def at_density(self, density, vds, vsb=0.0):
        """the point where ID/W (A/m, equal to uA/um) is density"""
        if isinstance(density, bool) or not isinstance(density, (int, float)) \
                or not math.isfinite(density) or density <= 0:
            raise GmidError(f"{self.name}: ID/W {density!r} is not a positive number")
        target = math.log(density)
        position = (target - self.logs[0]) / self.step
        index = int(min(max(math.floor(position), 0), len(self.logs) - 2))
        fraction = min(max(position - index, 0.0), 1.0)
        pair = self._mix(vds, vsb, slice(index, index + 2))
        row = pair[0] * (1 - fraction) + pair[1] * fraction
        if not -1e-9 <= position <= len(self.logs) - 1 + 1e-9 or not np.all(np.isfinite(row)):
            low, high = self._span(vds, vsb)
            raise GmidError(f"{self.name}: ID/W {density:.4g} A/m lies outside the swept "
                            f"{low:.4g} to {high:.4g} A/m at VDS {vds:g} V, VSB {vsb:g} V")
        point = {"vgs": float(row[0]), "id": density}
        for slot, quantity in enumerate(QUANTITIES[1:], 1):
            point[quantity] = float(row[slot] * density if quantity in RATIOS else row[slot])
        point["gm_id"] = point["gm"] / density
        return point

    def _span(self, vds, vsb):
        """the densities where every slice that a lookup at vds and vsb reads is defined"""
        defined = np.isfinite(self._mix(vds, vsb)[:, 0])
        if not defined.any():
            return math.nan, math.nan
        return math.exp(self.logs[defined.argmax()]), math.exp(self.logs[len(defined) - 1 - defined[::-1].argmax()])

    def at_vgs(self, vgs, vds, vsb=0.0):
        curve = self._mix(vds, vsb)[:, 0]
        defined = np.flatnonzero(np.isfinite(curve))
        if defined.size < 2:
            raise GmidError(f"{self.name}: no swept density at VDS {vds:g} V, VSB {vsb:g} V")
        first, last = defined[0], defined[-1]
        curve = curve[first:last + 1]
        if np.any(~np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
            raise GmidError(f"{self.name}: VGS does not rise with the current at VDS {vds:g} V, "
                            f"VSB {vsb:g} V")
        if not curve[0] <= vgs <= curve[-1]:
            raise GmidError(f"{self.name}: VGS {vgs:g} V lies outside the swept {curve[0]:.4g} to "
                            f"{curve[-1]:.4g} V at VDS {vds:g} V, VSB {vsb:g} V")
        logs = self.logs[first:last + 1]
        return self.at_density(math.exp(float(np.interp(vgs, curve, logs))), vds, vsb)


class Tables:
    """the tables under a build folder, loaded as they are asked for"""

    def __init__(self, folder="build/gmid", settings=None):
        self.folder = Path(folder)
        manifest = self.folder / "tables.json"
        if not manifest.is_file():
            raise GmidError(f"{manifest}: no gm/ID tables; build them with make")
        try:
            self.manifest = json.loads(manifest.read_text())
            record = self.manifest["settings"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise GmidError(f"{manifest}: cannot be read") from None
        if settings is not None and (record != json.loads(json.dumps(settings.record()))
                                     or self.manifest.get("fingerprint") != fingerprint(settings)):
            raise GmidError(f"{manifest}: built from other settings, templates or kit files than "
                            "today's; rebuild them with make")
        self.record = record
        self.vgs = vgs_grid(record["vgs_step"], record["vgs_max"])
        self._tables = OrderedDict()

    def _load(self, deck, key):
        path = _table_path(self.folder, deck)
        if not path.is_file():
            raise GmidError(f"{path}: no such table")
        try:
            with np.load(path) as stored:
                array = stored[key]
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
            raise GmidError(f"{path}: cannot be read ({error})") from None
        return array

    def _choose(self, values, value, label, where):
        for index, swept in enumerate(values):
            if abs(swept - value) <= 1e-9 * max(1.0, abs(value)):
                return index
        raise GmidError(f"{where}: {label} {value:g} is not swept; the tables hold "
                        f"{', '.join(f'{swept:g}' for swept in values)}")

    def device(self, device, corner, temperature, length, finger_width):
        if device not in SIGNS:
            raise GmidError(f"no tables for {device!r}")
        lists = self.record["devices"][device]
        where = f"{device} {corner}"
        if corner not in processes(self.record):
            raise GmidError(f"{where}: no such MOS corner; the tables hold "
                            f"{', '.join(processes(self.record))}")
        self._choose(self.record["temperatures"], temperature, "temperature", where)
        self._choose(lists["lengths"], length, "L", where)
        slot = self._choose(lists["finger_widths"], finger_width, "finger width", where)
        key = (device, corner, float(temperature), float(length), float(finger_width))
        if key in self._tables:
            self._tables.move_to_end(key)
            return self._tables[key]
        deck = Deck(device, corner, float(temperature), float(length))
        data = self._load(deck, "data")
        expected = (len(lists["finger_widths"]), len(self.record["vsb"]), len(self.record["vds"]),
                    len(self.vgs), len(QUANTITIES))
        if data.shape != expected:
            raise GmidError(f"{deck.name}: the stored table's shape {data.shape} is not {expected}")
        name = f"{device} {corner} {temperature:g} C L {length:g} um finger {finger_width:g} um"
        table = Table(name, self.vgs, self.record["vds"], self.record["vsb"], data[slot])
        self._tables[key] = table
        if len(self._tables) > CACHED:
            self._tables.popitem(last=False)
        return table

    def _plates(self, device, section, temperature, width, length):
        """the swept widths, lengths and stored values of a resistor or capacitor section, with
        both sizes checked against the sweep, and the slot of a resistor's width, which is looked
        up only as swept"""
        kind, sections, quantity = {RESISTOR: ("resistor", resistor_sections, "resistance"),
                                    CAPACITOR: ("capacitor", capacitor_sections, "capacitance")}[device]
        widths, lengths = self.record[kind]["widths"], self.record[kind]["lengths"]
        where = f"{device} {section}"
        if section not in sections(self.record):
            raise GmidError(f"{where}: no such {kind} section")
        self._choose(self.record["temperatures"], temperature, "temperature", where)
        slot = self._choose(widths, width, "width", where) if device == RESISTOR else None
        checked = (("length", length, lengths),) if device == RESISTOR else \
            (("width", width, widths), ("length", length, lengths))
        for label, value, swept in checked:
            if not swept[0] <= value <= swept[-1]:
                raise GmidError(f"{where}: {label} {value:g} um lies outside the swept "
                                f"{swept[0]:g} to {swept[-1]:g} um")
        stored = self._load(Deck(device, section, float(temperature)), quantity)
        if stored.shape != (len(widths), len(lengths)) or not np.all(np.isfinite(stored)):
            raise GmidError(f"{where}: the stored {quantity}s are not a finite "
                            f"{len(widths)} by {len(lengths)} table")
        return widths, lengths, stored, slot

    def resistance(self, section, temperature, width, length):
        """an rppd strip in ohm, from a straight line through the swept lengths"""
        _, lengths, resistance, slot = self._plates(RESISTOR, section, temperature, width, length)
        return float(np.interp(length, lengths, resistance[slot]))

    def capacitor(self, section, temperature, width, length):
        """a cap_cmim plate in F. The kit's model is an area part plus a perimeter part, which is
        bilinear in width and length, so interpolating between swept plates is exact."""
        widths, lengths, capacitance, _ = self._plates(CAPACITOR, section, temperature, width, length)
        along = np.array([np.interp(length, lengths, row) for row in capacitance])
        return float(np.interp(width, widths, along))
