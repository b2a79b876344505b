# ---------------------------------------------------------------------------
# caparray.py: common-centroid MiM capacitor array with dummies
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect

from vibra_tiles import tech
from vibra_tiles.grid import MET3_PITCH, MET4_PITCH, VIA_LIBRARY, Y_PITCH, snap_up
from vibra_tiles.netlist import render
from vibra_tiles.primitives.base import LIBRARY, Primitive
from vibra_tiles.units import devices
from vibra_tiles.units.mim import MimUnit

DUMMY = "DUM"
HALF_TRUNK = tech.rule("via3.1") // 2 + tech.rule("via3.4")
HALF_RISER = tech.rule("m4.1") // 2
# met3 landing of a via3, to which the trunks reach past their outer risers
HALF_PAD = tech.rule("via3.1") // 2 + tech.rule("via3.5")
# half width of the met4 strap joining a dummy's plates
HALF_BRIDGE = 500


def point_symmetric(rows, columns, counts):
    """Place groups so that every unit has its point image in the same group.

    counts maps a group to its unit count; every count must be even, and
    the array must have an even dimension, so that no unit sits on the
    centre. Units are dealt from the outside in, over the lower half of the
    array, each group in turn by the share of units it still needs.
    """
    if sum(counts.values()) != rows * columns:
        raise ValueError(f"{sum(counts.values())} units do not fill {rows} x {columns}")
    if rows % 2 and columns % 2:
        raise ValueError("an array odd in both directions has a unit on its centre")
    odd = [group for group, count in counts.items() if count % 2]
    if odd:
        raise ValueError(f"groups {odd} have an odd count, so they can't be point symmetric")
    grid = [[None] * columns for _ in range(rows)]
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    cells = [(r, c) for r, c in cells if (r, c) < (rows - 1 - r, columns - 1 - c)]
    left = {group: count // 2 for group, count in counts.items()}
    order = sorted(left)
    for index, (r, c) in enumerate(cells):
        group = max(order, key=lambda g: (left[g] / max(counts[g], 1), -order.index(g)))
        left[group] -= 1
        grid[r][c] = group
        grid[rows - 1 - r][columns - 1 - c] = group
    return grid


class CapArray(Primitive):
    """A common-centroid array of MiM units with a ring of dummy units.

    Every group has its own top-plate net and bottom-plate net (T<group>,
    B<group>). Top plates drop on met4 to met3 trunks in the channel below
    their row, bottom plates rise to trunks in the channel above. The trunks
    of one net meet on a met4 riser outside the dummy ring, top plates on the
    left and bottom plates on the right. The dummies have both plates tied to
    DUM: the dummy rows share one met3 plate and the dummy columns one met4
    strap.
    """

    def __init__(self, name, counts, rows, w, l, order=None):
        self.name, self.counts = name, dict(counts)
        # trunk order in a channel, the + half mirrored by the - half
        self.order = list(order or sorted(counts))
        self.rows, self.columns = rows, sum(counts.values()) // rows
        self.grid = point_symmetric(rows, self.columns, counts)
        self.w, self.l = w, l
        self.unit = MimUnit(w, l)
        self.groups = sorted(counts)
        self.ports = tuple(f"{p}{g}" for g in self.groups for p in "TB") + (DUMMY,)
        self.centroid_caps = [{f"T{g}" for g in self.groups}]

    def devices(self):
        return [self.unit.device]

    def elements(self):
        elements = []
        for r, row in enumerate(self.grid):
            for c, group in enumerate(row):
                elements += render.mim(f"C{r}_{c}", self.w, self.l, f"T{group}", f"B{group}")
        for index in range(2 * (self.columns + 2) + 2 * self.rows):
            elements += render.mim(f"CD{index}", self.w, self.l, DUMMY, DUMMY)
        return elements

    # layout
    def layout(self, paths):
        design = Design(name=self.name, libname=LIBRARY)
        tile = self.unit.tile(paths)
        shapes = self._unit_shapes(paths)
        template = self.unit.template(paths)
        width, height = tile.width, tile.height
        plate_gap = tech.rule("capm.2b")
        reach = plate_gap + HALF_TRUNK - shapes["margin_y"]

        # riser columns outside the dummy ring
        risers = len(self.groups)
        left = snap_up((risers + 1) * MET4_PITCH, MET4_PITCH)
        columns = self.columns + 2

        # rows: dummy, core rows with channels between, dummy
        channels = []
        row_y = [0]
        y = height
        for index in range(self.rows + 1):
            # the order turns over from channel to channel, so that each half
            # takes the outer tracks equally often
            order = self.order if index % 2 else self.order[::-1]
            below = [f"B{g}" for g in order if index > 0 and g in self.grid[index - 1]]
            above = [f"T{g}" for g in order if index < self.rows and g in self.grid[index]]
            # a DUM trunk between the bundles keeps bottom plates off the top plates
            nets = below + ([DUMMY] if below and above else []) + above
            first = snap_up(y + reach, MET3_PITCH)
            tracks = {net: first + k * MET3_PITCH for k, net in enumerate(nets)}
            channels.append(tracks)
            y = snap_up(first + (len(nets) - 1) * MET3_PITCH + reach, Y_PITCH)
            row_y.append(y)
            y += height
        total_width = 2 * left + columns * width
        total_height = y

        # units
        def put(name, x, y):
            inst = template.generate(name=name)
            inst.xy = np.array([x, y])
            design.append(inst)
            return inst

        for r, y0 in enumerate(row_y):
            for c in range(columns):
                x0 = left + c * width
                dummy = r in (0, self.rows + 1) or c in (0, columns - 1)
                put(f"C{r}_{c}", x0, y0)
                if dummy:
                    self._bridge(design, shapes, x0, y0)
                else:
                    group = self.grid[r - 1][c - 1]
                    self._core(design, shapes, x0, y0, channels[r - 1][f"T{group}"],
                               channels[r][f"B{group}"])

        # dummy rows share one plate, dummy columns one strap
        px0, py0, px1, py1 = shapes["plate"]
        for y0 in (row_y[0], row_y[-1]):
            design.append(Rect(xy=np.array([[left + px0, y0 + py0], [left + (columns - 1) * width + px1, y0 + py1]]),
                               layer=["met3", "drawing"]))
        bx0, by0, bx1, by1 = shapes["strap"]
        for x0 in (left, left + (columns - 1) * width):
            design.append(Rect(xy=np.array([[x0 + bx0, row_y[0] + by0], [x0 + bx1, row_y[-1] + by1]]),
                               layer=["met4", "drawing"]))

        # trunks, the DUM shield landing on both dummy straps
        for tracks in channels:
            for net, track in tracks.items():
                design.append(Rect(xy=np.array([[MET4_PITCH - HALF_PAD, track - HALF_TRUNK],
                                                [total_width - MET4_PITCH + HALF_PAD, track + HALF_TRUNK]]),
                                   layer=["met3", "drawing"]))
            if DUMMY in tracks:
                for x0 in (left, left + (columns - 1) * width):
                    self._via(design, x0 + (bx0 + bx1) // 2, tracks[DUMMY])

        # risers
        for index, group in enumerate(self.groups):
            for net, x in ((f"T{group}", MET4_PITCH * (index + 1)),
                           (f"B{group}", total_width - MET4_PITCH * (index + 1))):
                tracks = sorted(t[net] for t in channels if net in t)
                design.append(Rect(xy=np.array([[x - HALF_RISER, tracks[0] - HALF_TRUNK],
                                                [x + HALF_RISER, tracks[-1] + HALF_TRUNK]]),
                                   layer=["met4", "drawing"]))
                for track in tracks:
                    self._via(design, x, track)
                design.append(Pin(xy=np.array([[x - HALF_RISER, tracks[0] - HALF_TRUNK],
                                               [x + HALF_RISER, tracks[0] + HALF_TRUNK]]),
                                  layer=["met4", "pin"], netname=net, name=net))

        # the dummy strap carries the DUM label
        x = left + (bx0 + bx1) // 2
        y = row_y[1] + height // 2
        design.append(Pin(xy=np.array([[x - HALF_RISER, y - HALF_RISER], [x + HALF_RISER, y + HALF_RISER]]),
                          layer=["met4", "pin"], netname=DUMMY, name=DUMMY))
        design.append(Rect(xy=np.array([[0, 0], [total_width, total_height]]), layer=["prbndry", "drawing"]))
        self.size = (total_width, total_height)
        return design

    def _unit_shapes(self, paths):
        """Top-plate stripe, bottom-plate strap and plate of one unit tile."""
        tile = self.unit.tile(paths)
        cell, dx, dy = tile.devices[0]
        found = devices.shapes(paths[cell], cell)
        plate = found["met3"][0]
        metal = sorted(found["met4"], key=lambda b: b.left)
        top, strap = metal[0], metal[-1]
        move = lambda b: (b.left + dx, b.bottom + dy, b.right + dx, b.top + dy)
        return {
            "stripe": tile.pins["T"][1],
            "top": move(top),
            "strap": move(strap),
            "plate": move(plate),
            "margin_y": plate.bottom + dy,
        }

    def _core(self, design, shapes, x0, y0, top_track, bottom_track):
        sx0, sy0, sx1, sy1 = shapes["stripe"]
        design.append(Rect(xy=np.array([[x0 + sx0, top_track - HALF_TRUNK], [x0 + sx1, y0 + sy0]]),
                           layer=["met4", "drawing"]))
        self._via(design, x0 + (sx0 + sx1) // 2, top_track)
        bx0, by0, bx1, by1 = shapes["strap"]
        design.append(Rect(xy=np.array([[x0 + bx0, y0 + by1], [x0 + bx1, bottom_track + HALF_TRUNK]]),
                           layer=["met4", "drawing"]))
        self._via(design, x0 + (bx0 + bx1) // 2, bottom_track)

    def _bridge(self, design, shapes, x0, y0):
        """A dummy's top plate joined to its bottom-plate strap."""
        _, ty0, tx1, ty1 = shapes["top"]
        bx0 = shapes["strap"][0]
        middle = (ty0 + ty1) // 2
        design.append(Rect(xy=np.array([[x0 + tx1 - HALF_BRIDGE, y0 + middle - HALF_BRIDGE],
                                        [x0 + bx0 + HALF_BRIDGE, y0 + middle + HALF_BRIDGE]]),
                           layer=["met4", "drawing"]))

    def _via(self, design, x, y):
        design.append(Instance(xy=np.array([x, y]), libname=VIA_LIBRARY, cellname="via3",
                               name=f"via3_{x}_{y}"))
