#!/usr/bin/env bash
# clqc device rows and passives of the sized design and of the first cut, each judged alone
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# each design drawn into a scratch copy, whose configuration lists the cells that it drew
for design in designs/clqc.json runs/clqc_size/first_cut.json; do
    name=$(basename "$design" .json)
    copy="$work/$name"
    mkdir -p "$copy/signoff"
    .venv/bin/python -m hulq layout "$design" --build "$copy/build" --schematics "$copy/cells" \
        > "$here/$name.groups.txt"
    .venv/bin/python -m hulq.checks.centroid --groups "$copy/build/layout/groups.json" > "$here/$name.check.txt"
    cells=$(ls "$copy/build/gds" | sed 's/\.gds$//' | sed 's/.*/"&"/' | paste -sd, -)
    cat > "$copy/signoff/scratch.toml" <<EOF
kind = "analog"
kit = "ihp-sg13g2"
name = "$name"

[library]
cells = [$cells]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
EOF
    (cd "$copy" && signoff run signoff/scratch.toml --only drc,lvs,pex -v) > "$here/$name.signoff.txt" 2>&1 || true
    .venv/bin/python - "$copy" "$here/$name.rows.txt" "$design" <<'PY'
import json, sys
from pathlib import Path

copy, out, design = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
lines = [f"rows of {design}, written by runs/clqc_layout/run.sh from build/layout/*/*.json", ""]
for path in sorted((copy / "build" / "layout").glob("*/*.json")):
    report = json.loads(path.read_text())
    if "lines" not in report:
        continue
    fingers = ", ".join(f"{name} {count}" for name, count in report["fingers"].items())
    lines.append(f"{path.stem}: {report['model']} l {report['l_um']:g} um, finger {report['finger_w_um']:g} um, "
                 f"{fingers}, {report['dummies']} dummies, {report['size_um'][0]:g} by {report['size_um'][1]:g} um, "
                 f"{report['area_um2']:g} um2, farthest tie {report['tie_distance_um']:g} um")
    for number, order in enumerate(report["lines"]):
        lines.append(f"    line {number}: {order}")
out.write_text("\n".join(lines) + "\n")
PY
done
