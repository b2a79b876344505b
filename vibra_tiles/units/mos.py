# ---------------------------------------------------------------------------
# mos.py: MOS unit tile shared by the nfet and pfet units
# ---------------------------------------------------------------------------
import math

from vibra_tiles import tech
from vibra_tiles.grid import X_PITCH, Y_PITCH, snap_up
from vibra_tiles.units import devices
from vibra_tiles.units.tile import Tile, fill, snap5

GATE_SIDES = ("top", "bottom")


def _half(rule):
    return int(math.ceil(tech.rule(rule) / 2))


def bar_height():
    """met1 bar over a row of mcons: cut plus its enclosure on both sides."""
    return tech.rule("ct.1") + 2 * tech.rule("m1.4")


def bar_track_step():
    """Tracks between two mcon bars, so that their met1 keeps its spacing."""
    return int(math.ceil((bar_height() + tech.rule("m1.2")) / Y_PITCH))


class MosUnit:
    """One MOS device of W per finger, L and fingers, in a grid-sized tile.

    Source and drain are li1 strips from the generator. met1 bars on the
    horizontal met1 tracks join them: source and drain bars alternate below
    the gate bar, two tracks apart.
    """

    def __init__(self, kind, w, l, fingers=1, gate="top", bars=None, flavour="svt"):
        if gate not in GATE_SIDES:
            raise ValueError(f"gate side {gate!r} must be one of {GATE_SIDES}")
        if bars is not None and bars < 2:
            raise ValueError("a MOS unit needs at least a source and a drain bar")
        self.kind = kind
        self.w, self.l, self.fingers, self.gate = w, l, int(fingers), gate
        self.bars = bars
        self.flavour = flavour
        self.device = devices.mos(kind, w, l, fingers, flavour)
        self._tile = None

    @property
    def name(self):
        suffix = "" if self.bars is None else f"_b{self.bars}"
        return self.device.cell.replace("dev_", "vt_", 1) + suffix

    def tile(self, paths):
        if self._tile is None:
            self._tile = self._draw(devices.shapes(paths[self.device.cell], self.device.cell))
        return self._tile

    def template(self, paths):
        return self.tile(paths).template()

    # geometry
    def _draw(self, shapes):
        diff = _union(shapes["diff"])
        li = shapes["li1"]
        pads = sorted((b for b in li if b.bottom >= diff.top), key=lambda b: b.left)
        if any(b.top <= diff.bottom for b in li):
            # the generator staggers gate contacts where two pads don't fit side by side
            raise ValueError(f"{self.device.cell}: gate contacts alternate top and bottom "
                             f"at L = {self.l} um with {self.fingers} fingers; "
                             "use single-finger units or a longer L")
        strips = sorted((b for b in li if b.top > diff.bottom and b.bottom < diff.top),
                        key=lambda b: b.left)
        if not pads or len(strips) != self.fingers + 1:
            raise ValueError(f"{self.device.cell}: {len(pads)} gate pads and {len(strips)} "
                             f"source/drain strips, expected {self.fingers + 1} strips")
        pad_y = (pads[0].bottom + pads[0].top) // 2
        strip_bottom = min(b.bottom for b in strips)
        strip_top = min(b.top for b in strips)
        cut = tech.rule("ct.1") // 2
        step = bar_track_step()
        half_bar = bar_height() // 2

        # bars below the gate track, as offsets from it
        offsets = []
        offset = -step * Y_PITCH
        while pad_y + offset - cut >= strip_bottom and pad_y + offset + cut <= strip_top:
            offsets.append(offset)
            offset -= step * Y_PITCH
        if not offsets:
            offsets = [-step * Y_PITCH]
        while len(offsets) < 2:
            offsets.append(offsets[-1] - step * Y_PITCH)
        if self.bars is not None:
            offsets = offsets[:self.bars]
        extend_to = min(pad_y + offsets[-1] - cut, strip_bottom)

        # content extent relative to the gate track and the device origin
        drawn = [b for name, boxes in shapes.items() if name not in ("nwell", "nsdm", "psdm", "lvtn")
                 for b in boxes]
        content = _union(drawn)
        margin_x = max(_half("difftap.3"), tech.rule("difftap.8") if self.kind == "pfet" else 0)
        margin_y = margin_x
        low = min(content.bottom - margin_y, extend_to - _half("li.3"),
                  pad_y + offsets[-1] - half_bar - _half("m1.2"))
        high = max(content.top + _half("npc.2"), pad_y + half_bar + _half("m1.2"))
        gate_track = max(1, math.ceil((pad_y - low) / Y_PITCH))
        dy = gate_track * Y_PITCH - pad_y
        height = max(snap_up(high + dy, Y_PITCH), (gate_track + 1) * Y_PITCH)
        width = snap_up(content.width() + 2 * margin_x, X_PITCH)
        dx = snap5((width - content.width()) / 2 - content.left)

        tile = Tile(self.name, width, height)
        fill(tile, "nsdm" if self.kind == "nfet" else "psdm")
        if self.kind == "pfet":
            # the well reaches the tile edge, so abutting units share one well
            fill(tile, "nwell")
        if self.flavour == "lvt":
            fill(tile, "lvtn")
        tile.device(self.device.cell, dx, dy)

        # source and drain strips reach the lowest bar
        for strip in strips:
            if extend_to < strip.bottom:
                tile.rect("li1", strip.left + dx, extend_to + dy, strip.right + dx, strip.bottom + dy)

        # gate: li1 across the pads, mcons, met1 bar on the gate track
        gate_y = gate_track * Y_PITCH
        tile.rect("li1", pads[0].left + dx, pads[0].bottom + dy, pads[-1].right + dx, pads[0].top + dy)
        centres = [(p.left + p.right) // 2 + dx for p in pads]
        for x in centres:
            tile.via("mcon", x, gate_y)
        # the gate bar spans the unit like the source and drain bars, so that
        # a primitive can drop a via on it at any met2 track of the unit
        left = strips[0].left + dx - tech.rule("m1.5")
        right = strips[-1].right + dx + tech.rule("m1.5")
        end = cut + tech.rule("m1.5")
        tile.pin("G", "met1", min(left, centres[0] - end), gate_y - half_bar,
                 max(right, centres[-1] + end), gate_y + half_bar)

        # source and drain bars
        for index, offset in enumerate(offsets):
            terminal = "S" if index % 2 == 0 else "D"
            y = gate_y + offset
            for number, strip in enumerate(strips):
                if (number % 2 == 0) == (terminal == "S"):
                    tile.via("mcon", (strip.left + strip.right) // 2 + dx, y)
            if terminal in tile.pins:
                tile.rect("met1", left, y - half_bar, right, y + half_bar)
            else:
                tile.pin(terminal, "met1", left, y - half_bar, right, y + half_bar)
        if self.gate == "bottom":
            tile.flip()
        return tile


def _union(boxes):
    box = boxes[0].dup()
    for other in boxes[1:]:
        box += other
    return box
