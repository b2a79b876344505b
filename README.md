# vibra-tiles

vibra-tiles is a Python library of laygo2 placement templates for the SkyWater
sky130A PDK, all on one grid of 0.46 um by 0.34 um. Its unit tiles (nfet and
pfet fingers, substrate and well taps, a MiM capacitor) wrap devices drawn by
Magic's own sky130 generators, and its primitives (an ABBA pair with dummies, a
cascode mirror, a common-centroid capacitor array, a CMOS switch and guard
rings) are built from those tiles.

The library is proved by integrator1, the chopped first integrator of a
2nd-order CIFB incremental delta-sigma ADC for a piezoresistive pressure-sensor
interface: a pseudo class-AB folded-cascode OTA with a slew-boost mirror,
550 fF sampling capacitors shared with the 1-bit DAC, chopping at fs/2 and
power-down through the cascodes.

## Commands

| command | what it does |
|---|---|
| `make` | builds every layout from source and signs it off |
| `make test` | runs the tests, builds every layout, signs off and prints `signoff/pending` |
| `make schematics` | writes the schematics in `cells/` from the cells' parameters |
| `make check-centroid` | the centroid check on every matched cell (pair, mirror, capacitor array) |
| `make check-ring` | the ring check on every guard-ring cell |
| `make check-capratio` | the extracted Ci/Cs of the reference capacitor array against 10/3 |
| `make mc500` | 500 mismatch samples of pair_mc and mirror_mc, outside CI, into `doc/mc500.rst` |

Both `make` and `make test` work on a fresh clone: the first run makes a
virtual environment in `.venv` from `pyproject.toml`. `.ci/run` is the CI
entry: it installs what is missing and runs `make test`.

## Tools

The project needs the following on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification benches and the planted faults |
| Magic, netgen, ngspice, KLayout | device generators, extraction, LVS and simulation, called by the build and by `signoff` |
| sky130A under `$PDK_ROOT` | layers, rules, device generators and models |
| Python 3.11 | the library, with the pinned packages of `pyproject.toml` |

`signoff run signoff/tiles.toml` signs off the tiles. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, the one list of what is unmet.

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
| `magic/units.tcl` | draws every unit device in one Magic session |
| `cells/` | schematics, generated and committed |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `benches/` | ngspice decks (`benches/study/` holds short study decks) |
| `doc/` | the tiles datasheet, matching results, design review, integrator1 description and study notes |
| `tests/` | pytest, with own inputs in `tests/cases/` and patches in `tests/faults/` |

Everything else that is built goes to `build/` and is never committed.
