# ---------------------------------------------------------------------------
# switch.py: CMOS transmission gate with its clock inverter
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect

from vibra_tiles import tech
from vibra_tiles.grid import MET2_PITCH, MET3_PITCH, VIA_LIBRARY, X_PITCH, Y_PITCH, snap_up
from vibra_tiles.netlist import render
from vibra_tiles.primitives.base import LIBRARY, Primitive
from vibra_tiles.units.nfet import nfet
from vibra_tiles.units.ntap import ntap
from vibra_tiles.units.pfet import pfet
from vibra_tiles.units.ptap import ptap

COLUMN = 4 * X_PITCH
# keeps the NMOS diffusion clear of the PMOS well (difftap.9)
SPACER = 2 * Y_PITCH
HALF_WIRE = tech.rule("m2.1") // 2
HALF_TRUNK = tech.rule("via2.1a") // 2 + tech.rule("via2.5")
HALF_PAD = tech.rule("via.1a") // 2 + tech.rule("via.5a")


class Switch(Primitive):
    """Transmission gate from A to Z, on while CK is high.

    The NMOS row (gate, inverter) sits over a p-tap and the PMOS row, with
    its gates at the bottom, under an n-tap. CK drives the NMOS gate and the
    inverter, whose output CKB drives the PMOS gate. The inverter always uses
    standard-threshold devices, so that it leaks little when the clock stops.
    """

    ports = ("A", "Z", "CK", "VDD", "VSS")

    def __init__(self, name, nmos=(2.0, 0.15), pmos=(4.0, 0.15), inverter=((1.0, 0.15), (2.0, 0.15)),
                 flavour="svt"):
        self.name, self.flavour = name, flavour
        given = {"gate_n": nmos, "gate_p": pmos, "inv_n": inverter[0], "inv_p": inverter[1]}
        self.sizes = {key: _size(name, key, size) for key, size in given.items()}
        self.units = {
            "gate_n": nfet(*self.sizes["gate_n"], flavour=flavour),
            "gate_p": pfet(*self.sizes["gate_p"], gate="bottom", flavour=flavour),
            "inv_n": nfet(*self.sizes["inv_n"]),
            "inv_p": pfet(*self.sizes["inv_p"], gate="bottom"),
        }

    def devices(self):
        return [unit.device for unit in self.units.values()]

    def elements(self):
        model = {"svt": "", "lvt": "_lvt"}[self.flavour]
        elements = []
        for key, kind, nodes in (("gate_n", "nfet" + model, ("Z", "CK", "A", "VSS")),
                                 ("gate_p", "pfet" + model, ("Z", "CKB", "A", "VDD")),
                                 ("inv_n", "nfet", ("CKB", "CK", "VSS", "VSS")),
                                 ("inv_p", "pfet", ("CKB", "CK", "VDD", "VDD"))):
            elements += render.mos(f"M{key}", kind, *self.sizes[key], *nodes)
        return elements

    # layout
    def layout(self, paths):
        design = Design(name=self.name, libname=LIBRARY)
        tiles = {key: unit.tile(paths) for key, unit in self.units.items()}
        # the gate devices take the left column, the inverter the right
        left = max(COLUMN, tiles["gate_n"].width, tiles["gate_p"].width)
        right = max(COLUMN, tiles["inv_n"].width, tiles["inv_p"].width)
        width = left + right + X_PITCH
        bottom = ptap(width // X_PITCH).template()
        top = ntap(width // X_PITCH).template()
        n_height = max(tiles["gate_n"].height, tiles["inv_n"].height)
        p_height = max(tiles["gate_p"].height, tiles["inv_p"].height)
        n_row = bottom.height()
        p_row = n_row + n_height + SPACER
        top_row = p_row + p_height

        # placement
        def put(template, name, x, y):
            inst = template.generate(name=name)
            inst.xy = np.array([x, y])
            design.append(inst)
            return inst

        vss = put(bottom, "tap0", 0, 0)
        vdd = put(top, "tap1", 0, top_row)
        units = {
            "gate_n": put(self.units["gate_n"].template(paths), "gate_n", 0, n_row),
            "inv_n": put(self.units["inv_n"].template(paths), "inv_n", left, n_row),
            "gate_p": put(self.units["gate_p"].template(paths), "gate_p", 0, p_row),
            "inv_p": put(self.units["inv_p"].template(paths), "inv_p", left, p_row),
        }
        design.append(Rect(xy=np.array([[0, p_row], [width, top_row + top.height()]]),
                           layer=["nwell", "drawing"]))

        # clock trunks about the spacer, CK below CKB
        ck = snap_up(n_row + n_height, MET3_PITCH)
        ckb = ck + MET3_PITCH
        slot = [MET2_PITCH, 2 * MET2_PITCH, 3 * MET2_PITCH]

        # signal, A and Z between the two gate devices
        self._link(design, slot[0], units["gate_n"].pins["S"], units["gate_p"].pins["S"])
        self._link(design, slot[1], units["gate_n"].pins["D"], units["gate_p"].pins["D"])

        # clock, CK to both gates of the inverter and the NMOS gate
        self._link(design, left + slot[0], units["inv_n"].pins["G"], units["inv_p"].pins["G"])
        self._drop(design, slot[2], units["gate_n"].pins["G"], ck)
        self._via(design, "via2", left + slot[0], ck)
        self._trunk(design, slot[2], left + slot[0], ck)

        # CKB from the inverter to the PMOS gate
        self._link(design, left + slot[1], units["inv_n"].pins["D"], units["inv_p"].pins["D"])
        self._drop(design, slot[2], units["gate_p"].pins["G"], ckb)
        self._via(design, "via2", left + slot[1], ckb)
        self._trunk(design, slot[2], left + slot[1], ckb)

        # supplies
        self._link(design, left + slot[2], units["inv_n"].pins["S"], vss.pins["B"])
        self._link(design, left + slot[2], units["inv_p"].pins["S"], vdd.pins["B"])

        # ports
        for name, pin in (("A", units["gate_n"].pins["S"]), ("Z", units["gate_n"].pins["D"]),
                          ("VSS", vss.pins["B"]), ("VDD", vdd.pins["B"])):
            design.append(Pin(xy=np.array(pin.xy), layer=["met1", "pin"], netname=name, name=name))
        design.append(Pin(xy=np.array([[slot[2], ck - HALF_TRUNK], [left + slot[0], ck + HALF_TRUNK]]),
                          layer=["met3", "pin"], netname="CK", name="CK"))
        self.size = (width, top_row + top.height())
        return design

    # wiring
    def _reach(self, design, x, pin):
        """met1 from a bar to the met2 track x, where the bar falls short."""
        (x0, y0), (x1, y1) = np.sort(np.array(pin.xy), axis=0)
        if x - HALF_PAD < x0:
            design.append(Rect(xy=np.array([[x - HALF_PAD, y0], [x0, y1]]), layer=["met1", "drawing"]))
        if x + HALF_PAD > x1:
            design.append(Rect(xy=np.array([[x1, y0], [x + HALF_PAD, y1]]), layer=["met1", "drawing"]))
        self._via(design, "via1", x, (y0 + y1) // 2)
        return (y0 + y1) // 2

    def _link(self, design, x, first, second):
        low, high = sorted((self._reach(design, x, first), self._reach(design, x, second)))
        design.append(Rect(xy=np.array([[x - HALF_WIRE, low], [x + HALF_WIRE, high]]),
                           layer=["met2", "drawing"]))

    def _drop(self, design, x, pin, track):
        bar = self._reach(design, x, pin)
        low, high = sorted((bar, track))
        design.append(Rect(xy=np.array([[x - HALF_WIRE, low], [x + HALF_WIRE, high]]),
                           layer=["met2", "drawing"]))
        self._via(design, "via2", x, track)

    def _trunk(self, design, x0, x1, track):
        design.append(Rect(xy=np.array([[x0 - HALF_TRUNK, track - HALF_TRUNK],
                                        [x1 + HALF_TRUNK, track + HALF_TRUNK]]),
                           layer=["met3", "drawing"]))

    def _via(self, design, cell, x, y):
        design.append(Instance(xy=np.array([x, y]), libname=VIA_LIBRARY, cellname=cell,
                               name=f"{cell}_{x}_{y}"))


def _size(name, key, size):
    """(W, L, fingers) of a device given as (W, L) or (W, L, fingers)."""
    if len(size) == 2:
        return (*size, 1)
    if len(size) == 3 and int(size[2]) == size[2] and size[2] >= 1:
        return (size[0], size[1], int(size[2]))
    raise ValueError(f"{name}: {key} size {size!r} is not (W, L) or (W, L, fingers)")
