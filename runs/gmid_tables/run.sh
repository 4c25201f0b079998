#!/usr/bin/env bash
# the gm/ID tables swept from scratch on the specification's two workers, pinned to two cores,
# with the number of ngspice runs and the wall time written to timing.txt
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

cores=${CORES:-0,1}
rm -rf build/gmid_timing
start=$(date +%s)
taskset -c "$cores" .venv/bin/python -m hulq gmid --spec specs/clqc.toml --build build/gmid_timing \
    > build/gmid_timing.out
end=$(date +%s)

{
    echo "command: CORES=$cores runs/gmid_tables/run.sh (taskset -c $cores python -m hulq gmid --spec specs/clqc.toml)"
    echo "machine: $(nproc) cores, $(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ //')"
    tail -n 1 build/gmid_timing.out
    echo "wall time of the command: $((end - start)) s"
} > "$here/timing.txt"
rm -rf build/gmid_timing
cat "$here/timing.txt"
