import re
from pathlib import Path

from . import ngspice

# sections of the kit's corner libraries, paired as the specification's corners pair them
CORNERS = {
    "tt": ("mos_tt", "cap_typ"),
    "ss": ("mos_ss", "cap_wcs"),
    "ff": ("mos_ff", "cap_bcs"),
    "sf": ("mos_sf", "cap_typ"),
    "fs": ("mos_fs", "cap_typ"),
}

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
LIBRARY = re.compile(r"^\.lib\s+(corner(?:MOShv|CAP)\.lib)\s+(\S+)\s*$", re.MULTILINE)
END = re.compile(r"^\.end\s*$", re.MULTILINE)


class BenchError(ngspice.SimulationError):
    pass


def render(deck, corner="tt", temperature=27, parameters=None, cells=None):
    """a bench deck ready for one run: the kit's sections for the corner, cell files swapped
    where asked, and the conditions appended after the deck so that they win, as signoff
    appends its own"""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    text = deck.read_text()
    cells = {name: Path(path) for name, path in (cells or {}).items()}

    def library(match):
        section = CORNERS[corner][0 if "MOS" in match.group(1) else 1]
        return f".lib {match.group(1)} {section}"

    def include(match):
        path = Path(match.group(1))
        chosen = cells.pop(path.stem, None)
        target = chosen if chosen is not None else deck.parent / path
        if not target.is_file():
            raise BenchError(f"{deck.name}: the included file {target} does not exist")
        return f".include {target.resolve()}"

    text, found = LIBRARY.subn(library, text)
    if not found:
        raise BenchError(f"{deck.name}: no corner library to set")
    text = INCLUDE.sub(include, text)
    if cells:
        raise BenchError(f"{deck.name}: includes no file for {', '.join(sorted(cells))}")

    added = [f".temp {temperature:g}"]
    added += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    text, found = END.subn("\n".join(added) + "\n.end", text)
    if found != 1:
        raise BenchError(f"{deck.name}: the deck needs exactly one .end line")
    return text


def run(deck, folder, figures, **conditions):
    """render a deck into its own run folder and return the figures it prints"""
    text = render(deck, **conditions)
    return ngspice.simulate(text, folder, figures, name=Path(deck).name)
