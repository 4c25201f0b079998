#!/usr/bin/env bash
# the small-signal model of designs/clqc.json, fed by the gm/ID tables, against the loop bench on
# cells/clqc.spice: the agreement table, the parts of the model one at a time, and a wider spread
# of corners, supplies, bias and loads
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"

.venv/bin/python -m hulq predict designs/clqc.json > "$here/predict.txt"

.venv/bin/python - "$here" <<'PY'
import math, os, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hulq import agreement, bias, design, gmid, model

here = Path(sys.argv[1])
work = Path(tempfile.mkdtemp())
spec = "specs/clqc.toml"
tables = gmid.Tables("build/gmid", gmid.settings(spec))
chosen = design.load("designs/clqc.json")
floor = model.damping_floor(spec)
workers = max(1, (os.cpu_count() or 2) - 2)


def point(arguments):
    condition, load = arguments
    item, = model.predict(chosen, tables, condition, [load], floor)
    name = f"{condition.corner}_{condition.temperature:g}_{condition.vdd:g}_{condition.ibias_tol:+g}_{load}"
    measured = agreement.measure(condition, load, work / name)
    return item, agreement.Result(condition, load, item.figures, measured)


# agreement table
points = [(condition, load) for condition in model.AGREEMENT for load in agreement.LOADS]
with ThreadPoolExecutor(workers) as pool:
    done = list(pool.map(point, points))
results = [result for _, result in done]
with open(here / "agreement.txt", "w") as out:
    out.write("# python -m hulq predict against benches/loop.sp, written by runs/clqc_model/run.sh\n")
    out.write(agreement.table(results))
    out.write("\n# crossings, model then ngspice (MHz, margin deg)\n")
    for result in results:
        misses = agreement.compare(result)
        out.write(f"{result.condition.label}, {result.load}: "
                  + ", ".join(f"{at / 1e6:.4g} ({margin:.1f})" for at, margin in result.predicted.crossings)
                  + " | " + ", ".join(f"{at / 1e6:.4g} ({margin:.1f})" for at, margin in result.measured.crossings)
                  + (f"; misses: {'; '.join(misses)}" if misses else "; agrees") + "\n")
    closed = [result for result in results if agreement.compare_closed(result)]
    out.write("\n# closed-loop peak, not a bar of the table: "
              + ("; ".join(f"{result.condition.label}, {result.load}: {agreement.compare_closed(result)[0]}"
                           for result in closed) if closed else "within 1 dB everywhere") + "\n")
    gbw, pm = agreement.worst_errors(results)
    out.write(f"\nworst GBW error {gbw.gbw_error * 100:+.1f} % at {gbw.condition.label}, {gbw.load}\n")
    out.write(f"worst phase-margin error {pm.pm_error:+.1f} deg at {pm.condition.label}, {pm.load}\n")


# the parts of the model one at a time on the same points. "paper" is the reference paper's
# model with the whole input current into v2; "fold" sends each input device's half where the
# cell sends it; then come the first-stage mirror's node, the nodes of the second-stage and
# damping mirrors, the cascode gate with mb4 and rb, and last the drain transcapacitances, which
# make the whole model.
first_mirror = {"Gmm": 10e-3, "Km": 1.0, "Rom": math.inf, "Cpm": 0.0}
gate = {"Roc": 1.0, "Cpc": 0.0, "Cg1": 0.0, "Cg2": 0.0, "Cg3": 0.0, "Cd2": 0.0, "Gg1": 0.0, "Gg2": 0.0,
        "Gg3": 0.0, "G4": 0.0, "Gb4": 0.0, "Rb": 1.0, "Cg4": 0.0, "Cpr": 0.0}
transcaps = {name: 0.0 for name in model.PARAMETERS if name.startswith("Ct")}


def mirrors(values):
    """the second-stage and damping mirrors without their poles, their ratios kept"""
    return {"Gma": 10e-3, "Roa": math.inf, "Cpa": 0.0, "Gm2": values["Gm2"], "Gmd": 10e-3,
            "Rod": math.inf, "Cpd": 0.0}


def paper(values, hz):
    """the paper's five nodes v2, v3, vout and the two buffer nodes, solved at each frequency"""
    v = values
    response = []
    for f in hz:
        s = 2j * math.pi * f
        y = np.zeros((5, 5), complex)
        y[0, 0] = 1 / v["Ro1"] + s * v["Cp1"]
        y[0, 3] = -v["Gma1"]
        y[0, 4] = v["Ka2"] * v["Gma2"]
        y[1, 0] = -v["Gm2"] * v["Ka"]
        y[1, 1] = 1 / v["Ro2"] + s * (v["Cp2"] + v["Cm2"])
        y[1, 4] = -s * v["Cm2"]
        y[2, 0], y[2, 1] = v["Gmf"], v["GmL"]
        y[2, 2] = 1 / v["Ro3"] + s * (v["Cp3"] + v["CL"] + v["Cm1"])
        y[2, 3] = -s * v["Cm1"]
        y[3, 3] = v["Gma1"] + 1 / v["Ra1"] + s * (v["Ca1"] + v["Cg2"] + v["Cm1"])
        y[3, 2] = -s * v["Cm1"]
        y[4, 4] = v["Gma2"] + 1 / v["Ra2"] + s * (v["Ca2"] + v["Cg3"] + v["Cm2"])
        y[4, 1] = -s * v["Cm2"]
        drive = np.zeros(5, complex)
        drive[0] = v["Gm1"]
        response.append(-np.linalg.solve(y, drive)[2])
    return np.array(response)


def shown(row):
    name, gbw, pm, *closed = row
    return f"{name} {gbw:.3f} MHz {pm:.1f} deg" + (f" peak {closed[0]:.2f} cl {closed[1]:.2f}" if closed else "")


grid = np.geomspace(*model.SWEEP_HZ, 2801)
with open(here / "parts.txt", "w") as out:
    out.write("# GBW MHz, worst margin deg, peak_db and cl_peak_db of each part of the model against "
              "ngspice, written by runs/clqc_model/run.sh\n")
    for item, result in done:
        measured = result.measured.figures
        rows = []
        response = paper(item.values, grid)
        unity, _ = model.margins(grid, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response))))
        rows.append(("paper", unity[0][0] / 1e6, model.worst(unity)))
        for name, change in (("fold", first_mirror | mirrors(item.values) | gate | transcaps),
                             ("first mirror", mirrors(item.values) | gate | transcaps),
                             ("all mirrors", gate | transcaps), ("cascode gate", transcaps), ("whole", {})):
            figures = model.Loop(item.values | change).figures()
            rows.append((name, figures.gbw_mhz, figures.pm_deg, figures.peak_db, figures.cl_peak_db))
        out.write(f"{item.condition.label}, {item.load}: ngspice {measured['gbw_mhz']:.3f} MHz {measured['pm_deg']:.1f} deg "
                  f"peak {measured.get('peak_db', math.nan):.2f} cl {measured['cl_peak_db']:.2f}; "
                  + "; ".join(shown(row) for row in rows) + "\n")


# spread: every corner, the extreme temperatures and supplies, both bias tolerances, three loads
spread = [(bias.Condition(corner, temperature, vdd, tolerance), load)
          for corner in ("tt", "ss", "ff", "sf", "fs") for temperature in (-40, 125)
          for vdd in (3.0, 3.6) for tolerance in (-0.15, 0.15) for load in ("10p", "100p", "1n")]
with ThreadPoolExecutor(workers) as pool:
    wide = [result for _, result in pool.map(point, spread)]
with open(here / "spread.txt", "w") as out:
    out.write(f"# the model against benches/loop.sp at {len(wide)} points, written by runs/clqc_model/run.sh\n")
    missed = []
    for result in wide:
        misses = agreement.compare(result)
        if misses:
            missed.append(f"{result.condition.label}, {result.load}: {'; '.join(misses)}")
    for load in ("10p", "100p", "1n"):
        chosen_load = [result for result in wide if result.load == load]
        gbw, pm = agreement.worst_errors(chosen_load)
        out.write(f"{load}: worst GBW error {gbw.gbw_error * 100:+.1f} % at {gbw.condition.label}; "
                  f"worst phase-margin error {pm.pm_error:+.1f} deg at {pm.condition.label}\n")
        cl = max(chosen_load, key=lambda result: abs(result.predicted.cl_peak_db - result.measured.figures["cl_peak_db"]))
        out.write(f"{load}: worst closed-loop peak error "
                  f"{cl.predicted.cl_peak_db - cl.measured.figures['cl_peak_db']:+.2f} dB at {cl.condition.label}\n")
    out.write(f"{len(missed)} of {len(wide)} points miss a bar of the agreement test\n")
    out.writelines(line + "\n" for line in missed)


# variants of the first cut at tt, 27 C, 3.3 V, 10 pF
from hulq import design as designs
with open(here / "variants.txt", "w") as out:
    out.write("# variants of designs/clqc.json from tests/cases at tt, 27 C, 3.3 V, 10 pF, written by runs/clqc_model/run.sh\n")
    out.write("# case: model figures | ngspice figures; misses\n")
    for case in ("design_damping_075ua.json", "design_damping_1ua.json", "design_damping_4ua.json", "design_cm2_18um.json"):
        variant = designs.load(Path("tests/cases") / case)
        cell = work / f"{case}.spice"
        designs.write(variant, cell)
        item, = model.predict(variant, tables, model.AGREEMENT[0], ["10p"], floor)
        measured = agreement.measure(model.AGREEMENT[0], "10p", work / case, cells={"clqc": cell})
        result = agreement.Result(model.AGREEMENT[0], "10p", item.figures, measured)
        f, m = item.figures, measured.figures
        misses = agreement.compare(result) + agreement.compare_closed(result)
        out.write(f"{case}: GBW {f.gbw_mhz:.3f} MHz, PM {f.pm_deg:.1f} deg, peak {f.peak_db:.2f} dB, cl {f.cl_peak_db:.2f} dB, "
                  f"least pair {f.least.hz / 1e6:.1f} MHz at {f.least.damping:.3f}, unstable {f.unstable} | "
                  f"GBW {m['gbw_mhz']:.3f} MHz, PM {m['pm_deg']:.1f} deg, peak {m.get('peak_db', math.nan):.2f} dB, "
                  f"cl {m['cl_peak_db']:.2f} dB, settled {m.get('settled', math.nan):g}; "
                  + ("; ".join(misses) if misses else "agrees") + "\n")
PY
