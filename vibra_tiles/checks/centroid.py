# ---------------------------------------------------------------------------
# centroid.py: common-centroid check of MOS fingers and MiM caps
# ---------------------------------------------------------------------------
import argparse
import itertools
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from vibra_tiles.checks import flat, load, port_labels, trace
from vibra_tiles.grid import X_PITCH, Y_PITCH

# source/drain diffusion up to met4, lower layer first
STACK = ("sd", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
LINKS = tuple(zip(STACK, STACK[1:])) + (("capm", "via3_capm"), ("via3_capm", "met4"))


class CentroidError(Exception):
    pass


Group = namedtuple("Group", "name count x y")


@dataclass
class Result:
    cell: str
    groups: dict
    worst: tuple
    dx: float
    dy: float
    passed: bool
    dummies: int
    unmatched: list
    dummy_caps: int = 0
    unmatched_caps: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
def _load(path, cell):
    return load(path, cell, CentroidError)


# ---------------------------------------------------------------------------
# nets, fingers and caps
# ---------------------------------------------------------------------------
def _nets(path, layout, top):
    layers = {name: flat(layout, top, name) for name in STACK[1:] + ("capm",)}
    diff, poly = flat(layout, top, "diff"), flat(layout, top, "poly")
    layers["gate"] = (diff & poly).merged()
    layers["sd"] = (diff - poly).merged()

    # A via3 over capm lands on the bottom plate as well, so it links capm to met4 only, never met3.
    layers["via3_capm"] = layers["via3"] & layers["capm"]
    layers["via3"] -= layers["capm"]

    # sd, capm and met3 pieces of every port net
    nets = {}
    for name, metal, spot in port_labels(layout, top, CentroidError):
        net = nets.setdefault(name, {"sd": kdb.Region(), "capm": kdb.Region(), "met3": kdb.Region()})
        reach = trace(layers, LINKS, metal, spot)
        for end in net:
            net[end] += reach[end]
    for (first, one), (second, other) in itertools.combinations(sorted(nets.items()), 2):
        if any(not (one[end] & other[end]).is_empty() for end in one):
            raise CentroidError(f"nets {first} and {second} are shorted in {path}")
    return layers, nets


def _fingers(path, layers, nets):
    pieces = {name: net["sd"] for name, net in nets.items()}
    named = kdb.Region()
    for region in pieces.values():
        named += region
    pieces[None] = layers["sd"] - named

    # gate pieces keyed by their bounding box
    gates = layers["gate"]
    fingers = {_box(polygon): set() for polygon in gates.each()}
    for name, region in pieces.items():
        for polygon in gates.interacting(region.sized(1)).each():
            fingers[_box(polygon)].add(name)

    for box, names in fingers.items():
        if not names - {None}:
            raise CentroidError(f"finger at {_at(box)} in {path} reaches no named net")
    return fingers


def _caps(path, layers, nets):
    # one capm polygon is one unit, keyed by its bounding box, with the nets of its top and bottom plates
    units = {_box(polygon): [None, None] for polygon in layers["capm"].each()}
    for name, net in nets.items():
        for polygon in net["capm"].each():
            units[_box(polygon)][0] = name
        for polygon in layers["capm"].interacting(net["met3"]).each():
            units[_box(polygon)][1] = name

    for box, (name, _) in units.items():
        if name is None:
            raise CentroidError(f"cap at {_at(box)} in {path} reaches no named net")
    return units


def _box(polygon):
    box = polygon.bbox()
    return box.left, box.bottom, box.right, box.top


def _at(box):
    left, bottom, right, top_edge = box
    return f"({(left + right) / 2000:.3f}, {(bottom + top_edge) / 2000:.3f}) um"


def _group(names, sets):
    if len(names) != 2:
        return None
    one, other = sorted(names, key=str)
    for sources, members in sets:
        if one in sources and other in members:
            return other
        if other in sources and one in members:
            return one
    return None


# ---------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------
def check(path, cell, sets=(), caps=(), x_pitch=X_PITCH, y_pitch=Y_PITCH):
    sets = [(set(sources), set(members)) for sources, members in sets]
    caps = [set(members) for members in caps]
    if not sets and not caps:
        raise CentroidError("no set of fingers or caps given")
    for sources, members in sets:
        if len(members) < 2:
            text = f"{','.join(sorted(sources))}:{','.join(sorted(members))}"
            raise CentroidError(f"set {text} has fewer than two groups")
    for members in caps:
        if len(members) < 2:
            raise CentroidError(f"cap set '{','.join(sorted(members))}' has fewer than two groups")
    kinds = {name: "finger" for _, members in sets for name in members}
    for name in sorted(set().union(*caps)):
        if kinds.setdefault(name, "cap") != "cap":
            raise CentroidError(f"group net {name} is given for both fingers and caps")
    layout, top = _load(path, cell)
    layers, nets = _nets(path, layout, top)

    # unit boxes of every group
    boxes = {name: [] for name in kinds}
    unmatched, unmatched_caps = [], []
    dummies = dummy_caps = 0
    if sets:
        for box, names in _fingers(path, layers, nets).items():
            group = _group(names, sets)
            if group is None and None not in names and any(names <= sources for sources, _ in sets):
                dummies += 1
            elif group is None:
                # a finger on a stray net, or one whose drain reaches no port, belongs to no group
                unmatched.append((box, tuple(sorted(name or "no net" for name in names))))
            else:
                boxes[group].append(box)
        unmatched.sort()
    if caps:
        for box, (name, bottom) in _caps(path, layers, nets).items():
            if bottom is None:
                # a unit whose bottom plate reaches no port floats, so it is neither a dummy nor a group member
                unmatched_caps.append((box, (name, "no net")))
            elif kinds.get(name) == "cap":
                boxes[name].append(box)
            else:
                dummy_caps += 1
        unmatched_caps.sort()

    # centres kept doubled and exact, so a distance of exactly one pitch passes
    centres = {}
    for name, found in boxes.items():
        if not found:
            raise CentroidError(f"group net {name} has no {kinds[name]} in {cell} of {path}")
        double = 2 * len(found)
        centres[name] = (Fraction(sum(box[0] + box[2] for box in found), double),
                         Fraction(sum(box[1] + box[3] for box in found), double))

    # worst pair, found in name order so the input order never matters
    worst, score = None, -1
    for one, other in itertools.combinations(sorted(centres), 2):
        dx = abs(centres[one][0] - centres[other][0])
        dy = abs(centres[one][1] - centres[other][1])
        ratio = max(dx / Fraction(x_pitch), dy / Fraction(y_pitch))
        if ratio > score:
            worst, score, distance = (one, other), ratio, (dx, dy)

    groups = {name: Group(name, len(boxes[name]), float(x), float(y)) for name, (x, y) in sorted(centres.items())}
    passed = score <= 1 and not unmatched and not unmatched_caps
    return Result(cell, groups, worst, float(distance[0]), float(distance[1]),
                  passed, dummies, unmatched, dummy_caps, unmatched_caps)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def _parse_set(text):
    sources, colon, members = text.partition(":")
    sources = {name.strip() for name in sources.split(",") if name.strip()}
    members = {name.strip() for name in members.split(",") if name.strip()}
    if not colon or not sources or not members:
        raise CentroidError(f"set {text!r} is not SOURCES:GROUPS")
    return sources, members


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibra_tiles.checks.centroid")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--set", dest="sets", action="append", default=[], metavar="SOURCES:GROUPS")
    parser.add_argument("--caps", action="append", default=[], metavar="GROUPS")
    args = parser.parse_args(argv)
    caps = [{name.strip() for name in text.split(",") if name.strip()} for text in args.caps]
    try:
        result = check(args.gds, args.cell, [_parse_set(text) for text in args.sets], caps)
    except CentroidError as error:
        print(f"CENTROID ERROR {args.cell}: {error}")
        return 2

    if args.sets:
        print(f"fingers: {result.dummies} dummy, {len(result.unmatched)} unmatched")
        for box, names in result.unmatched:
            print(f"unmatched finger at {_at(box)} on {', '.join(names)}")
    if args.caps:
        print(f"caps: {result.dummy_caps} dummy, {len(result.unmatched_caps)} unmatched")
        for box, names in result.unmatched_caps:
            print(f"unmatched cap at {_at(box)} on {', '.join(names)}")
    for group in result.groups.values():
        print(f"{group.name:<10} {group.count:>4}  x={group.x / 1000:.3f} um  y={group.y / 1000:.3f} um")
    pair = "-".join(result.worst)
    figure = f"dx={result.dx / 1000:.3f} um dy={result.dy / 1000:.3f} um"
    print(f"worst: {pair} {figure}")
    if result.passed:
        print(f"CENTROID PASS {result.cell}")
        return 0
    if result.unmatched:
        box, names = result.unmatched[0]
        print(f"CENTROID FAIL {result.cell}: {len(result.unmatched)} unmatched finger(s), "
              f"the first at {_at(box)} on {', '.join(names)}")
        return 1
    if result.unmatched_caps:
        box, names = result.unmatched_caps[0]
        print(f"CENTROID FAIL {result.cell}: {len(result.unmatched_caps)} unmatched cap(s), "
              f"the first at {_at(box)} on {', '.join(names)}")
        return 1
    print(f"CENTROID FAIL {result.cell}: {pair} {figure} over one pitch")
    return 1


if __name__ == "__main__":
    sys.exit(main())
