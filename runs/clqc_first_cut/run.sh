#!/usr/bin/env bash
# the first cut of clqc on its schematic: sign-off run and the operating point of every device
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2

# hulq.bench gives the deck its run folder and fails on any ngspice error
cd "$root"
.venv/bin/python - "$here" <<'PY'
import sys, tempfile
from pathlib import Path
from hulq import bench
here = Path(sys.argv[1])
figures = bench.run(here / "devices.sp", tempfile.mkdtemp(), ["gm1", "gma1", "gma2", "ratio"])
(here / "devices.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()))
PY

signoff run signoff/clqc.toml --only spec
{ echo "<!-- copied by run.sh from the table that signoff run --only spec writes -->"; cat build/signoff/clqc/spec/table.md; } > "$here/table.md"

# quiescent current of the offset row's mismatch samples, which the iq row does not draw
.venv/bin/python -m hulq.samples build/signoff/clqc/spec/dc iq_ua ua "$here/iq_mismatch.txt"
