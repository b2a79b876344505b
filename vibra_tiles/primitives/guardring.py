# ---------------------------------------------------------------------------
# guardring.py: p-tap and n-well guard rings around a primitive
# ---------------------------------------------------------------------------
import math

import numpy as np
from laygo2.object.physical import Rect

from vibra_tiles import tech
from vibra_tiles.grid import X_PITCH, Y_PITCH
from vibra_tiles.units.tile import snap5

KINDS = {
    # implant, well
    "ptap": ("psdm", None),
    "ntap": ("nsdm", "nwell"),
}
CLEARANCE = (2 * X_PITCH, 2 * Y_PITCH)
# wide enough that the outer edge keeps the tap enclosed by the well (difftap.10)
BAND = (2 * X_PITCH, 3 * Y_PITCH)


def _cuts(start, stop, size, space):
    pitch = size + space
    count = int((stop - start - size) // pitch) + 1
    first = snap5(start + (stop - start - size - (count - 1) * pitch) / 2)
    return [first + index * pitch + size // 2 for index in range(count)]


class GuardRing:
    """A closed ring of tap, li1 and met1 around a box, on the placement grid.

    The ring is drawn as four segments that overlap at the corners: bottom,
    right, top and left. Each segment carries its tap, implant, contacts and
    straps, so that the merged ring is one piece with one hole.
    """

    def __init__(self, kind, box):
        if kind not in KINDS:
            raise ValueError(f"unknown guard ring {kind}")
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"guard ring box {box} is empty")
        self.kind = kind
        inner = (x0 - CLEARANCE[0], y0 - CLEARANCE[1], x1 + CLEARANCE[0], y1 + CLEARANCE[1])
        self.inner = (math.floor(inner[0] / X_PITCH) * X_PITCH, math.floor(inner[1] / Y_PITCH) * Y_PITCH,
                      math.ceil(inner[2] / X_PITCH) * X_PITCH, math.ceil(inner[3] / Y_PITCH) * Y_PITCH)
        ix0, iy0, ix1, iy1 = self.inner
        self.outer = (ix0 - BAND[0], iy0 - BAND[1], ix1 + BAND[0], iy1 + BAND[1])

    def segments(self):
        """Centre lines of the four segments as (x0, y0, x1, y1, horizontal)."""
        ox0, oy0, ox1, oy1 = self.outer
        ix0, iy0, ix1, iy1 = self.inner
        cx0, cx1 = (ox0 + ix0) // 2, (ix1 + ox1) // 2
        cy0, cy1 = (oy0 + iy0) // 2, (iy1 + oy1) // 2
        return [
            (cx0, cy0, cx1, cy0, True),    # bottom
            (cx1, cy0, cx1, cy1, False),   # right
            (cx0, cy1, cx1, cy1, True),    # top
            (cx0, cy0, cx0, cy1, False),   # left
        ]

    def shapes(self):
        """(layer, box) of every shape of the ring."""
        implant, well = KINDS[self.kind]
        half_tap = tech.rule("licon.1") // 2 + tech.rule("licon.7")
        half_li = tech.rule("licon.1") // 2
        half_metal = tech.rule("ct.1") // 2 + tech.rule("m1.4")
        shapes = []
        for x0, y0, x1, y1, horizontal in self.segments():
            for layer, half, reach in (("tap", half_tap, half_tap), ("li1", half_li, half_li),
                                       ("met1", half_metal, half_metal)):
                shapes.append((layer, (x0 - reach, y0 - half, x1 + reach, y1 + half) if horizontal
                               else (x0 - half, y0 - reach, x1 + half, y1 + reach)))
            # implant over the whole band
            shapes.append((implant, (x0 - BAND[0] // 2, y0 - BAND[1] // 2,
                                     x1 + BAND[0] // 2, y1 + BAND[1] // 2)))

            # contacts: licons on the tap, mcons on the li1, corners left to the horizontal segments
            start, stop = (x0, x1) if horizontal else (y0 + BAND[1], y1 - BAND[1])
            licons = _cuts(start - half_li + tech.rule("li.5"), stop + half_li - tech.rule("li.5"),
                           tech.rule("licon.1"), tech.rule("licon.2"))
            mcons = _cuts(start - half_li + tech.rule("li.5"), stop + half_li - tech.rule("li.5"),
                          tech.rule("ct.1"), tech.rule("ct.2"))
            for layer, centres, size in (("licon", licons, tech.rule("licon.1")),
                                         ("mcon", mcons, tech.rule("ct.1"))):
                for centre in centres:
                    x, y = (centre, y0) if horizontal else (x0, centre)
                    shapes.append((layer, (x - size // 2, y - size // 2, x + size // 2, y + size // 2)))

        # one well under the ring and all that it holds
        if well:
            shapes.append((well, self.outer))
        return shapes

    def draw(self, design):
        for layer, (x0, y0, x1, y1) in self.shapes():
            design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))
        return self.outer


class RingCell:
    """A primitive with a guard ring drawn around it, under a name of its own."""

    def __init__(self, name, inner, kind):
        self.name, self.inner, self.kind = name, inner, kind
        self.ports = inner.ports
        self.box = None

    def devices(self):
        return self.inner.devices()

    def layout(self, paths):
        design = self.inner.layout(paths)
        design.name = design.cellname = self.name
        width, height = self.inner.size
        self.box = (0, 0, width, height)
        GuardRing(self.kind, self.box).draw(design)
        return design

    def schematic(self):
        return self.inner.schematic(name=self.name)
