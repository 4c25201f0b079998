#!/usr/bin/env bash
# clqc before and after rb was split into straight segments: the dc and loop benches at tt, 27 C,
# 3.3 V and nominal bias, and rb's resistance at the operating point
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the netlist of commit 190c118 holds rb as one strip
git show 190c118:cells/clqc.spice > "$work/before.spice"

.venv/bin/python - "$here" "$work" <<'PY'
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hulq import bench

here, work = Path(sys.argv[1]), Path(sys.argv[2])
netlists = {"before": work / "before.spice", "after": Path("cells/clqc.spice").resolve()}
for label, path in netlists.items():
    segments = re.findall(r"^xrb\S*\s.*\brppd\b.*$", path.read_text(), re.MULTILINE)
    if not segments:
        sys.exit(f"{label}: {path} holds no rppd instance of rb")

# rb's resistance from the drop across it and the current of mb4, the only device that feeds it
text = Path("benches/dc.sp").read_text()
if "\n.endc" not in text:
    sys.exit("benches/dc.sp has no .endc to add the resistance to")
probe = ("let rb_ohm = v(xdut.rb) / @n.xdut.xmb4.nsg13_hv_nmos[ids]\n"
         "print rb_ohm\n.endc")
(work / "rb.sp").write_text(text.replace("\n.endc", "\n" + probe).replace("../cells", str(Path("cells").resolve())))

runs = []
for label in netlists:
    runs.append((label, "dc", Path("benches/dc.sp"), "10p", ["iq_ua", "vos_mv"]))
    runs.append((label, "rb", work / "rb.sp", "10p", ["rb_ohm"]))
    for load in ("10p", "1n"):
        runs.append((label, "loop", Path("benches/loop.sp"), load, ["gain_db", "gbw_mhz", "pm_deg", "cl_peak_db"]))


def simulate(entry):
    label, name, deck, load, names = entry
    printed = bench.run(deck, work / f"{label}_{name}_{load}", names, corner="tt", temperature=27,
                        parameters={"vdd": 3.3, "cload": load, "ibias_tol": 0},
                        cells={"clqc": netlists[label]})
    return entry, printed


with ThreadPoolExecutor(2) as pool:
    results = list(pool.map(simulate, runs))

found = {}
for (label, name, _, load, _), printed in results:
    for figure, value in printed.items():
        found[(label, name, load, figure)] = value

rows = [("iq_ua", "dc", "10p", "{:.3f}"), ("vos_mv", "dc", "10p", "{:.4f}")]
for load in ("10p", "1n"):
    rows += [(figure, "loop", load, form) for figure, form in
             (("gain_db", "{:.2f}"), ("gbw_mhz", "{:.4f}"), ("pm_deg", "{:.2f}"), ("cl_peak_db", "{:.3f}"))]
rows.append(("rb_ohm", "rb", "10p", "{:.0f}"))

lines = ["clqc with rb as one strip and as straight segments",
         "",
         "The dc and loop benches (benches/dc.sp, benches/loop.sp) were run at tt, 27 C, 3.3 V and",
         "nominal bias, the loop at 10 pF and 1 nF, on cells/clqc.spice of commit 190c118 (before,",
         "one 500 um strip of rppd) and on the netlist now in the tree (after, the segments that",
         "clqc_rb draws). rb_ohm is the drop across rb over the drain current of mb4 at the dc",
         "bench's operating point. This file and the figures are written by run.sh.",
         "",
         f"{'figure':<12} {'bench':<6} {'cload':<6} {'before':>12} {'after':>12} {'difference':>12}"]
for figure, name, load, form in rows:
    before, after = found[("before", name, load, figure)], found[("after", name, load, figure)]
    difference = form.replace("{:", "{:+").format(after - before)
    shown = load if name == "loop" else ""
    lines.append(f"{figure:<12} {name if name != 'rb' else 'dc':<6} {shown:<6} {form.format(before):>12} "
                 f"{form.format(after):>12} {difference:>12}")
(here / "report.txt").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
PY
