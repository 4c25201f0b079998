import json
import shutil
from pathlib import Path

from . import magic, params
from .cells import GENERATORS


def prepare(spec_path, names):
    """resolve and check every cell before anything is written"""
    data = params.read(spec_path)
    chosen = {}
    for name in names:
        if name not in GENERATORS:
            raise params.ParameterError(f"no generator for cell {name!r}")
        generator = GENERATORS[name]
        if name not in data:
            raise params.ParameterError(f"{spec_path}: no parameters for {name}")
        values = params.resolve(name, data[name], generator.PARAMETERS)
        generator.check(values)
        chosen[name] = values
    return chosen


def write(chosen, build, schematics, layout=True):
    build = Path(build)
    schematics = Path(schematics)
    for name, values in chosen.items():
        generator = GENERATORS[name]
        workdir = build / "layout" / name
        gdsdir = build / "gds"
        for folder in (workdir, gdsdir, schematics):
            folder.mkdir(parents=True, exist_ok=True)
        tcl = workdir / f"{name}.tcl"
        tcl.write_text(magic.script(name, generator.draw(values)))
        (workdir / f"{name}.json").write_text(
            json.dumps({"parameters": values, "report": generator.report(values)}, indent=2) + "\n")
        (schematics / f"{name}.spice").write_text(generator.schematic(values))
        if layout:
            gds = magic.run(tcl, workdir)
            shutil.copyfile(gds, gdsdir / f"{name}.gds")
