# klayout -b -r extblock_strips.py -rd folder=DIR writes rppd strips (GatPoly heads on a PolyRes
# body, 0.5 um by 10 um) beside a Metal1 box: two 0.48 um apart (close.gds), two 1 um apart
# (apart.gds) and none (bare.gds)
import pya


def write(name, count, gap):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strips")
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    metal = layout.layer(8, 0)
    top.shapes(metal).insert(pya.DBox(0, -2, 1, -1))
    for index in range(count):
        x = index * (0.5 + gap)
        top.shapes(poly).insert(pya.DBox(x, 0, x + 0.5, 0.43))
        top.shapes(body).insert(pya.DBox(x, 0.43, x + 0.5, 10.43))
        top.shapes(poly).insert(pya.DBox(x, 10.43, x + 0.5, 10.86))
    layout.write(f"{folder}/{name}.gds")


write("close", 2, 0.48)
write("apart", 2, 1.0)
write("bare", 0, 0.0)
