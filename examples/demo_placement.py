# ---------------------------------------------------------------------------
# demo_placement.py: ringed PMOS pair beside a 6:20 capacitor array
# ---------------------------------------------------------------------------
from laygo2.object.database import Design
from vibra_tiles import place
from vibra_tiles.grid import placement_grid
from vibra_tiles.primitives import CapArray, GuardRing, Pair

pair = Pair("demo_pair", "pfet", w=4.0, l=1.0, units=4)
caps = CapArray("demo_caps", {"S": 6, "I": 20}, rows=2, w=6.62, l=6.62)
paths = place.draw(pair, caps)
ring = GuardRing("demo_ring", "ntap", pair.template(paths).size(), ports=("B", "VSUB"))

grid = placement_grid()
design = Design(name="demo_placement", libname="demo")
around = design.place(ring.template().generate(name="ring"), grid, [0, 0])
inside = design.place(pair.template(paths).generate(name="pair"), grid, ring.hole)
beside = design.place(caps.template(paths).generate(name="caps"), grid, grid.mn.bottom_right(around) + [4, 0])
place.expose(design, around, inside, beside)
place.write(design, paths, ring, pair, caps)
