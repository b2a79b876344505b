# ---------------------------------------------------------------------------
# place.py: helpers for a user's own placement script
# ---------------------------------------------------------------------------
import os

import numpy as np
from laygo2.object.physical import Pin

from vibra_tiles import gds
from vibra_tiles.netlist import render
from vibra_tiles.units import devices


def draw(*primitives, outdir=None):
    """Draw the unit devices of every primitive in one Magic session."""
    return devices.draw([device for primitive in primitives for device in primitive.devices()], outdir)


def expose(design, *instances):
    """Pin every port of each placed primitive at the top of the design."""
    for inst in instances:
        for port, pin in inst.pins.items():
            design.append(Pin(xy=np.array(pin.xy), layer=[pin.layer[0], "pin"], netname=pin.netname,
                              name=f"{inst.name}_{port}"))
    return design


def schematic(design, *primitives):
    """Flat schematic of the primitives, joined by net name, with the design's pins as ports.

    Every device keeps its primitive's net names, so two primitives share
    exactly the nets of the same name, as the exposed pins do in the layout.
    """
    ports = list(dict.fromkeys(pin.netname for pin in design.pins.values()))
    elements = []
    for primitive in primitives:
        for element in primitive.elements():
            elements.append(render.Element(f"{primitive.name}_{element.name}", element.nodes,
                                           element.model, element.params))
    return render.render(design.cellname or design.name, ports, elements)


def write(design, paths, *primitives, gds_dir="build/gds", cells_dir="cells"):
    """Write the layout and the schematic of a design; return both paths."""
    name = design.cellname or design.name
    layout = os.path.join(gds_dir, f"{name}.gds")
    netlist = os.path.join(cells_dir, f"{name}.spice")
    gds.write(design, layout, paths)
    os.makedirs(cells_dir, exist_ok=True)
    with open(netlist, "w") as handle:
        handle.write(schematic(design, *primitives))
    return layout, netlist
