# vibra-tiles

vibra-tiles is a Python library of laygo2 placement templates for the SkyWater
sky130A PDK, all on one grid of 0.46 um by 0.34 um. Its MOS and MiM unit tiles
wrap devices drawn by Magic's own sky130 generators, and its substrate and well
tap tiles are drawn by the library itself (`vibra_tiles/units/taps.py`). Its
primitives (an ABBA pair with dummies, a cascode mirror, a common-centroid
capacitor array, a CMOS switch and guard rings) are built from those tiles.

The block that is to prove the library is integrator1, the chopped first
integrator of a 2nd-order CIFB incremental delta-sigma ADC for a
piezoresistive pressure-sensor interface: a pseudo class-AB folded-cascode OTA
with a slew-boost mirror, 550 fF sampling capacitors shared with the 1-bit DAC,
chopping at fs/2 and power-down through the cascodes. Its ota is sized and
rendered as a schematic (`cells/ota.spice`, from `design/integrator1/sizes.toml`,
see the ota sizing study in `doc/study`), and its benches (dcgain, loopgain,
noise, supply and offset) judge it at the 21 locked corners through
`signoff/integrator1.toml` (results in `doc/ota_benches.rst`). integrator1
is drawn as a schematic (`cells/integrator1.spice`, see the integrator1 design
description in `doc/integrator1.rst`) with no layout yet, and `signoff/pending`
lists each of its cells, benches, rows and views that is not built or not met.

## Commands

| command | what it does |
|---|---|
| `make` | builds every layout and the ota netlist from source and signs off both configurations |
| `make test` | runs the tests, sizes the ota, builds every layout, signs off both configurations, prints `signoff/pending` and then both verdicts again |
| `make lut` | sweeps the gm/ID tables of one nfet and one pfet finger into `build/lut` |
| `make sizes` | sizes the ota from `design/integrator1/targets.toml`, checks at 21 corners its headroom, its enable states, the refresh of its folding gates and its 0.5 V step in the charge-transfer network, writes `sizes.toml` and `cells/ota.spice` |
| `make netlist` | renders `cells/ota.spice` and `cells/integrator1.spice` from `sizes.toml` as it stands, without sizing |
| `make study-ota` | the ota's open-loop gain and folding-gate coupling in ph2 against ph1, and its folding gates charged by the refresh from 0 V, at tt (study decks), outside CI |
| `make study-edges` | terminal voltages and rail excursions of the ota through its enable edges at 21 corners, outside CI |
| `make study-kick` | ibias and vsum at the falling edges of ph1 in the supply bench's clocked network at 21 corners, outside CI |
| `make schematics` | writes the schematics in `cells/` from the cells' parameters, the bootstrapped switch's included |
| `make check-centroid` | the centroid check on every matched cell (pair, mirror, capacitor array) |
| `make check-ring` | the ring check on every guard-ring cell: closed rings around the guarded box, each tied to its port by metal |
| `make check-capratio` | the extracted Ci/Cs of the reference capacitor array against 10/3 |
| `make transient` | the settle and powerup benches of integrator1 at 21 corners through `signoff sim` on `signoff/integrator1_transient.toml`, outside CI (about an hour on 4 cores) |
| `make mc500` | 500 mismatch samples of pair_mc and mirror_mc, outside CI, into `doc/mc500.rst` |

Both `make` and `make test` work on a fresh clone: the first run makes a
virtual environment in `.venv` from `pyproject.toml`. `.ci/run` is the CI
entry: it installs what is missing and runs `make test`.

## Use from your own script

Every primitive (`Pair`, `Mirror`, `CapArray`, `Switch`, `GuardRing` and
`RingCell`) is a laygo2 template with its full extent as its boundary and its
ports as pins. The script below, `examples/demo_placement.py`, places a PMOS
pair inside an n-well guard ring with its outer p-tap ring, and a capacitor
array of ratio 6:20 beside them. It writes `build/gds/demo_placement.gds`,
where each primitive is a subcell with its own labels, and the schematic
`cells/demo_placement.spice`, both relative to the working folder. `make
layouts` runs it, and `demo_placement` is a cell of `signoff/tiles.toml`.

```python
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
```

The package also works installed (`pip install .`), where Magic's script of
the unit devices comes along as package data. `place.draw` has Magic draw the
unit devices under `build/units`.
`place.expose` pins the ports of the placed primitives at the top, and
`place.write` joins the primitives' devices by net name into the schematic,
so ports of the same name (here the ring's `B` and the pair's `B`, both the
n-well) are one net. The ring's `hole` is the placement-grid step at which
the guarded primitive goes.

## Tools

The project needs the following on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification benches and the planted faults |
| Magic, netgen, ngspice, KLayout | device generators, extraction, LVS and simulation, called by the build and by `signoff` |
| sky130A under `$PDK_ROOT` | layers, rules, device generators and models |
| Python 3.11 or newer | the library, with the pinned packages of `pyproject.toml` |

`signoff run signoff/tiles.toml` signs off the tiles, and `signoff run
signoff/integrator1.toml` the ota and integrator1. The last line of each is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, the one list of what is unmet.
Its rows of the project's own keys (`release1:KIND:NAME`, such as
`release1:view:lef`) list what release 1 has not built or not met yet.
`signoff/integrator1_transient.toml` holds the settle and powerup benches of
integrator1, whose transients take several minutes a corner. They would not
fit the CI budget at 21 corners, so only `make transient` runs them, through
`signoff sim`, and the rows settling and power_up stay in `signoff/pending`
with the figures of that run.

laygo2 imports pyyaml but does not declare it, so `pyproject.toml` pins pyyaml
itself. laygo2's own GDS export is not used, and `vibra_tiles/gds.py` writes
layouts through klayout.db.

## Folders

The repository is laid out by stage.

| path | contents |
|---|---|
| `vibra_tiles/tech.py`, `grid.py`, `gds.py` | sky130A layers and rule values, the grids, the GDS writer |
| `vibra_tiles/units/` | the unit tiles, one file each |
| `vibra_tiles/primitives/` | pair, mirror, capacitor array, switch and guard rings |
| `vibra_tiles/checks/` | the centroid, ring and capacitor-ratio checks |
| `vibra_tiles/cells.py` | the cells of the tiles library that are signed off |
| `vibra_tiles/netlist/` | schematic rendering and its Jinja2 templates |
| `vibra_tiles/sizing/` | gm/ID tables, the ota, bias and CMFB sizing |
| `vibra_tiles/benches/` | the noise bench's reduction of ngspice's noise contributions, and hand values of the ota figures |
| `design/integrator1/` | the sizing targets and `sizes.toml` (generated and committed) |
| `vibra_tiles/magic/units.tcl` | draws every unit device in one Magic session; it ships as package data |
| `examples/` | the placement script of the README |
| `cells/` | schematics, generated and committed |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `benches/` | ngspice decks (`benches/study/` holds short study decks) |
| `doc/` | the tiles datasheet, matching results, design review, integrator1 description and study notes |
| `tests/` | pytest, with own inputs in `tests/cases/` and patches in `tests/faults/` |

Everything else that is built goes to `build/` and is never committed.
