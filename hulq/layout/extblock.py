# klayout's own python runs this file (klayout -b -r extblock.py -rd source=GDS -rd target=GDS),
# so nothing in hulq imports it
import pya

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock encloses the whole strip, heads included, by 0.18 um (Rppd.d), and areas closer than
# 0.31 um are joined (EXTB.b), as Magic's own output rule would draw them
ENCLOSURE = 0.18
SPACE = 0.31

layout = pya.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{source}: {len(tops)} top cells, not one")
top = tops[0]


def region(pair):
    return pya.Region(top.begin_shapes_rec(layout.layer(*pair)))


bodies = region(POLYRES)
if bodies.is_empty():
    raise RuntimeError(f"{source}: no PolyRes (128/0), so no resistor body to mark")
strips = (region(POLY) + bodies).merged().interacting(bodies)
grow = round(ENCLOSURE / layout.dbu)
close = round(SPACE / 2 / layout.dbu)
marked = strips.sized(grow).sized(close).sized(-close)
marked = (marked + region(EXTBLOCK)).merged()

layer = layout.layer(*EXTBLOCK)
top.shapes(layer).clear()
top.shapes(layer).insert(marked)
layout.write(target)
print(f"HULQ-EXTBLOCK {marked.count()}")
