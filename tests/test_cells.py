# ---------------------------------------------------------------------------
# test_cells.py: the tile cells as written to GDS
# ---------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from vibra_tiles import build, grid
from vibra_tiles.cells import CELLS


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("gds")
    return {path.split("/")[-1][:-4]: path for path in build.layouts(sorted(CELLS), str(outdir))}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_port_labelled_on_its_metal(written, name):
    layout = kdb.Layout()
    layout.read(written[name])
    top = layout.cell(name)
    found = {}
    for metal in (67, 68, 69, 70, 71):
        labels = layout.find_layer(metal, 5)
        if labels is None:
            continue
        pins = kdb.Region(top.shapes(layout.find_layer(metal, 16)))
        drawn = kdb.Region(top.begin_shapes_rec(layout.find_layer(metal, 20)))
        for shape in top.shapes(labels).each():
            point = kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            assert pins.interacting(kdb.Region(point)).count() == 1, (name, shape.text.string)
            assert drawn.interacting(kdb.Region(point)).count() >= 1, (name, shape.text.string)
            found[shape.text.string] = metal
    assert sorted(found) == sorted(CELLS[name].ports)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_on_the_placement_grid(written, name):
    layout = kdb.Layout()
    layout.read(written[name])
    box = layout.cell(name).bbox()
    assert box.left % grid.X_PITCH == 0 and box.bottom % grid.Y_PITCH == 0
    assert box.width() % grid.X_PITCH == 0 and box.height() % grid.Y_PITCH == 0


def test_row_shares_one_well(written):
    layout = kdb.Layout()
    layout.read(written["tile_pfet_row4"])
    top = layout.cell("tile_pfet_row4")
    wells = kdb.Region(top.begin_shapes_rec(layout.find_layer(64, 20))).merged()
    assert wells.count() == 1
