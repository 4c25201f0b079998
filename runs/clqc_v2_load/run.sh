#!/usr/bin/env bash
# clqc with a cap_cmim from v2 to vss, a stand-in for the wiring that the layout adds at v2:
# the closed-loop peak where it is highest and the 1 nF crossing where it is lowest
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

.venv/bin/python - "$here" <<'PY'
import os, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from hulq import bench

here = Path(sys.argv[1])
work = Path(tempfile.mkdtemp())
cell = Path("cells/clqc.spice").read_text()
if cell.count(".ends clqc") != 1:
    sys.exit("cells/clqc.spice has no single .ends clqc")

# side of the added square cap_cmim in um, 0 for none
sides = (0, 4, 6)
cells = {}
for side in sides:
    added = f"xwire v2 vss cap_cmim w={side}u l={side}u\n" if side else ""
    cells[side] = work / f"clqc_{side}.spice"
    cells[side].write_text(cell.replace(".ends clqc", added + ".ends clqc"))

peaks = [("ff", -40, vdd, tolerance) for vdd in (3.0, 3.3, 3.6) for tolerance in (-0.15, 0.15)]
peaks += [("ff", 27, 3.6, 0.15), ("sf", -40, 3.6, 0.15)]

def peak(side, corner, temperature, vdd, tolerance):
    name = f"peak_{side}_{corner}_{temperature}_{vdd}_{tolerance}"
    printed = bench.run("benches/loop.sp", work / name, ["cl_peak_db", "settled"], corner=corner, temperature=temperature,
                        parameters={"vdd": vdd, "cload": "100p", "ibias_tol": tolerance}, cells={"clqc": cells[side]})
    return printed["cl_peak_db"], f"{corner} {temperature} C {vdd} V 100p ibias_tol={tolerance:+.2f}"

def crossing(side):
    printed = bench.run("benches/loop.sp", work / f"gbw_{side}", ["gbw_mhz"], corner="ss", temperature=125,
                        parameters={"vdd": 3.0, "cload": "1n", "ibias_tol": -0.15}, cells={"clqc": cells[side]})
    return printed["gbw_mhz"]

jobs = [(side, *condition) for side in sides for condition in peaks]
with ThreadPoolExecutor(max(1, (os.cpu_count() or 2) - 1)) as pool:
    results = list(pool.map(lambda job: (job[0], peak(*job)), jobs))
    widths = dict(zip(sides, pool.map(crossing, sides)))

with open(here / "results.txt", "w") as out:
    out.write("# side_um worst_cl_peak_db condition gbw_1n_mhz_at_ss_125C_3.0V_bias_low\n")
    for side in sides:
        value, where = max(result for owner, result in results if owner == side)
        out.write(f"{side} {value:.2f} {where.replace(' ', '_')} {widths[side]:.3f}\n")
PY
