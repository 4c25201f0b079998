import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hulq import bench, ngspice

here = Path(sys.argv[1])
work = Path(sys.argv[2])
CELL = Path("cells/clqc.spice")
PAIR = Path("cells/clqc_pair.spice")
WORKERS = 3

TARGET = 90.0
NOMINAL = ("tt", 27)
WORST = ("ss", 125)
GRID = [(corner, temperature) for corner in bench.CORNERS for temperature in (27, 125)]
LOOPS = [("ff", -40, 3.6, 0.15), ("ss", 125, 3.0, -0.15), ("tt", 27, 3.3, 0.0)]
LOADS = ("10p", "1n")
FIGURES = ("vn_nv", "vn_10hz_nv", "vn_100khz_nv", "vn_rms_uv")

SHEET = 260.0
BOLTZMANN = 1.380649e-23
BYPASS_SIDE = 26
BYPASSED = ("mpg", "mpg2")
DEGENERATION = {"mp1a": 200e3, "mp1b": 200e3, "mpg": 100e3, "mpg2": 100e3}

GROUPS = [
    ("pair", ["xpair.xa1", "xpair.xa2", "xpair.xb1", "xpair.xb2", "xpair.xd1", "xpair.xd2"]),
    ("sinks", ["xms1", "xms2"]),
    ("first-stage mirror", ["xmp1a", "xmp1b"]),
    ("damping mirror", ["xmpg", "xmpg2"]),
    ("damping sinks", ["xmd", "xmr"]),
    ("cascodes", ["xmc1", "xmc2", "xmg2", "xmpgc", "xmpoc"]),
    ("second stage", ["xmn2", "xmp2a", "xmp2b", "xmn3"]),
    ("output", ["xmpl", "xmnl"]),
    ("bias", ["xmb0", "xmb1", "xmb2", "xmb3", "xmb4", "xmt", "xrb"]),
]
SCALED = {"pair": ["xa1", "xa2", "xb1", "xb2", "xd1", "xd2"], "sinks": ["ms1", "ms2"],
          "first-stage mirror": ["mp1a", "mp1b"], "damping mirror": ["mpg", "mpg2"], "damping sinks": ["md", "mr"]}
TRIMMED = ("sinks", "damping sinks")


def group_of(device):
    for group, members in GROUPS:
        if device in members:
            return group
    if device.startswith(("xcm1.", "xcm2")):
        return "compensation"
    if device.startswith(("xrs", "xcs")):
        return "degeneration"
    sys.exit(f"no group for {device}")


def parallel(function, jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


# noise of every device at 1 kHz

SOURCE = re.compile(r"^onoise_\w\.xdut\.(.+)\.(nsg13_hv_[np]mos|nr1|r1)(?:[_ ](.*))?$")
FLICKER = ("flicker", "body 1/f noise", "1overf")
THERMAL = ("idid", "ididedge")


def read_raw(path):
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    start = lines.index("Variables:")
    names = [lines[start + 1 + index].split("\t")[2] for index in range(count)]
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    return names, np.array(values).reshape(points, count)


def contributions(folder, corner, temperature, cells=None):
    """the bench's figures and the input-referred power of each device's flicker, channel
    thermal and other sources at 1 kHz, in nV^2/Hz"""
    text = bench.render("benches/noise.sp", corner=corner, temperature=temperature, cells=cells)
    sweep = "noise v(out) vin dec 20 10 100k\n"
    if sweep not in text or "setplot noise1\n" not in text:
        sys.exit("benches/noise.sp no longer has the sweep or the plot that this study reads")
    text = text.replace(sweep, sweep.replace("\n", " 1\n"))
    text = text.replace("setplot noise1\n", "setplot noise1\nset filetype=ascii\nwrite contributions.raw\n", 1)
    printed = ngspice.simulate(text, folder, ["vn_nv"], name="noise.sp")

    names, data = read_raw(Path(folder) / "contributions.raw")
    rows = {}
    for frequency in (100.0, 1e3):
        row = data[np.argmin(abs(np.log(data[:, 0] / frequency)))]
        if abs(row[0] / frequency - 1) > 1e-6:
            sys.exit(f"{folder}: no point of the sweep at {frequency:g} Hz")
        rows[frequency] = row
    spectra = {}
    for frequency, row in rows.items():
        gain = row[names.index("onoise_spectrum")] / row[names.index("inoise_spectrum")]
        devices = {}
        for name, value in zip(names, row):
            match = SOURCE.match(name)
            if not match or match.group(3) is None:
                continue
            kind = "flicker" if match.group(3) in FLICKER else "thermal" if match.group(3) in THERMAL else "other"
            parts = devices.setdefault(match.group(1), {"flicker": 0.0, "thermal": 0.0, "other": 0.0})
            parts[kind] += (value / gain * 1e9) ** 2
        spectra[frequency] = devices
    # a source in the wrong class shows in the spectrum: flicker power falls about tenfold from
    # 100 hz to 1 khz, channel thermal power stays
    rises = {kind: sum(parts[kind] for parts in spectra[100.0].values())
             / sum(parts[kind] for parts in spectra[1e3].values()) for kind in ("flicker", "thermal")}
    if not (5 < rises["flicker"] < 20 and 0.8 < rises["thermal"] < 1.25):
        sys.exit(f"{folder}: from 1 kHz to 100 Hz the flicker power rises {rises['flicker']:.2f} times and the "
                 f"thermal {rises['thermal']:.2f} times, which is not flicker and thermal noise")
    printed["flicker_rise"] = rises["flicker"]
    printed["thermal_rise"] = rises["thermal"]
    return printed, spectra[1e3]


def total(devices):
    return sum(sum(parts.values()) for parts in devices.values())


def group_powers(devices, kind=None):
    powers = {}
    for device, parts in devices.items():
        group = group_of(device)
        powers[group] = powers.get(group, 0.0) + (parts[kind] if kind else sum(parts.values()))
    return powers


def contributor_table(title, printed, devices):
    power = total(devices)
    error = math.sqrt(power) / printed["vn_nv"] - 1
    if abs(error) > 0.01:
        sys.exit(f"{title}: the devices sum to {math.sqrt(power):.2f} nV/rtHz against the bench's {printed['vn_nv']:.2f}")
    lines = [f"# {title}",
             f"# bench vn_nv {printed['vn_nv']:.2f} nV/rtHz, sum of the devices {math.sqrt(power):.2f} ({error * 100:+.3f} %)",
             f"# from 1 kHz to 100 Hz the flicker power of every device rises {printed['flicker_rise']:.2f} times, "
             f"the channel thermal {printed['thermal_rise']:.3f} times",
             "# group device total_nv share_pct flicker_nv thermal_nv other_nv"]
    groups = {}
    for device in devices:
        groups.setdefault(group_of(device), []).append(device)
    order = sorted(groups, key=lambda group: -sum(sum(devices[device].values()) for device in groups[group]))
    for group in order:
        for device in sorted(groups[group], key=lambda device: -sum(devices[device].values())):
            parts = devices[device]
            share = sum(parts.values()) / power * 100
            if share < 0.01:
                continue
            lines.append(f"{group.replace(' ', '_')} {device} {math.sqrt(sum(parts.values())):.2f} {share:.2f} "
                         f"{math.sqrt(parts['flicker']):.2f} {math.sqrt(parts['thermal']):.2f} {math.sqrt(parts['other']):.2f}")
    lines.append("# by group (devices under 0.01 % are left out above and counted here)")
    for group in order:
        parts = {kind: sum(devices[device][kind] for device in groups[group]) for kind in ("flicker", "thermal", "other")}
        lines.append(f"{group.replace(' ', '_')} all {math.sqrt(sum(parts.values())):.2f} {sum(parts.values()) / power * 100:.2f} "
                     f"{math.sqrt(parts['flicker']):.2f} {math.sqrt(parts['thermal']):.2f} {math.sqrt(parts['other']):.2f}")
    kinds = {kind: sum(parts[kind] for parts in devices.values()) for kind in ("flicker", "thermal", "other")}
    lines.append("# every device: " + ", ".join(f"{kind} {math.sqrt(value):.2f} nV/rtHz ({value / power * 100:.1f} %)"
                                                 for kind, value in kinds.items()))
    return "\n".join(lines) + "\n"


# operating point

INSTANCE = re.compile(r"^x(m\w+)\s.*?(sg13_hv_[np]mos)", re.M)
QUANTITIES = ("ids", "vds", "vdss", "gm", "gmb", "cgg", "cjd", "cgdol")


def operating_point(folder, cells=None, corner="tt", temperature=27, parameters=None, sections=None):
    cell = (cells or {}).get("clqc", CELL)
    found = INSTANCE.findall(Path(cell).read_text()) + [("pair.xa1", "sg13_hv_pmos"), ("pair.xb1", "sg13_hv_pmos")]
    lines = ["op"]
    labels = []
    for name, model in found:
        label = name.replace("pair.x", "pair_")
        device = f"@n.xdut.x{name}.n{model}"
        lines += [f"let {quantity}_{label} = abs({device}[{quantity}])" for quantity in QUANTITIES]
        lines.append("print " + " ".join(f"{quantity}_{label}" for quantity in QUANTITIES))
        labels.append(label)
    text = bench.render("benches/noise.sp", corner=corner, temperature=temperature, parameters=parameters or {},
                        cells=cells, sections=sections)
    text = re.sub(r"^\.control$.*^\.endc$", "\n".join([".control", *lines, ".endc"]), text, flags=re.S | re.M)
    printed = ngspice.simulate(text, folder, [f"ids_{label}" for label in labels], name="op.sp")
    return {label: {quantity: printed[f"{quantity}_{label}"] for quantity in QUANTITIES} for label in labels}


def margin(point, label):
    return point[label]["vds"] - point[label]["vdss"]


# netlists

def design_lines():
    """device lines keyed as SCALED names them: without the x in the cell, with it in the pair"""
    lines = {}
    for line in CELL.read_text().splitlines():
        if line.startswith("xm"):
            lines[line.split()[0][1:]] = line
    for line in PAIR.read_text().splitlines():
        if line.lower().startswith("x") and "sg13_hv" in line:
            lines[line.split()[0].lower()] = line
    return lines


def size_of(line):
    width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
    length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
    return width, length, int(re.search(r"\bng=(\d+)", line).group(1))


def set_size(line, width, length, fingers):
    line = re.sub(r"\bw=\S+", f"w={width:.4g}u", line)
    line = re.sub(r"\bl=\S+", f"l={length:.4g}u", line)
    return re.sub(r"\bng=\d+", f"ng={fingers}", line)


def scaled_size(line, factor):
    """W and L times the square root of the area factor, keeping the finger width where the
    finger count can follow and the finger stays within 10 um"""
    width, length, fingers = size_of(line)
    scale = math.sqrt(factor)
    count = round(fingers * scale)
    if count > fingers and width / fingers <= 10:
        return width * count / fingers, length * count / fingers, count
    return width * scale, length * scale, max(fingers, math.ceil(width * scale / 10))


def build(folder, stem, sizes, degeneration=None, bypassed=BYPASSED):
    """a copy of the cell (and of the pair where it changes) with new sizes, and with an rppd
    source resistor, bypassed for the damping mirror, where asked"""
    folder.mkdir(parents=True, exist_ok=True)
    note = f"* study variant {stem} of cells/{{}}, written by runs/clqc_noise/run.sh; not the design"
    lines = CELL.read_text().splitlines()
    lines[0] = note.format("clqc.spice")
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].startswith("xm"):
            continue
        name = words[0][1:]
        if name in sizes:
            line = set_size(line, *sizes[name])
        if degeneration and name in degeneration:
            words = line.split()
            words[3] = f"s{name}"
            line = " ".join(words)
            line += f"\nxrs{name} vdd s{name} vss rppd w=0.5u l={degeneration[name] / SHEET * 0.5:.4g}u"
            if name in bypassed:
                line += f"\nxcs{name} s{name} vdd cap_cmim w={BYPASS_SIDE}u l={BYPASS_SIDE}u"
        lines[index] = line
    cells = {"clqc": folder / f"clqc_{stem}.spice"}
    cells["clqc"].write_text("\n".join(lines) + "\n")
    if any(name in sizes for name in SCALED["pair"]):
        lines = PAIR.read_text().splitlines()
        lines[0] = note.format("clqc_pair.spice")
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() in sizes:
                lines[index] = set_size(line, *sizes[words[0].lower()])
        cells["clqc_pair"] = folder / f"clqc_pair_{stem}.spice"
        cells["clqc_pair"].write_text("\n".join(lines) + "\n")
    return cells


def trim(stem, sizes, group, target, degeneration=None):
    """the length of a mirror of mb0 bisected until its current at tt, 27 C is the design's,
    since a longer device of the same W/L carries a few percent more"""
    names = SCALED[group]
    width, length, fingers = sizes[names[0]]
    low, high = length * 0.8, length * 1.2
    for step in range(12):
        middle = (low + high) / 2
        trial = {**sizes, **{name: (width, middle, fingers) for name in names}}
        folder = work / f"trim_{stem}_{group.replace(' ', '_')}_{step}"
        point = operating_point(folder, build(folder, stem, trial, degeneration))
        current = sum(point[name]["ids"] for name in names) / len(names)
        low, high = (middle, high) if current > target else (low, middle)
    return {name: (width, round((low + high) / 2, 2), fingers) for name in names}


# allocation of gate area

def allocate(powers, areas, budget):
    """area factors k that minimise the added area sum A (k - 1) with sum P / k within the
    budget: k proportional to sqrt(P / A), and none below 1"""
    free = set(powers)
    while free:
        room = budget - sum(powers[group] for group in powers if group not in free)
        if room <= 0:
            return None
        weight = sum(math.sqrt(powers[group] * areas[group]) for group in free)
        factors = {group: weight / room * math.sqrt(powers[group] / areas[group]) for group in free}
        low = [group for group in free if factors[group] < 1]
        if not low:
            return {**{group: 1.0 for group in powers}, **factors}
        free -= set(low)
    return None


def realised(sizes, lines, group):
    if not all(name in sizes for name in SCALED[group]):
        return 1.0
    return (sum(sizes[name][0] * sizes[name][1] for name in SCALED[group])
            / sum(size_of(lines[name])[0] * size_of(lines[name])[1] for name in SCALED[group]))


def plan_rows(powers, areas, factors, sizes, lines):
    rows = ["# group flicker_nv area_um2 k_planned k_drawn area_after_um2 flicker_after_nv sizes (W/L um, fingers)"]
    after = 0.0
    for group in powers:
        drawn = realised(sizes, lines, group)
        after += powers[group] / drawn
        shown = ", ".join(f"{name} {sizes[name][0]:.4g}/{sizes[name][1]:.4g} ng={sizes[name][2]}" for name in SCALED[group]
                          if name in sizes and not name.startswith("xd")) or "unchanged"
        rows.append(f"{group.replace(' ', '_')} {math.sqrt(powers[group]):.1f} {areas[group]:.0f} {factors[group]:.2f} "
                    f"{drawn:.2f} {areas[group] * drawn:.0f} {math.sqrt(powers[group] / drawn):.1f} {shown}")
    return rows, after


def plan_sizes(lines, factors):
    return {name: scaled_size(lines[name], factors[group]) for group in factors if factors[group] > 1
            for name in SCALED[group]}


def pole(gm, capacitance):
    return gm / (2 * math.pi * capacitance) / 1e6


def loop(folder, cells, corner, temperature, vdd, tolerance, load, sections=None):
    return bench.run("benches/loop.sp", folder, ["pm_deg", "gbw_mhz", "settled"], corner=corner, temperature=temperature,
                     parameters={"vdd": vdd, "ibias_tol": tolerance, "cload": load}, cells=cells, sections=sections)


def loop_text(figures):
    return (f"{figures['pm_deg']:.1f} {figures['gbw_mhz']:.3f} {figures['settled']:.0f} "
            f"{figures.get('cl_peak_db', float('nan')):.2f} {figures.get('gain_margin_db', float('nan')):.1f}")


def noise_only(folder, cells, corner, temperature):
    return bench.run("benches/noise.sp", folder, list(FIGURES), corner=corner, temperature=temperature, cells=cells)


def dc(folder, cells):
    return bench.run("benches/dc.sp", folder, ["iq_ua", "vos_mv"], cells=cells)


lines = design_lines()
design = {"clqc": CELL}

# contributors at the nominal and the worst condition
(nominal, nominal_devices), (worst, worst_devices) = parallel(
    contributions, [(work / f"contributions_{corner}_{temperature}", corner, temperature) for corner, temperature in (NOMINAL, WORST)])
with open(here / "contributors.txt", "w") as out:
    out.write("# input-referred noise density at 1 kHz of the unity-gain buffer by device, 3.3 V, 10 pF, from\n"
              "# benches/noise.sp with a summary per device. flicker holds both PSP flicker sources and the\n"
              "# 1/f part of rppd and cap_cmim, thermal the channel sources idid and ididedge, and other the\n"
              "# rest, nearly all of it PSP's igig source, which is white here. share is of the power.\n\n")
    out.write(contributor_table("tt, 27 C, 3.3 V, 10 pF", nominal, nominal_devices) + "\n")
    out.write(contributor_table("ss, 125 C, 3.3 V, 10 pF, the worst condition of noise_1k", worst, worst_devices))

# probes, one change each
wide = {name: (2 * size_of(lines[name])[0], size_of(lines[name])[1], 2 * size_of(lines[name])[2]) for name in SCALED["pair"]}
probes = [
    ("damping mirror W and L times 2", {name: scaled_size(lines[name], 4) for name in SCALED["damping mirror"]}, None, ()),
    ("damping mirror 100 kOhm without bypass", {}, {"mpg": 100e3, "mpg2": 100e3}, ()),
    ("damping mirror 40 kOhm", {}, {"mpg": 40e3, "mpg2": 40e3}, BYPASSED),
    ("damping mirror 100 kOhm", {}, {"mpg": 100e3, "mpg2": 100e3}, BYPASSED),
    ("damping mirror 150 kOhm", {}, {"mpg": 150e3, "mpg2": 150e3}, BYPASSED),
    ("first-stage mirror 200 kOhm", {}, {"mp1a": 200e3, "mp1b": 200e3}, ()),
    ("pair twice as wide, L kept", wide, None, ()),
    ("both mirrors degenerated as in plan b", {}, DEGENERATION, BYPASSED),
]
probe_cells = [build(work / f"probe_{index}", f"probe_{index}", sizes, degeneration, bypassed)
               for index, (label, sizes, degeneration, bypassed) in enumerate(probes)]
probe_noise = parallel(contributions, [(work / f"probe_{index}_noise", *WORST, cells) for index, cells in enumerate(probe_cells)])
points = parallel(operating_point, [(work / f"op_{index}", cells, *WORST) for index, cells in enumerate([design] + probe_cells)])
point = points[0]
loop_jobs = [(work / f"loop_{index}_{corner}_{temperature}_{load}", cells, corner, temperature, vdd, tolerance, load)
             for index, cells in enumerate([design] + probe_cells) for corner, temperature, vdd, tolerance in LOOPS
             for load in LOADS]
loops = dict(zip([job[0].name for job in loop_jobs], parallel(loop, loop_jobs)))


def loop_rows(index):
    return [f"  {corner} {temperature} C {vdd} V bias {tolerance:+.2f} {load}: "
            + loop_text(loops[f"loop_{index}_{corner}_{temperature}_{load}"])
            for corner, temperature, vdd, tolerance in LOOPS for load in LOADS]


with open(here / "probes.txt", "w") as out:
    out.write("# one change at a time on cells/clqc.spice: vn_nv and the damping mirror's flicker at ss, 125 C,\n"
              "# 3.3 V, 10 pF, the saturation margin of mpg there (vds - vdss), and the loop bench at 10 pF and\n"
              "# 1 nF as pm_deg gbw_mhz settled cl_peak_db gain_margin_db. resistors are rppd, 0.5 um wide at\n"
              f"# {SHEET:.0f} Ohm/sq, in the source of each device of the mirror, with the body at vdd. the damping\n"
              f"# mirror's resistors are bypassed by a {BYPASS_SIDE} um cap_cmim each unless the label says otherwise.\n\n")
    for index, label in enumerate(["design"] + [probe[0] for probe in probes]):
        printed, devices = (worst, worst_devices) if index == 0 else probe_noise[index - 1]
        mirror = math.sqrt(group_powers(devices, "flicker")["damping mirror"])
        out.write(f"{label}: vn_nv {printed['vn_nv']:.1f}, damping mirror flicker {mirror:.1f} nV/rtHz, "
                  f"mpg margin {margin(points[index], 'mpg'):+.3f} V\n")
        out.write("\n".join(loop_rows(index)) + "\n\n")

# plan a, gate area alone
flicker = group_powers(worst_devices, "flicker")
powers_a = {group: flicker[group] for group in SCALED}
areas = {group: sum(size_of(lines[name])[0] * size_of(lines[name])[1] for name in SCALED[group]) for group in SCALED}
rest_a = total(worst_devices) - sum(powers_a.values())
factors_a = allocate(powers_a, areas, TARGET ** 2 - rest_a)
if factors_a is None:
    sys.exit("plan a: the rest alone exceeds the target")
sizes_a = plan_sizes(lines, factors_a)

# plan b, both mirrors degenerated, gate area for the rest
degenerated, degenerated_devices = probe_noise[-1]
flicker_b = group_powers(degenerated_devices, "flicker")
powers_b = {group: flicker_b[group] for group in ("pair", "sinks", "damping sinks")}
rest_b = total(degenerated_devices) - sum(powers_b.values())
factors_b = allocate(powers_b, {group: areas[group] for group in powers_b}, TARGET ** 2 - rest_b)
if factors_b is None:
    sys.exit("plan b: the rest alone exceeds the target")
sizes_b = plan_sizes(lines, factors_b)

# trimmed lengths of the nmos sinks, then the variants
nominal_point = operating_point(work / "op_design_nominal", design)
targets = {group: sum(nominal_point[name]["ids"] for name in SCALED[group]) / 2 for group in TRIMMED}
jobs = [(stem, sizes, group, targets[group], degeneration)
        for stem, sizes, degeneration in (("area", sizes_a, None), ("degenerated", sizes_b, DEGENERATION))
        for group in TRIMMED if SCALED[group][0] in sizes]
for job, trimmed in zip(jobs, parallel(trim, jobs)):
    job[1].update(trimmed)
variants = {"area": build(here, "area", sizes_a), "degenerated": build(here, "degenerated", sizes_b, DEGENERATION)}

# plan
temperature = WORST[1] + 273.15
gm1 = point["pair_a1"]["gm"] * 2
with open(here / "plan.txt", "w") as out:
    out.write(f"# noise_1k at its worst condition, ss, 125 C, 3.3 V, 10 pF (contributors.txt): {worst['vn_nv']:.1f} nV/rtHz\n"
              f"# against a target of {TARGET:.0f}. flicker of the five groups below is {math.sqrt(sum(powers_a.values())):.1f} "
              f"nV/rtHz of it, everything else {math.sqrt(rest_a):.1f}.\n"
              "# a group's flicker power is taken as falling with 1/k for k times the gate area at the same W/L\n"
              "# and current, its thermal and other noise as staying, and k as proportional to sqrt(P/A), the\n"
              "# least added area for sum P/k within the budget. the pair's area counts its two dummies.\n\n")

    rows, after = plan_rows(powers_a, areas, factors_a, sizes_a, lines)
    out.write("plan a, gate area alone\n" + "\n".join(rows) + "\n")
    added = sum(areas[group] * (realised(sizes_a, lines, group) - 1) for group in SCALED)
    out.write(f"predicted vn_nv {math.sqrt(rest_a + after):.1f}, added gate area {added:.0f} um2 "
              f"(the five groups hold {sum(areas.values()):.0f} um2 now)\n")

    # mirror poles, gm over the gates, the drain junction and the gate-drain overlap on the node
    gate = lambda label: point[label]["cgg"]
    drain = lambda label: point[label]["cjd"] + point[label]["cgdol"]
    damping = gate("mpg") + gate("mpg2") + drain("mpgc") + drain("mg2")
    first = gate("mp1a") + gate("mp1b") + drain("mc1") + point["mp1a"]["cjd"]
    k_damping = realised(sizes_a, lines, "damping mirror")
    k_first = realised(sizes_a, lines, "first-stage mirror")
    out.write(f"mirror poles at ss, 125 C (gm over the gates, drain junctions and overlaps on the node): dgc "
              f"{pole(point['mpg']['gm'], damping):.0f} MHz now, {pole(point['mpg']['gm'], damping + (k_damping - 1) * (gate('mpg') + gate('mpg2'))):.1f} MHz "
              f"in plan a; m {pole(point['mp1a']['gm'], first):.0f} MHz now, "
              f"{pole(point['mp1a']['gm'], first + (k_first - 1) * (gate('mp1a') + gate('mp1b'))):.1f} MHz in plan a. "
              f"the 10 pF crossing lies at {min(loops[f'loop_0_{c}_{t}_10p']['gbw_mhz'] for c, t, _, _ in LOOPS):.2f} to "
              f"{max(loops[f'loop_0_{c}_{t}_10p']['gbw_mhz'] for c, t, _, _ in LOOPS):.2f} MHz (probes.txt, design).\n\n")

    out.write("source degeneration with rppd (body of the device at vdd, so the factor is 1 + (gm + gmb) R)\n")
    for names, resistance in ((("mp1a", "mp1b"), DEGENERATION["mp1a"]), (("mpg", "mpg2"), DEGENERATION["mpg"])):
        device = point[names[0]]
        conductance = device["gm"] + device["gmb"]
        loop_gain = conductance * resistance
        resistor = math.sqrt(4 * BOLTZMANN * temperature / resistance) * loop_gain / (1 + loop_gain) / gm1 * 1e9
        window = margin(point, names[0]) / device["ids"]
        group = "first-stage mirror" if names[0] == "mp1a" else "damping mirror"
        before = math.sqrt(flicker[group] / 2)
        after = math.sqrt(flicker_b[group] / 2)
        out.write(f"{names[0]}, {names[1]}: {resistance / 1e3:.0f} kOhm ({resistance / SHEET * 0.5:.0f} um x 0.5 um), drop "
                  f"{device['ids'] * resistance:.2f} V at {device['ids'] * 1e6:.2f} uA, (gm + gmb) R {loop_gain:.2f}, "
                  f"flicker of each {before:.1f} -> {before / (1 + loop_gain):.1f} nV/rtHz by the rule and {after:.1f} in the "
                  f"probe, resistor thermal {resistor:.1f} nV/rtHz each by the rule. the saturation margin "
                  f"{margin(point, names[0]):.3f} V allows {window / 1e3:.0f} kOhm before {names[0]} leaves saturation.\n")
    out.write(f"the damping mirror's resistors are bypassed by a {BYPASS_SIDE} um cap_cmim each (about 1 pF), so that the "
              "mirror keeps its pole at the frequencies of the inner loops. 100 kOhm is beyond the saturation window, "
              "where the rule no longer holds, so plan b takes both mirrors from the probe.\n\n")

    rows, after = plan_rows(powers_b, {group: areas[group] for group in powers_b}, factors_b, sizes_b, lines)
    out.write(f"plan b, both mirrors degenerated (probe 'both mirrors degenerated', vn_nv {degenerated['vn_nv']:.1f}, "
              f"everything outside the three groups {math.sqrt(rest_b):.1f} nV/rtHz), gate area for the rest\n")
    out.write("\n".join(rows) + "\n")
    added = sum(areas[group] * (realised(sizes_b, lines, group) - 1) for group in powers_b)
    resistor_area = sum(value / SHEET * 0.5 * 0.5 for value in DEGENERATION.values())
    out.write(f"predicted vn_nv {math.sqrt(rest_b + after):.1f}, added gate area {added:.0f} um2, rppd body "
              f"{resistor_area:.0f} um2 in four strips, cap_cmim {len(BYPASSED) * BYPASS_SIDE ** 2} um2 in two plates\n")

# variants at every condition of noise_1k, the loop rows and the dc bench
signoff = {(row["where"].split()[0], int(row["where"].split("temp=")[1].split()[0])): float(row["value"])
           for row in csv.DictReader(open(here / "values.csv").readlines()[1:]) if row["row"] == "noise_1k"}
names = list(variants)
noise_jobs = [(work / f"noise_{stem}_{corner}_{temperature}", cells, corner, temperature)
              for stem, cells in [("design", design), *variants.items()] for corner, temperature in GRID]
noise = dict(zip([job[0].name for job in noise_jobs], parallel(noise_only, noise_jobs)))
loop_jobs = [(work / f"loop_{stem}_{corner}_{temperature}_{load}", variants[stem], corner, temperature, vdd, tolerance, load)
             for stem in names for corner, temperature, vdd, tolerance in LOOPS for load in LOADS]
loops.update(zip([job[0].name for job in loop_jobs], parallel(loop, loop_jobs)))
operating = dict(zip(["design"] + names, [nominal_point] + parallel(
    operating_point, [(work / f"op_{stem}_nominal", variants[stem]) for stem in names])))
statics = dict(zip(["design"] + names, parallel(dc, [(work / f"dc_{stem}", cells) for stem, cells in
                                                      [("design", design)] + list(variants.items())])))
remains = dict(zip(names, parallel(contributions, [(work / f"contributions_{stem}", *WORST, variants[stem]) for stem in names])))

# headroom of the degenerated damping mirror over the device and resistor corners
grid = [(corner, temperature, vdd, tolerance, resistor) for corner in bench.CORNERS for temperature in (-40, 125)
        for vdd, tolerance in ((3.0, -0.15), (3.6, 0.15)) for resistor in ("bcs", "typ", "wcs")]
headroom = parallel(lambda corner, temperature, vdd, tolerance, resistor: operating_point(
    work / f"headroom_{corner}_{temperature}_{vdd}_{resistor}", variants["degenerated"], corner, temperature,
    {"vdd": vdd, "ibias_tol": tolerance}, {"RES": f"res_{resistor}"}), grid)
least = min(range(len(grid)), key=lambda index: headroom[index]["mpg"]["vds"])
tight_at = grid[least]
tight = parallel(loop, [(work / f"loop_tight_{load}", variants["degenerated"], *tight_at[:4], load,
                         {"RES": f"res_{tight_at[4]}"}) for load in LOADS])

with open(here / "figures.txt", "w") as out:
    out.write("# benches/noise.sp on cells/clqc.spice at every condition of noise_1k (3.3 V, 10 pF), written by\n"
              "# run.sh: input-referred density in nV/rtHz at 1 kHz, 10 Hz and 100 kHz, and uV rms from 10 Hz to 100 kHz\n"
              "corner temp " + " ".join(FIGURES) + "\n")
    for corner, temperature in GRID:
        figures = noise[f"noise_design_{corner}_{temperature}"]
        if abs(figures["vn_nv"] / signoff[(corner, temperature)] - 1) > 1e-4:
            sys.exit(f"{corner} {temperature} C: vn_nv {figures['vn_nv']} differs from the sign-off run's")
        out.write(f"{corner} {temperature} " + " ".join(f"{figures[name]:.4g}" for name in FIGURES) + "\n")
    for name in FIGURES:
        worst_at = max(GRID, key=lambda point: noise[f"noise_design_{point[0]}_{point[1]}"][name])
        out.write(f"# worst {name} {noise[f'noise_design_{worst_at[0]}_{worst_at[1]}'][name]:.4g} at {worst_at[0]} {worst_at[1]} C\n")

with open(here / "variants.txt", "w") as out:
    out.write("# study variants of cells/clqc.spice written by run.sh: area (clqc_area.spice, clqc_pair_area.spice)\n"
              "# from plan a and degenerated (clqc_degenerated.spice, clqc_pair_degenerated.spice) from plan b,\n"
              "# with the lengths of the nmos sinks trimmed to the design's current at tt, 27 C.\n\n")
    out.write("# vn_nv at every condition of noise_1k (3.3 V, 10 pF); the design's from values.csv\n"
              "corner temp design " + " ".join(names) + "\n")
    for corner, temperature in GRID:
        out.write(f"{corner} {temperature} {signoff[(corner, temperature)]:.1f} "
                  + " ".join(f"{noise[f'noise_{stem}_{corner}_{temperature}']['vn_nv']:.1f}" for stem in names) + "\n")
    out.write("worst - " + f"{max(signoff.values()):.1f} " + " ".join(
        f"{max(noise[f'noise_{stem}_{c}_{t}']['vn_nv'] for c, t in GRID):.1f}" for stem in names) + "\n\n")

    out.write("# loop bench: pm_deg gbw_mhz settled cl_peak_db gain_margin_db\n")
    for corner, temperature, vdd, tolerance in LOOPS:
        for load in LOADS:
            out.write(f"{corner} {temperature} C {vdd} V bias {tolerance:+.2f} {load}\n")
            out.write(f"  design {loop_text(loops[f'loop_0_{corner}_{temperature}_{load}'])}\n")
            for stem in names:
                out.write(f"  {stem} {loop_text(loops[f'loop_{stem}_{corner}_{temperature}_{load}'])}\n")
    out.write("\n# dc bench at tt, 27 C, 3.3 V: iq_ua vos_mv\n")
    for stem, figures in statics.items():
        out.write(f"{stem} {figures['iq_ua']:.2f} {figures['vos_mv']:.3f}\n")

    out.write("\n# drain currents at tt, 27 C against the design, every device that moved by more than 0.5 %\n")
    for stem in names:
        moved = [(label, operating[stem][label]["ids"] / operating["design"][label]["ids"] - 1)
                 for label in operating["design"]]
        largest = max(moved, key=lambda item: abs(item[1]))
        shown = ", ".join(f"{label} {change * 100:+.2f} %" for label, change in moved if abs(change) > 0.005) or "none"
        out.write(f"{stem}: {shown}; largest {largest[0]} {largest[1] * 100:+.2f} %\n")
    out.write("saturation margin (vds - vdss, V) at tt, 27 C: " + "; ".join(
        f"{stem} " + " ".join(f"{label} {margin(operating[stem], label):.3f}" for label in ("ms2", "md", "mpg", "mpg2", "mp1a", "mc1"))
        for stem in ["design"] + names) + "\n")

    out.write("\n# what remains at ss, 125 C, 3.3 V, 10 pF by group: total_nv flicker_nv\n")
    for stem in names:
        printed, devices = remains[stem]
        every = group_powers(devices)
        flickers = group_powers(devices, "flicker")
        out.write(f"{stem} (vn_nv {printed['vn_nv']:.1f}): " + ", ".join(
            f"{group} {math.sqrt(every[group]):.1f} {math.sqrt(flickers[group]):.1f}"
            for group in sorted(every, key=lambda group: -every[group]) if every[group] > 1) + "\n")

    out.write("\n# degenerated: drain-source voltage of mpg over every device corner, -40 and 125 C, 3.0 V with the\n"
              "# bias low and 3.6 V with it high, and every resistor corner; the least, and the loop there\n")
    ordered = sorted(range(len(grid)), key=lambda index: headroom[index]["mpg"]["vds"])
    for index in ordered[:4] + ordered[-1:]:
        corner_, temperature_, vdd_, tolerance_, resistor_ = grid[index]
        values = headroom[index]
        out.write(f"{corner_} {temperature_} C {vdd_} V bias {tolerance_:+.2f} res_{resistor_}: vds_mpg {values['mpg']['vds']:.3f} V, "
                  f"margin {margin(values, 'mpg'):+.3f} V, mpg2/mpg {values['mpg2']['ids'] / values['mpg']['ids']:.4f}\n")
    corner, temperature, vdd, tolerance, resistor = tight_at
    for load, figures in zip(LOADS, tight):
        out.write(f"loop at {corner} {temperature} C {vdd} V bias {tolerance:+.2f} res_{resistor} {load}: {loop_text(figures)}\n")
