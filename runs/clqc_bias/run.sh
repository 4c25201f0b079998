#!/usr/bin/env bash
# the bias solve of designs/clqc.json from the gm/ID tables against ngspice's operating point of
# cells/clqc.spice over every corner, temperature, supply and bias tolerance of the binding rows
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

.venv/bin/python -m hulq bias designs/clqc.json > "$here/bias.txt"

.venv/bin/python - "$here" <<'PY'
import sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from hulq import bench, bias, design, gmid

here = Path(sys.argv[1])
work = Path(tempfile.mkdtemp())
spec = "specs/clqc.toml"
settings = gmid.settings(spec)
tables = gmid.Tables("build/gmid", settings)
chosen = design.load("designs/clqc.json")
conditions = bias.grid(settings, "signoff/clqc.limits.toml")
figures = ["vgs_pair_a", "vgs_mc2", "vgs_mnl", "id_mnl", "iq"]


def simulate(index):
    condition = conditions[index]
    return bench.run("tests/cases/clqc_op.sp", work / str(index), figures, corner=condition.corner,
                     temperature=condition.temperature,
                     parameters={"vdd": condition.vdd, "ibias_tol": condition.ibias_tol})


with ThreadPoolExecutor(max_workers=2) as pool:
    simulated = list(pool.map(simulate, range(len(conditions))))

rows = ["corner temp vdd ibias_tol dvgs_pair_a_mv dvgs_mc2_mv dvgs_mnl_mv id_mnl_ua_solved id_mnl_ua_ngspice "
        "iq_ua_solved iq_ua_ngspice"]
worst = {}
for condition, measured in zip(conditions, simulated):
    solution = bias.solve(chosen, tables, condition, bias.margin(spec))
    errors = {name: (solution.devices[name]["vgs"] - measured[f"vgs_{name}"]) * 1e3
              for name in ("pair_a", "mc2", "mnl")}
    errors["id_mnl_pct"] = (solution.devices["mnl"]["id_ua"] / (measured["id_mnl"] * 1e6) - 1) * 100
    errors["iq_pct"] = (solution.iq_ua / (measured["iq"] * 1e6) - 1) * 100
    for name, value in errors.items():
        if abs(value) > abs(worst.get(name, (0, None))[0]):
            worst[name] = (value, condition.label)
    rows.append(f"{condition.corner} {condition.temperature:g} {condition.vdd:g} {condition.ibias_tol:+g} "
                f"{errors['pair_a']:+.2f} {errors['mc2']:+.2f} {errors['mnl']:+.2f} "
                f"{solution.devices['mnl']['id_ua']:.3f} {measured['id_mnl'] * 1e6:.3f} "
                f"{solution.iq_ua:.2f} {measured['iq'] * 1e6:.2f}")
(here / "compare.txt").write_text("\n".join(rows) + "\n")
with open(here / "worst.txt", "w") as out:
    out.write(f"# largest difference, solved less ngspice, over {len(conditions)} conditions\n")
    for name, (value, label) in worst.items():
        out.write(f"{name} {value:+.2f} {label}\n")
print((here / "worst.txt").read_text(), end="")
PY
