# ---------------------------------------------------------------------------
# tech.py: sky130A layers and the rule values the generators use
# ---------------------------------------------------------------------------
"""sky130A GDS layers and design-rule values, in nanometres.

Rule values are named after the rule in the sky130 periphery rule set
(periphery rules of the SkyWater sky130 PDK documentation).
"""

KIT = "sky130"
PDK = "sky130A"

# database unit: 1 nm
DBU_UM = 0.001
MANUFACTURING_GRID = 5

# ---------------------------------------------------------------------------
# layers
# ---------------------------------------------------------------------------
DRAWING = 20
PIN = 16
LABEL = 5

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "lvtn":   (125, 44),
    "licon":  (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "prbndry": (235, 4),
}

# metals that carry pins: (drawing, pin, label)
METALS = ("li1", "met1", "met2", "met3", "met4")

# laygo2 layer names used by the templates
LAYGO_LAYERS = {
    "NW": "nwell", "DIFF": "diff", "TAP": "tap", "PO": "poly",
    "CO": "licon", "LI": "li1", "MCON": "mcon",
    "M1": "met1", "VIA1": "via1", "M2": "met2", "VIA2": "via2",
    "M3": "met3", "VIA3": "via3", "M4": "met4", "CAPM": "capm",
    "NSDM": "nsdm", "PSDM": "psdm", "LVTN": "lvtn", "NPC": "npc", "BND": "prbndry",
}


def gds_layer(name, purpose="drawing"):
    """GDS (layer, datatype) of a layer name and a purpose."""
    key = LAYGO_LAYERS.get(name, name)
    if key not in LAYERS:
        raise KeyError(f"unknown layer {name}")
    layer, datatype = LAYERS[key]
    if purpose == "drawing":
        return layer, datatype
    if key not in METALS:
        raise KeyError(f"layer {name} carries no {purpose}")
    return layer, {"pin": PIN, "label": LABEL}[purpose]


# ---------------------------------------------------------------------------
# rule values (nm)
# ---------------------------------------------------------------------------
RULES = {
    # diffusion and tap
    "difftap.1":  150,   # diff and tap width
    "difftap.3":  270,   # diff and tap spacing
    "difftap.8":  180,   # p+ diff enclosure by nwell
    "difftap.9":  340,   # n+ diff spacing to nwell
    "difftap.10": 180,   # n+ tap enclosure by nwell
    "difftap.11": 130,   # p+ tap spacing to nwell
    # wells and implants
    "nwell.1":    840,
    "nwell.2a":   1270,
    "nsd.1":      380,
    "nsd.2":      380,
    "nsd.5a":     125,   # diff enclosure by implant
    # poly
    "poly.2":     210,
    "npc.1":      270,
    "npc.2":      270,
    # contacts
    "licon.1":    170,
    "licon.2":    170,
    "licon.7":    120,   # tap enclosure of licon, one direction
    "li.1":       170,
    "li.3":       170,
    "li.5":       80,    # li1 enclosure of licon, one direction
    "ct.1":       170,
    "ct.2":       190,
    "m1.1":       140,
    "m1.2":       140,
    "m1.4":       30,    # met1 enclosure of mcon
    "m1.6":       83000, # met1 area (nm2)
    "m1.5":       60,    # met1 enclosure of mcon, one direction
    "via.1a":     150,
    "via.2":      170,
    "via.4a":     55,
    "via.5a":     85,
    "m2.1":       140,
    "m2.2":       140,
    "m2.4":       55,
    "m2.5":       85,
    "via2.1a":    200,
    "via2.4":     40,    # met2 enclosure of via2
    "via2.4a":    85,    # met2 enclosure of via2, one direction (Magic asks 45)
    "via2.5":     85,    # met3 enclosure of via2, two adjacent edges
    "m3.1":       300,
    "m3.2":       300,
    "m3.4":       65,    # met3 enclosure of via2
    "via3.1":     200,
    "via3.4":     60,    # met3 enclosure of via3
    "via3.5":     90,    # met3 enclosure of via3, one direction
    "m4.1":       300,
    "m4.2":       300,
    "m4.3":       65,    # met4 enclosure of via3
    # mim capacitor
    "capm.1":     1000,
    "capm.2a":    840,
    "capm.2b":    1200,  # spacing of met3 bottom plates
    "capm.3":     140,
}


# cap_mim_m3_1 at tt: C = area density x (W + dW) x (L + dW)
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15


def rule(name):
    """A rule value in nm; an unknown rule name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule {name} in tech.RULES") from None


def check_kit(kit):
    """Refuse any kit but the one these layers and rules describe."""
    if kit != KIT:
        raise ValueError(f"kit {kit!r} is not supported: vibra_tiles draws for {KIT} ({PDK}) only")
    return kit
