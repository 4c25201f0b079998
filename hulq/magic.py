import subprocess
from pathlib import Path

from . import kit


class MagicError(RuntimeError):
    pass


def number(value):
    """a length in um as Magic is given it, to 0.1 nm"""
    return f"{round(value, 4):g}"


def box(x1, y1, x2, y2):
    return f"box values {number(x1)}um {number(y1)}um {number(x2)}um {number(y2)}um"


def port(name, layer, corners, index):
    """a label on metal made the cell's port number index"""
    return [box(*corners), f"label {name} c {layer}", "select area label", f"port make {index}",
            "select clear"]


def script(cell, body):
    """wrap a drawing body so that any Tcl error ends the run with a marker"""
    return f"""\
drc off
snap internal
box 0 0 0 0
cellname rename (UNNAMED) {cell}
load {cell}
if {{[catch {{
{body}
}} message]}} {{
    puts stdout "HULQ-ERROR: $message"
    quit -noprompt
}}
select top cell
gds write {cell}.gds
puts stdout "HULQ-DONE {cell}"
quit -noprompt
"""


def run(tcl_path, workdir, timeout=900):
    """run magic in batch on one script; the GDS lands in workdir"""
    tcl_path = Path(tcl_path).resolve()
    workdir = Path(workdir)
    cell = tcl_path.stem
    gds = workdir / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl_path)]
    try:
        result = subprocess.run(command, cwd=workdir, env=kit.environment(), capture_output=True,
                                text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish {tcl_path.name} within {timeout} s") from None
    (workdir / f"{cell}.magic.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("HULQ-ERROR"):
            raise MagicError(f"{tcl_path.name}: {line}")
    if f"HULQ-DONE {cell}" not in result.stdout or not gds.is_file():
        raise MagicError(f"{tcl_path.name}: magic wrote no GDS (exit {result.returncode}), "
                         f"see {workdir / (cell + '.magic.log')}")
    return gds
