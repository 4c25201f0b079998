import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hulq import agreement, bias, design, model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "clqc.toml"
POINTS = [(condition, load) for condition in model.AGREEMENT for load in agreement.LOADS]
SIZED = ROOT / "runs" / "clqc_size" / "sized.json"


@pytest.fixture(scope="module")
def results(tmp_path_factory, solved_tables, first_cut):
    """the prediction and the loop bench at every point of the agreement table"""
    floor = model.damping_floor(SPEC)
    predicted = {}
    for condition in model.AGREEMENT:
        for item in model.predict(first_cut, solved_tables, condition, list(agreement.LOADS), floor):
            predicted[condition, item.load] = item.figures
    folder = tmp_path_factory.mktemp("agreement")

    def run(point):
        condition, load = point
        name = f"{condition.corner}_{load}"
        return agreement.Result(condition, load, predicted[point],
                                agreement.measure(condition, load, folder / name))

    with ThreadPoolExecutor(2) as pool:
        return dict(zip(POINTS, pool.map(run, POINTS)))


@pytest.mark.parametrize("condition, load", POINTS,
                         ids=[f"{condition.corner}-{load}" for condition, load in POINTS])
def test_agreement(results, condition, load):
    result = results[condition, load]
    assert agreement.compare(result) == []


# the closed-loop peak is not a bar of the agreement table, but the sizing rejects a trial by it
@pytest.mark.parametrize("condition, load", POINTS, ids=[f"{condition.corner}-{load}" for condition, load in POINTS])
def test_closed_loop_peak(results, condition, load):
    assert agreement.compare_closed(results[condition, load]) == []


# on the design of the sizing run the model reads the 1 nF peak, some 30 dB under 0 dB at the start
# of the band above five times the crossing, 1.0 to 1.6 dB under the bench
# (hulq:miss:model_cl_peak_1n)
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the sizing run's 1 nF closed-loop peak near -30 dB: the model reads -31.1, "
                                       "-29.3 and -32.7 dB against the bench's -29.6, -28.3 and -31.1 dB at tt, ss "
                                       "and ff")
@pytest.mark.parametrize("condition", model.AGREEMENT, ids=[condition.corner for condition in model.AGREEMENT])
def test_closed_loop_peak_of_the_sized_design(tmp_path, solved_tables, condition):
    chosen = design.load(SIZED)
    cell = tmp_path / "clqc.spice"
    design.write(chosen, cell)
    item, = model.predict(chosen, solved_tables, condition, ["1n"], model.damping_floor(SPEC))
    measured = agreement.measure(condition, "1n", tmp_path / "bench", cells={"clqc": cell})
    assert agreement.compare_closed(agreement.Result(condition, "1n", item.figures, measured)) == []


# variants of the first cut at tt, 27 C, 3.3 V, 10 pF

def variant(tmp_path, tables, case):
    chosen = design.load(CASES / case)
    cell = tmp_path / "clqc.spice"
    design.write(chosen, cell)
    item, = model.predict(chosen, tables, model.AGREEMENT[0], ["10p"], model.damping_floor(SPEC))
    measured = agreement.measure(model.AGREEMENT[0], "10p", tmp_path / "bench", cells={"clqc": cell})
    return agreement.Result(model.AGREEMENT[0], "10p", item.figures, measured)


def test_low_damping_is_rejected(tmp_path, solved_tables):
    # 0.75 uA of damping current: ngspice's closed loop rings up, and the model must reject the
    # design by its damping floor or by its closed-loop peak
    result = variant(tmp_path, solved_tables, "design_damping_075ua.json")
    assert result.measured.figures["cl_peak_db"] > 0
    assert model.underdamped(result.predicted.closed_pairs, model.damping_floor(SPEC)) \
        or result.predicted.cl_peak_db > 0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="hulq:miss:model_high_pair, the model's loop-gain peak near "
                   "30 MHz lies about 1.5 dB under the bench's, and in these variants it is the "
                   "largest peak above the crossing")
@pytest.mark.parametrize("case", ["design_damping_1ua.json", "design_cm2_18um.json"])
def test_variant_agreement(tmp_path, solved_tables, case):
    result = variant(tmp_path, solved_tables, case)
    assert agreement.compare(result) + agreement.compare_closed(result) == []


def test_bench_crossings_give_its_margin(results):
    for result in results.values():
        measured = result.measured
        assert model.worst(measured.crossings) == pytest.approx(measured.figures["pm_deg"], abs=0.01)
        assert measured.crossings[0][0] / 1e6 == pytest.approx(measured.figures["gbw_mhz"], rel=1e-4)


# the comparison against its bars

CONDITION = bias.Condition("tt", 27, 3.3)


def figures(gbw_mhz=1.0, pm_deg=60.0, peak_db=-8.0, crossings=None):
    return model.Figures(
        gain_db=140.0, gbw_mhz=gbw_mhz, pm_deg=pm_deg, gain_margin_db=12.0, peak_db=peak_db,
        cl_peak_db=-10.0, crossings=crossings if crossings is not None else [(gbw_mhz * 1e6, pm_deg)],
        axis=[], pole_hz=0.03, zero_hz=2e6, pair_hz=10e6, pair_q=1.0, closed_pairs=[],
        least=model.Pair(math.nan, math.nan), unstable=False)


def result(predicted, gbw_mhz=1.0, pm_deg=60.0, peak_db=-8.0, crossings=None, cl_peak_db=-10.0):
    printed = {"gain_db": 140.0, "gbw_mhz": gbw_mhz, "pm_deg": pm_deg, "cl_peak_db": cl_peak_db}
    if peak_db is not None:
        printed["peak_db"] = peak_db
    measured = agreement.Measured(printed, crossings if crossings is not None else [(gbw_mhz * 1e6, pm_deg)])
    return agreement.Result(CONDITION, "10p", predicted, measured)


@pytest.mark.parametrize("gbw_mhz, misses", [(1.199, 0), (1.201, 1), (0.801, 0), (0.799, 1)])
def test_gbw_bar(gbw_mhz, misses):
    found = agreement.compare(result(figures(gbw_mhz=gbw_mhz), crossings=[(1e6, 60.0)]))
    assert len(found) == misses


@pytest.mark.parametrize("pm_deg, misses", [(64.9, 0), (65.1, 1), (55.1, 0), (54.9, 1)])
def test_phase_margin_bar(pm_deg, misses):
    found = agreement.compare(result(figures(pm_deg=pm_deg, crossings=[(1e6, 60.0)])))
    assert len([miss for miss in found if miss.startswith("phase margin")]) == misses


@pytest.mark.parametrize("peak_db, misses", [(-7.01, 0), (-6.99, 1), (-8.99, 0), (-9.01, 1)])
def test_peak_bar(peak_db, misses):
    assert len(agreement.compare(result(figures(peak_db=peak_db)))) == misses


def test_peak_in_one_loop_only_is_a_miss():
    found = agreement.compare(result(figures(peak_db=math.nan)))
    assert len(found) == 1 and "only one loop" in found[0]
    found = agreement.compare(result(figures(), peak_db=None))
    assert len(found) == 1 and "only one loop" in found[0]


def test_changed_crossings_are_named():
    inner = [(1e6, 60.0), (37e6, 58.6)]
    found = agreement.compare(result(figures(pm_deg=58.6, crossings=inner), pm_deg=60.0,
                                     crossings=[(1e6, 60.0)]))
    assert any("the set of crossings changed" in miss and "model alone" in miss for miss in found)
    found = agreement.compare(result(figures(crossings=[(1e6, 60.0)]), pm_deg=58.6,
                                     crossings=inner))
    assert any("ngspice alone crosses at 37 MHz" in miss for miss in found)


def test_margin_at_each_crossing():
    inner = [(1e6, 60.0), (37e6, 20.0)]
    found = agreement.compare(result(figures(pm_deg=20.0, crossings=inner), pm_deg=20.0,
                                     crossings=[(1e6, 70.0), (36e6, 20.0)]))
    assert found == ["margin at the crossing near 1 MHz: 60.0 deg against 70.0 deg"]


def test_worst_errors_in_both_orders():
    small = result(figures(gbw_mhz=1.05, pm_deg=62.0), crossings=[(1e6, 60.0)])
    large = result(figures(gbw_mhz=0.9, pm_deg=57.0), crossings=[(1e6, 60.0)])
    for chosen in ([small, large], [large, small]):
        gbw, pm = agreement.worst_errors(chosen)
        assert gbw is large and pm is large
    with pytest.raises(agreement.AgreementError):
        agreement.worst_errors([])


@pytest.mark.parametrize("cl_peak_db, misses", [(-9.01, 0), (-10.99, 0), (-8.99, 1), (-11.01, 1)])
def test_closed_loop_peak_bar(cl_peak_db, misses):
    chosen = result(figures(), cl_peak_db=-10.0)
    chosen.predicted.cl_peak_db = cl_peak_db
    assert len(agreement.compare_closed(chosen)) == misses


def test_missing_closed_loop_peak_fails():
    with pytest.raises(agreement.AgreementError, match="cl_peak_db"):
        agreement.compare_closed(result(figures(), cl_peak_db=math.nan))


def test_missing_figure_fails():
    with pytest.raises(agreement.AgreementError, match="gbw_mhz"):
        agreement.compare(result(figures(gbw_mhz=math.nan)))


@pytest.mark.parametrize("case", ["agreement_no_such_bode.txt", "agreement_bode_garbled.txt",
                                  "agreement_bode_columns.txt"])
def test_garbled_bench_output_fails(case):
    with pytest.raises(agreement.AgreementError):
        agreement.read_crossings(CASES / case)
