# ---------------------------------------------------------------------------
# gds.py: laygo2 designs written through klayout.db
# ---------------------------------------------------------------------------
import os

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance
from laygo2.util import transform as tf

from vibra_tiles import tech
from vibra_tiles.grid import VIA_LIBRARY

DEVICE_LIBRARY = "magic"

# laygo2 transform -> klayout rotation code and mirror flag
ORIENTATIONS = {
    "R0":   kdb.Trans.R0,
    "R180": kdb.Trans.R180,
    "MX":   kdb.Trans.M0,    # y -> -y
    "MY":   kdb.Trans.M90,   # x -> -x
}


class LayoutError(Exception):
    """A layout input that can't be used."""


# ---------------------------------------------------------------------------
# device cells from Magic
# ---------------------------------------------------------------------------
def read_device(path, cellname):
    """Layout holding Magic's cell cellname, read from path, or a clear error."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no GDS written for device {cellname}")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty GDS for device {cellname}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LayoutError(f"{path}: unreadable GDS ({err})") from None
    if not layout.has_cell(cellname):
        names = ", ".join(c.name for c in layout.each_cell()) or "none"
        raise LayoutError(f"{path}: no cell {cellname} in the GDS (cells: {names})")
    cell = layout.cell(cellname)
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cellname} is empty")
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise LayoutError(f"{path}: database unit {layout.dbu} um, expected {tech.DBU_UM}")
    return layout


# ---------------------------------------------------------------------------
# writer
# ---------------------------------------------------------------------------
class Writer:
    """Writes laygo2 Designs into one klayout.db Layout at 1 nm per unit."""

    def __init__(self, devices=None):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU_UM
        self.devices = devices or {}
        self._cells = {}

    def layer(self, laygo_layer, purpose=None):
        name, given = laygo_layer[0], laygo_layer[1]
        purpose = purpose or ("drawing" if given in ("drawing", "pin") else given)
        layer, datatype = tech.gds_layer(name, purpose)
        return self.layout.layer(layer, datatype)

    # subcells
    def device_cell(self, cellname):
        if cellname in self._cells:
            return self._cells[cellname]
        if cellname not in self.devices:
            raise LayoutError(f"device {cellname} has no GDS from Magic")
        source = read_device(self.devices[cellname], cellname)
        target = self.layout.create_cell(cellname)
        target.copy_tree(source.cell(cellname))
        self._cells[cellname] = target
        return target

    def via_cell(self, cellname):
        if cellname in self._cells:
            return self._cells[cellname]
        cell = self.layout.create_cell(cellname)
        for layer, box in via_shapes(cellname):
            cell.shapes(self.layout.layer(*tech.gds_layer(layer))).insert(kdb.Box(*box))
        self._cells[cellname] = cell
        return cell

    def virtual_cell(self, vinst):
        name = vinst.cellname
        if name in self._cells:
            return self._cells[name]
        if self.layout.has_cell(name):
            raise LayoutError(f"cell name {name} is used twice")
        cell = self.layout.create_cell(name)
        self._cells[name] = cell
        # a placed primitive keeps its port labels, and a unit tile has none
        for element in vinst.native_elements.values():
            self.add(cell, element)
        return cell

    def master(self, inst):
        if isinstance(inst, VirtualInstance):
            return self.virtual_cell(inst)
        if inst.libname == VIA_LIBRARY:
            return self.via_cell(inst.cellname)
        if inst.libname == DEVICE_LIBRARY:
            return self.device_cell(inst.cellname)
        raise LayoutError(f"instance {inst.name}: unknown library {inst.libname}")

    # shapes
    def add(self, cell, element):
        if isinstance(element, Instance):
            self.place(cell, element)
        elif isinstance(element, Pin):
            self.pin(cell, element)
        elif isinstance(element, Rect):
            # laygo2 routes are centre lines widened by their extensions
            box = _box(element.xy).enlarged(int(element.hextension), int(element.vextension))
            if box.width() > 0 and box.height() > 0:
                cell.shapes(self.layer(element.layer)).insert(box)
        else:
            raise LayoutError(f"element {element!r} can't be written")

    def place(self, cell, inst):
        master = self.master(inst)
        transform = inst.transform
        if transform not in ORIENTATIONS:
            raise LayoutError(f"instance {inst.name}: orientation {transform} is not supported")
        x, y = (int(v) for v in inst.xy)
        trans = kdb.Trans(ORIENTATIONS[transform], x, y)
        shape = inst.shape
        if shape is None:
            cell.insert(kdb.CellInstArray(master.cell_index(), trans))
            return
        # laygo2 steps an array along its pitch turned by the orientation
        matrix = tf.Mt(transform)
        for column in range(int(shape[0])):
            for row in range(int(shape[1])):
                dx, dy = np.dot(matrix, inst.pitch * np.array([column, row]))
                step = kdb.Trans(ORIENTATIONS[transform], x + int(dx), y + int(dy))
                cell.insert(kdb.CellInstArray(master.cell_index(), step))

    def pin(self, cell, pin):
        box = _box(pin.xy)
        text = pin.netname or pin.name
        if not text:
            raise LayoutError("a pin without a name can't be labelled")
        drawing = self.layer(pin.layer, "drawing")
        cell.shapes(drawing).insert(box)
        cell.shapes(self.layer(pin.layer, "pin")).insert(box)
        cell.shapes(self.layer(pin.layer, "label")).insert(kdb.Text(text, box.center().x, box.center().y))

    def design(self, design):
        """Write a laygo2 Design as a top cell with its pins labelled."""
        top = self.layout.create_cell(design.cellname or design.name)
        for element in _elements(design):
            self.add(top, element)
        return top

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def write(design, path, devices=None):
    """Write one Design and every cell that it uses to path."""
    writer = Writer(devices)
    writer.design(design)
    writer.write(path)
    return writer.layout


def _elements(design):
    groups = (design.instances, design.virtual_instances, design.rects, design.pins)
    for group in groups:
        for element in group.values():
            yield element


def _box(xy):
    xy = np.asarray(xy)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    return kdb.Box(x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# via cells, centred on the origin
# ---------------------------------------------------------------------------
def via_shapes(name):
    """(layer, box) list of a via cell: cut, lower and upper metal.

    The lower metal runs horizontally and the upper vertically, as on the
    routing grids (met1 and met3 across, met2 and met4 along), so each
    metal takes its larger enclosure along its own direction.
    """
    stacks = {
        # cut, size, lower, across, along, upper, across, along
        "via1": ("via1", "via.1a", "met1", "via.4a", "via.5a", "met2", "m2.4", "m2.5"),
        "via2": ("via2", "via2.1a", "met2", "via2.4", "via2.4a", "met3", "via2.5", "via2.5"),
        "via3": ("via3", "via3.1", "met3", "via3.4", "via3.5", "met4", "m4.3", "m4.3"),
    }
    if name not in stacks:
        raise LayoutError(f"no via {name}")
    cut, size, lower, lower_across, lower_along, upper, upper_across, upper_along = stacks[name]
    half = tech.rule(size) // 2
    lower_x, lower_y = half + tech.rule(lower_along), half + tech.rule(lower_across)
    if name == "via2":
        # met2 runs vertically and met3 horizontally
        lower_x, lower_y = half + tech.rule(lower_across), half + tech.rule(lower_along)
        upper_x, upper_y = half + tech.rule(upper_along), half + tech.rule(upper_across)
    else:
        upper_x, upper_y = half + tech.rule(upper_across), half + tech.rule(upper_along)
    return [
        (cut, (-half, -half, half, half)),
        (lower, (-lower_x, -lower_y, lower_x, lower_y)),
        (upper, (-upper_x, -upper_y, upper_x, upper_y)),
    ]
