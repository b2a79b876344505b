# ---------------------------------------------------------------------------
# centroid.py: common-centroid check of matched MOS fingers
# ---------------------------------------------------------------------------
import argparse
import itertools
import os
import sys
from collections import namedtuple
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from vibra_tiles import tech
from vibra_tiles.grid import X_PITCH, Y_PITCH

# source/drain diffusion up to met4, lower layer first
STACK = ("sd", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")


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
    unmatched: int


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
def _load(path, cell):
    if not os.path.isfile(path):
        raise CentroidError(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"cannot read {path}: {error}") from None
    if abs(layout.dbu - tech.DBU_UM) > 1e-9:
        raise CentroidError(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU_UM} um")
    top = layout.cell(cell)
    if top is None:
        raise CentroidError(f"no cell {cell} in {path}")
    return layout, top


def _flat(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _ports(layout, top):
    # Only texts of the top cell itself count, so a label written on a unit never names a net.
    ports = []
    for metal in tech.METALS:
        layer = tech.LAYERS[metal][0]
        label = layout.find_layer(layer, tech.LABEL)
        pin = layout.find_layer(layer, tech.PIN)
        if label is None or pin is None:
            continue
        pins = kdb.Region(top.shapes(pin))
        for shape in top.shapes(label).each(kdb.Shapes.STexts):
            x, y = shape.text.x, shape.text.y
            spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
            if not pins.interacting(spot).is_empty():
                ports.append((shape.text.string, metal, spot))
    return ports


def _trace(layers, metal, spot):
    reach = {name: kdb.Region() for name in STACK}
    reach[metal] = layers[metal].interacting(spot)
    steps = list(zip(STACK, STACK[1:]))
    # grow until no layer gains a polygon
    count = 0
    while count != (count := sum(region.count() for region in reach.values())):
        for below, above in steps + steps[::-1]:
            reach[above] = layers[above].interacting(reach[below] + reach[above])
            reach[below] = layers[below].interacting(reach[above] + reach[below])
    return reach["sd"]


# ---------------------------------------------------------------------------
# fingers and their nets
# ---------------------------------------------------------------------------
def _fingers(path, layout, top):
    layers = {name: _flat(layout, top, name) for name in STACK[1:]}
    diff, poly = _flat(layout, top, "diff"), _flat(layout, top, "poly")
    gates = (diff & poly).merged()
    layers["sd"] = (diff - poly).merged()

    # sd pieces of every port net
    nets = {}
    for name, metal, spot in _ports(layout, top):
        nets[name] = nets.get(name, kdb.Region()) + _trace(layers, metal, spot)
    for (first, one), (second, other) in itertools.combinations(sorted(nets.items()), 2):
        if not (one & other).is_empty():
            raise CentroidError(f"nets {first} and {second} are shorted in {path}")
    named = kdb.Region()
    for pieces in nets.values():
        named += pieces
    nets[None] = layers["sd"] - named

    # gate pieces keyed by their bounding box
    fingers = {_box(polygon): set() for polygon in gates.each()}
    for name, pieces in nets.items():
        for polygon in gates.interacting(pieces.sized(1)).each():
            fingers[_box(polygon)].add(name)

    for (left, bottom, right, top_edge), names in fingers.items():
        if not names - {None}:
            x, y = (left + right) / 2000, (bottom + top_edge) / 2000
            raise CentroidError(f"finger at ({x:.3f}, {y:.3f}) um in {path} reaches no named net")
    return fingers


def _box(polygon):
    box = polygon.bbox()
    return box.left, box.bottom, box.right, box.top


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
def check(path, cell, sets, x_pitch=X_PITCH, y_pitch=Y_PITCH):
    sets = [(set(sources), set(members)) for sources, members in sets]
    for sources, members in sets:
        if len(members) < 2:
            text = f"{','.join(sorted(sources))}:{','.join(sorted(members))}"
            raise CentroidError(f"set {text} has fewer than two groups")
    layout, top = _load(path, cell)
    fingers = _fingers(path, layout, top)

    # centres kept doubled and exact, so a distance of exactly one pitch passes
    sums = {name: [0, 0, 0] for _, members in sets for name in members}
    dummies = unmatched = 0
    for (left, bottom, right, top_edge), names in fingers.items():
        group = _group(names, sets)
        if group is None and None not in names and any(names <= sources for sources, _ in sets):
            dummies += 1
        elif group is None:
            unmatched += 1
        else:
            sums[group][0] += 1
            sums[group][1] += left + right
            sums[group][2] += bottom + top_edge
    for name, (count, _, _) in sums.items():
        if count == 0:
            raise CentroidError(f"group net {name} has no finger in {cell} of {path}")
    centres = {name: (Fraction(x, 2 * count), Fraction(y, 2 * count)) for name, (count, x, y) in sums.items()}

    # worst pair, found in name order so the input order never matters
    worst, score = None, -1
    for one, other in itertools.combinations(sorted(centres), 2):
        dx = abs(centres[one][0] - centres[other][0])
        dy = abs(centres[one][1] - centres[other][1])
        ratio = max(dx / Fraction(x_pitch), dy / Fraction(y_pitch))
        if ratio > score:
            worst, score, distance = (one, other), ratio, (dx, dy)

    groups = {name: Group(name, sums[name][0], float(x), float(y)) for name, (x, y) in sorted(centres.items())}
    return Result(cell, groups, worst, float(distance[0]), float(distance[1]),
                  score <= 1, dummies, unmatched)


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
    parser.add_argument("--set", dest="sets", action="append", required=True, metavar="SOURCES:GROUPS")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, [_parse_set(text) for text in args.sets])
    except CentroidError as error:
        print(f"CENTROID ERROR {args.cell}: {error}")
        return 2

    print(f"fingers: {result.dummies} dummy, {result.unmatched} unmatched")
    for group in result.groups.values():
        print(f"{group.name:<10} {group.count:>4}  x={group.x / 1000:.3f} um  y={group.y / 1000:.3f} um")
    pair = "-".join(result.worst)
    figure = f"dx={result.dx / 1000:.3f} um dy={result.dy / 1000:.3f} um"
    print(f"worst: {pair} {figure}")
    if result.passed:
        print(f"CENTROID PASS {result.cell}")
        return 0
    print(f"CENTROID FAIL {result.cell}: {pair} {figure} over one pitch")
    return 1


if __name__ == "__main__":
    sys.exit(main())
