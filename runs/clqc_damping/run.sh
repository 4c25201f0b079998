#!/usr/bin/env bash
# the 10 pf loop after extraction: the sized design and variants of its extracted netlist, and the
# mended design, in the closed loop and under mismatch
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# each design drawn and extracted with wire resistance in a scratch copy, beside the central cells
# that make builds
for design in runs/clqc_size/sized.json designs/clqc.json; do
    name=$(basename "$design" .json)
    copy="$work/$name"
    mkdir -p "$copy/build/gds" "$copy/cells" "$copy/signoff"
    cp build/gds/clqc_pair.gds build/gds/clqc_cm.gds "$copy/build/gds/"
    cp cells/clqc_pair.spice cells/clqc_cm.spice "$copy/cells/"
    .venv/bin/python -m hulq layout "$design" --build "$copy/build" --schematics "$copy/cells" > /dev/null
    .venv/bin/python -m hulq netlist "$design" --output "$copy/cells/clqc.spice" > /dev/null
    cells=$(ls "$copy/build/gds" | sed 's/\.gds$//' | sed 's/.*/"&"/' | paste -sd, -)
    cat > "$copy/signoff/scratch.toml" <<EOF
kind = "analog"
kit = "ihp-sg13g2"
name = "$name"

[library]
cells = [$cells]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "clqc"
parasitics = "rc"
EOF
    (cd "$copy" && signoff extract signoff/scratch.toml clqc > /dev/null)
    cp "$copy/build/extracted/clqc.spice" "$work/$name.spice"
    .venv/bin/python -m hulq.checks.wiring "$work/$name.spice" --spec specs/clqc.toml > "$here/wiring_$name.txt"
done
mv "$work/clqc.spice" "$work/mended.spice"
mv "$here/wiring_clqc.txt" "$here/wiring_mended.txt"

# the rows of the mended design
.venv/bin/python - "$work/clqc/build/layout" > "$here/rows.txt" <<'PY'
import json, sys
from pathlib import Path
print("rows of designs/clqc.json, made by run.sh from the layout reports")
for path in sorted(Path(sys.argv[1]).glob("*/*.json")):
    report = json.loads(path.read_text())
    if "lines" not in report:
        continue
    fingers = ", ".join(f"{name} {count}" for name, count in report["fingers"].items())
    print(f"{path.stem}: {report['model']} l {report['l_um']:g} um, finger {report['finger_w_um']:g} um, {fingers}, "
          f"{report['dummies']} dummies, {report['size_um'][0]:g} by {report['size_um'][1]:g} um, "
          f"{report['area_um2']:g} um2, farthest tie {report['tie_distance_um']:g} um")
    for number, order in enumerate(report["lines"]):
        print(f"    line {number}: {order}")
PY

# the damping mirror's nodes, which the allowance does not name
.venv/bin/python - "$work/sized.spice" "$work/mended.spice" > "$here/mirror_wiring.txt" <<'PY'
import sys
from hulq.checks import wiring
print("extracted wiring (fF) of the damping path's nodes, sized against mended design, made by run.sh")
for node in ("dgc", "dgs", "dgo", "b"):
    print(node, " ".join(f"{wiring.node_capacitance(wiring.read(path), node):.1f}" for path in sys.argv[1:]))
PY

# the operating point of each design, with each device's least headroom, over the binding rows'
# conditions and at the two crossings of transistor and passive corners that the sizing also holds
.venv/bin/python -m hulq bias runs/clqc_size/sized.json > "$here/bias_sized.txt"
.venv/bin/python -m hulq bias designs/clqc.json > "$here/bias_mended.txt"
.venv/bin/python - runs/clqc_size/sized.json designs/clqc.json > "$here/crossed.txt" <<'PY'
import sys
from hulq import bias, design, gmid, size
tables = size.crossed_tables(gmid.Tables("build/gmid", gmid.settings("specs/clqc.toml")))
for path in sys.argv[1:]:
    chosen = design.load(path)
    solutions = [bias.solve(chosen, tables, bias.Condition(corner, temperature, vdd, tolerance), 0.0)
                 for corner in size.CROSSED for temperature in (-40, 27, 125) for vdd in (3.0, 3.3, 3.6)
                 for tolerance in (-0.15, 0.0, 0.15)]
    print(f"{path}: least headroom of each device over the {len(solutions)} conditions of ss with bcs and "
          "ff with wcs passives, made by run.sh")
    for name in solutions[0].devices:
        least = min(solutions, key=lambda solution: solution.devices[name]["headroom"])
        print(f"{name:8s} {least.devices[name]['headroom'] * 1e3:6.1f} mV  {least.condition.label}")
    print()
PY

.venv/bin/python "$here/study.py" "$here" "$work"
