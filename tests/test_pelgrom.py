import math
from pathlib import Path

import numpy as np
import pytest

from hulq import montecarlo, ngspice, pelgrom

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# fit and solve by hand

@pytest.mark.parametrize("sigmas, areas", [
    ((3.5e-3, 2.0e-3), (4e-12, 16e-12)),
    ((2.0e-3, 3.5e-3), (16e-12, 4e-12)),
])
def test_fit_pools_unequal_sizes(sigmas, areas):
    # 7 and 8 mV um alone; pooled, their root mean square in either order
    assert pelgrom.fit(sigmas, areas) == pytest.approx(math.sqrt((7e-9 ** 2 + 8e-9 ** 2) / 2), rel=1e-12)


def test_shifts_by_hand():
    # gm/ID of 12 and 3 /V; a sample 2 mV high in VT and 0.5 % high in beta
    group = pelgrom.groups()[0]
    printed = {f"{group.name}_ref_id_low": 1e-6, f"{group.name}_ref_gm_low": 12e-6,
               f"{group.name}_ref_id_high": 2e-5, f"{group.name}_ref_gm_high": 6e-5,
               f"{group.name}_0_delvto": 2e-3, f"{group.name}_0_factuo": 1.005}
    for bias, gm_id, current in (("low", 12, 1e-6), ("high", 3, 2e-5)):
        printed[f"{group.name}_0_id_{bias}"] = current * math.exp(-gm_id * 2e-3 + 0.005)
    found = pelgrom.shifts(printed, group, 1)
    assert found["threshold"][0] == pytest.approx(2e-3, rel=1e-9)
    assert found["beta"][0] == pytest.approx(0.005, rel=1e-9)


# failures

@pytest.mark.parametrize("case, message", [
    ("pelgrom_missing.sp", "no figure n0_0_id_low"),
    ("pelgrom_garbled.sp", "is not a number"),
])
def test_bad_deck_output_fails(tmp_path, monkeypatch, case, message):
    monkeypatch.setattr(pelgrom, "render", lambda *arguments, **options: (CASES / case).read_text())
    with pytest.raises(ngspice.SimulationError, match=message):
        pelgrom.measure(tmp_path, count=2)


def test_equal_samples_fail():
    with pytest.raises(pelgrom.PelgromError, match="every sample is the same"):
        pelgrom.spread(np.full(5, 3.2e-3), "sg13_hv_nmos 2/2 um threshold")


def test_no_mismatch_section_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="every sample is the same"):
        pelgrom.measure(tmp_path, count=3, section="mos_tt")


def test_dc_samples_without_mismatch_fail(tmp_path):
    # the test cell holds no kit device, so every seed gives the same figures
    with pytest.raises(montecarlo.MonteCarloError, match="no mismatch was drawn"):
        montecarlo.dc_samples(CASES / "bench_supply.spice", "tt", 27, 3.3, 0, [1, 2], tmp_path, 2)


def test_dc_samples_failed_run_raises(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="seed 2: dc.sp: ngspice reported"):
        montecarlo.dc_samples(CASES / "bench_garbled.spice", "tt", 27, 3.3, 0, [2, 1], tmp_path, 2)


def test_recovered_stepping_is_kept():
    text = (CASES / "dc_source_stepping.txt").read_text()
    assert ngspice.parse(ngspice.without_recovered_stepping(text)) == {"iq_ua": 35.09903,
                                                                          "vos_mv": -2.27046}


def test_unrecovered_stepping_fails():
    text = (CASES / "dc_stepping_failed.txt").read_text()
    with pytest.raises(ngspice.SimulationError, match="gmin stepping failed"):
        ngspice.parse(ngspice.without_recovered_stepping(text))


# real runs

def test_small_sample_run(tmp_path):
    result = pelgrom.measure(tmp_path, seed=1, count=8)
    for device, found in result["devices"].items():
        for name in ("a_vt", "a_beta"):
            assert math.isfinite(found[name]) and found[name] > 0, (device, name)

        # the threshold shifts follow the kit's own delvto draws closely
        assert found["a_vt"] == pytest.approx(found["a_delvto"], rel=0.05), device
    assert "seed=1, 8 samples" in pelgrom.report(result)


def test_dc_samples_differ_by_seed(tmp_path):
    iq, vos = montecarlo.dc_samples(ROOT / "cells" / "clqc.spice", "tt", 27, 3.3, 0, [1, 2],
                                    tmp_path / "first", 2)
    assert iq[0] != iq[1] and vos[0] != vos[1]

    # a seed draws the same sample again
    again = montecarlo.dc_samples(ROOT / "cells" / "clqc.spice", "tt", 27, 3.3, 0, [2],
                                  tmp_path / "again", 1)
    assert again == ([iq[1]], [vos[1]])
