import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import gmid, kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "pelgrom.sp.j2"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
SECTION = "mos_tt_mismatch"
TEMPERATURE = 27
SEED = 1
COUNT = 400
# square devices, W and L in um, so that the kit's fixed 3 nm draws of W and L scale with the
# area as the threshold and mobility draws do
SIZES = ((2.0, 2.0), (4.0, 4.0))
# |VGS| of the two bias points and |VDS|, V
GATES = (0.7, 1.2)
DRAIN = 1.5


class PelgromError(ngspice.SimulationError):
    pass


@dataclass(frozen=True)
class Group:
    device: str
    slot: int
    width: float
    length: float

    @property
    def name(self):
        return f"{self.device[-4]}{self.slot}"

    @property
    def nodes(self):
        return "dn gn 0 0" if self.device == "sg13_hv_nmos" else "dp gp 0 0"

    @property
    def area(self):
        """gate area in m2"""
        return self.width * self.length * 1e-12


def groups(sizes=SIZES):
    return [Group(device, slot, float(width), float(length))
            for device in DEVICES for slot, (width, length) in enumerate(sizes)]


# deck

def render(seed=SEED, count=COUNT, sizes=SIZES, section=SECTION, temperature=TEMPERATURE,
           gates=GATES, drain=DRAIN):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise PelgromError(f"seed {seed!r} is not a whole number of 1 or more")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise PelgromError(f"count {count!r}: two or more samples of each size are needed")
    if len(sizes) < 2 or len(set(width * length for width, length in sizes)) != len(sizes):
        raise PelgromError("two or more sizes of different gate area are needed")
    if not 0 < gates[0] < gates[1]:
        raise PelgromError(f"gate voltages {gates}: the low one must come first")
    template = gmid._environment().get_template(TEMPLATE.name)
    return template.render(seed=seed, count=count, groups=groups(sizes), section=section,
                           temperature=f"{temperature:g}", gates=gates, drain=drain)


def figures(count=COUNT, sizes=SIZES):
    names = []
    for group in groups(sizes):
        for bias in ("low", "high"):
            names += [f"{group.name}_ref_id_{bias}", f"{group.name}_ref_gm_{bias}"]
            names += [f"{group.name}_{index}_id_{bias}" for index in range(count)]
        for index in range(count):
            names += [f"{group.name}_{index}_delvto", f"{group.name}_{index}_factuo"]
    return names


# extraction

def shifts(printed, group, count):
    """the threshold shift (V) and relative beta shift of every sample of a group, solved from
    its current against the reference's at both gate voltages:
    ln(ID/ID_ref) = -(gm/ID) dVT + dbeta/beta at each"""
    try:
        reference = {name: printed[f"{group.name}_ref_{name}"]
                     for name in ("id_low", "gm_low", "id_high", "gm_high")}
        low = np.array([printed[f"{group.name}_{index}_id_low"] for index in range(count)])
        high = np.array([printed[f"{group.name}_{index}_id_high"] for index in range(count)])
        delvto = np.array([printed[f"{group.name}_{index}_delvto"] for index in range(count)])
        factuo = np.array([printed[f"{group.name}_{index}_factuo"] for index in range(count)])
    except KeyError as error:
        raise PelgromError(f"{group.name}: the deck printed no {error.args[0]}") from None
    if min(reference["id_low"], reference["id_high"], low.min(), high.min()) <= 0:
        raise PelgromError(f"{group.name}: a drain current is not positive")
    gm_id_low = reference["gm_low"] / reference["id_low"]
    gm_id_high = reference["gm_high"] / reference["id_high"]
    if not gm_id_low > 1.5 * gm_id_high > 0:
        raise PelgromError(f"{group.name}: gm/ID of {gm_id_low:.3g} and {gm_id_high:.3g} /V at the "
                           "two gate voltages are too close to tell VT from beta")

    ratio_low = np.log(low / reference["id_low"])
    ratio_high = np.log(high / reference["id_high"])
    threshold = (ratio_high - ratio_low) / (gm_id_low - gm_id_high)
    beta = ratio_low + gm_id_low * threshold
    return {"threshold": threshold, "beta": beta, "delvto": delvto, "factuo": factuo - 1,
            "gm_id_low": gm_id_low, "gm_id_high": gm_id_high}


def spread(values, label):
    """sample standard deviation; every sample equal means the deck drew no mismatch"""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PelgromError(f"{label}: {values.size} sample has no spread")
    if not np.all(np.isfinite(values)):
        raise PelgromError(f"{label}: a sample is not finite")
    if np.ptp(values) == 0:
        raise PelgromError(f"{label}: every sample is the same, so no mismatch was drawn")
    return float(np.std(values, ddof=1))


def fit(sigmas, areas):
    """the coefficient a of sigma = a / sqrt(area) over several sizes with the same sample
    count: the root mean square of sigma * sqrt(area), which is the pooled estimate of every
    sample scaled to unit area"""
    sigmas = np.asarray(sigmas, dtype=float)
    areas = np.asarray(areas, dtype=float)
    if sigmas.ndim != 1 or sigmas.shape != areas.shape or sigmas.size < 1:
        raise PelgromError("one sigma is needed for every area")
    if not (np.all(np.isfinite(sigmas)) and np.all(np.isfinite(areas))
            and np.all(sigmas > 0) and np.all(areas > 0)):
        raise PelgromError("every sigma and area must be positive and finite")
    return float(np.sqrt(np.mean(sigmas ** 2 * areas)))


def extract(printed, count=COUNT, sizes=SIZES):
    """per device, a_vt (V m) and a_beta (m), the same fits of the kit's drawn delvto and factuo,
    and the sigmas of each size"""
    result = {}
    for device in DEVICES:
        rows = []
        for group in groups(sizes):
            if group.device != device:
                continue
            found = shifts(printed, group, count)
            label = f"{device} {group.width:g}/{group.length:g} um"
            row = {"width": group.width, "length": group.length, "area": group.area,
                   "gm_id_low": found["gm_id_low"], "gm_id_high": found["gm_id_high"]}
            for name in ("threshold", "beta", "delvto", "factuo"):
                row[name] = spread(found[name], f"{label} {name}")
            row["follows"] = float(np.corrcoef(found["threshold"], found["delvto"])[0, 1])
            rows.append(row)
        areas = [row["area"] for row in rows]
        result[device] = {"a_vt": fit([row["threshold"] for row in rows], areas),
                          "a_beta": fit([row["beta"] for row in rows], areas),
                          "a_delvto": fit([row["delvto"] for row in rows], areas),
                          "a_factuo": fit([row["factuo"] for row in rows], areas),
                          "sizes": rows}
    return result


def measure(folder, seed=SEED, count=COUNT, sizes=SIZES, section=SECTION):
    text = render(seed, count, sizes, section)
    printed = ngspice.simulate(text, folder, figures(count, sizes), name="pelgrom.sp")
    return {"seed": seed, "count": count, "section": section, "temperature": TEMPERATURE,
            "gates": GATES, "drain": DRAIN, "devices": extract(printed, count, sizes)}


# report

def report(result):
    sizes = result["devices"][DEVICES[0]]["sizes"]
    geometry = " and ".join(f"{row['width']:g} x {row['length']:g} um ({row['area'] * 1e12:g} um2)"
                            for row in sizes)
    lines = [
        f"Pelgrom coefficients of the kit's hv devices from one ngspice run of {TEMPLATE.name}",
        f"section {result['section']}, {result['temperature']:g} C, .option seed={result['seed']}, "
        f"{result['count']} samples of each device and size",
        f"sizes (W x L, ng=1): {geometry}",
        f"bias: |VDS| {result['drain']:g} V, |VGS| {result['gates'][0]:g} V and {result['gates'][1]:g} V",
        "sigma(VT) = a_vt / sqrt(W*L) and sigma(beta)/beta = a_beta / sqrt(W*L), W*L in m2",
        "dVT and dbeta/beta of each sample are solved from ln(ID/ID_ref) = -(gm/ID) dVT + dbeta/beta "
        "at both gate voltages, against a device of the same size with mm_ok=0",
        "a_vt and a_beta are the root mean square of sigma * sqrt(W*L) over the sizes",
        "",
        "device a_vt_v_m a_beta_m a_vt_mv_um a_beta_pct_um",
    ]
    for device, found in result["devices"].items():
        lines.append(f"{device} {found['a_vt']:.4g} {found['a_beta']:.4g} {found['a_vt'] * 1e9:.3f} "
                     f"{found['a_beta'] * 1e8:.3f}")
    lines += ["", "each size alone, with the same fit of the kit's drawn delvto and factuo",
              "device w_um l_um gm_id_low gm_id_high sigma_vt_mv sigma_beta_pct drawn_delvto_mv "
              "drawn_factuo_pct vt_delvto_correlation"]
    for device, found in result["devices"].items():
        for row in found["sizes"]:
            lines.append(f"{device} {row['width']:g} {row['length']:g} {row['gm_id_low']:.2f} "
                         f"{row['gm_id_high']:.2f} {row['threshold'] * 1e3:.3f} {row['beta'] * 1e2:.3f} "
                         f"{row['delvto'] * 1e3:.3f} {row['factuo'] * 1e2:.3f} {row['follows']:.4f}")
    lines += ["", "device a_delvto_mv_um a_factuo_pct_um (drawn)"]
    for device, found in result["devices"].items():
        lines.append(f"{device} {found['a_delvto'] * 1e9:.3f} {found['a_factuo'] * 1e8:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hulq.pelgrom")
    parser.add_argument("output", help="the report to write")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--work", default="build/pelgrom", help="the run folder")
    arguments = parser.parse_args(argv)
    result = measure(arguments.work, arguments.seed, arguments.count)
    text = report(result)
    Path(arguments.output).write_text(text)
    return text


if __name__ == "__main__":
    try:
        print(main(sys.argv[1:]), end="")
    except (ngspice.SimulationError, kit.KitError) as error:
        sys.exit(f"hulq.pelgrom: {error}")
