import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hulq import bench, montecarlo

here = Path(sys.argv[1])
work = Path(sys.argv[2])
SIZED = work / "sized.spice"
MENDED = work / "mended.spice"
WORKERS = 7

LOOP = Path("benches/loop.sp")
FIGURES = ("cl_peak_db", "gain_margin_db", "settled", "step_late_pct")
CONDITIONS = [("tt", None, 27, 3.3, 0.0), ("ff", None, 125, 3.0, -0.15),
              ("ss", {"RES": "res_bcs", "CAP": "cap_bcs"}, 125, 3.0, -0.15), ("ss", None, -40, 3.0, -0.15)]
OFFSETS = [("tt", 125, 3.6, 0.0), ("tt", -40, 3.0, 0.0)]


def net(node):
    return node.split("__")[0]


def instances(path, drain, gate):
    return [line.split() for line in path.read_text().splitlines()
            if line.startswith("X") and net(line.split()[1]) == drain and net(line.split()[2]) == gate]


def variant(name, wiring=(), copies=(), dropped=()):
    """the sized design's extracted netlist without the wiring capacitors that touch the named
    nets, with more fingers copied from those of the named (drain, gate) devices, and with some
    of the named devices' fingers left out"""
    source = SIZED.read_text().splitlines()
    added = []
    for drain, gate, count in copies:
        finger = instances(SIZED, drain, gate)[0]
        added += [" ".join([f"{finger[0]}c{index}"] + finger[1:]) for index in range(count)]
    gone = {finger[0] for drain, gate, count in dropped for finger in instances(SIZED, drain, gate)[:count]}
    lines = []
    for line in source:
        words = line.split()
        if words and words[0].startswith("Cw") and {net(words[1]), net(words[2])} & set(wiring):
            continue
        if words and words[0] in gone:
            continue
        if line.startswith(".ends"):
            lines += added
        lines.append(line)
    path = work / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


DAMPING = [("b", "ibias", 1), ("v2", "ibias", 1)]
CASCODES = [("dgc", "vbp", 4), ("v2", "vbp", 4)]
VARIANTS = {
    "sized, as extracted": SIZED,
    "sized, no wiring on dgc, dgs, dgo": variant("no_damping_wiring", wiring=("dgc", "dgs", "dgo")),
    "sized, no wiring on f1, f2": variant("no_fold_wiring", wiring=("f1", "f2")),
    "sized, damping 2.0 uA": variant("damping_2", copies=DAMPING),
    "sized, damping 2.5 uA": variant("damping_2p5", copies=[(d, g, 2) for d, g, _ in DAMPING]),
    "sized, mpg and mpg2 four fingers": variant("mirror_4", copies=[("dgs", "dgc", 3), ("dgo", "dgc", 3)]),
    "sized, mpgc and mpoc three fingers": variant("cascodes_3", dropped=CASCODES),
    "sized, three cascode fingers, damping 2.0 uA": variant("cascodes_3_damping_2", copies=DAMPING, dropped=CASCODES),
    "mended, as extracted": MENDED,
}


def loop(job):
    label, netlist, (corner, sections, temperature, vdd, tolerance) = job
    folder = work / "loop" / f"{netlist.stem}_{corner}{'_bcs' if sections else ''}_{temperature}_{vdd}"
    figures = bench.run(LOOP, folder, [], corner=corner, temperature=temperature, sections=sections,
                        cells={"clqc": netlist},
                        parameters={"vdd": vdd, "ibias_tol": tolerance, "cload": "10p", "step": 0.2})
    return label, corner + (" with bcs passives" if sections else ""), temperature, vdd, tolerance, figures


jobs = [(label, netlist, condition) for label, netlist in VARIANTS.items() for condition in CONDITIONS]
with ThreadPoolExecutor(max_workers=WORKERS) as pool:
    results = list(pool.map(loop, jobs))

lines = ["closed loop at 10 pF with a 0.2 V step from VDD/2 (benches/loop.sp), made by run.sh; the",
         "variants change the sized design's extracted netlist as named, the mended design is laid out",
         "and extracted again", "",
         f"{'variant':46s} {'condition':48s} {'cl_peak_db':>10s} {'gm_db':>8s} {'settled':>7s} {'late_pct':>9s}"]
for label, corner, temperature, vdd, tolerance, figures in results:
    condition = f"{corner}, {temperature} C, {vdd} V, bias {tolerance * 100:+.0f} %"
    values = [f"{figures[name]:.2f}" if name in figures else "none" for name in FIGURES]
    lines.append(f"{label:46s} {condition:48s} {values[0]:>10s} {values[1]:>8s} {values[2]:>7s} {values[3]:>9s}")
(here / "variants.txt").write_text("\n".join(lines) + "\n")

# offset and iq of 40 fixed seeds, the row's statistic, for the variants that change a current or a
# matched device
lines = ["offset (mean -3 sigma, mean +3 sigma) and iq (mean +3 sigma) of 40 fixed seeds (1 to 40) of",
         "benches/dc.sp, made by run.sh", ""]
for label in ("sized, as extracted", "sized, damping 2.0 uA", "sized, damping 2.5 uA",
              "sized, mpg and mpg2 four fingers", "sized, three cascode fingers, damping 2.0 uA",
              "mended, as extracted"):
    netlist = VARIANTS[label]
    for corner, temperature, vdd, tolerance in OFFSETS:
        iq, vos = montecarlo.dc_samples(netlist, corner, temperature, vdd, tolerance, range(1, 41),
                                        work / "dc" / f"{netlist.stem}_{temperature}_{vdd}", WORKERS)
        mean, sigma = statistics.mean(vos), statistics.stdev(vos)
        current = statistics.mean(iq) + 3 * statistics.stdev(iq)
        lines.append(f"{label:46s} {corner}, {temperature} C, {vdd} V: offset {mean - 3 * sigma:7.3f} "
                     f"{mean + 3 * sigma:7.3f} mV, iq {current:6.2f} uA")
(here / "offset.txt").write_text("\n".join(lines) + "\n")

# the step's time step: the sized design's ring after a 50 mV step at tt, at 2 ns and at 5 ns
lines = ["the sized design, 10 pF, tt, 27 C, 3.3 V, 50 mV step centred on VDD/2, step alone, at two",
         "time steps over the same 8 us window (benches/loop.sp), made by run.sh", ""]
for tick, span in (("2n", 4000), ("5n", 1600)):
    figures = bench.run(LOOP, work / "tick" / tick, ["settled", "step_end_pct", "step_late_pct"], cells={"clqc": SIZED},
                        parameters={"cload": "10p", "step": "50m", "centre": 1, "sweep": 0, "tick": tick, "span": span})
    lines.append(f"tick {tick}: settled {figures['settled']:g}, step_end_pct {figures['step_end_pct']:.4g}, "
                 f"step_late_pct {figures['step_late_pct']:.4g}")
(here / "timestep.txt").write_text("\n".join(lines) + "\n")
