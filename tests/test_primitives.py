# ---------------------------------------------------------------------------
# test_primitives.py: pair, mirror, switch and guard-ring generators
# ---------------------------------------------------------------------------
import re

import pytest

from vibra_tiles.grid import X_PITCH, Y_PITCH
from vibra_tiles.primitives.guardring import GuardRing
from vibra_tiles.primitives.mirror import Mirror
from vibra_tiles.primitives.pair import Pair
from vibra_tiles.primitives.switch import Switch


def _count(text, pattern):
    return len(re.findall(pattern, text, re.M))


def test_pair_rows_hold_equal_sides():
    pair = Pair("p", "pfet", 4.0, 1.0, units=4)
    top, bottom = pair.rows
    assert top.pattern == "XABBAX" and bottom.pattern == "XBAABX"
    for side in "AB":
        assert sum(row.pattern.count(side) for row in pair.rows) == 4


def test_pair_schematic_devices():
    text = Pair("p", "pfet", 4.0, 1.0, units=4).schematic()
    assert _count(text, r"^X\S+ DA GA S B ") == 4
    assert _count(text, r"^X\S+ DB GB S B ") == 4
    assert _count(text, r"^X\S+ S S S B ") == 4


def test_pair_odd_units_refused():
    with pytest.raises(ValueError, match="even number"):
        Pair("p", "pfet", 4.0, 1.0, units=3)


def test_mirror_schematic_devices():
    text = Mirror("m", "nfet", 1.0, 4.0, units=4).schematic()
    assert _count(text, r"^X\S+ NIN IN S B .* l=4$") == 4
    assert _count(text, r"^X\S+ NOUT IN S B .* l=4$") == 4
    assert _count(text, r"^X\S+ IN VC NIN B ") == 4
    assert _count(text, r"^X\S+ OUT VC NOUT B ") == 4
    with pytest.raises(ValueError, match="whole number"):
        Mirror("m", "nfet", 1.0, 4.0, ratio=1.5)


def test_mirror_of_ratio_two():
    mirror = Mirror("m", "nfet", 1.0, 4.0, units=4, ratio=2)
    for row in mirror.rows:
        core = row.pattern.strip("X")
        assert core == core[::-1]
        assert core.count("A") == 2 and core.count("B") == 4
    text = mirror.schematic()
    assert _count(text, r"^X\S+ NIN IN S B .* l=4$") == 4
    assert _count(text, r"^X\S+ NOUT IN S B .* l=4$") == 8
    assert _count(text, r"^X\S+ OUT VC NOUT B ") == 8


def test_switch_flavours():
    text = Switch("s", pmos=(4.0, 0.35), flavour="lvt").schematic()
    assert _count(text, r"sky130_fd_pr__nfet_01v8_lvt") == 1
    assert _count(text, r"sky130_fd_pr__pfet_01v8_lvt") == 1
    # the inverter stays standard threshold
    assert _count(text, r"^XMinv_\w+ CKB CK .*_01v8 ") == 2


def test_guard_ring_on_the_grid():
    ring = GuardRing("ptap", (0, 0, 10000, 5000))
    x0, y0, x1, y1 = ring.outer
    assert x0 % X_PITCH == 0 and x1 % X_PITCH == 0
    assert y0 % Y_PITCH == 0 and y1 % Y_PITCH == 0
    assert x0 < 0 and y0 < 0 and x1 > 10000 and y1 > 5000
    assert len(ring.segments()) == 4


def test_guard_ring_empty_box_refused():
    with pytest.raises(ValueError, match="empty"):
        GuardRing("ntap", (0, 0, 0, 100))


# ---------------------------------------------------------------------------
# capacitor array
# ---------------------------------------------------------------------------
from vibra_tiles.primitives.caparray import CapArray, point_symmetric  # noqa: E402

RATIOS = {"IP": 20, "IN": 20, "SP": 6, "SN": 6}


def test_cap_units_follow_the_ratios():
    array = CapArray("c", RATIOS, rows=4, w=6.62, l=6.62)
    flat = [group for row in array.grid for group in row]
    assert {group: flat.count(group) for group in RATIOS} == RATIOS
    text = array.schematic()
    for group, count in RATIOS.items():
        assert _count(text, rf"^X\S+ T{group} B{group} ") == count
    # the ring of dummies around 4 x 13
    assert _count(text, r"^X\S+ DUM DUM ") == 2 * 15 + 2 * 4


def test_point_symmetry():
    grid = point_symmetric(4, 13, RATIOS)
    for r in range(4):
        for c in range(13):
            assert grid[r][c] == grid[3 - r][12 - c]


def test_no_common_centroid_refused():
    with pytest.raises(ValueError, match="odd count"):
        point_symmetric(2, 13, {"IP": 10, "IN": 10, "SP": 3, "SN": 3})
    with pytest.raises(ValueError, match="odd in both"):
        point_symmetric(5, 5, {"IP": 12, "IN": 12, "SP": 1})
    with pytest.raises(ValueError, match="do not fill"):
        point_symmetric(4, 13, {"IP": 20, "IN": 20})
