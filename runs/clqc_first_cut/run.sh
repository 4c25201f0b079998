#!/usr/bin/env bash
# the first cut of clqc on its schematic: sign-off run and the operating point of every device
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2

work=$(mktemp -d)
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"
sed "s|\.\./\.\./cells|$root/cells|" "$here/devices.sp" > "$work/devices.sp"
(cd "$work" && ngspice -b devices.sp) | grep -E '^[@a-z(].* = ' > "$here/devices.txt"

cd "$root"
signoff run signoff/clqc.toml --only spec
{ echo "<!-- copied by run.sh from the table that signoff run --only spec writes -->"; cat build/signoff/clqc/spec/table.md; } > "$here/table.md"
