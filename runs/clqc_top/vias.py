# klayout's own python runs this file (klayout -b -r vias.py -rd gds=GDS -rd areas=JSON): it counts
# the cuts that the GDS holds inside every via area of the top cell's plan
import json

import pya

LAYERS = {"via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "via5": (125, 0)}

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
planned = json.loads(open(areas).read())
found = {}
regions = {name: pya.Region(top.begin_shapes_rec(layout.layer(*pair))) for name, pair in LAYERS.items()}
differ = 0
for entry in planned:
    x1, y1, x2, y2 = entry["rect"]
    box = pya.Region(pya.Box(x1, y1, x2, y2))
    cuts = regions[entry["layer"]].merged().inside(box).count()
    if cuts != entry["cuts"]:
        differ += 1
        print(f"{entry['layer']} at {entry['rect']}: planned {entry['cuts']}, drawn {cuts}")
print(f"{len(planned)} via areas, {differ} with a drawn count other than planned")
