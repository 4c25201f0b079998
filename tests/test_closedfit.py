import math
from pathlib import Path

import numpy as np
import pytest

from hulq import closedfit, model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "clqc.toml"

# 200 points a decade, as the closed-loop bench sweeps
HZ = np.geomspace(1e6, 300e6, 497)


def pair(hz, damping):
    s, w = 2j * math.pi * HZ, 2 * math.pi * hz
    return w * w / (s * s + 2 * damping * w * s + w * w)


# synthetic responses

@pytest.mark.parametrize("hz, damping", [(30e6, 0.13), (10e6, 0.3)])
def test_second_order(hz, damping):
    found_hz, found_damping = closedfit.least_damped(HZ, pair(hz, damping))
    assert found_hz == pytest.approx(hz, rel=0.01)
    assert found_damping == pytest.approx(damping, abs=0.005)


@pytest.mark.parametrize("first, second", [
    ((20e6, 0.12), (35e6, 0.3)), ((35e6, 0.3), (20e6, 0.12)),
    ((20e6, 0.3), (35e6, 0.12)), ((35e6, 0.12), (20e6, 0.3))])
def test_least_damped_of_two_pairs(first, second):
    expected = min(first, second, key=lambda item: item[1])
    found_hz, found_damping = closedfit.least_damped(HZ, pair(*first) + pair(*second))
    assert found_hz == pytest.approx(expected[0], rel=0.01)
    assert found_damping == pytest.approx(expected[1], abs=0.005)


def test_growing_pair():
    found_hz, found_damping = closedfit.least_damped(HZ, pair(30e6, -0.02))
    assert found_hz == pytest.approx(30e6, rel=0.01)
    assert found_damping == pytest.approx(-0.02, abs=0.005)


def test_given_band():
    found_hz, found_damping = closedfit.least_damped(HZ, pair(10e6, 0.3), band=(4e6, 25e6))
    assert found_hz == pytest.approx(10e6, rel=0.01)
    assert found_damping == pytest.approx(0.3, abs=0.005)


# responses that the fit must refuse

def noisy():
    rng = np.random.default_rng(7)
    noise = 0.02 * (rng.standard_normal(len(HZ)) + 1j * rng.standard_normal(len(HZ)))
    return HZ, pair(30e6, 0.13) * (1 + noise)


def with_nan():
    response = pair(30e6, 0.13)
    response[200] = complex(math.nan, 0)
    return HZ, response


def first_order():
    return HZ, 1 / (1 + 1j * HZ / 10e6)


def two_real_poles():
    return HZ, 1 / ((1 + 1j * HZ / 10e6) * (1 + 1j * HZ / 20e6))


def doublet():
    s, w = 2j * math.pi * HZ, 2 * math.pi * 30.3e6
    return HZ, pair(30e6, 0.13) * (s * s + 2 * 0.13 * w * s + w * w) / (w * w)


@pytest.mark.parametrize("case, message", [
    (noisy, "residual"),
    (with_nan, "not finite"),
    (lambda: (HZ[:-1], pair(30e6, 0.13)), "against"),
    (lambda: (HZ[::25], pair(30e6, 0.13)[::25]), "fewer than"),
    (lambda: (HZ[::-1], pair(30e6, 0.13)[::-1]), "rising"),
    (lambda: (HZ, np.zeros(len(HZ))), "zero"),
    (first_order, "no complex pole"),
    (two_real_poles, "no complex pole"),
    (doublet, "cancels"),
    (lambda: (HZ, pair(0.5e6, 0.2)), "edge"),
    (lambda: (HZ, pair(1.5e6, 0.13)), "past the sweep"),
], ids=["noisy", "nan", "lengths", "few", "falling", "zero", "first-order", "real-poles", "doublet",
        "below-sweep", "near-edge"])
def test_refused(case, message):
    hz, response = case()
    with pytest.raises(closedfit.FitError, match=message):
        closedfit.least_damped(hz, response)


def test_ill_conditioned_fit_fails(monkeypatch):
    monkeypatch.setattr(closedfit, "CONDITION", 1.0)
    with pytest.raises(closedfit.FitError, match="ill conditioned"):
        closedfit.least_damped(HZ, pair(30e6, 0.13))


def test_unsettled_fit_fails(monkeypatch):
    monkeypatch.setattr(closedfit, "ITERATIONS", 1)
    with pytest.raises(closedfit.FitError, match="did not settle"):
        closedfit.least_damped(HZ, pair(30e6, 0.13))


def test_pair_outside_the_band_fails():
    with pytest.raises(closedfit.FitError, match="outside the fitted band"):
        closedfit.least_damped(HZ, pair(15e6, 0.3) + pair(35e6, 0.05), band=(8e6, 25e6))


def test_band_outside_the_sweep_fails():
    with pytest.raises(closedfit.FitError, match="past the sweep"):
        closedfit.least_damped(HZ, pair(30e6, 0.13), band=(0.5e6, 10e6))


# the bench's written response

@pytest.mark.parametrize("case, points", [("closed_no_such_file.txt", None), ("closed_garbled.txt", None),
                                          ("closed_columns.txt", None), ("closed_short.txt", 496)])
def test_garbled_bench_output_fails(case, points):
    with pytest.raises(closedfit.FitError):
        closedfit.read(CASES / case, points)


def test_bench_output_is_read():
    hz, response = closedfit.read(CASES / "closed_short.txt", 3)
    assert hz[0] == 1e6
    assert response[0] == pytest.approx(complex(0.345518815, -0.338909814))


# the committed design

@pytest.fixture(scope="module")
def predicted(solved_tables, first_cut):
    item, = model.predict(first_cut, solved_tables, closedfit.NOMINAL, [closedfit.LOAD],
                          model.damping_floor(SPEC))
    return item


def test_fit_of_the_model_finds_its_own_pair(predicted):
    hz = np.geomspace(1e5, 1e9, 801)
    found_hz, found_damping = closedfit.least_damped(hz, model.Loop(predicted.values).closed(hz))
    assert found_hz == pytest.approx(predicted.figures.least.hz, rel=0.01)
    assert found_damping == pytest.approx(predicted.figures.least.damping, abs=0.005)


def test_model_pair_against_ngspice(tmp_path, solved_tables, first_cut):
    result = closedfit.compare(first_cut, solved_tables, tmp_path,
                               floor=model.damping_floor(SPEC))
    assert result.misses() == [], result.text()
