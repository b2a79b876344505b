# ---------------------------------------------------------------------------
# grid.py: placement and routing grids as laygo2 objects
# ---------------------------------------------------------------------------
import math

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

from vibra_tiles import tech

# ---------------------------------------------------------------------------
# pitches (nm)
# ---------------------------------------------------------------------------
X_PITCH = 460   # li1 pitch
Y_PITCH = 340   # met1 pitch

MET1_PITCH = 340
MET2_PITCH = 460
MET3_PITCH = 680
MET4_PITCH = 920

VIA_LIBRARY = "vibra_vias"


def snap_up(value, pitch):
    """Smallest whole number of pitches that holds value (nm)."""
    if pitch <= 0:
        raise ValueError("pitch must be positive")
    return int(math.ceil(round(value) / pitch)) * pitch


def pitches(value, pitch):
    """Number of pitches that holds value (nm)."""
    return snap_up(value, pitch) // pitch


def on_manufacturing_grid(value_um):
    """True where a length in um lies on the 5 nm manufacturing grid."""
    nm = value_um * 1000.0
    return abs(nm / tech.MANUFACTURING_GRID - round(nm / tech.MANUFACTURING_GRID)) < 1e-6


# ---------------------------------------------------------------------------
# placement grid
# ---------------------------------------------------------------------------
def placement_grid():
    vertical = OneDimGrid(name="place_x", scope=[0, X_PITCH], elements=[0])
    horizontal = OneDimGrid(name="place_y", scope=[0, Y_PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=vertical, hgrid=horizontal)


# ---------------------------------------------------------------------------
# routing grids
# ---------------------------------------------------------------------------
def via_template(name):
    return NativeInstanceTemplate(libname=VIA_LIBRARY, cellname=name)


def _routing(name, vlayer, vpitch, vwidth, hlayer, hpitch, hwidth, via, primary):
    vertical = OneDimGrid(name=f"{name}_x", scope=[0, vpitch], elements=[0])
    horizontal = OneDimGrid(name=f"{name}_y", scope=[0, hpitch], elements=[0])
    via_cell = via_template(via)
    return RoutingGrid(
        name=name,
        vgrid=vertical,
        hgrid=horizontal,
        vwidth=CM([vwidth]),
        hwidth=CM([hwidth]),
        vextension=CM([vwidth // 2]),
        hextension=CM([hwidth // 2]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object),
        hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[via_cell]], dtype=object), dtype=object),
        xcolor=CM([None], dtype=object),
        ycolor=CM([None], dtype=object),
        primary_grid=primary,
        vextension0=CM([vwidth // 2]),
        hextension0=CM([hwidth // 2]),
    )


def routing_grids():
    """met1 horizontal / met2 vertical, met2 / met3, met3 horizontal / met4 vertical."""
    return {
        "m1m2": _routing("m1m2", "M2", MET2_PITCH, tech.rule("m2.1"),
                         "M1", MET1_PITCH, tech.rule("m1.1"), "via1", "horizontal"),
        "m2m3": _routing("m2m3", "M2", MET2_PITCH, tech.rule("m2.1"),
                         "M3", MET3_PITCH, tech.rule("m3.1"), "via2", "vertical"),
        "m3m4": _routing("m3m4", "M4", MET4_PITCH, tech.rule("m4.1"),
                         "M3", MET3_PITCH, tech.rule("m3.1"), "via3", "horizontal"),
    }
