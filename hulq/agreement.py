import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, model, ngspice

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.sp"

# the bars of the agreement test
GBW_RELATIVE = 0.20
PM_DEG = 5.0
PEAK_DB = 1.0
CL_PEAK_DB = 1.0
# crossings of the two loops are the same crossing where their frequencies are within this factor
SAME_CROSSING = 1.5

LOADS = ("10p", "1n")
FIGURES = ("gain_db", "gbw_mhz", "pm_deg", "cl_peak_db", "settled")


class AgreementError(RuntimeError):
    pass


@dataclass
class Measured:
    """what the loop bench printed, and its 0 dB crossings read from its own loop gain"""
    figures: dict
    crossings: list


@dataclass
class Result:
    condition: object
    load: str
    predicted: model.Figures
    measured: Measured
    misses: list = field(default_factory=list)

    @property
    def gbw_error(self):
        return self.predicted.gbw_mhz / self.measured.figures["gbw_mhz"] - 1

    @property
    def pm_error(self):
        return self.predicted.pm_deg - self.measured.figures["pm_deg"]


def _deck(folder):
    """the loop bench with its loop gain written out beside the figures"""
    text = LOOP.read_text()
    end = "\n.endc\n"
    if text.count(end) != 1 or "set loopplot = $curplot" not in text:
        raise AgreementError(f"{LOOP.name}: no single control block with a loop plot to write out")
    text = text.replace(end, "\nsetplot $loopplot\nwrdata bode.txt loop_db loop_deg" + end)
    deck = Path(folder) / "loop_bode.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text.replace("../cells/", f"{ROOT / 'cells'}/"))
    return deck


def measure(condition, load, folder, cells=None):
    folder = Path(folder)
    deck = _deck(folder / "deck")
    parameters = {"vdd": condition.vdd, "ibias_tol": condition.ibias_tol, "cload": load}
    try:
        figures = bench.run(deck, folder / "run", list(FIGURES), corner=condition.corner,
                            temperature=condition.temperature, parameters=parameters, cells=cells)
    except bench.ngspice.SimulationError as error:
        raise AgreementError(f"{condition.label}, {load}: {error}") from None
    return Measured(figures, read_crossings(folder / "run" / "bode.txt"))


def read_crossings(path):
    """the bench's 0 dB crossings with their margins, from its written loop gain"""
    data = ngspice.columns(path, 4, "frequency, gain, frequency and phase", AgreementError)
    if len(data) < 2:
        raise AgreementError(f"{path}: fewer than two points of loop gain")
    try:
        unity, _ = model.margins(data[:, 0], data[:, 1], data[:, 3])
    except model.ModelError as error:
        raise AgreementError(f"{path}: {error}") from None
    return unity


def match(predicted, measured):
    """pairs of crossings that are the same crossing, and the crossings of either loop left over"""
    pairs, left = [], list(measured)
    for at, margin in predicted:
        near = [item for item in left if abs(math.log(item[0] / at)) <= math.log(SAME_CROSSING)]
        if near:
            chosen = min(near, key=lambda item: abs(math.log(item[0] / at)))
            left.remove(chosen)
            pairs.append(((at, margin), chosen))
    paired = [first for first, _ in pairs]
    return pairs, [item for item in predicted if item not in paired], left


def _finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def compare(result):
    """the misses of one condition and load against the bars"""
    misses = []
    predicted, measured = result.predicted, result.measured.figures
    for name in ("gbw_mhz", "pm_deg"):
        if not _finite(measured.get(name)) or not _finite(getattr(predicted, name)):
            raise AgreementError(f"{result.condition.label}, {result.load}: {name} is missing from "
                                 "the bench or the model")
    if abs(result.gbw_error) > GBW_RELATIVE:
        misses.append(f"GBW {predicted.gbw_mhz:.4g} MHz against {measured['gbw_mhz']:.4g} MHz "
                      f"({result.gbw_error * 100:+.1f} %)")
    if abs(result.pm_error) > PM_DEG:
        misses.append(f"phase margin {predicted.pm_deg:.1f} deg against {measured['pm_deg']:.1f} deg")

    peak = measured.get("peak_db")
    if _finite(peak) != _finite(predicted.peak_db):
        misses.append(f"peak_db {predicted.peak_db:.2f} dB against {peak} (only one loop has a peak "
                      "above its first crossing)")
    elif _finite(peak) and abs(predicted.peak_db - peak) > PEAK_DB:
        misses.append(f"peak_db {predicted.peak_db:.2f} dB against {peak:.2f} dB")

    pairs, only_model, only_bench = match(predicted.crossings, result.measured.crossings)
    if only_model or only_bench:
        misses.append("the set of crossings changed: " + "; ".join(part for part in (
            "the model alone crosses at " + ", ".join(f"{at / 1e6:.3g} MHz" for at, _ in only_model)
            if only_model else "",
            "ngspice alone crosses at " + ", ".join(f"{at / 1e6:.3g} MHz" for at, _ in only_bench)
            if only_bench else "") if part))
    for (at, margin), (measured_at, measured_margin) in pairs:
        if abs(margin - measured_margin) > PM_DEG:
            misses.append(f"margin at the crossing near {measured_at / 1e6:.3g} MHz: {margin:.1f} deg "
                          f"against {measured_margin:.1f} deg")
    result.misses = misses
    return misses


def compare_closed(result):
    """the miss of the model's closed-loop peak above five times the crossing, the figure that
    the sizing rejects a trial by, against the bench's cl_peak_db"""
    predicted, measured = result.predicted.cl_peak_db, result.measured.figures.get("cl_peak_db")
    if not _finite(predicted) or not _finite(measured):
        raise AgreementError(f"{result.condition.label}, {result.load}: cl_peak_db is missing from "
                             "the bench or the model")
    if abs(predicted - measured) > CL_PEAK_DB:
        return [f"cl_peak_db {predicted:.2f} dB against {measured:.2f} dB"]
    return []


def worst_errors(results):
    """the largest GBW and phase-margin errors with their results"""
    if not results:
        raise AgreementError("no result to compare")
    gbw = max(results, key=lambda result: abs(result.gbw_error))
    pm = max(results, key=lambda result: abs(result.pm_error))
    return gbw, pm


def table(results):
    lines = [f"{'condition':<34} {'load':<5} {'GBW model':>10} {'GBW ngspice':>12} {'error':>7} "
             f"{'PM model':>9} {'PM ngspice':>11} {'error':>7} {'peak model':>11} {'peak ngspice':>13} "
             f"{'cl model':>9} {'cl ngspice':>11}"]
    for result in results:
        p, m = result.predicted, result.measured.figures
        peak = m.get("peak_db", math.nan)
        lines.append(f"{result.condition.label:<34} {result.load:<5} {p.gbw_mhz:>10.4f} "
                     f"{m['gbw_mhz']:>12.4f} {result.gbw_error * 100:>6.1f}% {p.pm_deg:>9.1f} "
                     f"{m['pm_deg']:>11.1f} {result.pm_error:>7.1f} {p.peak_db:>11.2f} {peak:>13.2f} "
                     f"{p.cl_peak_db:>9.2f} {m['cl_peak_db']:>11.2f}")
    return "\n".join(lines) + "\n"
