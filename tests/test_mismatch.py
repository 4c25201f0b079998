import math
import statistics
from pathlib import Path

import pytest

from hulq import bias, design, mismatch, montecarlo

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "clqc.toml"
CASES = ROOT / "tests" / "cases"


def table():
    return mismatch.coefficients(SPEC)


# by hand

@pytest.mark.parametrize("g_out, g_ref", [(20.0, 12.0), (12.0, 20.0)])
def test_a_mirror_by_hand(g_out, g_ref):
    """sigma(dI/I) of a mirror whose reference carries a forced current"""
    size = bias.Geometry("sg13_hv_nmos", 4.0, 8.0, 1)
    devices = {"out": {"id_ua": 1.0, "gm_id": g_out}, "ref": {"id_ua": 1.0, "gm_id": g_ref}}
    coefficients = table()["sg13_hv_nmos"]
    found = mismatch._sigma(mismatch._mirror("out", "ref", devices), {"out": size, "ref": size}, table())
    area = math.sqrt(4e-6 * 8e-6)
    vt, beta = coefficients.a_vt / area, coefficients.a_beta / area
    by_hand = math.sqrt(beta ** 2 + (g_out * vt) ** 2 + (g_out / g_ref * beta) ** 2 + (g_out * vt) ** 2)
    assert found == pytest.approx(by_hand, rel=1e-12)


def test_the_coefficients_are_read_in_their_units():
    found = table()
    assert found["sg13_hv_nmos"].a_vt == pytest.approx(7.039e-9)
    assert found["sg13_hv_pmos"].a_beta == pytest.approx(5.85e-9)


# failures

@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n', "no \\[mismatch\\] table"),
    ('kit = "ihp-sg13g2"\n[mismatch.sg13_hv_nmos]\na_vt_mv_um = "7"\na_beta_pct_um = 0.6\nseed = 1\n'
     'samples = 400\n', "not a number"),
    ('kit = "ihp-sg13g2"\n[mismatch.sg13_hv_nmos]\na_vt_mv_um = 7.0\nseed = 1\nsamples = 400\n', "missing"),
])
def test_bad_coefficients_fail(tmp_path, text, message):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.coefficients(path)


def test_a_device_without_coefficients_fails():
    size = bias.Geometry("sg13_hv_pmos", 4.0, 4.0, 1)
    devices = {"out": {"id_ua": 1.0, "gm_id": 10.0}, "ref": {"id_ua": 1.0, "gm_id": 10.0}}
    only = {"sg13_hv_nmos": table()["sg13_hv_nmos"]}
    with pytest.raises(mismatch.MismatchError, match="no Pelgrom coefficients for sg13_hv_pmos"):
        mismatch._sigma(mismatch._mirror("out", "ref", devices), {"out": size, "ref": size}, only)


@pytest.mark.parametrize("value", [math.nan, 0.0, None])
def test_a_garbled_operating_point_fails(solved_tables, first_cut, value):
    solution = bias.solve(first_cut, solved_tables, bias.Condition("tt", 27, 3.3), 0.0)
    solution.devices["mnl"] = {**solution.devices["mnl"], "gm_id": value}
    with pytest.raises(mismatch.MismatchError, match="mnl: gm_id"):
        mismatch.iq_sigma_ua(solution, bias.geometries(first_cut), table())


# against ngspice

def test_sigma_against_300_seeds(tmp_path, solved_tables, first_cut):
    """the committed design at the worst condition of iq_mismatch, seeds 1 to 300 of the dc bench"""
    condition = bias.Condition("tt", -40, 3.0, 0.15)
    solution = bias.solve(first_cut, solved_tables, condition, 0.0)
    sizes = bias.geometries(first_cut)
    netlist = tmp_path / "clqc.spice"
    design.write(first_cut, netlist)
    iq, vos = montecarlo.dc_samples(netlist, condition.corner, condition.temperature, condition.vdd,
                                    condition.ibias_tol, range(1, 301), tmp_path / "runs", 2)
    assert statistics.stdev(iq) == pytest.approx(mismatch.iq_sigma_ua(solution, sizes, table()), rel=0.10)
    assert statistics.mean(iq) == pytest.approx(solution.iq_ua, rel=0.02)
    assert statistics.stdev(vos) == pytest.approx(mismatch.offset_sigma_mv(solution, sizes, table()), rel=0.10)
