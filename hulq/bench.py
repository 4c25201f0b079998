import re
from pathlib import Path

from . import ngspice

# sections of the kit's corner libraries, paired as the specification's corners pair them
CORNERS = {
    "tt": {"MOShv": "mos_tt", "CAP": "cap_typ", "RES": "res_typ"},
    "ss": {"MOShv": "mos_ss", "CAP": "cap_wcs", "RES": "res_wcs"},
    "ff": {"MOShv": "mos_ff", "CAP": "cap_bcs", "RES": "res_bcs"},
    "sf": {"MOShv": "mos_sf", "CAP": "cap_typ", "RES": "res_typ"},
    "fs": {"MOShv": "mos_fs", "CAP": "cap_typ", "RES": "res_typ"},
}

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
LIBRARY = re.compile(r"^\.lib\s+corner(MOShv|CAP|RES)\.lib\s+(\S+)\s*$", re.MULTILINE)
END = re.compile(r"^\.end\s*$", re.MULTILINE)


class BenchError(ngspice.SimulationError):
    pass


def render(deck, corner="tt", temperature=27, parameters=None, cells=None, sections=None):
    """a bench deck ready for one run: the kit's sections for the corner, or those given in
    sections (for example {"RES": "res_wcs"}), cell files swapped where asked, and the
    conditions appended after the deck so that they win, as signoff appends its own"""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    chosen_sections = {**CORNERS[corner], **(sections or {})}
    if chosen_sections.keys() != CORNERS[corner].keys():
        raise BenchError(f"no library {', '.join(sorted(set(sections) - set(CORNERS[corner])))}; "
                         f"the libraries are {', '.join(CORNERS[corner])}")
    text = deck.read_text()
    cells = {name: Path(path) for name, path in (cells or {}).items()}

    def library(match):
        return f".lib corner{match.group(1)}.lib {chosen_sections[match.group(1)]}"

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
