# ---------------------------------------------------------------------------
# cells.py: the test cells of the tiles library
# ---------------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from vibra_tiles.grid import MET1_PITCH, MET2_PITCH, X_PITCH, Y_PITCH, placement_grid, routing_grids
from vibra_tiles.netlist import render
from vibra_tiles.primitives.bootswitch import BootSwitch
from vibra_tiles.primitives.caparray import CapArray
from vibra_tiles.primitives.guardring import RingCell
from vibra_tiles.primitives.mirror import Mirror
from vibra_tiles.primitives.pair import Pair
from vibra_tiles.primitives.switch import Switch
from vibra_tiles.units.mim import MimUnit
from vibra_tiles.units.nfet import nfet
from vibra_tiles.units.ntap import ntap
from vibra_tiles.units.pfet import pfet
from vibra_tiles.units.ptap import ptap

LIBRARY = "vibra_tiles"


def _pin(design, name, pin):
    design.append(Pin(xy=np.array(pin.xy), layer=[pin.layer[0], "pin"], netname=name, name=name))


def _strap(design, first, last):
    """met1 route on the track of two equal pins, from the first to the last."""
    grid = routing_grids()["m1m2"]
    left = int(np.ceil(first.bbox[0][0] / MET2_PITCH))
    right = int(np.floor(last.bbox[1][0] / MET2_PITCH))
    track = int(first.bbox.mean(axis=0)[1] // MET1_PITCH)
    design.append(grid.route(mn=[[left, track], [right, track]]))


# ---------------------------------------------------------------------------
# MOS rows with their tap
# ---------------------------------------------------------------------------
class MosRow:
    """count abutted MOS units in parallel over a tap strip of the same width."""

    ports = ("D", "G", "S", "B")

    def __init__(self, name, kind, w, l, fingers=1, gate="top", count=1, flavour="svt"):
        self.name = name
        self.kind, self.w, self.l, self.fingers, self.count = kind, w, l, fingers, count
        self.model = kind if flavour == "svt" else f"{kind}_{flavour}"
        self.unit = (nfet if kind == "nfet" else pfet)(w, l, fingers, gate, flavour=flavour)

    def devices(self):
        return [self.unit.device]

    def layout(self, paths):
        grid = placement_grid()
        design = Design(name=self.name, libname=LIBRARY)
        unit = self.unit.template(paths)
        columns = unit.width() // X_PITCH
        tap = (ptap if self.kind == "nfet" else ntap)(columns * self.count).template()
        body = design.place(tap.generate(name="tap"), grid, [0, 0])
        rows = tap.height() // Y_PITCH
        units = [design.place(unit.generate(name=f"m{index}"), grid, [index * columns, rows])
                 for index in range(self.count)]
        for terminal in ("D", "G", "S"):
            if self.count > 1:
                _strap(design, units[0].pins[terminal], units[-1].pins[terminal])
            _pin(design, terminal, units[0].pins[terminal])
        _pin(design, "B", body.pins["B"])
        return design

    def schematic(self):
        elements = []
        for index in range(self.count):
            elements += render.mos(f"M{index}", self.model, self.w, self.l, self.fingers,
                                   "D", "G", "S", "B")
        return render.render(self.name, self.ports, elements)


# ---------------------------------------------------------------------------
# MiM unit
# ---------------------------------------------------------------------------
class MimCell:
    ports = ("T", "B")

    def __init__(self, name, w, l):
        self.name, self.w, self.l = name, w, l
        self.unit = MimUnit(w, l)

    def devices(self):
        return [self.unit.device]

    def layout(self, paths):
        design = Design(name=self.name, libname=LIBRARY)
        cap = design.place(self.unit.template(paths).generate(name="c0"), placement_grid(), [0, 0])
        for terminal in self.ports:
            _pin(design, terminal, cap.pins[terminal])
        return design

    def schematic(self):
        return render.render(self.name, self.ports, render.mim("C0", self.w, self.l, "T", "B"))


# ---------------------------------------------------------------------------
# the list
# ---------------------------------------------------------------------------
CELLS = {cell.name: cell for cell in (
    MosRow("tile_nfet_w1_l0p5_nf2", "nfet", 1.0, 0.5, 2),
    MosRow("tile_nfet_w1_l4_nf1", "nfet", 1.0, 4.0, 1),
    MosRow("tile_pfet_w4_l1_nf1", "pfet", 4.0, 1.0, 1),
    MosRow("tile_pfet_w2_l0p5_nf2_gb", "pfet", 2.0, 0.5, 2, gate="bottom"),
    MosRow("tile_pfet_row4", "pfet", 4.0, 1.0, 1, count=4),
    MosRow("tile_nfet_lvt_w4_l0p15_nf1", "nfet", 4.0, 0.15, 1, flavour="lvt"),
    MosRow("tile_pfet_lvt_w4_l0p35_nf4", "pfet", 4.0, 0.35, 4, flavour="lvt"),
    MimCell("tile_mim_w6p6_l6p6", 6.6, 6.6),
    Pair("pair_ref", "pfet", 4.0, 1.0, units=4),
    Mirror("mirror_ref", "nfet", 1.0, 4.0, units=4),
    Mirror("mirror_1to2", "nfet", 1.0, 4.0, units=4, ratio=2),
    CapArray("caps_ref", {"IP": 20, "IN": 20, "SP": 6, "SN": 6}, rows=4, w=6.62, l=6.62,
             order=("IP", "SP", "SN", "IN")),
    Switch("switch_svt"),
    Switch("switch_lvt", nmos=(2.0, 0.15), pmos=(4.0, 0.35), flavour="lvt"),
    Switch("switch_svt_nf2", nmos=(1.0, 0.3, 2), pmos=(2.0, 0.3, 2)),
    RingCell("ring_pair_ref", Pair("pair_ref", "pfet", 4.0, 1.0, units=4), "ntap"),
    RingCell("ring_mirror_ref", Mirror("mirror_ref", "nfet", 1.0, 4.0, units=4), "ptap"),
)}

# schematics whose layout comes later: make schematics writes them, make
# layouts leaves them out
SCHEMATIC_ONLY = {cell.name: cell for cell in (
    BootSwitch("bootswitch"),
)}
