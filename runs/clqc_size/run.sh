#!/usr/bin/env bash
# the sizing of the amplifier from the first cut: the sample ratios that the sizing settings
# quote, then the sizing run itself, which writes sized.json and the committed cells file
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

.venv/bin/python - "$here" "$work" <<'PY'
import statistics, sys
from pathlib import Path
from hulq import bias, design, gmid, mismatch, montecarlo

here, work = Path(sys.argv[1]), Path(sys.argv[2])
spec = "specs/clqc.toml"
first = design.load(here / "first_cut.json")
tables = gmid.Tables("build/gmid", gmid.settings(spec))
pelgrom = mismatch.coefficients(spec)
sizes = bias.geometries(first)
design.write(first, work / "clqc.spice")

# sigma of the sign-off's 40 seeds over the coefficients' sigma, at each sampled row's worst
# condition of the first cut
lines = ["row condition model_mean model_sigma seeds_mean seeds_sigma ratio"]
for row, condition, index in (("iq_mismatch", bias.Condition("tt", -40, 3.0, 0.15), 0),
                              ("offset", bias.Condition("tt", 125, 3.6, 0.0), 1)):
    solution = bias.solve(first, tables, condition, 0.0)
    if row == "iq_mismatch":
        mean, sigma = solution.iq_ua, mismatch.iq_sigma_ua(solution, sizes, pelgrom)
    else:
        mean, sigma = solution.vos_mv, mismatch.offset_sigma_mv(solution, sizes, pelgrom)
    found = montecarlo.dc_samples(work / "clqc.spice", condition.corner, condition.temperature, condition.vdd,
                                  condition.ibias_tol, range(1, 41), work / row, 2)[index]
    lines.append(f"{row} {condition.label.replace(' ', '')} {mean:.3f} {sigma:.3f} {statistics.mean(found):.3f} "
                 f"{statistics.stdev(found):.3f} {statistics.stdev(found) / sigma:.3f}")
(here / "ratios.txt").write_text(
    "sample ratios of the first cut (runs/clqc_size/first_cut.json): the model's mean and the sigma\n"
    "of its Pelgrom coefficients against 40 fixed seeds (1 to 40) of benches/dc.sp, made by run.sh\n\n"
    + "\n".join(lines) + "\n")

PY

.venv/bin/python -m hulq size specs/clqc.toml --design runs/clqc_size/first_cut.json --folder build/clqc_size \
    --write-design runs/clqc_size/sized.json --write-cells specs/cells.toml --workers 7
cp build/clqc_size/report.txt "$here/report.txt"

# what the sizing changed from the first cut
.venv/bin/python - "$here" <<'PY'
import json, sys
from pathlib import Path
here = Path(sys.argv[1])
first = json.loads((here / "first_cut.json").read_text())
sized = json.loads((here / "sized.json").read_text())
lines = ["part first_cut sized"]
for group in ("currents_ua", "devices", "resistors", "capacitors"):
    for name, value in sized[group].items():
        if first[group][name] != value:
            show = (lambda item: f"{item:g}" if not isinstance(item, dict) else
                    "/".join(f"{item[key]:g}" for key in ("w", "l", "ng") if key in item))
            lines.append(f"{group}.{name} {show(first[group][name])} {show(value)}")
for key in ("width", "length"):
    lines.append(f"clqc_cm.{key} " + " ".join(
        next(line.split("=")[1].strip() for line in Path(path).read_text().splitlines() if line.startswith(key))
        for path in (here / "first_cut_cells.toml", "specs/cells.toml")))
(here / "changes.txt").write_text("the sized design against the first cut (devices as W/L/fingers in um), made by run.sh\n\n"
                                  + "\n".join(lines) + "\n")
PY
.venv/bin/python -m hulq netlist runs/clqc_size/sized.json --output cells/clqc.spice

# the rows of the sized design, measured by the sign-off on the schematic
signoff run signoff/clqc.toml --only spec
cp build/signoff/clqc/spec/table.md "$here/table.md"

# the committed netlist is that of the mended design of designs/clqc.json
.venv/bin/python -m hulq netlist designs/clqc.json --output cells/clqc.spice
