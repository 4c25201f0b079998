import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, bias, gmid, kit, model, ngspice
from . import design as designs

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "closed.sp"

# the fit, accepted up to an rms relative error of 0.1 % over its band
ORDERS = range(1, 7)
RESIDUAL = 1e-3
CONDITION = 1e8
ITERATIONS = 50
SETTLED = 1e-9
WIDTH = 2.0
MINIMUM_POINTS = 20
DOUBLET = 0.02

# the bars of the comparison with the model
FREQUENCY_RELATIVE = 0.20
DAMPING = 0.05

NOMINAL = bias.Condition("tt", 27, 3.3, 0.0)
LOAD = "10p"


class FitError(ValueError):
    pass


@dataclass
class Fit:
    """a rational fit N(s) / D(s) of one order over a band, its poles and zeros in rad/s"""
    order: int
    band: tuple
    poles: np.ndarray
    zeros: np.ndarray
    residual: float
    condition: float
    settled: bool

    def upper(self):
        """the poles of the complex pairs in the upper half plane, least damped first"""
        return sorted((pole for pole in self.poles if pole.imag > 0),
                      key=lambda pole: -pole.real / abs(pole))

    def pairs(self):
        """the complex pole pairs as (Hz, damping), least damped first"""
        return [(abs(pole) / (2 * math.pi), -pole.real / abs(pole)) for pole in self.upper()]


def checked(hz, response):
    """frequencies and response as arrays, or the reason they cannot be fitted"""
    try:
        hz = np.asarray(hz, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise FitError(f"the response cannot be read as numbers ({error})") from None
    if hz.ndim != 1 or response.ndim != 1:
        raise FitError("frequencies and response must be single rows of numbers")
    if len(hz) != len(response):
        raise FitError(f"{len(hz)} frequencies against {len(response)} response points")
    if len(hz) < MINIMUM_POINTS:
        raise FitError(f"{len(hz)} points, fewer than the {MINIMUM_POINTS} a fit needs")
    if not np.all(np.isfinite(hz)) or not np.all(np.isfinite(response)):
        raise FitError("the response holds a value that is not finite")
    if hz[0] <= 0 or np.any(np.diff(hz) <= 0):
        raise FitError("the frequencies must be positive and rising")
    if np.any(response == 0):
        raise FitError("the response is zero at some frequency, so its relative error is undefined")
    return hz, response


def resonance(hz, response):
    """the frequency where the phase turns fastest, either way so that a growing pair is found
    too. the magnitude peak is not used because the zeros near the buffer's pair hold its peak
    within half a dB of a broad bump further down."""
    slope = np.gradient(np.unwrap(np.angle(response)), np.log(hz))
    k = int(np.argmax(np.abs(slope)))
    if k in (0, len(hz) - 1):
        raise FitError(f"the phase turns fastest at the sweep's edge ({hz[k] / 1e6:.4g} MHz), so "
                       "the resonance lies outside it")
    return float(hz[k])


def rational(hz, response, order):
    """a Sanathanan-Koerner fit of order n, numerator and denominator both of degree n, in s
    scaled to the band's centre, each pass weighted by the last denominator and by 1 / |H|
    so that the residual is relative"""
    centre = 2 * math.pi * math.sqrt(hz[0] * hz[-1])
    x = 2j * math.pi * hz / centre
    powers = np.vander(x, order + 1, increasing=True)
    band = (float(hz[0]), float(hz[-1]))
    numerator, denominator = np.zeros(order + 1), np.ones(order + 1)
    singular = np.array([1.0, 0.0])
    settled = False

    # a pass whose denominator vanishes on the grid ends the order, which then fails its residual
    for _ in range(ITERATIONS):
        last = powers @ denominator
        if not np.all(np.isfinite(last)) or np.any(last == 0):
            break
        weight = 1 / (np.abs(response) * np.abs(last))
        rows = np.hstack([powers, -response[:, None] * powers[:, 1:]]) * weight[:, None]
        target = response * weight
        matrix = np.vstack([rows.real, rows.imag])
        scale = np.linalg.norm(matrix, axis=0)
        if not np.all(np.isfinite(matrix)) or np.any(scale == 0):
            break
        try:
            solution, _, _, singular = np.linalg.lstsq(matrix / scale, np.concatenate(
                [target.real, target.imag]), rcond=None)
        except np.linalg.LinAlgError:
            break
        solution /= scale
        numerator = solution[:order + 1]
        previous, denominator = denominator, np.concatenate([[1.0], solution[order + 1:]])
        if np.max(np.abs(denominator - previous)) <= SETTLED * np.max(np.abs(denominator)):
            settled = True
            break

    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        fitted = (powers @ numerator) / (powers @ denominator)
        error = np.abs(fitted / response - 1)
    residual = float(np.sqrt(np.mean(error ** 2))) if np.all(np.isfinite(error)) else math.inf
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf
    if not np.all(np.isfinite(denominator)) or not np.all(np.isfinite(numerator)):
        return Fit(order, band, np.array([]), np.array([]), math.inf, condition, False)
    poles = np.roots(denominator[::-1]) * centre
    zeros = np.roots(numerator[::-1]) * centre if np.any(numerator) else np.array([])
    return Fit(order, band, poles, zeros, residual, condition, settled)


def fit(hz, response, band=None):
    """the lowest order whose fit over the band lies within RESIDUAL of the response. the
    band defaults to WIDTH either side of the resonance."""
    hz, response = checked(hz, response)
    if band is None:
        centre = resonance(hz, response)
        band = (centre / WIDTH, centre * WIDTH)
    low, high = band
    if not 0 < low < high:
        raise FitError(f"the band {low:g} to {high:g} Hz is empty")
    if low < hz[0] * (1 - 1e-9) or high > hz[-1] * (1 + 1e-9):
        raise FitError(f"the band {low / 1e6:.4g} to {high / 1e6:.4g} MHz reaches past the sweep "
                       f"({hz[0] / 1e6:.4g} to {hz[-1] / 1e6:.4g} MHz)")
    inside = (hz >= low) & (hz <= high)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise FitError(f"{np.count_nonzero(inside)} points in the band, fewer than the "
                       f"{MINIMUM_POINTS} a fit needs")

    tried = []
    for order in ORDERS:
        chosen = rational(hz[inside], response[inside], order)
        if chosen.residual > RESIDUAL:
            tried.append(f"order {order}: {chosen.residual:.2g}")
            continue
        if not chosen.settled:
            raise FitError(f"the fit of order {order} did not settle in {ITERATIONS} passes")
        if chosen.condition > CONDITION:
            raise FitError(f"the fit of order {order} is ill conditioned ({chosen.condition:.2g})")
        return chosen
    raise FitError(f"no fit of order {ORDERS[0]} to {ORDERS[-1]} lies within a relative residual of "
                   f"{RESIDUAL:g} ({', '.join(tried)})")


def least(chosen):
    """the fit's least damped pair as (Hz, damping), where the fit can place it"""
    poles = chosen.upper()
    if not poles:
        raise FitError(f"the fit of order {chosen.order} has no complex pole")
    pole = poles[0]
    hz, damping = abs(pole) / (2 * math.pi), -pole.real / abs(pole)
    low, high = chosen.band
    if not low <= hz <= high:
        raise FitError(f"the least damped pair ({hz / 1e6:.4g} MHz, {damping:.3g}) lies outside the "
                       f"fitted band of {low / 1e6:.4g} to {high / 1e6:.4g} MHz")
    if any(abs(zero - pole) < DOUBLET * abs(pole) for zero in chosen.zeros):
        raise FitError(f"a zero cancels the pair at {hz / 1e6:.4g} MHz, so the fit cannot place it")
    return hz, damping


def least_damped(hz, response, band=None):
    """(Hz, damping) of the least damped pole pair of a frequency response"""
    return least(fit(hz, response, band))


# the closed-loop bench

def read(path, points=None):
    """frequencies and the complex response from the bench's wrdata file"""
    data = ngspice.columns(path, 3, "frequency, real and imaginary part", FitError)
    if points is not None and len(data) != points:
        raise FitError(f"{path}: {len(data)} rows where the bench swept {points:g} points")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure(condition, load, folder, cells=None):
    parameters = {"vdd": condition.vdd, "ibias_tol": condition.ibias_tol, "cload": load}
    try:
        figures = bench.run(BENCH, folder, ["points"], corner=condition.corner,
                            temperature=condition.temperature, parameters=parameters, cells=cells)
    except bench.ngspice.SimulationError as error:
        raise FitError(f"{condition.label}, {load}: {error}") from None
    return read(Path(folder) / "closed.txt", figures["points"])


# the model's pair against the fit

@dataclass
class Comparison:
    condition: bias.Condition
    load: str
    predicted: model.Pair
    fitted: Fit
    measured: tuple

    @property
    def frequency_error(self):
        return self.predicted.hz / self.measured[0] - 1

    @property
    def damping_error(self):
        return self.predicted.damping - self.measured[1]

    def misses(self):
        if not math.isfinite(self.predicted.hz) or not math.isfinite(self.predicted.damping):
            return ["the model has no closed-loop pair"]
        misses = []
        if abs(self.frequency_error) > FREQUENCY_RELATIVE:
            misses.append(f"pair at {self.predicted.hz / 1e6:.4g} MHz against {self.measured[0] / 1e6:.4g} "
                          f"MHz ({self.frequency_error * 100:+.1f} %)")
        if abs(self.damping_error) > DAMPING:
            misses.append(f"damping {self.predicted.damping:.3f} against {self.measured[1]:.3f}")
        return misses

    def text(self):
        fitted, (hz, damping) = self.fitted, self.measured
        low, high = fitted.band
        misses = self.misses()
        return "\n".join([
            f"condition {self.condition.label}, load {self.load}",
            f"model   least damped closed-loop pair {self.predicted.hz / 1e6:.4g} MHz, damping "
            f"{self.predicted.damping:.4f}",
            f"ngspice least damped pole pair of the fit {hz / 1e6:.4g} MHz, damping {damping:.4f}",
            f"fit     order {fitted.order} over {low / 1e6:.4g} to {high / 1e6:.4g} MHz, relative "
            f"residual {fitted.residual:.2g}, condition {fitted.condition:.2g}",
            "fit     complex pairs " + ", ".join(f"{pair_hz / 1e6:.4g} MHz at {pair_damping:.4f}"
                                                 for pair_hz, pair_damping in fitted.pairs()),
            f"error   frequency {self.frequency_error * 100:+.1f} % (bar {FREQUENCY_RELATIVE * 100:g} %), "
            f"damping {self.damping_error:+.4f} (bar {DAMPING:g})",
            "verdict " + ("; ".join(misses) if misses else "agrees"),
        ]) + "\n"


def compare(chosen, tables, folder, condition=NOMINAL, load=LOAD, floor=None):
    """the model's least damped pair against the fit of ngspice's closed loop, the netlist
    written from the same design so that both see one sizing"""
    folder = Path(folder)
    cell = folder / "clqc.spice"
    designs.write(chosen, cell)
    item, = model.predict(chosen, tables, condition, [load], floor)
    hz, response = measure(condition, load, folder / "run", cells={"clqc": cell})
    fitted = fit(hz, response)
    return Comparison(condition, load, item.figures.least, fitted, least(fitted))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hulq.closedfit")
    parser.add_argument("design", nargs="?", default="designs/clqc.json")
    parser.add_argument("--spec", default="specs/clqc.toml")
    parser.add_argument("--tables", default="build/gmid")
    arguments = parser.parse_args(argv)
    try:
        chosen = designs.load(arguments.design)
        tables = gmid.Tables(arguments.tables, gmid.settings(arguments.spec))
        floor = model.damping_floor(arguments.spec)
        with tempfile.TemporaryDirectory() as folder:
            result = compare(chosen, tables, folder, floor=floor)
    except (FitError, designs.DesignError, gmid.GmidError, kit.KitError, model.ModelError) as error:
        print(f"hulq.closedfit: {error}", file=sys.stderr)
        return 1
    print(result.text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
