# ---------------------------------------------------------------------------
# test_units.py: unit tiles on the grid
# ---------------------------------------------------------------------------
import pytest

from vibra_tiles import grid
from vibra_tiles.gds import LayoutError
from vibra_tiles.units import devices
from vibra_tiles.units.nfet import nfet
from vibra_tiles.units.ntap import ntap
from vibra_tiles.units.ptap import ptap


def _centre(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) / 2, (y0 + y1) / 2


def test_size_off_the_manufacturing_grid_refused():
    with pytest.raises(ValueError, match="0.4213.*manufacturing grid"):
        nfet(0.4213, 0.15)
    with pytest.raises(ValueError, match="L = 0.1502"):
        devices.mos("pfet", 1.0, 0.1502, 1)
    with pytest.raises(ValueError, match="W = 2.0001"):
        devices.mim(2.0001, 2.0)


def test_size_under_the_least_refused():
    with pytest.raises(ValueError, match="under the least"):
        nfet(0.41, 0.15)
    with pytest.raises(ValueError, match="under the least"):
        devices.mos("nfet", 0.42, 0.145, 1)
    with pytest.raises(ValueError, match="over the most"):
        devices.mim(30.005, 2.0)


def test_bad_fingers_and_gate_side_refused():
    with pytest.raises(ValueError, match="fingers"):
        nfet(1.0, 0.5, 0)
    with pytest.raises(ValueError, match="gate side"):
        nfet(1.0, 0.5, 1, gate="left")


def test_mos_tiles_on_the_grid(unit_devices):
    units, paths = unit_devices
    for key in ("nfet", "nfet_bottom", "pfet", "pfet_wide"):
        tile = units[key].tile(paths)
        assert tile.width % grid.X_PITCH == 0, key
        assert tile.height % grid.Y_PITCH == 0, key
        for name, pin in tile.laygo_pins().items():
            x, y = pin.xy.mean(axis=0)
            assert y % grid.MET1_PITCH == 0, (key, name)
            assert pin.layer[0] == "met1"
        assert set(tile.pins) == {"G", "S", "D"}


def test_gate_side(unit_devices):
    units, paths = unit_devices
    top = units["nfet"].tile(paths).laygo_pins()
    bottom = units["nfet_bottom"].tile(paths).laygo_pins()
    assert top["G"].xy[:, 1].min() > top["S"].xy[:, 1].max()
    assert bottom["G"].xy[:, 1].max() < bottom["S"].xy[:, 1].min()
    height = units["nfet"].tile(paths).height
    assert bottom["G"].xy[:, 1].sum() == 2 * height - top["G"].xy[:, 1].sum()


def test_pfet_well_reaches_the_tile_edge(unit_devices):
    units, paths = unit_devices
    tile = units["pfet"].tile(paths)
    wells = [box for layer, box in tile.rects if layer == "nwell"]
    assert (0, 0, tile.width, tile.height) in wells


def test_mim_pins_on_their_tracks(unit_devices):
    units, paths = unit_devices
    tile = units["mim"].tile(paths)
    layer, box = tile.pins["T"]
    assert layer == "met4" and _centre(box)[0] % grid.MET4_PITCH == 0
    layer, box = tile.pins["B"]
    assert layer == "met3" and _centre(box)[1] % grid.MET3_PITCH == 0
    assert tile.width % grid.X_PITCH == 0 and tile.height % grid.Y_PITCH == 0


def test_taps():
    for tap in (ptap(6), ntap(6)):
        tile = tap.tile()
        assert tile.width == 6 * grid.X_PITCH
        assert _centre(tile.pins["B"][1])[1] % grid.MET1_PITCH == 0
    with pytest.raises(ValueError):
        ptap(1)


def test_magic_failure_named(tmp_path):
    broken = devices.Device("dev_broken", "sky130_fd_pr__nofet_01v8", (("w", "1.000"),))
    with pytest.raises(LayoutError, match="magic"):
        devices.draw([broken], outdir=str(tmp_path))


def test_staggered_gate_contacts_refused(tmp_path):
    # two minimum-length fingers: the generator puts one gate contact at the bottom
    unit = nfet(1.0, 0.15, 2)
    paths = devices.draw([unit.device], outdir=str(tmp_path))
    with pytest.raises(ValueError, match="alternate top and bottom"):
        unit.tile(paths)


def test_low_threshold_lengths():
    assert devices.mos("pfet", 1.0, 0.35, 1, "lvt").generator == "sky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(ValueError, match="under the least 0.35"):
        devices.mos("pfet", 1.0, 0.3, 1, "lvt")
    with pytest.raises(ValueError, match="flavour"):
        devices.mos("nfet", 1.0, 0.15, 1, "hvt")
