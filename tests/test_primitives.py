# ---------------------------------------------------------------------------
# test_primitives.py: pair, mirror, switch and guard-ring generators
# ---------------------------------------------------------------------------
import re

import pytest

from vibra_tiles.grid import X_PITCH, Y_PITCH
from vibra_tiles.primitives.bootswitch import ISOLATED_WELLS, BootSwitch
from vibra_tiles.primitives.guardring import GuardRing, RingCell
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


def test_switch_fingers():
    text = Switch("s", nmos=(1.0, 0.3, 2), pmos=(2.0, 0.3, 2)).schematic()
    assert _count(text, r"^XMgate_n_f\d Z CK A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3$") == 2
    assert _count(text, r"^XMgate_p_f\d Z CKB A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3$") == 2
    assert _count(text, r"^XMinv_\w+_f0 ") == 2
    for size in ((1.0,), (1.0, 0.3, 0), (1.0, 0.3, 1.5), (1.0, 0.3, 2, 1)):
        with pytest.raises(ValueError, match="is not \\(W, L\\) or \\(W, L, fingers\\)"):
            Switch("s", nmos=size)


@pytest.mark.parametrize("kind, model", [("pmos", "pfet"), ("pfet", "pfet"), ("nmos", "nfet"), ("nfet", "nfet")])
def test_device_kind_names(kind, model):
    assert Pair("p", kind, 4.0, 1.0).kind == model
    assert Mirror("m", kind, 1.0, 4.0).kind == model
    assert f"sky130_fd_pr__{model}_01v8 " in Pair("p", kind, 4.0, 1.0).schematic()


@pytest.mark.parametrize("make", [lambda: Pair("p", "nokind", 4.0, 1.0), lambda: Mirror("m", "pnp", 1.0, 4.0)])
def test_unknown_device_kind_refused(make):
    with pytest.raises(ValueError, match="unknown device kind"):
        make()


def test_guard_ring_on_the_grid():
    ring = GuardRing("r", "ptap", (10 * X_PITCH, 15 * Y_PITCH))
    x0, y0, x1, y1 = ring.box
    width, height = ring.size
    assert x0 % X_PITCH == 0 and y0 % Y_PITCH == 0 and width % X_PITCH == 0 and height % Y_PITCH == 0
    assert ring.hole == [x0 // X_PITCH, y0 // Y_PITCH]
    # the box sits in the middle, the ring reaches the cell's edge
    assert (x1 - x0, y1 - y0) == (10 * X_PITCH, 15 * Y_PITCH)
    assert (width - x1, height - y1) == (x0, y0)
    assert ring.bands[-1][2] == (0, 0, width, height)
    assert ring.ports == ("VSUB",)


def test_n_well_ring_has_a_p_tap_ring_outside():
    ring = GuardRing("r", "ntap", (10 * X_PITCH, 15 * Y_PITCH))
    assert [band[0] for band in ring.bands] == ["ntap", "ptap"]
    assert ring.bands[0][2] == ring.bands[1][1]
    assert ring.ports == ("VNW", "VSUB")
    assert [port for port, x, y in ring.tabs()] == ["VNW", "VSUB"]
    layers = {layer for layer, box in ring.shapes()}
    assert {"tap", "li1", "met1", "licon", "mcon", "nsdm", "psdm", "nwell"} <= layers


@pytest.mark.parametrize("size, ports, message", [
    ((0, 340), None, "empty"),
    ((460, -340), None, "empty"),
    ((500, 340), None, "whole number of pitches"),
    ((460, 340), ("B",), "2 distinct port names"),
    ((460, 340), ("B", "B"), "2 distinct port names"),
])
def test_guard_ring_bad_input_refused(size, ports, message):
    with pytest.raises(ValueError, match=message):
        GuardRing("r", "ntap", size, ports)


def test_guard_ring_kind_refused():
    with pytest.raises(ValueError, match="unknown guard ring 'nwell'"):
        GuardRing("r", "nwell", (460, 340))


def test_ring_matches_the_bodies():
    pair = Pair("p", "pfet", 4.0, 1.0)
    assert RingCell("rp", pair, "ntap").ports == ("DA", "DB", "GA", "GB", "S", "B", "VSUB")
    assert RingCell("rm", Mirror("m", "nmos", 1.0, 4.0), "ptap").ring_ports == ("B",)
    with pytest.raises(ValueError, match="guards the bodies of nfet devices"):
        RingCell("rp", pair, "ptap")
    with pytest.raises(ValueError, match="guards the bodies of pfet devices"):
        RingCell("rs", Switch("s"), "ntap")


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


# ---------------------------------------------------------------------------
# the bootstrapped switch
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("referenced", [False, True])
def test_boosted_nets_never_face_the_substrate(referenced):
    # G and TOP rise to the level plus vdd, so no nfet touching them may have
    # its body at VSS, and every pfet touching them sits in the TOP well
    for element in BootSwitch("bootswitch", referenced=referenced).elements():
        if len(element.nodes) != 4:
            continue
        drain, gate, source, *body = element.nodes
        if {"G", "TOP"} & {drain, gate, source}:
            allowed = set(ISOLATED_WELLS) if "nfet" in element.model else {"TOP"}
            assert body[0] in allowed, element.name


def test_referenced_switch_lifts_from_r_alone():
    plain = {element.name: element.nodes for element in BootSwitch("bootswitch").elements()}
    referenced = {element.name: element.nodes
                  for element in BootSwitch("bootswitch_ref", referenced=True).elements()}
    moved = {name for name in plain if plain[name] != referenced[name]}
    assert {name.split("_f")[0] for name in moved} == {"Mtie", "Mwell_a"}
    assert all("A" not in referenced[name] and "R" in referenced[name] for name in moved)
    assert BootSwitch("bootswitch_ref", referenced=True).ports == ("A", "Z", "R", "CK", "VDD", "VSS")


def test_bootswitch_has_no_layout_yet():
    with pytest.raises(NotImplementedError, match="build step 6"):
        BootSwitch("bootswitch").layout(None)
