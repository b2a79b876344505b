# ---------------------------------------------------------------------------
# test_caparray_centroid.py: the generated array under the centroid check
# ---------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from vibra_tiles import gds, tech
from vibra_tiles.checks import centroid
from vibra_tiles.grid import Y_PITCH
from vibra_tiles.primitives.caparray import CapArray
from vibra_tiles.units import devices

RATIOS = {"IP": 20, "IN": 20, "SP": 6, "SN": 6}
GROUPS = [{"TIP", "TIN", "TSP", "TSN"}]


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    array = CapArray("caps", RATIOS, rows=4, w=6.62, l=6.62)
    return devices.draw(array.devices(), outdir=str(tmp_path_factory.mktemp("units")))


def _write(tmp_path, array, paths):
    path = tmp_path / f"{array.name}.gds"
    gds.write(array.layout(paths), str(path), paths)
    return str(path)


def _edit_dummy(path, edit):
    """Copy of the array with edit applied to the dummy tile at the left end of the first core row.

    Returns the path of the copy and the capm box of that dummy.
    """
    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell("caps")
    tiles = sorted((inst for inst in top.each_inst() if inst.cell.name.startswith("vt_mim")),
                   key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))
    dummy = tiles[1]
    capm = layout.find_layer(*tech.LAYERS["capm"])
    box = kdb.Region(top.begin_shapes_rec(capm)).interacting(kdb.Region(dummy.bbox())).bbox()
    edit(layout, top, dummy)

    copy = path.replace(".gds", "_edited.gds")
    layout.write(copy)
    return copy, (box.left, box.bottom, box.right, box.top)


def test_generated_array_on_one_centroid(tmp_path, paths):
    array = CapArray("caps", RATIOS, rows=4, w=6.62, l=6.62, order=("IP", "SP", "SN", "IN"))
    result = centroid.check(_write(tmp_path, array, paths), "caps", caps=GROUPS)
    assert result.passed
    assert result.dx == 0 and result.dy == 0


def test_two_units_swapped(tmp_path, paths):
    # a Ci+ unit in the bottom row traded with the Cs+ unit three columns on;
    # the point image keeps its place, so both centroids move by 3 columns / n
    array = CapArray("caps", RATIOS, rows=4, w=6.62, l=6.62, order=("IP", "SP", "SN", "IN"))
    row = array.grid[0]
    first = row.index("IP")
    second = next(c for c in range(first + 1, len(row)) if row[c] == "SP")
    row[first], row[second] = row[second], row[first]
    result = centroid.check(_write(tmp_path, array, paths), "caps", caps=GROUPS)
    assert not result.passed
    pitch = array.unit.tile(paths).width
    shift = (second - first) * pitch
    # Ci+ moves by +shift / 20, Cs+ by -shift / 6
    assert set(result.worst) == {"TIP", "TSP"}
    assert result.dx == pytest.approx(shift / 20 + shift / 6, abs=1)
    assert result.dy == 0


def test_dummy_moved_one_pitch_stays_tied(tmp_path, paths):
    # the shared met3 row plate, the met4 column strap and the bridge overlap the tile by more than 0.34 um
    array = CapArray("caps", RATIOS, rows=4, w=6.62, l=6.62, order=("IP", "SP", "SN", "IN"))
    def move(layout, top, dummy):
        dummy.transform(kdb.Trans(0, Y_PITCH))

    path, _ = _edit_dummy(_write(tmp_path, array, paths), move)
    result = centroid.check(path, "caps", caps=GROUPS)
    assert (result.passed, result.dummy_caps, result.unmatched_caps) == (True, 38, [])


def test_dummy_with_open_bottom_plate(tmp_path, paths):
    # the dummy's cuts beside its capm left out, so its met3 plate reaches no port while its top stays on DUM
    def cut(layout, top, dummy):
        dummy.flatten()
        capm = kdb.Region(top.shapes(layout.find_layer(*tech.LAYERS["capm"])))
        cuts = top.shapes(layout.find_layer(*tech.LAYERS["via3"]))
        for shape in list(cuts.each()):
            if kdb.Region(shape.polygon).interacting(capm).is_empty():
                cuts.erase(shape)

    array = CapArray("caps", RATIOS, rows=4, w=6.62, l=6.62, order=("IP", "SP", "SN", "IN"))
    path, box = _edit_dummy(_write(tmp_path, array, paths), cut)
    result = centroid.check(path, "caps", caps=GROUPS)
    assert result.unmatched_caps == [(box, ("DUM", "no net"))]
    assert (result.passed, result.dummy_caps, result.dx, result.dy) == (False, 37, 0, 0)
