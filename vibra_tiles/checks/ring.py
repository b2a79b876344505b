# ---------------------------------------------------------------------------
# ring.py: guard ring continuity and closure check
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from collections import namedtuple
from dataclasses import dataclass

import klayout.db as kdb

from vibra_tiles import tech
from vibra_tiles.checks import load

# ring layers and the spacing rule that bounds a gap worth locating
LAYERS = {"tap": "difftap.3", "li1": "li.3"}


class RingError(Exception):
    pass


Layer = namedtuple("Layer", "name pieces holes inside reason")


@dataclass
class Result:
    cell: str
    layers: dict
    gates: int
    passed: bool
    reason: str


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
def _load(path, cell):
    return load(path, cell, RingError)


def _flat(layout, top, name):
    # Pieces that meet only at a corner stay apart, because a point contact is no continuous ring.
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged(True, 0)


def _box(box_um):
    try:
        x0, y0, x1, y1 = (float(value) for value in box_um)
    except (TypeError, ValueError):
        raise RingError(f"box {box_um!r} is not four numbers X0,Y0,X1,Y1") from None
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)) or not (x1 > x0 and y1 > y0):
        raise RingError(f"box ({x0}, {y0}, {x1}, {y1}) um needs x1 > x0 and y1 > y0")
    return kdb.Box(*(round(value / tech.DBU_UM) for value in (x0, y0, x1, y1)))


def _place(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})-({box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


def _point(box):
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


# ---------------------------------------------------------------------------
# one ring layer
# ---------------------------------------------------------------------------
def _judge(name, ring, gates):
    polygons = sorted(ring.each(), key=lambda polygon: -polygon.area())
    holes = kdb.Region()
    for polygon in polygons:
        for index in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    inside = gates.inside(holes)
    figure = (name, len(polygons), holes.count(), inside.count())

    if not polygons:
        return Layer(*figure, f"{name} has no piece outside the box")
    if len(polygons) > 1:
        return Layer(*figure, f"{name} is {len(polygons)} pieces, a second one at {_place(polygons[1].bbox())}")
    if holes.is_empty():
        # close the ring only to locate the gap, never to count
        half = tech.rule(LAYERS[name]) // 2
        gaps = ring.sized(half).sized(-half) - ring
        where = f"a gap at {_point(gaps.bbox())}" if not gaps.is_empty() else f"open, spanning {_place(ring.bbox())}"
        return Layer(*figure, f"{name} ring has no hole, {where}")
    if holes.count() > 1:
        spots = ", ".join(_point(hole.bbox()) for hole in holes.each())
        return Layer(*figure, f"{name} ring has {holes.count()} holes, at {spots}")
    if inside.is_empty():
        return Layer(*figure, f"{name} hole at {_place(holes.bbox())} holds no gate")
    outside = gates - inside
    if not outside.is_empty():
        gate = min(outside.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        return Layer(*figure, f"gate at {_point(gate.bbox())} lies outside the {name} hole")
    return Layer(*figure, None)


# ---------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------
def check(path, cell, box_um):
    box = kdb.Region(_box(box_um))
    layout, top = _load(path, cell)

    # tap and li1 wholly inside the box belong to the guarded primitive
    rings = {name: _flat(layout, top, name).not_inside(box) for name in LAYERS}
    if all(ring.is_empty() for ring in rings.values()):
        raise RingError(f"no tap or li1 outside the box {_place(box.bbox())} in {cell} of {path}")
    gates = (_flat(layout, top, "diff") & _flat(layout, top, "poly")).merged()
    if gates.is_empty():
        raise RingError(f"no gate in {cell} of {path}")

    layers = {name: _judge(name, ring, gates) for name, ring in rings.items()}
    reasons = [layer.reason for layer in layers.values() if layer.reason]
    return Result(cell, layers, gates.count(), not reasons, reasons[0] if reasons else None)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibra_tiles.checks.ring")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--box", required=True, metavar="X0,Y0,X1,Y1")
    args = parser.parse_args(argv)
    try:
        values = args.box.split(",")
        if len(values) != 4:
            raise RingError(f"box {args.box!r} is not four numbers X0,Y0,X1,Y1")
        result = check(args.gds, args.cell, values)
    except RingError as error:
        print(f"RING ERROR {args.cell}: {error}")
        return 2

    for layer in result.layers.values():
        print(f"{layer.name:<5} pieces {layer.pieces:>2}  holes {layer.holes:>2}  "
              f"gates inside {layer.inside:>3} of {result.gates}")
    if result.passed:
        print(f"RING PASS {result.cell}")
        return 0
    print(f"RING FAIL {result.cell}: {result.reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
