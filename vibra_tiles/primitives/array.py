# ---------------------------------------------------------------------------
# array.py: placement and routing of matched rows
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect

from vibra_tiles import tech
from vibra_tiles.grid import MET2_PITCH, MET3_PITCH, VIA_LIBRARY, X_PITCH, Y_PITCH, placement_grid, snap_up
from vibra_tiles.primitives.base import LIBRARY, Primitive, device_kind
from vibra_tiles.units.nfet import nfet
from vibra_tiles.units.ntap import ntap
from vibra_tiles.units.pfet import pfet
from vibra_tiles.units.ptap import ptap

TERMINALS = ("G", "D", "S")
# met2 track of each terminal's drop inside a unit, counted from its left edge
SLOTS = {"G": 1, "S": 2, "D": 3}
TRUNK = tech.rule("via2.1a") // 2 + tech.rule("via2.5")


def _swap_map(row):
    """Net of a row -> the net on the same terminal of the other side."""
    swap = {}
    for terminal in TERMINALS:
        a, b = row.nets[("A", terminal)], row.nets[("B", terminal)]
        swap.setdefault(a, b)
        swap.setdefault(b, a)
    swap.setdefault(row.rail, row.rail)
    return swap


class MatchedArray(Primitive):
    """Rows of units, the top half the mirror image of the bottom half.

    Every unit drops its gate, source and drain on met2 to met3 trunks that
    run across the array. The trunks of the mirrored half sit at the mirrored
    tracks, with A and B exchanged where the row's pattern is, so that each
    side of a 1:1 array sees the same wire. met2 risers in side channels join the trunks of one net, A nets on
    the left, B nets on the right and shared nets on both sides.
    """

    ports = ()

    def __init__(self, name, kind, rows):
        count = len(rows)
        if count % 2:
            raise ValueError(f"{name}: a matched array needs an even number of rows")
        for index, row in enumerate(rows):
            partner = rows[count - 1 - index]
            if row.mirrored != (index >= count // 2):
                raise ValueError(f"{name}: row {row.name} is on the wrong half for its orientation")
            # the centroid check, not this, judges the order of the units
            if (partner.w, partner.l, partner.fingers, len(partner.pattern)) != \
                    (row.w, row.l, row.fingers, len(row.pattern)):
                raise ValueError(f"{name}: rows {row.name} and {partner.name} differ in size")
        self.name, self.kind, self.rows = name, device_kind(name, kind), rows
        make = nfet if self.kind == "nfet" else pfet
        self.units = [make(row.w, row.l, row.fingers) for row in rows]

    def devices(self):
        return [unit.device for unit in self.units]

    def elements(self):
        return [element for row in self.rows for element in row.elements("B")]

    # nets
    def _sides(self):
        sides = {}
        for row in self.rows:
            for (side, terminal), net in row.nets.items():
                sides.setdefault(net, set()).add(side)
            sides.setdefault(row.rail, set()).update("AB")
        return sides

    def _channels(self):
        sides = self._sides()
        order = []
        for row in self.rows[:len(self.rows) // 2]:
            for terminal in TERMINALS:
                for side in "AB":
                    if row.nets[(side, terminal)] not in order:
                        order.append(row.nets[(side, terminal)])
            if row.rail not in order:
                order.append(row.rail)
        shared = [n for n in order if sides[n] == {"A", "B"}]
        left = shared + [n for n in order if sides[n] == {"A"}]
        swap = {}
        for row in self.rows:
            swap.update({k: v for k, v in _swap_map(row).items() if sides.get(k) == {"A"}})
        right = shared + [swap[n] for n in left[len(shared):] if swap.get(n) in sides]
        right += [n for n in order if sides[n] == {"B"} and n not in right]
        return left, right

    # layout
    def layout(self, paths):
        grid = placement_grid()
        design = Design(name=self.name, libname=LIBRARY)
        tiles = [unit.tile(paths) for unit in self.units]
        templates = [unit.template(paths) for unit in self.units]
        left, right = self._channels()
        left_width = (len(left) + 1) * MET2_PITCH
        right_width = (len(right) + 1) * MET2_PITCH
        row_widths = [len(row.pattern) * tile.width for row, tile in zip(self.rows, tiles)]
        core = max(row_widths)
        width = left_width + core + right_width
        columns = width // X_PITCH

        # taps and rows
        tap = (ptap if self.kind == "nfet" else ntap)(columns).template()
        bottom = design.place(tap.generate(name="tap0"), grid, [0, 0])
        y = tap.height()
        units = []
        origins = []
        heights = [max(tile.height, snap_up((len(self._wanted(row, tile)) + 1) * MET3_PITCH, Y_PITCH))
                   for row, tile in zip(self.rows, tiles)]
        for index, (row, tile, template) in enumerate(zip(self.rows, tiles, templates)):
            x0 = left_width + ((core - row_widths[index]) // 2) // X_PITCH * X_PITCH
            origins.append((x0, y))
            placed = []
            for column, side in enumerate(row.pattern):
                name = f"{row.name}_{column}"
                if row.mirrored:
                    inst = template.generate(name=name, transform="MX")
                    inst.xy = np.array([x0 + column * tile.width, y + heights[index]])
                else:
                    inst = template.generate(name=name)
                    inst.xy = np.array([x0 + column * tile.width, y])
                design.append(inst)
                placed.append((side, inst))
            units.append(placed)
            y += heights[index]
        top = tap.generate(name="tap1")
        top.xy = np.array([0, y])
        design.append(top)
        height = y + tap.height()
        centre = tap.height() + sum(heights[:len(tiles) // 2])
        if self.kind == "pfet":
            design.append(Rect(xy=np.array([[0, 0], [width, height]]), layer=["nwell", "drawing"]))

        # trunks: bottom half chosen, top half mirrored with A and B exchanged
        trunks = [None] * len(self.rows)
        half = len(self.rows) // 2
        for index in range(half):
            trunks[index] = self._trunks(self.rows[index], tiles[index], origins[index][1],
                                         heights[index])
            partner = self.rows[len(self.rows) - 1 - index]
            # a row repeated unswapped (unequal sides) keeps its nets on the mirrored tracks
            if partner.pattern == self.rows[index].pattern:
                swap = {net: net for net in trunks[index]}
            else:
                swap = _swap_map(self.rows[index])
            trunks[len(self.rows) - 1 - index] = {swap[net]: 2 * centre - track
                                                  for net, track in trunks[index].items()}
        x_left = MET2_PITCH
        x_right = width - MET2_PITCH
        for row_trunks in trunks:
            for net, track in row_trunks.items():
                # as tall as a via2 landing, so that no landing juts out of it
                design.append(Rect(xy=np.array([[x_left - TRUNK, track - TRUNK],
                                                [x_right + TRUNK, track + TRUNK]]),
                                   layer=["met3", "drawing"]))

        # drops from each unit's bars to its row's trunks
        for row, placed, row_trunks in zip(self.rows, units, trunks):
            for side, inst in placed:
                for terminal in TERMINALS:
                    net = row.net(side, terminal)
                    pin = inst.pins[terminal]
                    x = int(inst.bbox[0][0]) + SLOTS[terminal] * MET2_PITCH
                    if not pin.bbox[0][0] <= x <= pin.bbox[1][0]:
                        raise ValueError(f"{self.name}: no room for the {terminal} drop of {inst.name}")
                    self._drop(design, x, int(pin.bbox.mean(axis=0)[1]), row_trunks[net])

        # risers in the side channels
        for nets, outer, step in ((left, MET2_PITCH, 1), (right, width - MET2_PITCH, -1)):
            for slot, net in enumerate(nets):
                x = outer + step * slot * MET2_PITCH
                tracks = sorted(t[net] for t in trunks if net in t)
                if len(tracks) > 1:
                    design.append(Rect(xy=np.array([[x - 70, tracks[0]], [x + 70, tracks[-1]]]),
                                       layer=["met2", "drawing"]))
                for track in tracks:
                    self._via(design, "via2", x, track)

        # ports on their lowest trunk, at their riser
        for net in self.ports:
            if net == "B":
                continue
            tracks = sorted(t[net] for t in trunks if net in t)
            x = left.index(net) * MET2_PITCH + MET2_PITCH if net in left else \
                width - MET2_PITCH - right.index(net) * MET2_PITCH
            design.append(Pin(xy=np.array([[x - 300, tracks[0] - 150], [x + 300, tracks[0] + 150]]),
                              layer=["met3", "pin"], netname=net, name=net))
        body = bottom.pins["B"]
        design.append(Pin(xy=np.array(body.xy), layer=["met1", "pin"], netname="B", name="B"))
        # body straps, for a guard ring to tie by metal
        self.straps = [np.sort(np.array(tap.pins["B"].xy), axis=0) for tap in (bottom, top)]
        self.size = (width, height)
        return design

    def _wanted(self, row, tile):
        """Nets of a row, each with the height of the bar that it serves."""
        bars = {name: (box[1] + box[3]) // 2 for name, (layer, box) in tile.pins.items()}
        wanted = {}
        for terminal in TERMINALS:
            for side in "AB":
                wanted.setdefault(row.nets[(side, terminal)], bars[terminal])
        wanted.setdefault(row.rail, bars["S"])
        return wanted

    def _trunks(self, row, tile, y0, height):
        """met3 track of each net of a row, nearest the bar that it serves."""
        free = [t for t in range(0, y0 + height, MET3_PITCH)
                if y0 + MET3_PITCH // 2 <= t <= y0 + height - MET3_PITCH // 2]
        chosen = {}
        for net, bar in self._wanted(row, tile).items():
            if not free:
                raise ValueError(f"{self.name}: row {row.name} has too few met3 tracks")
            track = min(free, key=lambda t: (abs(t - bar - y0), t))
            free.remove(track)
            chosen[net] = track
        return chosen

    def _drop(self, design, x, bar, trunk):
        if bar != trunk:
            low, high = sorted((bar, trunk))
            design.append(Rect(xy=np.array([[x - 70, low], [x + 70, high]]), layer=["met2", "drawing"]))
        self._via(design, "via1", x, bar)
        self._via(design, "via2", x, trunk)

    def _via(self, design, cell, x, y):
        design.append(Instance(xy=np.array([x, y]), libname=VIA_LIBRARY, cellname=cell,
                               name=f"{cell}_{x}_{y}"))
