#!/usr/bin/env bash
# pelgrom coefficients of the hv devices from one fixed-seed run of benches/pelgrom.sp.j2, and
# mismatch samples of the dc bench on cells/clqc.spice, on at most four cores
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

.venv/bin/python -m hulq.pelgrom "$here/coefficients.txt" --work "$work/pelgrom"

.venv/bin/python - "$here" "$work" <<'PY'
import statistics, sys, time
from pathlib import Path
from hulq import montecarlo

here, work = Path(sys.argv[1]), Path(sys.argv[2])
netlist = "cells/clqc.spice"
workers = 4

# single runs, for their time: seed 1 needs source stepping at this condition, seed 2 does not
single = {}
for seed in (1, 2):
    start = time.monotonic()
    montecarlo.dc_samples(netlist, "ss", -40, 3.6, 0.15, [seed], work / "single", 1)
    single[seed] = time.monotonic() - start

rows = ["corner temp vdd ibias_tol seeds samples mean_iq_ua sigma_iq_ua mean_plus_3sigma_iq_ua "
        "max_iq_ua mean_vos_mv sigma_vos_mv stepped wall_s"]
found = {}
for corner, temperature, vdd, tolerance, last in (("ss", -40, 3.6, 0.15, 300), ("tt", -40, 3.0, 0.15, 40),
                                                  ("tt", -40, 3.0, 0.15, 300)):
    name = f"{corner}_{temperature}_{vdd}_{last}"
    start = time.monotonic()
    iq, vos = montecarlo.dc_samples(netlist, corner, temperature, vdd, tolerance, range(1, last + 1),
                                    work / name, workers)
    seconds = time.monotonic() - start
    found[name] = (iq, vos)
    stepped = sum(bool(montecarlo.STEPPING.search(log.read_text()))
                  for log in (work / name).glob("seed_*/dc.log"))
    mean, sigma = statistics.mean(iq), statistics.stdev(iq)
    rows.append(f"{corner} {temperature} {vdd} {tolerance:+g} 1..{last} {len(iq)} {mean:.2f} {sigma:.2f} "
                f"{mean + 3 * sigma:.2f} {max(iq):.2f} {statistics.mean(vos):.3f} {statistics.stdev(vos):.3f} "
                f"{stepped} {seconds:.0f}")

# the same seed must draw the same sample in another batch
if found["tt_-40_3.0_40"] != tuple(values[:40] for values in found["tt_-40_3.0_300"]):
    sys.exit("seeds 1..40 at tt did not repeat the first 40 samples of seeds 1..300")

text = f"""Mismatch samples of benches/dc.sp on {netlist}, from hulq.montecarlo.dc_samples
Each seed is one ngspice run with the kit's _mismatch sections of the corner (mos, cap and res)
and .option seed=N, on {workers} workers. Sigma is the sample standard deviation. Stepped counts
the runs whose operating point ngspice found only after gmin stepping failed.

{chr(10).join(rows)}

Seeds 1..40 at tt gave exactly the first 40 samples of seeds 1..300.
One run of the dc bench alone at ss, -40 C, 3.6 V, +0.15 on one worker took {single[2]:.2f} s (seed 2),
and {single[1]:.2f} s where the operating point needed source stepping (seed 1).
"""
(here / "iq_samples.txt").write_text(text)
print(text, end="")
PY
