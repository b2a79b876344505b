# ---------------------------------------------------------------------------
# taps.py: substrate and well tap tiles shared by ptap and ntap
# ---------------------------------------------------------------------------
import math

from vibra_tiles import tech
from vibra_tiles.grid import X_PITCH, Y_PITCH
from vibra_tiles.units.mos import bar_height
from vibra_tiles.units.tile import Tile, fill, snap5

KINDS = {
    # implant, well, edge margin of the tap diffusion, rows of pitches
    "ptap": ("psdm", None, "difftap.3", 2),
    "ntap": ("nsdm", "nwell", "difftap.10", 4),
}


def _row(start, stop, size, space):
    """Centres of as many cuts of size as fit in [start, stop], centred."""
    pitch = size + space
    count = int((stop - start - size) // pitch) + 1
    if count < 1:
        raise ValueError("no room for a single contact")
    used = (count - 1) * pitch
    first = snap5(start + (stop - start - used) / 2)
    return [first + i * pitch for i in range(count)]


class TapUnit:
    """A horizontal strip of tap, li1 and met1, pin B on the middle track."""

    def __init__(self, kind, columns):
        if kind not in KINDS:
            raise ValueError(f"unknown tap {kind}")
        if int(columns) != columns or columns < 2:
            raise ValueError(f"a tap needs two or more columns, not {columns}")
        self.kind = kind
        self.columns = int(columns)
        self._tile = None

    @property
    def name(self):
        return f"vt_{self.kind}_c{self.columns}"

    def tile(self, paths=None):
        if self._tile is None:
            self._tile = self._draw()
        return self._tile

    def template(self, paths=None):
        return self.tile().template()

    def _draw(self):
        implant, well, margin_rule, rows = KINDS[self.kind]
        width = self.columns * X_PITCH
        height = rows * Y_PITCH
        tile = Tile(self.name, width, height)
        fill(tile, implant)
        if well:
            fill(tile, well)

        margin = max(tech.rule(margin_rule), int(math.ceil(tech.rule("difftap.3") / 2)))
        y = (rows // 2) * Y_PITCH
        licon = tech.rule("licon.1")
        tap_half = licon // 2 + tech.rule("licon.7")
        tile.rect("tap", margin, y - tap_half, width - margin, y + tap_half)

        # contacts along the strip
        inner = margin + tech.rule("licon.7")
        licons = _row(inner, width - inner, licon, tech.rule("licon.2"))
        for x in licons:
            tile.via("licon", x, y)
        li_left = licons[0] - licon // 2 - tech.rule("li.5")
        li_right = licons[-1] + licon // 2 + tech.rule("li.5")
        tile.rect("li1", li_left, y - licon // 2, li_right, y + licon // 2)
        cut = tech.rule("ct.1")
        mcons = _row(li_left, li_right, cut, tech.rule("ct.2"))
        for x in mcons:
            tile.via("mcon", x, y)
        end = cut // 2 + tech.rule("m1.5")
        tile.pin("B", "met1", mcons[0] - end, y - bar_height() // 2,
                 mcons[-1] + end, y + bar_height() // 2)
        return tile
