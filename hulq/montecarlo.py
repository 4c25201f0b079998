from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
DC = ROOT / "benches" / "dc.sp"
FIGURES = ("iq_ua", "vos_mv")


class MonteCarloError(bench.BenchError):
    pass


def mismatch_sections(corner):
    """the corner's sections of the kit's libraries with the mismatch draws switched on"""
    if corner not in bench.CORNERS:
        raise MonteCarloError(f"no corner {corner!r}; the corners are {', '.join(bench.CORNERS)}")
    return {library: f"{section}_mismatch" for library, section in bench.CORNERS[corner].items()}


def dc_deck(netlist, corner, temperature, vdd, ibias_tol, seed):
    """benches/dc.sp for one mismatch sample of the amplifier netlist"""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MonteCarloError(f"seed {seed!r} is not a whole number of 1 or more")
    text = bench.render(DC, corner, temperature, parameters={"vdd": vdd, "ibias_tol": ibias_tol},
                        cells={"clqc": netlist}, sections=mismatch_sections(corner))
    text, found = bench.END.subn(f".option seed={seed}\n.end", text)
    if found != 1:
        raise MonteCarloError(f"{DC.name}: the deck needs exactly one .end line")
    return text


def simulate(text, folder):
    """one dc deck in its own run folder"""
    return ngspice.simulate(text, folder, FIGURES, name=DC.name)


def dc_samples(netlist, corner, temperature, vdd, ibias_tol, seeds, folder, workers):
    """iq_ua and vos_mv of one dc run per seed, each run in its own folder, as two lists in
    the order of seeds. A failed run raises, and so do samples that are all the same."""
    seeds = list(seeds)
    if not seeds:
        raise MonteCarloError("no seeds")
    if len(set(seeds)) != len(seeds):
        raise MonteCarloError("a seed is given twice")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise MonteCarloError(f"workers {workers!r} is not a positive whole number")
    decks = {seed: dc_deck(netlist, corner, temperature, vdd, ibias_tol, seed) for seed in seeds}
    folder = Path(folder)

    def run(seed):
        try:
            return simulate(decks[seed], folder / f"seed_{seed}")
        except ngspice.SimulationError as error:
            raise MonteCarloError(f"seed {seed}: {error}") from None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, seed) for seed in seeds]
        try:
            printed = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    iq = [figures["iq_ua"] for figures in printed]
    vos = [figures["vos_mv"] for figures in printed]
    if len(seeds) > 1 and len(set(iq)) == 1 and len(set(vos)) == 1:
        raise MonteCarloError(f"every seed gave iq_ua {iq[0]:g} and vos_mv {vos[0]:g}, so no "
                              "mismatch was drawn")
    return iq, vos
