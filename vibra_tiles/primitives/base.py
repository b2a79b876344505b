# ---------------------------------------------------------------------------
# base.py: what every primitive shares, its laygo2 template
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from vibra_tiles.grid import X_PITCH, Y_PITCH
from vibra_tiles.netlist import render

LIBRARY = "vibra_tiles"

# device kinds as a user may write them
KINDS = {"nfet": "nfet", "nmos": "nfet", "pfet": "pfet", "pmos": "pfet"}


def device_kind(name, kind):
    """nfet or pfet for a kind given as nfet, nmos, pfet or pmos."""
    if kind not in KINDS:
        raise ValueError(f"{name}: unknown device kind {kind!r}; "
                         "give nfet (or nmos) or pfet (or pmos)")
    return KINDS[kind]


class Primitive:
    """A placed group of tiles with its own ports, cell name and schematic.

    layout(paths) returns a laygo2 Design whose extent is (0, 0) to size,
    and template(paths) wraps it so that a user places it like any tile.
    """

    name = None
    ports = ()
    size = None

    def devices(self):
        return []

    def elements(self):
        return []

    def schematic(self, name=None):
        return render.render(name or self.name, self.ports, self.elements())

    def layout(self, paths):
        raise NotImplementedError

    def template(self, paths=None):
        design = self.layout(paths)
        width, height = (int(value) for value in self.size)
        if width % X_PITCH or height % Y_PITCH:
            raise ValueError(f"{self.name}: {width} x {height} nm is not a whole number of pitches")
        elements = {}
        for group in (design.instances, design.virtual_instances, design.rects, design.pins):
            for element in group.values():
                elements[f"e{len(elements)}"] = element
        pins = {}
        for pin in design.pins.values():
            if pin.netname in pins:
                raise ValueError(f"{self.name}: port {pin.netname} is pinned twice")
            pins[pin.netname] = Pin(xy=np.array(pin.xy), layer=list(pin.layer),
                                    netname=pin.netname, name=pin.netname)
        missing = sorted(set(self.ports) - set(pins))
        if missing:
            raise ValueError(f"{self.name}: ports {' '.join(missing)} have no pin")
        cellname = self.name

        def bbox(params=None):
            return np.array([[0, 0], [width, height]])

        def pin_set(params=None):
            return pins

        def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
            if shape is not None:
                raise ValueError(f"{cellname}: a primitive is placed one at a time")
            return VirtualInstance(xy=np.array([0, 0]), libname=LIBRARY, cellname=cellname,
                                   native_elements=elements, unit_size=np.array([width, height]),
                                   pins=pin_set(), transform=transform, name=name)

        return UserDefinedTemplate(bbox_func=bbox, pins_func=pin_set, generate_func=generate,
                                   name=cellname)
