# ---------------------------------------------------------------------------
# guardring.py: p-tap and n-well guard rings around a primitive
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect

from vibra_tiles import tech
from vibra_tiles.grid import MET2_PITCH, VIA_LIBRARY, X_PITCH, Y_PITCH, placement_grid
from vibra_tiles.primitives.base import LIBRARY, Primitive
from vibra_tiles.units.tile import snap5

# implant and well of each ring
KINDS = {
    "ptap": ("psdm", None),
    "ntap": ("nsdm", "nwell"),
}
# rings from the inside out: an n-well ring always has a p-tap ring outside it
RINGS = {"ptap": ("ptap",), "ntap": ("ntap", "ptap")}
PORTS = {"ptap": ("VSUB",), "ntap": ("VNW", "VSUB")}
# body kind guarded by each innermost ring
GUARDS = {"ptap": "nfet", "ntap": "pfet"}
CLEARANCE = (2 * X_PITCH, 2 * Y_PITCH)
# wide enough that the outer edge keeps the tap enclosed by the well (difftap.10)
BAND = (2 * X_PITCH, 3 * Y_PITCH)
HALF_TAB = (150, 300)


def _cuts(start, stop, size, space):
    pitch = size + space
    count = int((stop - start - size) // pitch) + 1
    first = snap5(start + (stop - start - size - (count - 1) * pitch) / 2)
    return [first + index * pitch + size // 2 for index in range(count)]


def _grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin[0], y0 - margin[1], x1 + margin[0], y1 + margin[1])


def centres(inner, outer):
    """Centre lines of a band: left x, bottom y, right x, top y."""
    return tuple((a + b) // 2 for a, b in zip(inner, outer))


def segments(inner, outer):
    """Centre lines of a band's four segments as (x0, y0, x1, y1, horizontal)."""
    cx0, cy0, cx1, cy1 = centres(inner, outer)
    return [
        (cx0, cy0, cx1, cy0, True),    # bottom
        (cx1, cy0, cx1, cy1, False),   # right
        (cx0, cy1, cx1, cy1, True),    # top
        (cx0, cy0, cx0, cy1, False),   # left
    ]


class GuardRing(Primitive):
    """Closed tap rings around a guarded box of the given size (nm).

    The cell's origin is the outer corner of the outermost ring, and the
    guarded box starts at hole, in placement-grid steps. Each ring is tap,
    li1 and met1 drawn as four segments that overlap at the corners, and
    each has its port on a met2 tab tied to the ring's met1 by a via.
    An n-tap ring draws its n-well over everything inside it.
    """

    def __init__(self, name, kind, size, ports=None):
        if kind not in RINGS:
            raise ValueError(f"{name}: unknown guard ring {kind!r}; ptap or ntap")
        width, height = (int(value) for value in size)
        if width <= 0 or height <= 0:
            raise ValueError(f"{name}: guarded size {width} x {height} nm is empty")
        if width % X_PITCH or height % Y_PITCH:
            raise ValueError(f"{name}: guarded size {width} x {height} nm is not a whole number of pitches")
        self.name, self.kind = name, kind
        self.rings = RINGS[kind]
        self.ports = tuple(ports) if ports is not None else PORTS[kind]
        if len(self.ports) != len(self.rings) or len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{name}: a {kind} guard ring needs {len(self.rings)} distinct port names, "
                             f"not {self.ports}")

        count = len(self.rings)
        margin = (CLEARANCE[0] + count * BAND[0], CLEARANCE[1] + count * BAND[1])
        self.box = (margin[0], margin[1], margin[0] + width, margin[1] + height)
        self.hole = [margin[0] // X_PITCH, margin[1] // Y_PITCH]
        self.size = (width + 2 * margin[0], height + 2 * margin[1])
        self.bands = []
        inner = _grow(self.box, CLEARANCE)
        for ring in self.rings:
            outer = _grow(inner, BAND)
            self.bands.append((ring, inner, outer))
            inner = outer

    def shapes(self):
        """(layer, box) of every shape of the rings."""
        half_tap = tech.rule("licon.1") // 2 + tech.rule("licon.7")
        half_li = tech.rule("licon.1") // 2
        half_metal = tech.rule("ct.1") // 2 + tech.rule("m1.4")
        shapes = []
        for ring, inner, outer in self.bands:
            implant, well = KINDS[ring]
            for x0, y0, x1, y1, horizontal in segments(inner, outer):
                for layer, half in (("tap", half_tap), ("li1", half_li), ("met1", half_metal)):
                    shapes.append((layer, (x0 - half, y0 - half, x1 + half, y1 + half)))
                # implant over the whole band
                shapes.append((implant, (x0 - BAND[0] // 2, y0 - BAND[1] // 2,
                                         x1 + BAND[0] // 2, y1 + BAND[1] // 2)))

                # licons on the tap, mcons on the li1, corners left to the horizontal segments
                start, stop = (x0, x1) if horizontal else (y0 + BAND[1], y1 - BAND[1])
                for layer, rule, space in (("licon", "licon.1", "licon.2"), ("mcon", "ct.1", "ct.2")):
                    size = tech.rule(rule)
                    centres = _cuts(start - half_li + tech.rule("li.5"), stop + half_li - tech.rule("li.5"),
                                    size, tech.rule(space))
                    for centre in centres:
                        x, y = (centre, y0) if horizontal else (x0, centre)
                        shapes.append((layer, (x - size // 2, y - size // 2, x + size // 2, y + size // 2)))
            # one well under the ring and all that it holds
            if well:
                shapes.append((well, outer))
        return shapes

    def tabs(self):
        """Port name and via1 centre of each ring's tab, on its bottom segment."""
        x = (self.size[0] // 2) // MET2_PITCH * MET2_PITCH
        return [(port, x, centres(inner, outer)[1]) for port, (ring, inner, outer) in zip(self.ports, self.bands)]

    def draw(self, design):
        for layer, (x0, y0, x1, y1) in self.shapes():
            design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))
        for port, x, y in self.tabs():
            self._tie(design, x, y)
            design.append(Pin(xy=np.array([[x - HALF_TAB[0], y - HALF_TAB[1]], [x + HALF_TAB[0], y + HALF_TAB[1]]]),
                              layer=["met2", "pin"], netname=port, name=port))
        return design

    def bridge(self, design, strap):
        """met1 from a body strap inside the box to both sides of the innermost ring."""
        (x0, y0), (x1, y1) = np.sort(np.array(strap), axis=0)
        ring, inner, outer = self.bands[0]
        left, _, right, _ = centres(inner, outer)
        for start, stop in ((left, x0), (x1, right)):
            design.append(Rect(xy=np.array([[start, y0], [stop, y1]]), layer=["met1", "drawing"]))

    def _tie(self, design, x, y):
        design.append(Instance(xy=np.array([x, y]), libname=VIA_LIBRARY, cellname="via1",
                               name=f"via1_{x}_{y}"))

    def layout(self, paths=None):
        design = Design(name=self.name, libname=LIBRARY)
        return self.draw(design)


class RingCell(Primitive):
    """A primitive with guard rings drawn around it, under a name of its own.

    The innermost ring shares the well or substrate of the primitive's
    bodies, so it carries the body port B, and the body straps are tied to
    it by metal. The primitive is placed as a subcell.
    """

    def __init__(self, name, inner, kind):
        if kind not in RINGS:
            raise ValueError(f"{name}: unknown guard ring {kind!r}; ptap or ntap")
        if "B" not in inner.ports or getattr(inner, "kind", None) != GUARDS[kind]:
            raise ValueError(f"{name}: a {kind} ring guards the bodies of {GUARDS[kind]} devices, "
                             f"which {inner.name} has not")
        self.name, self.inner, self.kind = name, inner, kind
        self.ring_ports = ("B",) + PORTS[kind][1:]
        self.ports = tuple(inner.ports) + tuple(port for port in self.ring_ports if port not in inner.ports)
        self.box = None

    def devices(self):
        return self.inner.devices()

    def elements(self):
        return self.inner.elements()

    def layout(self, paths):
        core = self.inner.template(paths)
        ring = GuardRing(f"{self.name}_ring", self.kind, core.size(), ports=self.ring_ports)
        design = Design(name=self.name, libname=LIBRARY)
        placed = design.place(core.generate(name="core"), placement_grid(), ring.hole)
        ring.draw(design)

        # the core's ports but its body, which the ring carries
        for port, pin in placed.pins.items():
            if port != "B":
                design.append(Pin(xy=np.array(pin.xy), layer=[pin.layer[0], "pin"], netname=port, name=port))
        offset = np.array(ring.box[:2])
        for strap in getattr(self.inner, "straps", ()):
            ring.bridge(design, np.array(strap) + offset)
        self.box, self.size = ring.box, ring.size
        return design
