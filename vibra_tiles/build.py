# ---------------------------------------------------------------------------
# build.py: layouts and schematics of the tiles library
# ---------------------------------------------------------------------------
import argparse
import os
import sys

from vibra_tiles import gds, tech
from vibra_tiles.cells import CELLS, SCHEMATIC_ONLY
from vibra_tiles.primitives.guardring import RingCell
from vibra_tiles.units import devices

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
CELLS_DIR = os.path.join(ROOT, "cells")


def layouts(names, outdir=GDS_DIR):
    chosen = [CELLS[name] for name in names]
    paths = devices.draw([d for cell in chosen for d in cell.devices()])
    written = []
    for cell in chosen:
        path = os.path.join(outdir, f"{cell.name}.gds")
        gds.write(cell.layout(paths), path, paths)
        written.append(path)
    return written


def schematics(names, outdir=CELLS_DIR):
    written = []
    os.makedirs(outdir, exist_ok=True)
    for name in names:
        path = os.path.join(outdir, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write({**CELLS, **SCHEMATIC_ONLY}[name].schematic())
        written.append(path)
    return written


def centroid(names, gds_dir=GDS_DIR):
    """Run the centroid check on every matched cell; the worst exit status."""
    from vibra_tiles.checks import centroid as check

    status = 0
    matched = [name for name in names if getattr(CELLS[name], "centroid_sets", None)
               or getattr(CELLS[name], "centroid_caps", None)]
    if not matched:
        print("no matched cell among the chosen ones", file=sys.stderr)
        return 2
    for name in matched:
        argv = [os.path.join(gds_dir, f"{name}.gds"), "--cell", name]
        for sources, groups in getattr(CELLS[name], "centroid_sets", ()):
            argv += ["--set", ",".join(sorted(sources)) + ":" + ",".join(sorted(groups))]
        for groups in getattr(CELLS[name], "centroid_caps", ()):
            argv += ["--caps", ",".join(sorted(groups))]
        status = max(status, check.main(argv))
    return status


def ring(names, gds_dir=GDS_DIR):
    """Run the ring check on every ring cell; the worst exit status."""
    from vibra_tiles.checks import ring as check

    rings = [name for name in names if isinstance(CELLS[name], RingCell)]
    if not rings:
        print("no ring cell among the chosen ones", file=sys.stderr)
        return 2
    status = 0
    for name in rings:
        cell = CELLS[name]
        # the guarded box comes from the generator, from the units already drawn
        paths = {d.cell: d.gds for d in cell.devices()}
        cell.layout(paths)
        box = ",".join(f"{value / 1000:.3f}" for value in cell.box)
        argv = [os.path.join(gds_dir, f"{name}.gds"), "--cell", name, "--box", box]
        for port in cell.ring_ports:
            argv += ["--port", port]
        status = max(status, check.main(argv))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibra_tiles.build")
    parser.add_argument("what", choices=("layouts", "schematics", "centroid", "ring", "list"))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    try:
        tech.check_kit(args.kit)
    except ValueError as err:
        parser.error(str(err))
    known = {**CELLS, **SCHEMATIC_ONLY} if args.what == "schematics" else CELLS
    names = args.cells or sorted(known)
    unknown = [n for n in names if n not in known]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    if args.what == "list":
        print(" ".join(names))
        return 0
    if args.what == "centroid":
        return centroid(names)
    if args.what == "ring":
        return ring(names)
    build = layouts if args.what == "layouts" else schematics
    for path in build(names):
        print(f"wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
