import sys
from pathlib import Path

from hulq.checks import wiring
from hulq.layout import build, top

# a node's extracted capacitance against its drawn route to substrate, area and perimeter on
# Metal2 and Metal3, plus what each of its cells carries when extracted alone
folder, nets = Path(sys.argv[1]), sys.argv[2:]
made, _ = build.cells("designs/clqc.json", "specs/cells.toml")
plan = made[-1].plan
whole = wiring.read(folder / "clqc.spice")
for net in nets:
    trunk = plan.trunks[net]
    stubs = [tuple(value / 1000 for value in rect) for _, layer, rect in plan.shapes_list
             if layer == "m3" and rect[2] == trunk[2] + top.STUB_OVER]
    route = (float(wiring.substrate_capacitance([tuple(value / 1000 for value in trunk)], "metal2"))
             + float(wiring.substrate_capacitance(stubs, "metal3")))
    ports = {cell.name: reach.port for cell in plan.cells for reach in cell.reaches if reach.net == net}
    holders = list(ports)
    inside = sum(float(wiring.node_capacitance(wiring.read(folder / f"{name}.spice"), port))
                 for name, port in ports.items())
    extracted = float(wiring.node_capacitance(whole, net))
    hand = route + inside
    print(f"{net}: extracted {extracted:.2f} fF; hand {hand:.2f} fF, of which the route "
          f"{route:.2f} fF ({len(stubs)} stubs, trunk {(trunk[3] - trunk[1]) / 1000:.2f} um) and "
          f"{', '.join(holders)} alone {inside:.2f} fF; ratio {extracted / hand:.3f}")
