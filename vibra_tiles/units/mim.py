# ---------------------------------------------------------------------------
# mim.py: cap_mim_m3_1 unit tile, top plate met4, bottom plate met3
# ---------------------------------------------------------------------------
import math

from vibra_tiles import tech
from vibra_tiles.grid import MET3_PITCH, MET4_PITCH, X_PITCH, Y_PITCH, snap_up
from vibra_tiles.units import devices
from vibra_tiles.units.mos import _union
from vibra_tiles.units.tile import Tile, snap5


class MimUnit:
    """A MiM capacitor of W by L (um); pins T on met4 and B on met3."""

    def __init__(self, w, l):
        self.w, self.l = w, l
        self.device = devices.mim(w, l)
        self._tile = None

    @property
    def name(self):
        return self.device.cell.replace("dev_", "vt_", 1)

    def tile(self, paths):
        if self._tile is None:
            self._tile = self._draw(devices.shapes(paths[self.device.cell], self.device.cell))
        return self._tile

    def template(self, paths):
        return self.tile(paths).template()

    def _draw(self, shapes):
        plate = _union(shapes["met3"])
        capm = _union(shapes["capm"])
        top = max(shapes["met4"], key=lambda b: b.width() * b.height())
        # bottom plates of neighbours keep capm.2b between them
        margin = int(math.ceil(tech.rule("capm.2b") / 2))
        content = _union([b for boxes in shapes.values() for b in boxes])
        width = snap_up(content.width() + 2 * margin, X_PITCH)
        height = snap_up(content.height() + 2 * margin, Y_PITCH)
        dx = snap5((width - content.width()) / 2 - content.left)
        dy = snap5((height - content.height()) / 2 - content.bottom)
        tile = Tile(self.name, width, height)
        tile.device(self.device.cell, dx, dy)

        # top plate pin on the met4 track nearest the plate's centre
        half4 = tech.rule("m4.1") // 2
        centre = (top.left + top.right) // 2 + dx
        x = int(round(centre / MET4_PITCH)) * MET4_PITCH
        if x - half4 < top.left + dx or x + half4 > top.right + dx:
            raise ValueError(f"{self.name}: no met4 track on the top plate")
        tile.pin("T", "met4", x - half4, top.bottom + dy, x + half4, top.top + dy)

        # bottom plate pin on a met3 track, beside the capm
        half3 = tech.rule("m3.1") // 2
        y = int(round(((plate.bottom + plate.top) // 2 + dy) / MET3_PITCH)) * MET3_PITCH
        left = capm.right + dx + tech.rule("capm.3")
        if left + tech.rule("m3.1") > plate.right + dx:
            raise ValueError(f"{self.name}: no room for the bottom plate pin")
        tile.pin("B", "met3", left, y - half3, plate.right + dx, y + half3)
        return tile
