# ---------------------------------------------------------------------------
# ring_cases.py: hand-drawn guard rings for the ring check
# ---------------------------------------------------------------------------
import random

import klayout.db as kdb

from vibra_tiles import tech

# guarded box (um) and the ring around it (nm)
BOX = (0, 0, 4, 3)
INNER = kdb.Box(-500, -500, 4500, 3500)
WIDTH = 410
STRAP = 170
OUTER_GAP = 600

# device of a diff rectangle and a poly stripe, gate (400, 1000)-(550, 2000)
DIFF = kdb.Box(0, 1000, 1000, 2000)
POLY = kdb.Box(400, 800, 550, 2200)
PAD = kdb.Box(50, 1300, 300, 1700)


def _layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def _sides(inner, width):
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    return {
        "bottom": kdb.Box(left - width, bottom - width, right + width, bottom),
        "top":    kdb.Box(left - width, top, right + width, top + width),
        "left":   kdb.Box(left - width, bottom, left, top),
        "right":  kdb.Box(right, bottom, right + width, top),
    }


def _strap(box):
    if box.width() >= box.height():
        return box.enlarged(0, -((box.height() - STRAP) // 2))
    return box.enlarged(-((box.width() - STRAP) // 2), 0)


# ---------------------------------------------------------------------------
# ring and device cells
# ---------------------------------------------------------------------------
def _ring(layout, name, inner, skip, tap_gap, strap_gap, tie):
    ring = layout.create_cell(name)
    offset = (WIDTH - STRAP) // 2
    layers = (("tap", 0, tap_gap), ("li1", offset, strap_gap), ("met1", offset, 0))
    for layer, inset, gap in layers:
        sides = _sides(inner.enlarged(inset, inset), WIDTH - 2 * inset)
        # the left side falls short of the top side by the gap
        sides["left"].top -= gap
        for side, box in sides.items():
            if side != skip:
                ring.shapes(_layer(layout, layer)).insert(box)

    # contacts and the port tab in the middle of the bottom side
    x, y = inner.center().x, inner.bottom - WIDTH // 2
    cut = kdb.Box(x - 85, y - 85, x + 85, y + 85)
    for layer in ("licon", "mcon") + (("via1",) if tie else ()):
        ring.shapes(_layer(layout, layer)).insert(cut)
    tab = kdb.Box(x - 150, y - 300, x + 150, y + 300)
    ring.shapes(_layer(layout, "met2")).insert(tab)
    return ring, tab


def _label(layout, top, port, box):
    layer = tech.LAYERS["met2"][0]
    top.shapes(layout.layer(layer, tech.PIN)).insert(box)
    top.shapes(layout.layer(layer, tech.LABEL)).insert(kdb.Text(port, box.center().x, box.center().y))


def _device(layout):
    device = layout.create_cell("device")
    device.shapes(_layer(layout, "diff")).insert(DIFF)
    device.shapes(_layer(layout, "poly")).insert(POLY)
    device.shapes(_layer(layout, "li1")).insert(PAD)
    return device


# ---------------------------------------------------------------------------
# top cell
# ---------------------------------------------------------------------------
def draw(folder, name, devices=((500, 0), (2500, 0)), ring=True, skip=None, tap_gap=0, strap_gap=0,
         taps=(), tie=True, outer=None, labels=None, met2=()):
    """Devices are (x, y) offsets in nm; taps are extra tap boxes in nm, each with its li1 strap.

    The ring's port GR is a met2 tab tied by a via1 unless tie is False.
    outer draws a second ring of its own port SUB around the first, tied
    unless outer is "cut". labels are (name, x, y) of met2 port labels
    over pin shapes with no metal under them.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(name)
    rings = []
    if ring:
        rings.append(("GR", _ring(layout, "ring", INNER, skip, tap_gap, strap_gap, tie)))
    if outer:
        around = INNER.enlarged(WIDTH + OUTER_GAP, WIDTH + OUTER_GAP)
        rings.append(("SUB", _ring(layout, "outer", around, None, 0, 0, outer != "cut")))
    for port, (cell, tab) in rings:
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
        _label(layout, top, port, tab)
    for box in met2:
        top.shapes(_layer(layout, "met2")).insert(box)
    for port, x, y in labels or ():
        _label(layout, top, port, kdb.Box(x - 150, y - 150, x + 150, y + 150))
    device = _device(layout)
    for x, y in devices:
        top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(x, y)))
    for box in taps:
        top.shapes(_layer(layout, "tap")).insert(box)
        top.shapes(_layer(layout, "li1")).insert(_strap(box))

    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------
def square(folder):
    return draw(folder, "square")


def open_side(folder):
    return draw(folder, "open_side", skip="left")


def tap_gap(folder, gap):
    return draw(folder, "tap_gap", tap_gap=gap)


def strap_gap(folder, gap):
    return draw(folder, "strap_gap", strap_gap=gap)


def second_piece(folder):
    return draw(folder, "second_piece", taps=[kdb.Box(5500, 0, 5910, 3000)])


def cross_bar(folder):
    return draw(folder, "cross_bar", taps=[kdb.Box(4050, -910, 4460, 3910)])


def corner(folder):
    # left side moved out so it meets the top and bottom sides at a point only
    return draw(folder, "corner", skip="left", taps=[kdb.Box(-1320, -500, -910, 3500)])


def empty(folder):
    return draw(folder, "empty", devices=[(7000, 0)])


def stray(folder):
    return draw(folder, "stray", devices=[(500, 0), (7000, 0)])


def gate_edge(folder, overlap):
    # gate and diff bottom on the hole edge at y = -500 nm, pushed overlap nm into the ring
    return draw(folder, "gate_edge", devices=[(500, -1500 - overlap), (2500, 0)])


def inner_row(folder, overhang):
    # tap row along the top edge of the box, pushed overhang nm across it
    return draw(folder, "inner_row", taps=[kdb.Box(200, 2590 + overhang, 3800, 3000 + overhang)])


def cut_tie(folder):
    return draw(folder, "cut_tie", tie=False)


def double(folder, outer=True):
    return draw(folder, "double", outer=outer)


def double_shorted(folder):
    # a met2 strip joining the two tabs
    return draw(folder, "double_shorted", outer=True, met2=[kdb.Box(1900, -2015, 2100, -405)])


def loose_label(folder):
    # a second GR label over a pin shape with no metal under it
    return draw(folder, "loose_label", labels=[("GR", 2000, 5000)])


def bare(folder):
    return draw(folder, "bare", ring=False)


def no_gate(folder):
    return draw(folder, "no_gate", devices=())


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    return path
