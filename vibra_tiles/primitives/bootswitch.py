# ---------------------------------------------------------------------------
# bootswitch.py: bootstrapped nmos switch with a switched p-well
# ---------------------------------------------------------------------------
from vibra_tiles.netlist import render
from vibra_tiles.primitives.base import Primitive

# role: kind, w, l, drain, gate, source, body
DEVICES = {
    # clock: CKB, a buffered CK2 and a CKB delayed by three more inverters
    "ckb_n":    ("nfet", 0.42, 0.15, "CKB", "CK", "VSS", "VSS"),
    "ckb_p":    ("pfet", 0.84, 0.15, "CKB", "CK", "VDD", "VDD"),
    "ck2_n":    ("nfet", 0.42, 0.15, "CK2", "CKB", "VSS", "VSS"),
    "ck2_p":    ("pfet", 0.84, 0.15, "CK2", "CKB", "VDD", "VDD"),
    "ckd1_n":   ("nfet", 0.42, 0.15, "CKD1", "CK2", "VSS", "VSS"),
    "ckd1_p":   ("pfet", 0.84, 0.15, "CKD1", "CK2", "VDD", "VDD"),
    "ckd2_n":   ("nfet", 0.42, 0.15, "CKD2", "CKD1", "VSS", "VSS"),
    "ckd2_p":   ("pfet", 0.84, 0.15, "CKD2", "CKD1", "VDD", "VDD"),
    "ckd_n":    ("nfet", 0.42, 0.15, "CKD", "CKD2", "VSS", "VSS"),
    "ckd_p":    ("pfet", 0.84, 0.15, "CKD", "CKD2", "VDD", "VDD"),
    # switch and bottom-plate tie in the well W, which follows A while on
    "switch":   ("nfet", 4.0, 0.15, "Z", "G", "A", "W"),
    "tie":      ("nfet", 1.0, 0.15, "BOT", "G", "A", "W"),
    "well_a":   ("nfet", 0.42, 0.15, "W", "G", "A", "W"),
    "well_0":   ("nfet", 0.42, 0.15, "W", "CKD", "VSS", "VSS"),
    # boost capacitor's charge path, pmos in the well at TOP
    "bottom":   ("nfet", 4.0, 0.15, "BOT", "CKD", "VSS", "VSS"),
    "charge":   ("pfet", 1.0, 0.15, "VDD", "G", "TOP", "TOP"),
    "lift":     ("pfet", 0.5, 0.3, "G", "P", "TOP", "TOP"),
    "lift_off": ("pfet", 0.42, 0.15, "P", "G", "TOP", "TOP"),
    "lift_on":  ("nfet", 0.42, 0.15, "P", "CK2", "BOT", "VSS"),
    "lift_hold": ("nfet", 0.42, 0.15, "P", "G", "BOT", "W"),
    # stacked gate pull-down, the upper device in its own well at X
    "drop_hi":  ("nfet", 1.0, 0.15, "G", "VDD", "X", "X"),
    "drop_lo":  ("nfet", 0.42, 0.15, "X", "CKB", "VSS", "VSS"),
}
BOOST_UM = (8.0, 8.0)

# wells other than the substrate: the layout needs deep n-well under each
ISOLATED_WELLS = ("W", "X")


# the devices whose source moves from A to R in the referenced switch
REFERENCED = ("tie", "well_a")


class BootSwitch(Primitive):
    """Bootstrapped NMOS switch from A to Z, on while CK is high.

    The boost capacitor is charged to VDD while the switch is off and then
    placed between A and the gate, so VGS stays near VDD at any level. The
    switch sits in a p-well that is tied to A while on and to VSS while off,
    so that no terminal pair of the switch sees the boosted gate against
    VSS, and its body junctions stay off when Z lies below A. A is the
    side that holds the level. Schematic only until the layout of build step 6.

    With referenced=True the bottom plate and the well are tied to a fifth
    port R in place of A. R is a driven copy of the level (vsum for the
    summing-node switches), so the charge that lifts the gate, about 15 fC a
    cycle, comes from R and not from a floating A. R must not lie more than
    about 0.3 V above A or Z, or the well's junctions conduct.
    """

    ports = ("A", "Z", "CK", "VDD", "VSS")

    def __init__(self, name, switch_w=4.0, boost_um=BOOST_UM, referenced=False):
        self.name = name
        self.sizes = dict(DEVICES)
        kind, _, l, *nodes = self.sizes["switch"]
        self.sizes["switch"] = (kind, switch_w, l, *nodes)
        self.boost_um = boost_um
        if referenced:
            self.ports = ("A", "Z", "R", "CK", "VDD", "VSS")
            for role in REFERENCED:
                kind, w, l, drain, gate, source, body = self.sizes[role]
                self.sizes[role] = (kind, w, l, drain, gate, "R", body)

    def elements(self):
        elements = []
        for role, (kind, w, l, *nodes) in self.sizes.items():
            elements += render.mos(f"M{role}", kind, w, l, 1, *nodes)
        return elements + render.mim("Cboost", *self.boost_um, "TOP", "BOT")

    def layout(self, paths):
        raise NotImplementedError(f"{self.name}: the bootstrapped switch has no layout until build step 6")
