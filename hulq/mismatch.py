import math
from dataclasses import dataclass

from . import params


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Pelgrom:
    """one device type: sigma(VT) = a_vt / sqrt(W L) and sigma(beta) / beta = a_beta / sqrt(W L)
    for one device of gate area W L, with a_vt in V m and a_beta in m"""
    a_vt: float
    a_beta: float


def coefficients(spec_path):
    """the Pelgrom coefficients of [mismatch.DEVICE] in the specification file, given in mV um
    and % um"""
    data = params.read(spec_path).get("mismatch")
    if not isinstance(data, dict) or not data:
        raise MismatchError(f"{spec_path}: no [mismatch] table of Pelgrom coefficients")
    found = {}
    for device, table in data.items():
        if not isinstance(table, dict):
            raise MismatchError(f"{spec_path}: mismatch.{device} is not a table")
        try:
            values = params.resolve(f"mismatch.{device}", table, {
                "a_vt_mv_um": params.Number(0.01, 100.0), "a_beta_pct_um": params.Number(0.0, 100.0),
                "seed": params.Number(1, 1e9, integer=True), "samples": params.Number(2, 1e6, integer=True)})
        except params.ParameterError as error:
            raise MismatchError(f"{spec_path}: {error}") from None
        found[device] = Pelgrom(values["a_vt_mv_um"] * 1e-9, values["a_beta_pct_um"] * 1e-8)
    return found


# a linear form over the random variables (device, "vt" or "beta"), kept as a dict of coefficients

def _add(*forms):
    total = {}
    for scale, form in forms:
        for key, value in form.items():
            total[key] = total.get(key, 0.0) + scale * value
    return total


def _own(device, gm_id):
    """relative error of a device's current at a fixed gate voltage"""
    return {(device, "beta"): 1.0, (device, "vt"): -gm_id}


def _mirror(output, reference, devices):
    """relative error of a mirror's output current where the reference carries a forced current"""
    g_out, g_ref = devices[output]["gm_id"], devices[reference]["gm_id"]
    return _add((1.0, _own(output, g_out)), (g_out / g_ref, {(reference, "beta"): -1.0, (reference, "vt"): g_ref}))


def _sigma(form, geometries, table):
    total = 0.0
    for (device, kind), value in form.items():
        size = geometries[device]
        if size.model not in table:
            raise MismatchError(f"no Pelgrom coefficients for {size.model} ({device})")
        coefficient = table[size.model].a_vt if kind == "vt" else table[size.model].a_beta
        total += (value * coefficient / math.sqrt(size.w * 1e-6 * size.l * 1e-6)) ** 2
    return math.sqrt(total)


def _check(devices, names):
    for name in names:
        entry = devices.get(name)
        if entry is None:
            raise MismatchError(f"the operating point has no device {name}")
        for key in ("id_ua", "gm_id"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MismatchError(f"{name}: {key} is {value!r}")


IQ_DEVICES = ("mb0", "mb1", "mb2", "mb3", "ms1", "ms2", "md", "mr", "mn3", "mp2a", "mp2b", "mn2", "mnl")


def iq_form(devices):
    """the supply current's error in A, linear in the devices' errors. Every current reaches vss
    through one of the sinks, and each sink is a mirror of mb0, or of a mirror of it."""
    _check(devices, IQ_DEVICES)
    current = {name: devices[name]["id_ua"] * 1e-6 for name in IQ_DEVICES}
    bias = _mirror("mb1", "mb0", devices)
    cascode = _add((1.0, bias), (1.0, _mirror("mb3", "mb2", devices)))
    second = _mirror("mn3", "mb0", devices)
    stage = _add((1.0, second), (1.0, _mirror("mp2a", "mp2b", devices)))
    output = _add((1.0, stage), (1.0, _mirror("mnl", "mn2", devices)))
    parts = [(current["mb1"], bias), (devices["mb3"]["id_ua"] * 1e-6, cascode),
             (current["mn3"], second), (current["mn2"], stage), (current["mnl"], output)]
    parts += [(current[name], _mirror(name, "mb0", devices)) for name in ("ms1", "ms2", "md", "mr")]
    return _add(*parts)


def iq_sigma_ua(solution, geometries, table):
    return _sigma(iq_form(solution.devices), geometries, table) * 1e6


OFFSET_DEVICES = ("mb0", "pair_a", "pair_b", "ms1", "ms2", "md", "mr", "mp1a", "mp1b", "mpg", "mpg2")


def offset_form(devices):
    """the input offset in V, linear in the devices' errors: the pair's own mismatch, and the
    split of the tail that balances the currents at v2, over the pair's gm"""
    _check(devices, OFFSET_DEVICES)
    current = {name: devices[name]["id_ua"] * 1e-6 for name in OFFSET_DEVICES}
    g_pair = (devices["pair_a"]["gm_id"] + devices["pair_b"]["gm_id"]) / 2
    gm = (current["pair_a"] * devices["pair_a"]["gm_id"] + current["pair_b"] * devices["pair_b"]["gm_id"]) / 2
    pair = _add((1.0, _own("pair_a", devices["pair_a"]["gm_id"])),
                (-1.0, _own("pair_b", devices["pair_b"]["gm_id"])))
    pair = {key: -value / g_pair for key, value in pair.items()}

    # the split s at v2: K (ms1 - pb) + mpoc = ms2 - pa + mr
    ratio = current["mp1b"] / current["mp1a"]
    mpoc = _add((1.0, _mirror("md", "mb0", devices)), (1.0, _mirror("mpg2", "mpg", devices)))
    split = _add((current["ms2"], _mirror("ms2", "mb0", devices)),
                 (current["mr"], _mirror("mr", "mb0", devices)),
                 (-current["mpg2"], mpoc),
                 (-ratio * current["ms1"], _mirror("ms1", "mb0", devices)),
                 (-ratio * current["mp1a"], _mirror("mp1b", "mp1a", devices)))
    split = {key: value / (1 + ratio) for key, value in split.items()}
    return _add((1.0, pair), (2 / gm, split))


def offset_sigma_mv(solution, geometries, table):
    return _sigma(offset_form(solution.devices), geometries, table) * 1e3
