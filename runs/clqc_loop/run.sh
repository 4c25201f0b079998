#!/usr/bin/env bash
# clqc with the loop bench on its schematic: sign-off run, operating point, saturation margins
# over the device and resistor corners, and the loop gain at the worst conditions
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

signoff run signoff/clqc.toml --only spec
{ echo "<!-- copied by run.sh from the table that signoff run --only spec writes -->"; cat build/signoff/clqc/spec/table.md; } > "$here/table.md"

.venv/bin/python - "$here" <<'PY'
import csv, os, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from hulq import bench, samples

here = Path(sys.argv[1])
work = Path(tempfile.mkdtemp())

# operating point at tt, 27 C, 3.3 V
figures = bench.run(here / "devices.sp", work / "devices", ["gm1", "gma1", "gma2", "ratio"])
(here / "devices.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()))

# every bench at tt, 27 C, 3.3 V and nominal bias
with open(here / "nominal.txt", "w") as out:
    for deck, load, names in (("dc", "10p", ["iq_ua", "vos_mv"]), ("slew", "1n", ["avg_v_per_us"]),
                              ("loop", "10p", ["gain_db", "gbw_mhz", "pm_deg"]),
                              ("loop", "100p", ["gain_db", "gbw_mhz", "pm_deg"]),
                              ("loop", "1n", ["gain_db", "gbw_mhz", "pm_deg"])):
        printed = bench.run(Path("benches") / f"{deck}.sp", work / f"nominal_{deck}_{load}", names,
                            parameters={"cload": load})
        out.write(f"{deck} cload={load}: " + ", ".join(f"{name} {printed[name]:.4g}" for name in
                  ("iq_ua", "vos_mv", "rise_v_per_us", "fall_v_per_us", "avg_v_per_us", "gain_db",
                   "gbw_mhz", "pm_deg", "gain_margin_db", "peak_db", "cl_peak_db", "settled", "step_end_pct")
                  if name in printed) + "\n")

# quiescent current of the offset row's mismatch samples
(here / "iq_mismatch.txt").write_text(samples.summary(samples.collect("build/signoff/clqc/spec/dc", "iq_ua"), "ua"))

# largest of each closed-loop step figure over every loop run of the sign-off run
steps = []
for log in sorted(Path("build/signoff/clqc/spec/loop").glob("*/run.log")):
    steps.append((log.parent.name, {name: samples.read(log, name) for name in ("step_end_pct", "step_late_pct", "step_growth")}))
if not steps:
    sys.exit("no loop runs in build/signoff/clqc/spec/loop")
with open(here / "step.txt", "w") as out:
    out.write(f"# largest over the {len(steps)} loop runs of the sign-off run: figure value condition\n")
    for name in ("step_end_pct", "step_late_pct", "step_growth"):
        condition, figures = max(steps, key=lambda step: step[1][name])
        out.write(f"{name} {figures[name]:.3g} {condition}\n")

# saturation margin of every device, in a deck written from the cell's device list
cell = Path("cells/clqc.spice").read_text()
devices = re.findall(r"^x(m\w+)\s.*?(sg13_hv_[np]mos)", cell, re.M)
devices += [("pair.xa1", "sg13_hv_pmos"), ("pair.xb1", "sg13_hv_pmos")]
deck = [line for line in (here / "devices.sp").read_text().splitlines() if not line.startswith(("let", "print"))]
start = deck.index("op") + 1
margins = []
for name, model in devices:
    label = "sat_" + name.replace("pair.x", "pair_")
    device = f"@n.xdut.x{name}.n{model}"
    margins.append(label)
    deck.insert(start, f"let {label} = {device}[vds] - {device}[vdss]\nprint {label}")
deck.insert(start, "let v2 = v(xdut.v2)\nlet f2 = v(xdut.f2)\nprint v2 f2")
(work / "headroom.sp").write_text("\n".join(deck).replace("../../cells", str(Path("cells").resolve())) + "\n")

# every kit corner of the resistor against every corner of the devices, since rb sets the
# fold nodes and does not track the devices; the 1 nF loop at the same condition
def condition(corner, resistor, temperature, vdd, tolerance):
    name = f"{corner}_{resistor}_{temperature}_{vdd}_{tolerance}"
    parameters = {"vdd": vdd, "ibias_tol": tolerance}
    sections = {"RES": f"res_{resistor}"}
    printed = bench.run(work / "headroom.sp", work / f"headroom_{name}", margins + ["v2", "f2"], corner=corner,
                        temperature=temperature, parameters=parameters, sections=sections)
    loop = bench.run("benches/loop.sp", work / f"loop_{name}", ["pm_deg"], corner=corner, temperature=temperature,
                     parameters={**parameters, "cload": "1n"}, sections=sections)
    paired = bench.CORNERS[corner]["RES"] == f"res_{resistor}"
    others = [label for label in margins if label not in ("sat_mpg", "sat_mpg2")]
    least = min(others, key=lambda label: printed[label])
    return (f"{corner} {resistor} {'yes' if paired else 'no'} {temperature} {vdd} {tolerance:+.2f} "
            f"{printed['v2']:.3f} {printed['f2']:.3f} {printed['sat_mc2']:.3f} {printed['sat_ms2']:.3f} "
            f"{printed['sat_md']:.3f} {printed['sat_mpg']:.3f} {least[4:]} {printed[least]:.3f} {loop['pm_deg']:.1f}")

conditions = [(corner, resistor, temperature, vdd, tolerance) for corner in bench.CORNERS
              for resistor in ("bcs", "typ", "wcs") for temperature in (-40, 27, 125)
              for vdd, tolerance in ((3.0, -0.15), (3.6, 0.15))]
with ThreadPoolExecutor(max(1, (os.cpu_count() or 2) - 1)) as pool:
    rows = list(pool.map(lambda arguments: condition(*arguments), conditions))
(here / "headroom.txt").write_text("corner res paired temp vdd ibias_tol v2 f2 sat_mc2 sat_ms2 sat_md sat_mpg "
                                   "least_other sat_least pm_1n\n" + "\n".join(rows) + "\n")

# the first cut's netlist at commit 37b9fd3: the 1 nF loop where it missed gbw_1n and pm_1n, and
# the fold nodes at -40 and 125 C
first = work / "first_cut"
first.mkdir()
for name in ("clqc", "clqc_cm"):
    shown = subprocess.run(["git", "show", f"37b9fd3:cells/{name}.spice"], capture_output=True, text=True, check=True)
    (first / f"{name}.spice").write_text(shown.stdout)
cells = {"clqc": first / "clqc.spice", "clqc_cm": first / "clqc_cm.spice"}
with open(here / "first_cut.txt", "w") as out:
    for corner, temperature, vdd, tolerance in (("ss", 125, 3.0, -0.15), ("ff", 125, 3.6, 0.15)):
        printed = bench.run("benches/loop.sp", work / f"first_cut_{corner}", ["gbw_mhz", "pm_deg"], corner=corner,
                            temperature=temperature, parameters={"vdd": vdd, "cload": "1n", "ibias_tol": tolerance},
                            cells=cells)
        out.write(f"{corner} {temperature} C {vdd} V 1n ibias_tol={tolerance:+.2f}: "
                  f"gbw_mhz {printed['gbw_mhz']:.4g}, pm_deg {printed['pm_deg']:.4g}\n")
    for corner in bench.CORNERS:
        for temperature in (-40, 125):
            printed = bench.run(work / "headroom.sp", work / f"first_cut_headroom_{corner}_{temperature}",
                                ["v2", "f2", "sat_mc2"], corner=corner, temperature=temperature,
                                parameters={"vdd": 3.6, "ibias_tol": 0.15}, cells=cells)
            out.write(f"{corner} {temperature} C 3.6 V ibias_tol=+0.15: v2 {printed['v2']:.3f}, "
                      f"f2 {printed['f2']:.3f}, sat_mc2 {printed['sat_mc2']:.3f}\n")

# the cell of commit 6e6ccab, before mn2 and mnl were shortened, over the 100 pF part of the
# cl_peak grid
before = work / "before"
before.mkdir()
shown = subprocess.run(["git", "show", "6e6ccab:cells/clqc.spice"], capture_output=True, text=True, check=True)
(before / "clqc.spice").write_text(shown.stdout)

def peak_before(corner, temperature, vdd, tolerance):
    printed = bench.run("benches/loop.sp", work / f"before_{corner}_{temperature}_{vdd}_{tolerance}", ["cl_peak_db"],
                        corner=corner, temperature=temperature,
                        parameters={"vdd": vdd, "cload": "100p", "ibias_tol": tolerance},
                        cells={"clqc": before / "clqc.spice"})
    return printed["cl_peak_db"], f"{corner} {temperature} C {vdd} V 100p ibias_tol={tolerance:+.2f}"

grid = [(corner, temperature, vdd, tolerance) for corner in bench.CORNERS for temperature in (-40, 27, 125)
        for vdd in (3.0, 3.3, 3.6) for tolerance in (-0.15, 0.15)]
with ThreadPoolExecutor(max(1, (os.cpu_count() or 2) - 1)) as pool:
    peaks = list(pool.map(lambda arguments: peak_before(*arguments), grid))
over = sorted((peak for peak in peaks if peak[0] > 0), reverse=True)
with open(here / "before.txt", "w") as out:
    out.write(f"# cells/clqc.spice of 6e6ccab at 100 pF: {len(over)} of {len(peaks)} conditions above 0 dB\n")
    out.write("# cl_peak_db condition\n")
    for value, where in over:
        out.write(f"{value:.3f} {where}\n")

# loop gain and closed loop at the worst condition of each loop row, a tenth of the bench's
# points and a hundredth of the closed loop's
values = list(csv.DictReader(open("build/signoff/clqc/spec/values.csv")))
chosen = {}
for row, pick in (("gbw_1n", min), ("pm_1n", min), ("pm_10p", min), ("gain_margin_10p", min),
                  ("gain_margin_1n", min), ("pm_100p", min), ("cl_peak", max)):
    found = [line for line in values if line["row"] == row]
    if not found:
        sys.exit(f"no values of {row}")
    worst = pick(found, key=lambda line: float(line["value"]))
    chosen.setdefault(worst["where"], []).append(row)

text = Path("benches/loop.sp").read_text()
marker = "    set closedplot = $curplot\n"
if marker not in text or "\n.endc" not in text:
    sys.exit("benches/loop.sp has no closed-loop sweep or no .endc to add the dumps to")
text = text.replace(marker, marker + "    wrdata closed.txt db(v(out))\n")
text = text.replace("\n.endc", "\nwrdata bode.txt loop_db loop_deg\n.endc")
(work / "loop.sp").write_text(text.replace("../cells", str(Path("cells").resolve())))
with open(here / "bode.txt", "w") as out:
    for where, rows in chosen.items():
        corner, *pairs = where.split()
        conditions = dict(pair.split("=") for pair in pairs)
        temperature = float(conditions.pop("temp"))
        folder = work / ("bode_" + where.replace(" ", "_"))
        printed = bench.run(work / "loop.sp", folder, ["gain_db", "gbw_mhz", "pm_deg", "cl_peak_db"],
                            corner=corner, temperature=temperature, parameters=conditions)
        out.write(f"# {where}, worst of {', '.join(rows)}: "
                  + ", ".join(f"{name} {value:.4g}" for name, value in printed.items()) + "\n")
        out.write("# frequency_hz gain_db phase_deg\n")
        for line in (folder / "bode.txt").read_text().splitlines()[::10]:
            frequency, gain, _, phase = line.split()[:4]
            if 1e3 <= float(frequency) <= 1e8:
                out.write(f"{float(frequency):.4g} {float(gain):.2f} {float(phase):.1f}\n")
        out.write("# frequency_hz closed_loop_db, from five times the first crossing\n")
        for line in (folder / "closed.txt").read_text().splitlines()[::100]:
            frequency, gain = line.split()[:2]
            out.write(f"{float(frequency):.4g} {float(gain):.2f}\n")
        out.write("\n")
PY
