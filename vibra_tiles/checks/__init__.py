# ---------------------------------------------------------------------------
# __init__.py: layout loading, port labels and tracing of the own checks
# ---------------------------------------------------------------------------
import os

import klayout.db as kdb

from vibra_tiles import tech


def load(path, cell, error):
    """The layout of path and its cell, or error raised with the reason."""
    if not os.path.isfile(path):
        raise error(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"cannot read {path}: {reason}") from None
    if abs(layout.dbu - tech.DBU_UM) > 1e-9:
        raise error(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU_UM} um")
    top = layout.cell(cell)
    if top is None:
        raise error(f"no cell {cell} in {path}")
    return layout, top


def flat(layout, top, name):
    """Merged shapes of a drawing layer through the whole hierarchy."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def port_labels(layout, top, error):
    """(name, metal, spot) of every top-cell label over a pin shape.

    Only texts of the top cell itself count, so a label written inside a
    unit never names a net. A port label with no drawn metal under it
    names nothing, and raises error with its name and place.
    """
    ports = []
    for metal in tech.METALS:
        layer = tech.LAYERS[metal][0]
        label = layout.find_layer(layer, tech.LABEL)
        pin = layout.find_layer(layer, tech.PIN)
        if label is None or pin is None:
            continue
        pins = kdb.Region(top.shapes(pin))
        drawn = flat(layout, top, metal)
        for shape in top.shapes(label).each(kdb.Shapes.STexts):
            x, y = shape.text.x, shape.text.y
            spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
            if pins.interacting(spot).is_empty():
                continue
            if drawn.interacting(spot).is_empty():
                raise error(f"port label {shape.text.string} at ({x / 1000:.3f}, {y / 1000:.3f}) um "
                            f"has no {metal} under it")
            ports.append((shape.text.string, metal, spot))
    return ports


def trace(layers, links, start, spot):
    """Every shape of each linked layer that the shape of start under spot reaches."""
    reach = {name: kdb.Region() for link in links for name in link}
    reach[start] = layers[start].interacting(spot)
    # grow until no layer gains a polygon
    count = 0
    while count != (count := sum(region.count() for region in reach.values())):
        for below, above in links + links[::-1]:
            reach[above] = layers[above].interacting(reach[below] + reach[above])
            reach[below] = layers[below].interacting(reach[above] + reach[below])
    return reach
