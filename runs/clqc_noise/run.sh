#!/usr/bin/env bash
# clqc noise at 1 kHz on its schematic: sign-off run of noise_1k, each device's share at the
# nominal and the worst condition, what meeting the row costs, and two variants that test it
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

signoff sim signoff/clqc.toml noise --schematic -j 3
table=build/signoff/clqc.sim.noise/spec
{ echo "<!-- copied by run.sh from the table that signoff sim noise --schematic writes -->"; cat "$table/table.md"; } > "$here/table.md"
{ echo "# copied by run.sh from the values that signoff sim noise --schematic writes"; cat "$table/values.csv"; } > "$here/values.csv"

.venv/bin/python "$here/study.py" "$here" "$work"
