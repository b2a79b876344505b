# ---------------------------------------------------------------------------
# ring.py: guard ring continuity, closure and tie check
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from collections import namedtuple
from dataclasses import dataclass

import klayout.db as kdb

from vibra_tiles import tech
from vibra_tiles.checks import flat, load, port_labels, trace

# ring layers and the spacing rule that bounds a gap worth locating
LAYERS = {"tap": "difftap.3", "li1": "li.3"}
# from a port label down to the ring's tap
STACK = ("met4", "via3", "met3", "via2", "met2", "via1", "met1", "mcon", "li1", "licon", "tap")
LINKS = tuple(zip(STACK, STACK[1:]))

USAGE = """\
The box is the extent of the guarded primitive, in the cell's own um.
Tap and li1 lying wholly inside it belong to the primitive and are left
alone. Everything else on tap and on li1 must be closed rings, each one
piece with exactly one hole that holds every gate of the cell, so a tap
of the primitive that reaches out of the box fails as a broken ring.
Each port is the name of a top-cell label on a pin shape. It must reach
exactly one tap ring through metal, contacts and li1, and every tap ring
must be reached by exactly one port.
"""


class RingError(Exception):
    pass


Layer = namedtuple("Layer", "name pieces holes inside reason")
Port = namedtuple("Port", "name rings reason")


@dataclass
class Result:
    cell: str
    layers: dict
    ports: dict
    gates: int
    passed: bool
    reason: str


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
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


def _pieces(region):
    # innermost first, then by place, so the order of drawing never matters
    return sorted(region.each(), key=lambda polygon: (polygon.area(), polygon.bbox().left, polygon.bbox().bottom))


# ---------------------------------------------------------------------------
# one ring layer
# ---------------------------------------------------------------------------
def _hole(polygon):
    holes = kdb.Region()
    for index in range(polygon.holes()):
        holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return holes


def _judge_piece(name, polygon, gates):
    """Reason why one piece is no good ring, or None."""
    piece = kdb.Region(polygon)
    holes = _hole(polygon)
    if holes.is_empty():
        # close the ring only to locate the gap, never to count
        half = tech.rule(LAYERS[name]) // 2
        gaps = piece.sized(half).sized(-half) - piece
        where = f"a gap at {_point(gaps.bbox())}" if not gaps.is_empty() else f"open, spanning {_place(piece.bbox())}"
        return f"{name} ring has no hole, {where}"
    if holes.count() > 1:
        spots = ", ".join(_point(hole.bbox()) for hole in holes.each())
        return f"{name} ring has {holes.count()} holes, at {spots}"
    inside = gates.inside(holes)
    if inside.is_empty():
        return f"{name} hole at {_place(holes.bbox())} holds no gate"
    outside = gates - inside
    if not outside.is_empty():
        gate = min(outside.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        return f"gate at {_point(gate.bbox())} lies outside the {name} hole at {_place(holes.bbox())}"
    return None


def _judge(name, ring, gates):
    pieces = _pieces(ring)
    if not pieces:
        return Layer(name, 0, 0, 0, f"{name} has no piece outside the box")
    holes = sum(polygon.holes() for polygon in pieces)
    # the gates that every piece's hole holds
    inside = gates.count()
    for polygon in pieces:
        inside = min(inside, gates.inside(_hole(polygon)).count())
    reasons = [_judge_piece(name, polygon, gates) for polygon in pieces]
    reasons = [reason for reason in reasons if reason]
    return Layer(name, len(pieces), holes, inside, reasons[0] if reasons else None)


# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
def _ports(layout, top, names, rings):
    labels = port_labels(layout, top, RingError)
    layers = {name: flat(layout, top, name) for name in STACK}
    pieces = _pieces(rings)
    found = {}
    for name in names:
        spots = [(metal, spot) for label, metal, spot in labels if label == name]
        if not spots:
            found[name] = Port(name, (), f"port {name} has no label on a pin shape in the top cell")
            continue
        reached = kdb.Region()
        for metal, spot in spots:
            reached += trace(layers, LINKS, metal, spot)["tap"]
        rings_reached = tuple(number for number, polygon in enumerate(pieces, 1)
                              if not reached.interacting(kdb.Region(polygon)).is_empty())
        where = _point(spots[0][1].bbox())
        if not rings_reached:
            reason = f"port {name} at {where} reaches no ring through metal"
        elif len(rings_reached) > 1:
            reason = f"port {name} at {where} reaches {len(rings_reached)} rings, which it shorts"
        else:
            reason = None
        found[name] = Port(name, rings_reached, reason)

    reasons = [port.reason for port in found.values() if port.reason]
    for number, polygon in enumerate(pieces, 1):
        owners = sorted(port.name for port in found.values() if number in port.rings)
        if not owners:
            reasons.append(f"tap ring {number} at {_place(polygon.bbox())} has no port")
        elif len(owners) > 1:
            reasons.append(f"tap ring {number} at {_place(polygon.bbox())} is reached by ports "
                           f"{' and '.join(owners)}")
    return found, reasons


# ---------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------
def check(path, cell, box_um, ports):
    box = kdb.Region(_box(box_um))
    names = sorted(set(ports))
    if not names:
        raise RingError("no port given: every ring needs the port that ties it")
    layout, top = load(path, cell, RingError)

    # tap and li1 wholly inside the box belong to the guarded primitive
    rings = {name: _flat(layout, top, name).not_inside(box) for name in LAYERS}
    if all(ring.is_empty() for ring in rings.values()):
        raise RingError(f"no tap or li1 outside the box {_place(box.bbox())} in {cell} of {path}")
    gates = (_flat(layout, top, "diff") & _flat(layout, top, "poly")).merged()
    if gates.is_empty():
        raise RingError(f"no gate in {cell} of {path}")

    layers = {name: _judge(name, ring, gates) for name, ring in rings.items()}
    found, port_reasons = _ports(layout, top, names, rings["tap"])
    reasons = [layer.reason for layer in layers.values() if layer.reason] + port_reasons
    return Result(cell, layers, found, gates.count(), not reasons, reasons[0] if reasons else None)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibra_tiles.checks.ring", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--box", required=True, metavar="X0,Y0,X1,Y1",
                        help="extent of the guarded primitive (um)")
    parser.add_argument("--port", dest="ports", action="append", required=True, metavar="NAME",
                        help="port of one ring; give one for each ring")
    args = parser.parse_args(argv)
    try:
        values = args.box.split(",")
        if len(values) != 4:
            raise RingError(f"box {args.box!r} is not four numbers X0,Y0,X1,Y1")
        result = check(args.gds, args.cell, values, args.ports)
    except RingError as error:
        print(f"RING ERROR {args.cell}: {error}")
        return 2

    for layer in result.layers.values():
        print(f"{layer.name:<5} pieces {layer.pieces:>2}  holes {layer.holes:>2}  "
              f"gates inside {layer.inside:>3} of {result.gates}")
    for port in result.ports.values():
        reached = ", ".join(str(number) for number in port.rings) or "none"
        print(f"port  {port.name:<8} rings {reached}")
    if result.passed:
        print(f"RING PASS {result.cell}")
        return 0
    print(f"RING FAIL {result.cell}: {result.reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
