import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import kit


class SimulationError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#@:]*)\s*=\s*(\S+)")
FAULT = re.compile(r"^\s*(error|fatal)\b|\bfailed\b|\baborted\b|timestep too small|could not find"
                   r"|no simulations run|simulation interrupted|is not a valid|is not available",
                   re.IGNORECASE)


# ngspice falls back from one stepping method to the next on its own, and some mismatch samples at
# -40 C reach their operating point only by source stepping, after warnings that gmin stepping
# failed. those warnings are dropped where a later method completed, and only there.
STEPPING = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\s*$", re.MULTILINE)
RECOVERED = re.compile(r"^Note: (True gmin|Source) stepping completed\s*$", re.MULTILINE)


def without_recovered_stepping(output):
    """ngspice's output less the gmin stepping warnings, where another method then completed"""
    if RECOVERED.search(output):
        return STEPPING.sub("", output)
    return output


def prepare(folder):
    """make a run folder with the kit's .spiceinit, held to one thread"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    return folder


def parse(text):
    """figures printed as 'name = number'; anything that looks like a fault raises"""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            if FAULT.search(line):
                raise SimulationError(f"ngspice reported, line {number}: {line.strip()}")
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            figure = float(value)
        except ValueError:
            raise SimulationError(f"{name}: {value!r} is not a number (line {number})") from None
        if not math.isfinite(figure):
            raise SimulationError(f"{name}: {value} is not finite (line {number})")
        if name in figures:
            raise SimulationError(f"{name} is printed twice (line {number})")
        figures[name] = figure
    return figures


def run(deck, folder, figures):
    """run one deck in batch mode in its own folder; every name in figures must be printed"""
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    folder = prepare(folder)
    local = folder / deck.name
    if local.resolve() != deck.resolve():
        shutil.copyfile(deck, local)

    env = kit.environment()
    env["OMP_NUM_THREADS"] = "1"
    log = folder / f"{local.stem}.log"
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", local.name], cwd=folder, env=env,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log.write_text(result.stdout + result.stderr)

    # ngspice exits 0 after most errors, so the log decides as much as the exit code
    try:
        printed = parse(without_recovered_stepping(result.stdout + "\n" + result.stderr))
    except SimulationError as error:
        raise SimulationError(f"{deck.name}: {error}, see {log}") from None
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    missing = [name for name in figures if name.lower() not in printed]
    if missing:
        raise SimulationError(f"{deck.name}: no figure {', '.join(missing)}, see {log}")
    return printed


def simulate(text, folder, figures, name="bench.sp"):
    """write a generated deck into the run folder and run it"""
    folder = prepare(folder)
    deck = folder / name
    deck.write_text(text)
    return run(deck, folder, figures)


def columns(path, count, what, error=SimulationError):
    """the columns of a file that a deck wrote with wrdata, as a two-dimensional array"""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: the bench wrote no {what}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise error(f"{path}: cannot be read ({problem})") from None
    if data.shape[1] != count:
        raise error(f"{path}: not {count} columns of {what}")
    return data

