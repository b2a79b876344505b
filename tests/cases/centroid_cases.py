# ---------------------------------------------------------------------------
# centroid_cases.py: hand-drawn layouts for the centroid check
# ---------------------------------------------------------------------------
import random

import klayout.db as kdb

from vibra_tiles import tech

UNIT_WIDTH = 2300
UNIT_HEIGHT = 5100

# gate centre inside a unit
GATE_X = 905
GATE_Y = 2500

# unit contacts (nm): source low on the left, drain high on the right
SOURCE_CUT = kdb.Box(480, 1700, 650, 1870)
DRAIN_CUT = kdb.Box(1160, 3100, 1330, 3270)

# top cell buses of a row (y ranges) and the drain stub (x range)
SOURCE_BUS = (1620, 1950)
UPPER_BUS = (4200, 4500)
LOWER_BUS = (600, 900)
STUB = (1080, 1410)


def _layer(layout, name, datatype=None):
    layer, drawing = tech.LAYERS[name]
    return layout.layer(layer, drawing if datatype is None else datatype)


def _port(layout, cell, metal, box, name):
    cell.shapes(_layer(layout, metal, tech.PIN)).insert(box)
    cell.shapes(_layer(layout, metal, tech.LABEL)).insert(kdb.Text(name, box.center().x, box.center().y))


# ---------------------------------------------------------------------------
# device and unit cells
# ---------------------------------------------------------------------------
def _unit(layout, decoy):
    device = layout.create_cell("device")
    device.shapes(_layer(layout, "diff")).insert(kdb.Box(300, 1500, 1500, 3500))
    device.shapes(_layer(layout, "poly")).insert(kdb.Box(830, 1300, 980, 3700))

    unit = layout.create_cell("unit")
    unit.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    for cut in (SOURCE_CUT, DRAIN_CUT):
        pad = cut.enlarged(80, 80)
        for name in ("licon", "mcon"):
            unit.shapes(_layer(layout, name)).insert(cut)
        for name in ("li1", "met1"):
            unit.shapes(_layer(layout, name)).insert(pad)
    unit.shapes(_layer(layout, "via1")).insert(DRAIN_CUT)
    unit.shapes(_layer(layout, "met2")).insert(DRAIN_CUT.enlarged(80, 80))

    # a generator's own label, which must never name a net
    if decoy == "unit":
        _port(layout, unit, "met1", DRAIN_CUT.enlarged(80, 80), "DA")
    return unit


# ---------------------------------------------------------------------------
# top cell
# ---------------------------------------------------------------------------
def draw(folder, name, units, floating=(), decoy=None):
    """Units are (x, y, source, drain) in nm; a row takes one source and two drains at most."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    unit = _unit(layout, decoy)
    top = layout.create_cell(name)
    for x, y, _, _ in units:
        top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))
    for x, y in floating:
        top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))

    # row buses with their ports at the left end
    rows = {}
    for x, y, source, drain in units:
        rows.setdefault(y, []).append((x, source, drain))
    for y, members in rows.items():
        left = min(x for x, _, _ in members)
        right = max(x for x, _, _ in members) + UNIT_WIDTH
        sources = {source for _, source, _ in members}
        drains = list(dict.fromkeys(drain for _, _, drain in members))
        if len(sources) != 1 or len(drains) > 2:
            raise ValueError(f"row at y={y} needs one source and two drains at most")

        bus = kdb.Box(left, y + SOURCE_BUS[0], right, y + SOURCE_BUS[1])
        top.shapes(_layer(layout, "met1")).insert(bus)
        _port(layout, top, "met1", kdb.Box(left, bus.bottom, left + 330, bus.top), sources.pop())

        for drain, (bottom, top_edge) in zip(drains, (UPPER_BUS, LOWER_BUS)):
            bus = kdb.Box(left, y + bottom, right, y + top_edge)
            top.shapes(_layer(layout, "met2")).insert(bus)
            _port(layout, top, "met2", kdb.Box(left, bus.bottom, left + 330, bus.top), drain)

        # drain stubs up to the upper bus or down to the lower one
        for x, _, drain in members:
            if drain == drains[0]:
                stub = kdb.Box(x + STUB[0], y + DRAIN_CUT.bottom - 80, x + STUB[1], y + UPPER_BUS[1])
            else:
                stub = kdb.Box(x + STUB[0], y + LOWER_BUS[0], x + STUB[1], y + DRAIN_CUT.top + 80)
            top.shapes(_layer(layout, "met2")).insert(stub)

    # top cell texts off the label datatype, which must never name a net
    if decoy == "datatype":
        for x, y in floating:
            pad = DRAIN_CUT.enlarged(80, 80).moved(x, y)
            top.shapes(_layer(layout, "met1", tech.PIN)).insert(pad)
            top.shapes(_layer(layout, "met1")).insert(kdb.Text("DA", pad.center().x, pad.center().y))

    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------
def abba(folder, swap=False, decoy=None):
    rows = ["ABBA", "BAAB"]
    if swap:
        rows[0] = "BABA"
    units = [(column * UNIT_WIDTH, row * UNIT_HEIGHT, "S", f"D{letter}")
             for row, pattern in enumerate(rows) for column, letter in enumerate(pattern)]
    return draw(folder, "abba", units, decoy=decoy)


def spares(folder):
    units = [(0, 0, "S", "DA"), (2300, 0, "S", "DB"), (0, 5100, "S", "S"), (2300, 5100, "S", "DX")]
    return draw(folder, "spares", units)


def offset_x(folder, distance):
    units = [(0, 0, "S", "DA"), (6000, 0, "S", "DA"), (3000 + distance, 0, "S", "DB")]
    return draw(folder, "offset_x", units)


def offset_y(folder, distance):
    units = [(0, 0, "S", "DA"), (0, 11000, "S", "DA"), (0, 5500 + distance, "S", "DB")]
    return draw(folder, "offset_y", units)


def diagonal(folder):
    return draw(folder, "diagonal", [(0, 0, "S", "DA"), (2300, 4080, "S", "DB")])


def two_sets(folder):
    units = [(0, 0, "S", "DA"), (2300, 0, "S", "DB"), (460, 4080, "T", "DC"), (9660, 4080, "T", "DD")]
    return draw(folder, "two_sets", units)


def three_groups(folder):
    units = [(11500, 0, "S", "DA"), (13800, 0, "S", "DB"), (0, 5100, "S", "DC")]
    return draw(folder, "three_groups", units)


def floating(folder, decoy=None):
    return draw(folder, "floating", [(0, 0, "S", "DA"), (2300, 0, "S", "DB")],
                floating=[(0, 5100)], decoy=decoy)


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path
