# ---------------------------------------------------------------------------
# test_gds.py: the klayout.db writer and Magic's device files
# ---------------------------------------------------------------------------
import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from vibra_tiles import gds
from vibra_tiles.units.tile import Tile


def _hand_tile():
    tile = Tile("hand", 920, 680)
    tile.rect("prbndry", 0, 0, 920, 680)
    tile.rect("met2", 0, 0, 460, 140)
    tile.pin("A", "met1", 100, 170, 400, 250)
    return tile


def _write(tmp_path, transform, xy):
    design = Design(name="top", libname="test")
    inst = _hand_tile().virtual_instance(name="i0", transform=transform)
    inst.xy = np.array(xy)
    design.append(inst)
    pin = inst.pins["A"]
    design.append(Pin(xy=pin.xy, layer=["met1", "pin"], netname="A", name="A"))
    path = tmp_path / "hand.gds"
    gds.write(design, str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    return [(s.text.string, s.text.x, s.text.y) for s in cell.shapes(index).each() if s.is_text()]


def test_mirrored_instance_by_hand(tmp_path):
    layout, top = _write(tmp_path, "MY", [2000, 1000])
    # MY at (2000, 1000): x -> 2000 - x
    assert top.bbox() == kdb.Box(1080, 1000, 2000, 1680)
    assert _labels(layout, top, (68, 5)) == [("A", 1750, 1210)]
    pin = kdb.Region(top.shapes(layout.find_layer(68, 16)))
    assert pin.bbox() == kdb.Box(1600, 1170, 1900, 1250)

    # the label sits on the metal that the instance draws
    metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(68, 20)))
    assert metal.interacting(kdb.Region(kdb.Box(1749, 1209, 1751, 1211))).count() == 1
    met2 = kdb.Region(top.begin_shapes_rec(layout.find_layer(69, 20)))
    assert met2.bbox() == kdb.Box(1540, 1000, 2000, 1140)


def test_other_orientations(tmp_path):
    expected = {
        "R0":   kdb.Box(2000, 1000, 2920, 1680),
        "MX":   kdb.Box(2000, 320, 2920, 1000),
        "R180": kdb.Box(1080, 320, 2000, 1000),
    }
    for transform, box in expected.items():
        layout, top = _write(tmp_path, transform, [2000, 1000])
        assert top.bbox() == box, transform


def test_scale(tmp_path):
    layout, top = _write(tmp_path, "R0", [0, 0])
    assert layout.dbu == pytest.approx(0.001)
    assert top.dbbox().width() == pytest.approx(0.92)
    met2 = kdb.Region(top.begin_shapes_rec(layout.find_layer(69, 20)))
    assert met2.bbox().width() == 460
    assert met2.bbox().width() * layout.dbu == pytest.approx(0.46)


def test_unknown_orientation_refused(tmp_path):
    design = Design(name="top", libname="test")
    inst = _hand_tile().virtual_instance(name="i0", transform="R90")
    design.append(inst)
    with pytest.raises(gds.LayoutError, match="R90"):
        gds.write(design, str(tmp_path / "r90.gds"))


# ---------------------------------------------------------------------------
# Magic output
# ---------------------------------------------------------------------------
def test_missing_gds(tmp_path):
    path = tmp_path / "dev_gone.gds"
    with pytest.raises(gds.LayoutError, match=f"{path}.*no GDS"):
        gds.read_device(str(path), "dev_gone")


def test_empty_gds(tmp_path):
    path = tmp_path / "dev_empty.gds"
    path.write_bytes(b"")
    with pytest.raises(gds.LayoutError, match=f"{path}.*empty"):
        gds.read_device(str(path), "dev_empty")


def test_garbled_gds(tmp_path):
    path = tmp_path / "dev_garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(gds.LayoutError, match=f"{path}.*unreadable"):
        gds.read_device(str(path), "dev_garbled")


def test_gds_without_the_cell(tmp_path):
    path = tmp_path / "dev_other.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("something_else")
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(path))
    with pytest.raises(gds.LayoutError, match=f"{path}.*no cell dev_wanted.*something_else"):
        gds.read_device(str(path), "dev_wanted")


def test_gds_with_an_empty_cell(tmp_path):
    path = tmp_path / "dev_hollow.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("dev_hollow")
    layout.write(str(path))
    with pytest.raises(gds.LayoutError, match=f"{path}"):
        gds.read_device(str(path), "dev_hollow")


def test_route_widened_by_its_extensions(tmp_path):
    from vibra_tiles.grid import routing_grids

    design = Design(name="top", libname="test")
    # met1 track 3 (y = 1020) from met2 track 1 to 9: 460 to 4140, 70 either side
    design.append(routing_grids()["m1m2"].route(mn=[[1, 3], [9, 3]]))
    path = tmp_path / "route.gds"
    gds.write(design, str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    metal = kdb.Region(layout.top_cell().shapes(layout.find_layer(68, 20)))
    assert metal.bbox() == kdb.Box(390, 950, 4210, 1090)


def test_array_steps_turn_with_the_orientation(tmp_path):
    from laygo2.object.physical import Instance

    design = Design(name="top", libname="test")
    # three via1 cells, 460 apart, mirrored about the y axis at x = 1000
    design.append(Instance(xy=np.array([1000, 340]), libname="vibra_vias", cellname="via1",
                           shape=np.array([3, 1]), pitch=np.array([460, 0]),
                           transform="MY", name="v0"))
    path = tmp_path / "array.gds"
    gds.write(design, str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    cuts = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(68, 44)))
    centres = sorted((p.bbox().center().x, p.bbox().center().y) for p in cuts.each())
    assert centres == [(80, 340), (540, 340), (1000, 340)]
    assert cuts.bbox().width() == 920 + 150
