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
def draw(folder, name, units, floating=(), decoy=None, open_drains=(), loose=()):
    """Units are (x, y, source, drain) in nm; a row takes one source and two drains at most.

    open_drains are indices of units whose drain stub is left out. loose
    are (name, x, y) of met2 port labels over pin shapes with no metal.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    unit = _unit(layout, decoy)
    top = layout.create_cell(name)
    for x, y, _, _ in units:
        top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))
    for x, y in floating:
        top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))

    # row buses with their ports at the left end
    sources_of = {(x, y): source for x, y, source, _ in units}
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
            if units.index((x, y, sources_of[(x, y)], drain)) in open_drains:
                continue
            if drain == drains[0]:
                stub = kdb.Box(x + STUB[0], y + DRAIN_CUT.bottom - 80, x + STUB[1], y + UPPER_BUS[1])
            else:
                stub = kdb.Box(x + STUB[0], y + LOWER_BUS[0], x + STUB[1], y + DRAIN_CUT.top + 80)
            top.shapes(_layer(layout, "met2")).insert(stub)

    for label, x, y in loose:
        _port(layout, top, "met2", kdb.Box(x - 150, y - 150, x + 150, y + 150), label)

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


def stray_finger(folder):
    # a common-centroid quad and one more finger on net DX above it
    units = [(column * UNIT_WIDTH, row * UNIT_HEIGHT, "S", f"D{letter}")
             for row, pattern in enumerate(["ABBA", "BAAB"]) for column, letter in enumerate(pattern)]
    return draw(folder, "stray_finger", units + [(0, 2 * UNIT_HEIGHT, "S", "DX")])


def two_strays(folder, order):
    # strays on DX and DY above the quad, drawn in the given order
    units = [(column * UNIT_WIDTH, row * UNIT_HEIGHT, "S", f"D{letter}")
             for row, pattern in enumerate(["ABBA", "BAAB"]) for column, letter in enumerate(pattern)]
    strays = [(0, 2 * UNIT_HEIGHT, "S", "DX"), (2300, 2 * UNIT_HEIGHT, "S", "DY")]
    return draw(folder, "two_strays", units + strays[::order])


def open_drain(folder):
    # the drain stub of the second A unit in row 0 is left out
    units = [(column * UNIT_WIDTH, row * UNIT_HEIGHT, "S", f"D{letter}")
             for row, pattern in enumerate(["ABBA", "BAAB"]) for column, letter in enumerate(pattern)]
    return draw(folder, "open_drain", units, open_drains=[3])


def loose_label(folder):
    units = [(column * UNIT_WIDTH, 0, "S", f"D{letter}") for column, letter in enumerate("ABBA")]
    return draw(folder, "loose_label", units, loose=[("DB", 20000, 0)])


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


# ---------------------------------------------------------------------------
# MiM cap arrays
# ---------------------------------------------------------------------------
CAP_PITCH = (4600, 5440)

# unit shapes (nm): met3 plate, capm over it, the top cut inside capm and the bottom cut beside it
PLATE = kdb.Box(0, 0, 3400, 3000)
CAPM = kdb.Box(300, 300, 2700, 2700)
TOP_CUT = kdb.Box(1400, 1400, 1600, 1600)
BOTTOM_CUT = kdb.Box(2900, 1400, 3100, 1600)

# met4 tracks of a row (y ranges) and the stubs of each cut (x ranges)
CAP_TRACKS = ((3700, 4000), (-1000, -700))
TOP_STUB = (1300, 1700)
BOTTOM_STUB = (2800, 3200)

# pattern letters
TOPS = {"A": "TA", "B": "TB", "C": "TC", "D": "TD", "X": "DUM"}


def _mim(layout):
    unit = layout.create_cell("mim")
    unit.shapes(_layer(layout, "met3")).insert(PLATE)
    unit.shapes(_layer(layout, "capm")).insert(CAPM)
    for cut in (TOP_CUT, BOTTOM_CUT):
        unit.shapes(_layer(layout, "via3")).insert(cut)
    return unit


def _stub(x, y, span, cut, track):
    bottom, top_edge = min(track[0], cut.bottom - 100), max(track[1], cut.top + 100)
    return kdb.Box(x + span[0], y + bottom, x + span[1], y + top_edge)


def draw_mim(folder, name, rows, bottoms=None, moved=None):
    """Rows are patterns of TOPS letters, row 0 at the bottom; a dot is a unit with no top wire.

    Bottoms maps a letter to the net of its bottom plates (BOT unless given).
    Moved maps a (row, column) to the (dx, dy) by which that unit is drawn
    off its wires, which stay in place.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    unit = _mim(layout)
    top = layout.create_cell(name)
    met4 = _layer(layout, "met4")
    width, height = CAP_PITCH
    for row, pattern in enumerate(rows):
        y = row * height
        right = (len(pattern) - 1) * width + PLATE.right
        nets = list(dict.fromkeys(TOPS[letter] for letter in pattern if letter in TOPS))
        if len(nets) > 2:
            raise ValueError(f"row {row} needs two top nets at most")
        tracks = dict(zip(nets, CAP_TRACKS))

        # row tracks with their ports at the left end
        for net, (bottom, top_edge) in tracks.items():
            top.shapes(met4).insert(kdb.Box(0, y + bottom, right, y + top_edge))
            _port(layout, top, "met4", kdb.Box(0, y + bottom, 300, y + top_edge), net)

        # top cut up or down to its track; bottom cut to a track or to its own port
        for column, letter in enumerate(pattern):
            x = column * width
            dx, dy = (moved or {}).get((row, column), (0, 0))
            top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x + dx, y + dy)))
            if letter in TOPS:
                top.shapes(met4).insert(_stub(x, y, TOP_STUB, TOP_CUT, tracks[TOPS[letter]]))
            net = (bottoms or {}).get(letter, "BOT")
            if net in tracks:
                top.shapes(met4).insert(_stub(x, y, BOTTOM_STUB, BOTTOM_CUT, tracks[net]))
            else:
                pad = BOTTOM_CUT.enlarged(100, 100).moved(x, y)
                top.shapes(met4).insert(pad)
                _port(layout, top, "met4", pad, net)

    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def mim_array(folder, swap=False):
    rows = ["ABBA", "CDDC", "CDDC", "ABBA"]
    if swap:
        rows[0] = "BABA"
    return draw_mim(folder, "mim_array", rows)


def mim_spares(folder):
    return draw_mim(folder, "mim_spares", ["ABBA", "XXXX"])


def mim_floating(folder):
    return draw_mim(folder, "mim_floating", ["ABBA", "BA.B"])


def mim_moved_dummy(folder, move):
    # the dummy at row 1, column 2 drawn off its wires by move (nm)
    return draw_mim(folder, "mim_moved_dummy", ["ABBA", "XXXX"], moved={(1, 2): move})


def mim_series(folder):
    # bottom plates of A on the TB track, so TB meets capm of B and met3 of A
    return draw_mim(folder, "mim_series", ["ABBA"], bottoms={"A": "TB"})
