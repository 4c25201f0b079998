from ..params import Number

NAME = "clqc_cm"
PARAMETERS = {
    "w": Number(0.15, 1000.0),
    "l": Number(0.4, 100.0),
    "nf": Number(1, 64, integer=True),
}


def defaults():
    return {"w": 60.0, "l": 1.0, "nf": 6}


def check(values):
    pass


def draw(values):
    return f"""\
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xc1 w 20 l 20
"""


def schematic(values):
    return f"* {NAME}\n.subckt {NAME} inp inn d1 d2 s\n.ends\n"


def report(values):
    return {}
