# ---------------------------------------------------------------------------
# tile.py: shapes of one unit tile, made into a laygo2 template
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from vibra_tiles import tech
from vibra_tiles.gds import DEVICE_LIBRARY
from vibra_tiles.grid import X_PITCH, Y_PITCH

LIBRARY = "vibra_tiles"


def snap5(value):
    grid = tech.MANUFACTURING_GRID
    return int(round(value / grid)) * grid


class Tile:
    """Shapes of one unit in the gate-top frame, origin at the lower left."""

    def __init__(self, name, width, height):
        if width % X_PITCH or height % Y_PITCH:
            raise ValueError(f"{name}: {width} x {height} nm is not a whole number of pitches")
        self.name = name
        self.width = width
        self.height = height
        self.rects = []
        self.devices = []
        self.pins = {}
        self.flipped = False
        fill(self, "prbndry")

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, (snap5(x0), snap5(y0), snap5(x1), snap5(y1))))

    def device(self, cellname, x, y):
        self.devices.append((cellname, snap5(x), snap5(y)))

    def pin(self, name, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.pins[name] = (layer, (snap5(x0), snap5(y0), snap5(x1), snap5(y1)))

    def via(self, cut, x, y):
        """A contact of one cut, centred at (x, y), with no metal."""
        half = tech.rule("ct.1") // 2 if cut == "mcon" else tech.rule("licon.1") // 2
        self.rect(cut, x - half, y - half, x + half, y + half)

    def flip(self):
        """Mirror about the horizontal centre line (gate to the bottom)."""
        self.flipped = not self.flipped

    # laygo2
    def _y(self, y0, y1):
        if not self.flipped:
            return y0, y1
        return self.height - y1, self.height - y0

    def laygo_pins(self):
        pins = {}
        for name, (layer, (x0, y0, x1, y1)) in self.pins.items():
            y0, y1 = self._y(y0, y1)
            pins[name] = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"],
                             netname=name, name=name)
        return pins

    def virtual_instance(self, name=None, transform="R0"):
        elements = {}
        for index, (cellname, x, y) in enumerate(self.devices):
            if self.flipped:
                elements[f"device{index}"] = Instance(
                    xy=np.array([x, self.height - y]), libname=DEVICE_LIBRARY,
                    cellname=cellname, transform="MX", name=f"device{index}")
            else:
                elements[f"device{index}"] = Instance(
                    xy=np.array([x, y]), libname=DEVICE_LIBRARY,
                    cellname=cellname, transform="R0", name=f"device{index}")
        for index, (layer, (x0, y0, x1, y1)) in enumerate(self.rects):
            y0, y1 = self._y(y0, y1)
            elements[f"rect{index}"] = Rect(xy=np.array([[x0, y0], [x1, y1]]),
                                            layer=[layer, "drawing"])
        cellname = self.name + ("_gb" if self.flipped else "")
        return VirtualInstance(
            xy=np.array([0, 0]), libname=LIBRARY, cellname=cellname,
            native_elements=elements, unit_size=np.array([self.width, self.height]),
            pins=self.laygo_pins(), transform=transform, name=name)

    def template(self):
        def bbox(params=None):
            return np.array([[0, 0], [self.width, self.height]])

        def pins(params=None):
            return self.laygo_pins()

        def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
            return self.virtual_instance(name=name, transform=transform)

        cellname = self.name + ("_gb" if self.flipped else "")
        return UserDefinedTemplate(bbox_func=bbox, pins_func=pins,
                                   generate_func=generate, name=cellname)


def fill(tile, layer):
    """Cover the whole tile with a well or implant layer."""
    tile.rect(layer, 0, 0, tile.width, tile.height)
