#!/usr/bin/env bash
# the whole amplifier: its routes against their currents, every planned via area against the
# cuts drawn in the GDS, and the extracted node capacitances against the wiring allowance, with
# v2 against a hand figure from its drawn route
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

make --no-print-directory cells > "$here/layout.txt"
cp build/layout/clqc/clqc.json "$here/clqc.json"

# cuts planned against cuts drawn, for the top cell's areas and the output rows' finger stubs
.venv/bin/python - "$here/areas.json" <<'PY'
import json, sys
from hulq.layout import build, row, top

made, _ = build.cells("designs/clqc.json", "specs/cells.toml")
plan = made[-1].plan
areas = [{"layer": layer, "rect": list(rect), "cuts": top.cuts(layer, rect[2] - rect[0], rect[3] - rect[1])}
         for kind, layer, rect in plan.shapes_list if layer.startswith("via")]
for cell in plan.cells:
    if cell.name not in ("clqc_p0p5x10_1", "clqc_n0p7x2_1"):
        continue
    for kind, layer, rect in cell.plan.shapes():
        if kind == "paint" and layer == "via2":
            moved = cell.move(rect)
            areas.append({"layer": layer, "rect": list(moved), "cuts": top.cuts(layer, rect[2] - rect[0], rect[3] - rect[1])})
open(sys.argv[1], "w").write(json.dumps(areas))
PY
klayout -b -r "$here/vias.py" -rd gds="$root/build/gds/clqc.gds" -rd areas="$here/areas.json" > "$here/vias.txt"
rm "$here/areas.json"

# extracted node capacitances
signoff extract signoff/clqc.toml clqc clqc_pair clqc_cm clqc_cm2 clqc_rb \
    $(.venv/bin/python -c "import json; print(' '.join(c['name'] for c in json.load(open('build/layout/clqc/clqc.json'))['cells']))") \
    > /dev/null
.venv/bin/python -m hulq.checks.wiring build/extracted/clqc.spice --spec specs/clqc.toml > "$here/wiring.txt"
.venv/bin/python "$here/hand.py" build/extracted v2 v3 f1 f2 b out >> "$here/wiring.txt"
