from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from hulq import bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECKS = {"sparse": ROOT / "benches" / "loop.sp", "dense": CASES / "loop_dense.sp"}
CELLS = {name: ROOT / "cells" / f"{name}.spice" for name in ("clqc", "clqc_pair", "clqc_cm")}

# every load at tt, then the heaviest load at ss and the lightest at ff, which hold the lowest
# and the highest crossing of the five and the highest closed-loop hump
CONDITIONS = [("tt", "10p"), ("tt", "100p"), ("tt", "1n"), ("ss", "1n"), ("ff", "10p")]

# both decks read the loop gain from the same sweep, so its figures agree to the printed digits.
# the closed loop is read at 500 points a decade with a fitted vertex against 2000 points a
# decade, and at these conditions its peak is a broad hump or the lower edge of the band.
TOLERANCES = {
    "gain_db": {"abs": 1e-3},
    "gbw_mhz": {"rel": 1e-5},
    "pm_deg": {"abs": 1e-3},
    "gain_margin_db": {"abs": 1e-3},
    "peak_db": {"abs": 1e-3},
    "cl_peak_db": {"abs": 0.01},
    "settled": {"abs": 0},
}


def notes(folder, deck):
    log = (folder / f"{deck.stem}.log").read_text()
    return [line for line in log.splitlines() if line.startswith("note:")]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """figures and notes of both decks at every condition, on the schematic"""
    folder = tmp_path_factory.mktemp("loop_sparse")
    jobs = [(kind, corner, load) for corner, load in CONDITIONS for kind in DECKS]

    def run(job):
        kind, corner, load = job
        where = folder / "_".join(job)
        figures = bench.run(DECKS[kind], where, [], cells=CELLS, corner=corner, temperature=27,
                            parameters={"vdd": 3.3, "cload": load})
        return figures, notes(where, DECKS[kind])

    with ThreadPoolExecutor(2) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


@pytest.mark.parametrize("corner, load", CONDITIONS, ids=[f"{corner}-{load}" for corner, load in CONDITIONS])
def test_sparse_matches_dense(runs, corner, load):
    sparse, sparse_notes = runs["sparse", corner, load]
    dense, dense_notes = runs["dense", corner, load]
    assert sorted(sparse) == sorted(dense)
    assert sparse_notes == dense_notes
    assert set(TOLERANCES) - {"peak_db"} <= set(dense)
    for name, tolerance in TOLERANCES.items():
        if name in dense:
            assert sparse[name] == pytest.approx(dense[name], **tolerance), name


# a closed-loop pair damped at 0.002, as the amplifier's inner pairs near 20 to 40 MHz can be.
# loop_ringing.spice closes a one-pole loop around a pair driven from the input alone, so the
# closed loop is (A + P) / (1 + A) with the pair P and the loop's own gain A.

def ringing_peak_db(ring_hz, ring_gain, ring_damping, dc_gain=1e6, gbw_hz=1e6):
    f = np.geomspace(0.95 * ring_hz, 1.05 * ring_hz, 200001)
    s = 1j * f / ring_hz
    gain = dc_gain / (1 + 1j * f * dc_gain / gbw_hz)
    pair = ring_gain * s / (1 + 2 * ring_damping * s + s ** 2)
    return 20 * np.log10(np.abs((gain + pair) / (1 + gain))).max()


@pytest.mark.parametrize("ring_hz", [30e6, 40e6], ids=["30meg", "40meg"])
def test_sharp_closed_loop_pair(tmp_path, ring_hz):
    parameters = {"ring_gain": 0.05, "ring_damping": 0.002, "ring_hz": ring_hz}
    cells = CELLS | {"clqc": CASES / "loop_ringing.spice"}
    figures = {kind: bench.run(deck, tmp_path / kind, ["cl_peak_db"], cells=cells, parameters=parameters)
               for kind, deck in DECKS.items()}
    peak_db = ringing_peak_db(ring_hz, 0.05, 0.002)
    assert figures["sparse"]["cl_peak_db"] == pytest.approx(peak_db, abs=0.2)
    assert figures["dense"]["cl_peak_db"] == pytest.approx(peak_db, abs=0.4)
