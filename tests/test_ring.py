# ---------------------------------------------------------------------------
# test_ring.py: ring check on hand-drawn guard rings
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest
from cases import ring_cases as cases

from vibra_tiles.checks import ring
from vibra_tiles.checks.ring import RingError

BOX = cases.BOX
HOLE = (-0.5, -0.5, 4.5, 3.5)
ROOT = Path(__file__).parent.parent


def _figures(result):
    return {name: (layer.pieces, layer.holes, layer.inside) for name, layer in result.layers.items()}


def _cli(path, cell, box="0,0,4,3", ports=("GR",)):
    arguments = [sys.executable, "-m", "vibra_tiles.checks.ring", str(path), "--cell", cell, "--box", box]
    for port in ports:
        arguments += ["--port", port]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def check(path, cell, box, ports=("GR",)):
    return ring.check(path, cell, box, ports)


# ---------------------------------------------------------------------------
# closed ring
# ---------------------------------------------------------------------------
def test_square(tmp_path):
    result = check(cases.square(tmp_path), "square", BOX)
    assert _figures(result) == {"tap": (1, 1, 2), "li1": (1, 1, 2)}
    assert (result.gates, result.passed, result.reason) == (2, True, None)


def test_inner_row_ignored(tmp_path):
    # the row touches the top edge of the box and still lies wholly inside it
    result = check(cases.inner_row(tmp_path, 0), "inner_row", BOX)
    assert (_figures(result), result.passed) == ({"tap": (1, 1, 2), "li1": (1, 1, 2)}, True)


# ---------------------------------------------------------------------------
# gaps and extra pieces
# ---------------------------------------------------------------------------
def test_open_side(tmp_path):
    result = check(cases.open_side(tmp_path), "open_side", BOX)
    assert _figures(result) == {"tap": (1, 0, 0), "li1": (1, 0, 0)}
    assert result.reason == "tap ring has no hole, open, spanning (-0.910, -0.910)-(4.910, 3.910) um"


@pytest.mark.parametrize("gap, passed", [(0, True), (1, False)])
def test_tap_gap(tmp_path, gap, passed):
    result = check(cases.tap_gap(tmp_path, gap), "tap_gap", BOX)
    assert (result.layers["tap"].holes, result.layers["li1"].holes, result.passed) == (1 - gap, 1, passed)
    if gap:
        assert result.reason.startswith("tap ring has no hole, a gap at (-0.705, 3.")


@pytest.mark.parametrize("gap, passed", [(0, True), (1, False)])
def test_strap_gap(tmp_path, gap, passed):
    result = check(cases.strap_gap(tmp_path, gap), "strap_gap", BOX)
    assert (result.layers["tap"].reason, result.layers["li1"].holes, result.passed) == (None, 1 - gap, passed)
    if gap:
        assert result.reason.startswith("li1 ring has no hole, a gap at (-0.705, 3.")


def test_second_piece(tmp_path):
    result = check(cases.second_piece(tmp_path), "second_piece", BOX)
    assert _figures(result) == {"tap": (2, 1, 0), "li1": (2, 1, 0)}
    assert result.reason == "tap ring has no hole, open, spanning (5.500, 0.000)-(5.910, 3.000) um"


def test_row_across_box_edge(tmp_path):
    # one unit past the box edge, the row joins the ring as a second piece
    result = check(cases.inner_row(tmp_path, 1), "inner_row", BOX)
    assert _figures(result) == {"tap": (2, 1, 0), "li1": (1, 1, 2)}
    assert result.reason.startswith("tap ring has no hole, open, spanning (0.200, 2.591)")


def test_corner_contact(tmp_path):
    result = check(cases.corner(tmp_path), "corner", BOX)
    assert (result.layers["tap"].pieces, result.layers["tap"].holes, result.passed) == (2, 0, False)


def test_two_holes(tmp_path):
    result = check(cases.cross_bar(tmp_path), "cross_bar", BOX)
    assert _figures(result) == {"tap": (1, 2, 2), "li1": (1, 2, 2)}
    assert result.reason == "tap ring has 2 holes, at (1.775, 1.500) um, (4.480, 1.500) um"


# ---------------------------------------------------------------------------
# gates and the hole
# ---------------------------------------------------------------------------
def test_empty_hole(tmp_path):
    result = check(cases.empty(tmp_path), "empty", BOX)
    assert (result.gates, result.layers["tap"].inside, result.passed) == (1, 0, False)
    assert result.reason == "tap hole at (-0.500, -0.500)-(4.500, 3.500) um holds no gate"


def test_stray_device(tmp_path):
    result = check(cases.stray(tmp_path), "stray", BOX)
    assert (result.gates, result.layers["tap"].inside, result.passed) == (2, 1, False)
    assert result.reason == "gate at (7.475, 1.500) um lies outside the tap hole at (-0.500, -0.500)-(4.500, 3.500) um"


@pytest.mark.parametrize("overlap, passed", [(0, True), (1, False)])
def test_gate_on_hole_edge(tmp_path, overlap, passed):
    # the gate crosses into the tap by the overlap but never reaches the li1 strap
    result = check(cases.gate_edge(tmp_path, overlap), "gate_edge", HOLE)
    assert _figures(result) == {"tap": (1, 1, 2 - overlap), "li1": (1, 1, 2)}
    assert result.passed == passed
    if overlap:
        assert result.reason == ("gate at (0.975, -0.001) um lies outside the tap hole "
                                 "at (-0.500, -0.500)-(4.500, 3.500) um")


# ---------------------------------------------------------------------------
# ports and ties
# ---------------------------------------------------------------------------
def test_cut_tie(tmp_path):
    # the tab keeps its label but lost its via1 to the ring
    result = check(cases.cut_tie(tmp_path), "cut_tie", BOX)
    assert _figures(result) == {"tap": (1, 1, 2), "li1": (1, 1, 2)}
    assert result.ports["GR"].rings == ()
    assert result.reason == "port GR at (2.000, -0.705) um reaches no ring through metal"


@pytest.mark.parametrize("ports", [("GR", "SUB"), ("SUB", "GR")])
def test_double_ring(tmp_path, ports):
    result = check(cases.double(tmp_path), "double", BOX, ports)
    assert _figures(result) == {"tap": (2, 2, 2), "li1": (2, 2, 2)}
    assert {name: port.rings for name, port in result.ports.items()} == {"GR": (1,), "SUB": (2,)}
    assert result.passed


@pytest.mark.parametrize("ports", [("GR", "SUB"), ("SUB", "GR")])
def test_outer_tie_cut(tmp_path, ports):
    result = check(cases.double(tmp_path, outer="cut"), "double", BOX, ports)
    assert result.reason == "port SUB at (2.000, -1.715) um reaches no ring through metal"


def test_ring_without_port(tmp_path):
    result = check(cases.double(tmp_path), "double", BOX, ("GR",))
    assert result.reason == "tap ring 2 at (-1.920, -1.920)-(5.920, 4.920) um has no port"


@pytest.mark.parametrize("ports", [("GR", "SUB"), ("SUB", "GR")])
def test_shorted_rings(tmp_path, ports):
    result = check(cases.double_shorted(tmp_path), "double_shorted", BOX, ports)
    assert result.ports["GR"].rings == (1, 2) and result.ports["SUB"].rings == (1, 2)
    assert result.reason == "port GR at (2.000, -0.705) um reaches 2 rings, which it shorts"


def test_port_without_label(tmp_path):
    result = check(cases.square(tmp_path), "square", BOX, ("GR", "VNW"))
    assert result.reason == "port VNW has no label on a pin shape in the top cell"


def test_label_without_metal(tmp_path):
    with pytest.raises(RingError, match=r"port label GR at \(2.000, 5.000\) um has no met2 under it"):
        check(cases.loose_label(tmp_path), "loose_label", BOX)


def test_no_port_given(tmp_path):
    with pytest.raises(RingError, match="no port given"):
        check(cases.square(tmp_path), "square", BOX, ())


# ---------------------------------------------------------------------------
# errors
# ---------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(RingError, match="no file .*none.gds"):
        check(tmp_path / "none.gds", "square", BOX)


def test_garbled_file(tmp_path):
    with pytest.raises(RingError, match="cannot read .*garbled.gds"):
        check(cases.garbled(tmp_path), "garbled", BOX)


def test_no_such_cell(tmp_path):
    with pytest.raises(RingError, match="no cell ring_top in .*square.gds"):
        check(cases.square(tmp_path), "ring_top", BOX)


def test_no_ring(tmp_path):
    with pytest.raises(RingError, match=r"no tap or li1 outside the box \(0.000, 0.000\)-\(4.000, 3.000\) um in bare"):
        check(cases.bare(tmp_path), "bare", BOX)


def test_no_gate(tmp_path):
    with pytest.raises(RingError, match="no gate in no_gate of .*no_gate.gds"):
        check(cases.no_gate(tmp_path), "no_gate", BOX)


@pytest.mark.parametrize("box, message", [
    ((4, 0, 0, 3), "needs x1 > x0"),
    ((0, 3, 4, 3), "needs x1 > x0 and y1 > y0"),
    ((0, 0, 4), "not four numbers"),
    (("zero", 0, 4, 3), "not four numbers"),
    ((0, 0, float("nan"), 3), "needs x1 > x0"),
])
def test_bad_box(tmp_path, box, message):
    with pytest.raises(RingError, match=message):
        check(cases.square(tmp_path), "square", box)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_cli_pass(tmp_path):
    run = _cli(cases.square(tmp_path), "square")
    assert run.returncode == 0
    assert run.stdout.splitlines() == [
        "tap   pieces  1  holes  1  gates inside   2 of 2",
        "li1   pieces  1  holes  1  gates inside   2 of 2",
        "port  GR       rings 1",
        "RING PASS square",
    ]


def test_cli_fail(tmp_path):
    run = _cli(cases.second_piece(tmp_path), "second_piece")
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == (
        "RING FAIL second_piece: tap ring has no hole, open, spanning (5.500, 0.000)-(5.910, 3.000) um")


@pytest.mark.parametrize("case, box", [
    ("missing", "0,0,4,3"), ("garbled", "0,0,4,3"), ("square", "4,0,0,3"), ("square", "0,0,4"), ("bare", "0,0,4,3"),
])
def test_cli_errors(tmp_path, case, box):
    if case == "missing":
        path = tmp_path / "none.gds"
    else:
        path = getattr(cases, case)(tmp_path)
    run = _cli(path, case, box)
    assert run.returncode == 2
    assert run.stdout.splitlines()[-1].startswith(f"RING ERROR {case}: ")


def test_cli_no_cell(tmp_path):
    run = _cli(cases.square(tmp_path), "ring_top")
    assert run.returncode == 2
    assert run.stdout.splitlines()[-1].startswith("RING ERROR ring_top: no cell ring_top in ")
