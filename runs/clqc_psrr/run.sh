#!/usr/bin/env bash
# clqc supply rejection on the schematic, where the ripple enters, and study variants against psrr_1k
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2
cd "$root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

signoff sim signoff/clqc.toml psrr --schematic -j 3
{ echo "<!-- copied by run.sh from the table that signoff sim signoff/clqc.toml psrr --schematic writes -->"
  cat build/signoff/clqc.sim.psrr/spec/table.md; } > "$here/table.md"
{ echo "# copied by run.sh from the values that signoff sim signoff/clqc.toml psrr --schematic writes"
  cat build/signoff/clqc.sim.psrr/spec/values.csv; } > "$here/values.csv"

.venv/bin/python - "$here" "$work" <<'PY'
import math, re, sys, tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hulq import bench, kit, ngspice

here, work = Path(sys.argv[1]), Path(sys.argv[2])
pool = ThreadPoolExecutor(3)
cell = Path("cells/clqc.spice").read_text()
FREQUENCIES = ("1k", "10k", "100k")
PSRR = ("psrr_db", "psrr_10khz_db", "psrr_100khz_db")


def label(corner, temperature, vdd):
    return f"{corner} {temperature} C {vdd} V"


# split netlist, one supply net a device
groups = {"bias": ["mb2", "mb3"], "tail": ["mt"], "first": ["mp1a", "mp1b"],
          "damping": ["mpgc", "mpg", "mpg2", "mpoc"], "second": ["mp2a", "mp2b"], "output": ["mpl"]}
owner = {device: group for group, devices in groups.items() for device in devices}
fed = []

def feed(match):
    words = match.group(0).split()
    device = words[0][1:]
    if "vdd" not in words[1:]:
        return match.group(0)
    fed.append(device)
    return " ".join(f"sup_{device}" if word == "vdd" else word for word in words)

header = ".subckt clqc vdd vss inp inn out ibias"
if header not in cell or ".ends clqc" not in cell:
    sys.exit("cells/clqc.spice: no subcircuit clqc with the ports vdd vss inp inn out ibias")
body = re.sub(r"^x\w+\s.*$", feed, cell.split("\n", 1)[1], flags=re.M)
if sorted(fed) != sorted(owner):
    sys.exit(f"devices on vdd {sorted(fed)} are not the grouped ones {sorted(owner)}")
body = body.replace(header, ".subckt clqc_split vss inp inn out ibias " + " ".join(f"sup_{device}" for device in fed))
body = body.replace(".ends clqc", ".ends clqc_split")
split = here / "clqc_split.spice"
split.write_text("* clqc_split, written by run.sh from cells/clqc.spice: a supply port for every device that "
                 "had a terminal on vdd\n" + body)

deck = (here / "supply.sp").read_text()
instance = re.search(r"^xdut\s(.*(?:\n\+.*)*)", deck, re.M).group(1).replace("\n+", " ").split()
if instance[5:-1] != [f"sup_{owner[device]}" for device in fed]:
    sys.exit("supply.sp: the ports of xdut do not follow the device order of clqc_split.spice")

# superposition at the worst condition, at 3.0 V and at nominal
def breakdown(corner, temperature, vdd):
    name = f"{corner}_{temperature}_{vdd}"
    conditions = {"corner": corner, "temperature": temperature, "parameters": {"vdd": vdd, "cload": "10p"}}
    figures = [f"{group}_{part}[{k}]" for group in [*groups, "whole"] for part in ("re", "im") for k in range(3)]
    parts = bench.run(here / "supply.sp", work / f"supply_{name}", figures, cells={"clqc": split}, **conditions)
    whole = bench.run("benches/psrr.sp", work / f"psrr_{name}", list(PSRR), **conditions)
    return parts, whole

points = [("ff", 125, 3.6), ("ff", 125, 3.0), ("tt", 27, 3.3)]
worst = 0
with open(here / "paths.txt", "w") as out:
    out.write("# output ripple of each supply group of cells/clqc.spice alone, 1 V on its terminals, from supply.sp "
              "on clqc_split.spice, written by run.sh\n"
              "# rejection_db is -20 log10 of the group's ripple, share_pct its projection on the sum of every group, "
              "so the shares add up to 100\n")
    for point, (parts, whole) in zip(points, pool.map(lambda point: breakdown(*point), points)):
        out.write(f"\n{label(*point)}\nfrequency group re im rejection_db share_pct\n")
        for k, frequency in enumerate(FREQUENCIES):
            ripple = {group: complex(parts[f"{group}_re[{k}]"], parts[f"{group}_im[{k}]"]) for group in [*groups, "whole"]}
            total = sum(ripple[group] for group in groups)
            rows = [(group, ripple[group]) for group in groups]
            rows += [("bias+tail", ripple["bias"] + ripple["tail"]), ("sum", total), ("whole", ripple["whole"])]
            for group, value in rows:
                share = 100 * (value * total.conjugate()).real / abs(total) ** 2
                out.write(f"{frequency} {group} {value.real:.4e} {value.imag:.4e} {-20 * math.log10(abs(value)):.2f} "
                          f"{share:.1f}\n")
            difference = -20 * math.log10(abs(total)) - whole[PSRR[k]]
            worst = max(worst, abs(difference))
            out.write(f"{frequency} benches/psrr.sp {whole[PSRR[k]]:.2f} dB, sum less psrr.sp {difference:+.4f} dB\n")
    out.write(f"\n# largest difference of the sum from benches/psrr.sp {worst:.4f} dB, limit 0.1 dB: "
              f"{'agrees' if worst <= 0.1 else 'disagrees'}\n")
if worst > 0.1:
    sys.exit(f"the groups' sum differs from benches/psrr.sp by {worst:.3f} dB")

# what-ifs: a node held by 1 F, or the kit's hv models with impact ionization off (swimpact = 0)
models = kit.root() / "libs.tech" / "ngspice" / "models"
modules = (models / "sg13g2_moshv_mod.lib").read_text()
cards = (models / "sg13g2_moshv_parm.lib").read_text()
copies = []
for kind in ("nmos", "pmos"):
    block = re.search(rf"^\.subckt sg13_hv_{kind}\b.*?^\.ends", modules, re.M | re.S).group(0)
    card = re.search(rf"^\.model sg13g2_hv_{kind}_psp psp103va\b.*?(?=^\.model|\Z)", cards, re.M | re.S).group(0)
    card, found = re.subn(r"swimpact(\s*)=(\s*)1\.0", r"swimpact\1=\g<2>0.0", card)
    if found != 1 or ".include sg13g2_moshv_parm.lib" not in block:
        sys.exit(f"the kit's sg13_hv_{kind} is not laid out as expected")
    block = block.replace(".include sg13g2_moshv_parm.lib", card.strip())
    block = re.sub(rf"\bsg13g2_hv_{kind}_psp\b", f"quiet_hv_{kind}_psp", block)
    copies.append(block.replace(f".subckt sg13_hv_{kind}", f".subckt quiet_hv_{kind}", 1))
quiet = work / "quiet_hv.lib"
quiet.write_text("\n\n".join(copies) + "\n")

def without_impact(devices):
    def swap(match):
        line = match.group(0)
        if devices is None or line.split()[0][1:] in devices:
            return re.sub(r"\bsg13_hv_([np]mos)\b", r"quiet_hv_\1", line)
        return line
    return f".include {quiet}\n" + re.sub(r"^x\w+\s.*sg13_hv_[np]mos.*$", swap, cell, flags=re.M)

nmos = re.findall(r"^x(m\w+)\s.*sg13_hv_nmos", cell, re.M)
whatifs = {
    "hold_vcn": cell.replace(".ends clqc", "chold vcn vss 1\n.ends clqc"),
    "hold_vbp": cell.replace(".ends clqc", "chold vbp vdd 1\n.ends clqc"),
    "no_impact_mc1": without_impact(["mc1"]),
    "no_impact_mg2": without_impact(["mg2"]),
    "no_impact_mc1_mg2": without_impact(["mc1", "mg2"]),
    "no_impact_nmos": without_impact(nmos),
    "no_impact_all": without_impact(None),
}
for name, text in whatifs.items():
    (work / f"{name}.spice").write_text(text)

def psrr(netlist, folder, corner, temperature, vdd):
    printed = bench.run("benches/psrr.sp", folder, list(PSRR), corner=corner, temperature=temperature,
                        parameters={"vdd": vdd, "cload": "10p"}, cells={"clqc": netlist})
    return [printed[name] for name in PSRR]

def probed(netlist, folder, corner, temperature, vdd, names):
    """benches/dc.sp with the named lets added after its op"""
    text = bench.render("benches/dc.sp", corner=corner, temperature=temperature,
                        parameters={"vdd": vdd, "cload": "10p"}, cells={"clqc": netlist})
    lines = []
    for name, expression in names.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    if "\n.endc" not in text:
        sys.exit("benches/dc.sp has no .endc")
    text = text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc", 1)
    return ngspice.simulate(text, folder, ["iq_ua", "vos_mv", *names], name="dc.sp")

jobs = [(name, point) for name in ["schematic", *whatifs] for point in points]
def whatif(job):
    name, point = job
    netlist = Path("cells/clqc.spice") if name == "schematic" else work / f"{name}.spice"
    return psrr(netlist, work / f"whatif_{name}_{'_'.join(map(str, point))}", *point)
psrrs = dict(zip(jobs, pool.map(whatif, jobs)))
avalanche = {f"{quantity}_{device}": f"@n.xdut.x{device}.nsg13_hv_nmos[{quantity}]"
             for device in ("mc1", "mg2") for quantity in ("vds", "ids", "iavl")}
operating = dict(zip(points, pool.map(lambda point: probed(Path("cells/clqc.spice"), work / f"avalanche_{'_'.join(map(str, point))}",
                                                         *point, avalanche), points)))
with open(here / "whatif.txt", "w") as out:
    out.write("# benches/psrr.sp on copies of cells/clqc.spice that cannot be built, written by run.sh\n"
              "# hold_vcn and hold_vbp add 1 F from vcn to vss or from vbp to vdd, which holds the node still at 1 kHz "
              "and leaves its dc level alone; no_impact_* use a copy of the kit's hv model card with swimpact = 0 "
              "in the named devices (nmos is every nmos, all every device)\n"
              "condition copy psrr_db psrr_10khz_db psrr_100khz_db\n")
    for point in points:
        for name in ["schematic", *whatifs]:
            out.write(f"{label(*point)} {name} " + " ".join(f"{value:.2f}" for value in psrrs[(name, point)]) + "\n")
    out.write("\n# operating point of the schematic: vds (V), channel current ids (uA) and impact-ionization "
              "current iavl (nA) of mc1 and mg2\n")
    for point in points:
        figures = operating[point]
        out.write(f"{label(*point)}: " + ", ".join(
            f"{device} vds {figures['vds_' + device]:.3f} ids {figures['ids_' + device] * 1e6:.3f} "
            f"iavl {figures['iavl_' + device] * 1e9:.3f}" for device in ("mc1", "mg2")) + "\n")

# study variants against the schematic
netlists = {"schematic": Path("cells/clqc.spice")}
netlists.update({path.stem: path for path in sorted(here.glob("clqc_*.spice")) if path != split})
grid = [(corner, temperature, vdd) for corner in bench.CORNERS for temperature in (-40, 27, 125) for vdd in (3.0, 3.6)]
moved = ["mb3", "mb3c", "mb5", "mc1", "mc1b", "mg2", "mg2b"]

def devices(path):
    return {name: (model, float(width), float(length)) for name, model, width, length in
            re.findall(r"^x(m\w+)\s.*?(sg13_hv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u", path.read_text(), re.M)}

def grid_run(job):
    name, point = job
    path = netlists[name]
    folder = f"{name}_{'_'.join(map(str, point))}"
    watched = {}
    for device, (model, _, _) in devices(path).items():
        probe = f"@n.xdut.x{device}.n{model}"
        watched[f"sat_{device}"] = f"{probe}[vds] - {probe}[vdss]"
        if device in ("mc1", "mc1b", "mg2", "mg2b"):
            watched[f"vds_{device}"] = f"{probe}[vds]"
    return psrr(path, work / f"psrr_{folder}", *point), probed(path, work / f"dc_{folder}", *point, watched)

loop_points = [("ff", -40, 3.6, 0.15), ("ss", 125, 3.0, -0.15), ("tt", 27, 3.3, 0.0)]
loads = ("10p", "100p", "1n")

def loop_run(job):
    name, (corner, temperature, vdd, tolerance), load = job
    folder = work / f"loop_{name}_{corner}_{temperature}_{vdd}_{tolerance}_{load}"
    printed = bench.run("benches/loop.sp", folder, ["gain_db", "pm_deg", "settled"], corner=corner,
                        temperature=temperature, parameters={"vdd": vdd, "cload": load, "ibias_tol": tolerance},
                        cells={"clqc": netlists[name]})
    return printed

jobs = [(name, point) for name in netlists for point in grid]
results = dict(zip(jobs, pool.map(grid_run, jobs)))
loop_jobs = [(name, point, load) for name in netlists for point in loop_points for load in loads]
loops = dict(zip(loop_jobs, pool.map(loop_run, loop_jobs)))
wide_points = [(corner, temperature, vdd, tolerance) for corner in bench.CORNERS for temperature in (-40, 27, 125)
               for vdd in (3.0, 3.6) for tolerance in (-0.15, 0.15)]
wide_jobs = [(name, point, load) for name in ("schematic", "clqc_stacked") for point in wide_points for load in loads]
wide = dict(zip(wide_jobs, pool.map(loop_run, wide_jobs)))

def loop_text(printed):
    text = f"pm {printed['pm_deg']:.1f} deg, gbw {printed.get('gbw_mhz', float('nan')):.3f} MHz, "
    text += f"settled {printed['settled']:.0f}, cl_peak {printed.get('cl_peak_db', float('nan')):.2f} dB"
    return text

signed = {}
for line in (here / "values.csv").read_text().splitlines()[2:]:
    row, where = line.split(",")[:2]
    if row == "psrr_1k":
        words = dict(word.split("=") for word in where.split()[1:])
        signed[(where.split()[0], int(words["temp"]), float(words["vdd"]))] = float(line.split(",")[2])
if sorted(signed) != sorted(grid):
    sys.exit("values.csv does not hold the psrr_1k grid")
with open(here / "figures.txt", "w") as out:
    out.write("# benches/psrr.sp on cells/clqc.spice at every condition of psrr_1k (10 pF, nominal bias), written by "
              "run.sh: supply rejection in dB at 1, 10 and 100 kHz\n"
              "corner temp vdd " + " ".join(PSRR) + "\n")
    for point in grid:
        figures = results[("schematic", point)][0]
        if abs(figures[0] - signed[point]) > 1e-3:
            sys.exit(f"{label(*point)}: psrr_db {figures[0]} differs from the sign-off run's {signed[point]}")
        out.write(" ".join(map(str, point)) + " " + " ".join(f"{value:.2f}" for value in figures) + "\n")
    for k, name in enumerate(PSRR):
        least = min(grid, key=lambda point: results[("schematic", point)][0][k])
        out.write(f"# worst {name} {results[('schematic', least)][0][k]:.2f} at {label(*least)}\n")

# the row's floor from the specification, for the count of conditions under it
rows = {row["name"]: row for row in tomllib.loads(Path("signoff/clqc.limits.toml").read_text())["spec"]}
floor = rows["psrr_1k"]["min"]

base = devices(netlists["schematic"])
base_area = sum(width * length for _, width, length in base.values())
with open(here / "variants.txt", "w") as out:
    out.write("# study variants of cells/clqc.spice, written by run.sh. psrr and dc: benches/psrr.sp and benches/dc.sp "
              "over the psrr_1k grid (five corners, -40, 27 and 125 C, 3.0 and 3.6 V, 10 pF, nominal bias). loop: "
              "benches/loop.sp at 10 pF, 100 pF and 1 nF. area is the gate area W x L over the top-level devices, "
              "margin is vds less vdss\n")
    for name, path in netlists.items():
        cases = {point: results[(name, point)] for point in grid}
        values = sorted((figures[0], point) for point, (figures, _) in cases.items())
        under = [point for value, point in values if value < floor]
        tenk = min((figures[1], point) for point, (figures, _) in cases.items())
        mine = devices(path)
        added = [device for device in mine if device not in base]
        changed = [device for device in mine if device in base and mine[device] != base[device]]
        area = sum(width * length for _, width, length in mine.values()) - base_area
        currents = [dc["iq_ua"] - results[("schematic", point)][1]["iq_ua"] for point, (_, dc) in cases.items()]
        offsets = [dc["vos_mv"] for _, dc in cases.values()]
        iq = max((dc["iq_ua"], point) for point, (_, dc) in cases.items())
        out.write(f"\n{name}\n")
        out.write(f"  added {', '.join(added) or 'nothing'}{', resized ' + ', '.join(changed) if changed else ''}; "
                  f"gate area {area:+.1f} um2; iq against the schematic {min(currents):+.3f} to {max(currents):+.3f} uA, "
                  f"largest iq {iq[0]:.2f} uA at {label(*iq[1])}; vos {min(offsets):.3f} to {max(offsets):.3f} mV\n")
        out.write(f"  psrr_1k worst {values[0][0]:.2f} dB at {label(*values[0][1])}, {len(under)} of {len(grid)} under {floor:g} dB"
                  f"{': ' + ', '.join(label(*point) for point in under) if under else ''}; "
                  f"psrr 10 kHz worst {tenk[0]:.2f} dB at {label(*tenk[1])}\n")
        for device in moved:
            if device in mine:
                least = min((dc[f"sat_{device}"], point) for point, (_, dc) in cases.items())
                text = f"  margin {device} least {least[0]:.3f} V at {label(*least[1])}"
                if f"vds_{device}" in cases[("ff", 125, 3.6)][1]:
                    text += f", vds at ff 125 C 3.6 V {cases[('ff', 125, 3.6)][1]['vds_' + device]:.3f} V"
                out.write(text + "\n")
        others = min((dc[key], key[4:], point) for point, (_, dc) in cases.items() for key in dc
                     if key.startswith("sat_") and key[4:] not in moved + ["mpg", "mpg2"])
        out.write(f"  margin of the other devices (mpg and mpg2 aside) least {others[0]:.3f} V, {others[1]} at "
                  f"{label(*others[2])}\n")
        for point in loop_points:
            corner, temperature, vdd, tolerance = point
            texts = []
            for load in loads:
                printed = loops[(name, point, load)]
                texts.append(f"{load} " + loop_text(printed))
            out.write(f"  loop {label(corner, temperature, vdd)} bias {tolerance:+.2f}: " + "; ".join(texts) + "\n")
    out.write("\n# benches/loop.sp over five corners, -40, 27 and 125 C, 3.0 and 3.6 V, bias 15 % low and high: "
              "the worst of each figure and where\n")
    for name in ("schematic", "clqc_stacked"):
        out.write(f"{name}\n")
        for load in loads:
            runs = [(wide[(name, point, load)], point) for point in wide_points]
            pm = min((printed["pm_deg"], point) for printed, point in runs)
            peak = max((printed.get("cl_peak_db", -1e3), point) for printed, point in runs)
            gain = min((printed["gain_db"], point) for printed, point in runs)
            unsettled = sum(printed["settled"] < 1 for printed, _ in runs)
            text = (f"  {load}: pm {pm[0]:.1f} deg at {label(*pm[1][:3])} bias {pm[1][3]:+.2f}; "
                    f"cl_peak {peak[0]:.2f} dB at {label(*peak[1][:3])} bias {peak[1][3]:+.2f}; "
                    f"dc gain {gain[0]:.1f} dB; unsettled {unsettled} of {len(runs)}")
            if load == "1n":
                gbw = min((printed.get("gbw_mhz", 0), point) for printed, point in runs)
                text += f"; gbw {gbw[0]:.3f} MHz at {label(*gbw[1][:3])} bias {gbw[1][3]:+.2f}"
            out.write(text + "\n")
PY
