# ---------------------------------------------------------------------------
# test_centroid.py: centroid check on hand-drawn layouts
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest
from cases import centroid_cases as cases

from vibra_tiles.checks import centroid
from vibra_tiles.checks.centroid import CentroidError, check
from vibra_tiles.grid import X_PITCH, Y_PITCH

PAIR = [({"S"}, {"DA", "DB"})]
CAPS = [["TA", "TB"], ["TC", "TD"]]
ROOT = Path(__file__).parent.parent


def _cli(path, cell, *options):
    arguments = [sys.executable, "-m", "vibra_tiles.checks.centroid", str(path), "--cell", cell, *options]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# common centroid of a 2 x 4 array
# ---------------------------------------------------------------------------
def test_abba_on_one_centroid(tmp_path):
    # A at columns 0 3 (row 0) and 1 2 (row 1): x = 0.905 + 2.3 * 6 / 4 = 4.355 um
    # B at columns 1 2 (row 0) and 0 3 (row 1): the same, and both rows halve to y = 5.05 um
    result = check(cases.abba(tmp_path), "abba", PAIR)
    assert (result.dx, result.dy, result.passed) == (0, 0, True)
    assert result.groups["DA"].count == result.groups["DB"].count == 4
    assert (result.groups["DA"].x, result.groups["DA"].y) == (4355, 5050)


def test_abba_with_one_swap(tmp_path):
    # A at (0, 0) and B at (1, 0) swapped, so row 0 reads B A B A
    # A columns 1 3 1 2, sum 7; B columns 0 2 0 3, sum 5
    # dx = 2300 nm * (7 - 5) / 4 = 1150 nm, dy = 0
    result = check(cases.abba(tmp_path, swap=True), "abba", PAIR)
    assert (result.dx, result.dy, result.passed) == (1150, 0, False)


def test_spare_fingers(tmp_path):
    # S to S is a dummy, S to DX lies in no set
    result = check(cases.spares(tmp_path), "spares", PAIR)
    assert (result.dummies, sorted(result.groups), result.dx) == (1, ["DA", "DB"], 2300)
    # gate centre of the unit at (2300, 5100): (2300 + 905, 5100 + 2500) nm
    assert result.unmatched == [((3130, 6600, 3280, 8600), ("DX", "S"))]


def test_stray_finger_fails_a_common_centroid(tmp_path):
    result = check(cases.stray_finger(tmp_path), "stray_finger", PAIR)
    assert (result.dx, result.dy, result.dummies) == (0, 0, 0)
    assert result.unmatched == [((830, 11700, 980, 13700), ("DX", "S"))]
    assert not result.passed


@pytest.mark.parametrize("order", [1, -1])
def test_two_strays_in_both_orders(tmp_path, order):
    run = _cli(cases.two_strays(tmp_path, order), "two_strays", "--set", "S:DA,DB")
    assert run.stdout.splitlines()[-1] == ("CENTROID FAIL two_strays: 2 unmatched finger(s), "
                                           "the first at (0.905, 12.700) um on DX, S")


def test_open_drain(tmp_path):
    # the finger's source reaches S and its drain no port, so it joins no group
    result = check(cases.open_drain(tmp_path), "open_drain", PAIR)
    assert result.unmatched == [((7730, 1500, 7880, 3500), ("S", "no net"))]
    assert (result.groups["DA"].count, result.groups["DB"].count, result.passed) == (3, 4, False)


def test_cli_unmatched(tmp_path):
    run = _cli(cases.stray_finger(tmp_path), "stray_finger", "--set", "S:DA,DB")
    lines = run.stdout.splitlines()
    assert run.returncode == 1
    assert "unmatched finger at (0.905, 12.700) um on DX, S" in lines
    assert lines[-1] == ("CENTROID FAIL stray_finger: 1 unmatched finger(s), "
                         "the first at (0.905, 12.700) um on DX, S")


def test_label_without_metal(tmp_path):
    with pytest.raises(CentroidError, match=r"port label DB at \(20.000, 0.000\) um has no met2 under it"):
        check(cases.loose_label(tmp_path), "loose_label", PAIR)


# ---------------------------------------------------------------------------
# one pitch is the limit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("extra, passed", [(0, True), (1, False)])
def test_limit_in_x(tmp_path, extra, passed):
    # A at x = 0 and 6000 nm, mean 3000 nm; B at 3000 nm + one pitch + extra
    result = check(cases.offset_x(tmp_path, X_PITCH + extra), "offset_x", PAIR)
    assert (result.dx, result.dy, result.passed) == (X_PITCH + extra, 0, passed)


@pytest.mark.parametrize("extra, passed", [(0, True), (1, False)])
def test_limit_in_y(tmp_path, extra, passed):
    # A at y = 0 and 11000 nm, mean 5500 nm; B at 5500 nm + one pitch + extra
    result = check(cases.offset_y(tmp_path, Y_PITCH + extra), "offset_y", PAIR)
    assert (result.dx, result.dy, result.passed) == (0, Y_PITCH + extra, passed)


# ---------------------------------------------------------------------------
# worst pair independent of order
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("members", [["DA", "DB"], ["DB", "DA"]])
def test_group_order(tmp_path, members):
    result = check(cases.diagonal(tmp_path), "diagonal", [(["S"], members)])
    assert (result.worst, result.dx, result.dy) == (("DA", "DB"), 2300, 4080)


@pytest.mark.parametrize("order", [1, -1])
def test_set_order(tmp_path, order):
    # DA (0, 0) to DD (9660, 4080): 9660 / 460 = 21 pitches, every other pair fewer
    sets = [({"S"}, ["DA", "DB"]), ({"T"}, ["DD", "DC"])][::order]
    result = check(cases.two_sets(tmp_path), "two_sets", sets)
    assert (result.worst, result.dx, result.dy) == (("DA", "DD"), 9660, 4080)


@pytest.mark.parametrize("members", [["DA", "DB", "DC"], ["DC", "DB", "DA"], ["DB", "DC", "DA"]])
def test_worst_of_three(tmp_path, members):
    # DA-DB 2300 nm (5 pitches), DA-DC 11500 nm (25), DB-DC 13800 nm (30)
    result = check(cases.three_groups(tmp_path), "three_groups", [({"S"}, members)])
    assert (result.worst, result.dx, result.dy) == (("DB", "DC"), 13800, 5100)


# ---------------------------------------------------------------------------
# errors
# ---------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(CentroidError, match="no file .*none.gds"):
        check(tmp_path / "none.gds", "abba", PAIR)


def test_garbled_file(tmp_path):
    with pytest.raises(CentroidError, match="cannot read .*garbled.gds"):
        check(cases.garbled(tmp_path), "garbled", PAIR)


def test_no_such_cell(tmp_path):
    with pytest.raises(CentroidError, match="no cell pair in"):
        check(cases.abba(tmp_path), "pair", PAIR)


def test_floating_unit(tmp_path):
    with pytest.raises(CentroidError, match=r"finger at \(0.905, 7.600\) um .* reaches no named net"):
        check(cases.floating(tmp_path), "floating", PAIR)


def test_empty_group(tmp_path):
    with pytest.raises(CentroidError, match="group net DC has no finger"):
        check(cases.abba(tmp_path), "abba", [({"S"}, {"DA", "DB", "DC"})])


def test_single_group(tmp_path):
    with pytest.raises(CentroidError, match="fewer than two groups"):
        check(cases.abba(tmp_path), "abba", [({"S"}, {"DA"})])


# ---------------------------------------------------------------------------
# decoy labels
# ---------------------------------------------------------------------------
def test_label_inside_unit(tmp_path):
    result = check(cases.abba(tmp_path, decoy="unit"), "abba", PAIR)
    assert (result.groups["DA"].count, result.groups["DB"].count, result.passed) == (4, 4, True)


def test_label_off_datatype(tmp_path):
    with pytest.raises(CentroidError, match="reaches no named net"):
        check(cases.floating(tmp_path, decoy="datatype"), "floating", PAIR)


# ---------------------------------------------------------------------------
# MiM cap arrays
# ---------------------------------------------------------------------------
def test_mim_on_one_centroid(tmp_path):
    # each group holds columns 0 3 or 1 2 of rows 0 3 or 1 2, so every mean is column 1.5, row 1.5
    # capm centre (1500, 1500) in a unit: x = 1500 + 4600 * 1.5 = 8400 nm, y = 1500 + 5440 * 1.5 = 9660 nm
    result = check(cases.mim_array(tmp_path), "mim_array", caps=CAPS)
    assert (result.dx, result.dy, result.passed, result.dummy_caps) == (0, 0, True, 0)
    assert {(group.count, group.x, group.y) for group in result.groups.values()} == {(4, 8400, 9660)}
    assert sorted(result.groups) == ["TA", "TB", "TC", "TD"]


@pytest.mark.parametrize("order", [1, -1])
def test_mim_with_one_swap(tmp_path, order):
    # row 0 reads B A B A: A columns 1 3 0 3, sum 7; B columns 0 2 1 2, sum 5
    # dx = 4600 nm * (7 - 5) / 4 = 2300 nm, twice that of A or B to C and D
    caps = [members[::order] for members in CAPS[::order]]
    result = check(cases.mim_array(tmp_path, swap=True), "mim_array", caps=caps)
    assert (result.worst, result.dx, result.dy, result.passed) == (("TA", "TB"), 2300, 0, False)


def test_mim_spares(tmp_path):
    result = check(cases.mim_spares(tmp_path), "mim_spares", caps=[["TA", "TB"]])
    assert (result.dummy_caps, sorted(result.groups), result.passed) == (4, ["TA", "TB"], True)


def test_mim_series(tmp_path):
    # A bottom plates land on the TB track, yet each top plate stays on its own group
    result = check(cases.mim_series(tmp_path), "mim_series", caps=[["TA", "TB"]])
    assert {(group.count, group.x, group.y) for group in result.groups.values()} == {(2, 8400, 1500)}
    assert (sorted(result.groups), result.passed) == (["TA", "TB"], True)


def test_mim_series_without_split(tmp_path, monkeypatch):
    # a via3 over capm that also joins the plate below shorts every net of the case
    monkeypatch.setattr(centroid, "LINKS", centroid.LINKS + (("met3", "via3_capm"),))
    with pytest.raises(CentroidError, match="nets BOT and TA are shorted"):
        check(cases.mim_series(tmp_path), "mim_series", caps=[["TA", "TB"]])


def test_mim_floating(tmp_path):
    with pytest.raises(CentroidError, match=r"cap at \(10.700, 6.940\) um .* reaches no named net"):
        check(cases.mim_floating(tmp_path), "mim_floating", caps=[["TA", "TB"]])


def test_mim_dummy_with_open_bottom(tmp_path):
    # one y pitch up, the top cut stays on the DUM stub and the bottom cut leaves the BOT pad
    # capm of row 1, column 2: (9200 + 300, 5440 + 340 + 300) to (9200 + 2700, 5440 + 340 + 2700) nm
    result = check(cases.mim_moved_dummy(tmp_path, (0, 340)), "mim_moved_dummy", caps=[["TA", "TB"]])
    assert result.unmatched_caps == [((9500, 6080, 11900, 8480), ("DUM", "no net"))]
    assert (result.dummy_caps, result.dx, result.dy, result.passed) == (3, 0, 0, False)


def test_mim_dummy_off_both_wires(tmp_path):
    # 0.34 um to the right, both cuts leave their wires
    with pytest.raises(CentroidError, match=r"cap at \(11.040, 6.940\) um .* reaches no named net"):
        check(cases.mim_moved_dummy(tmp_path, (340, 0)), "mim_moved_dummy", caps=[["TA", "TB"]])


@pytest.mark.parametrize("sets, caps, message", [
    ([], [], "no set of fingers or caps given"),
    ([], [["TA"]], "cap set 'TA' has fewer than two groups"),
    ([], [["TA", "TB"], ["TC", "TD", "TE"]], "group net TE has no cap"),
    ([({"S"}, {"TA", "TB"})], [["TA", "TB"]], "group net TA is given for both fingers and caps"),
])
def test_mim_bad_sets(tmp_path, sets, caps, message):
    with pytest.raises(CentroidError, match=message):
        check(cases.mim_array(tmp_path), "mim_array", sets, caps)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_cli_pass(tmp_path):
    run = _cli(cases.abba(tmp_path), "abba", "--set", "S:DA,DB")
    lines = run.stdout.splitlines()
    assert run.returncode == 0
    assert lines[-2:] == ["worst: DA-DB dx=0.000 um dy=0.000 um", "CENTROID PASS abba"]


def test_cli_fail(tmp_path):
    run = _cli(cases.abba(tmp_path, swap=True), "abba", "--set", "S:DA,DB")
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "CENTROID FAIL abba: DA-DB dx=1.150 um dy=0.000 um over one pitch"


def test_cli_caps_pass(tmp_path):
    run = _cli(cases.mim_array(tmp_path), "mim_array", "--caps", "TA,TB", "--caps", "TC,TD")
    lines = run.stdout.splitlines()
    assert run.returncode == 0
    assert (lines[0], len(lines)) == ("caps: 0 dummy, 0 unmatched", 7)
    assert lines[-2:] == ["worst: TA-TB dx=0.000 um dy=0.000 um", "CENTROID PASS mim_array"]


def test_cli_caps_fail(tmp_path):
    run = _cli(cases.mim_array(tmp_path, swap=True), "mim_array", "--caps", "TD,TC,TB,TA")
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "CENTROID FAIL mim_array: TA-TB dx=2.300 um dy=0.000 um over one pitch"


def test_cli_caps_unmatched(tmp_path):
    run = _cli(cases.mim_moved_dummy(tmp_path, (0, 340)), "mim_moved_dummy", "--caps", "TA,TB")
    lines = run.stdout.splitlines()
    assert run.returncode == 1
    assert lines[:2] == ["caps: 3 dummy, 1 unmatched", "unmatched cap at (10.700, 7.280) um on DUM, no net"]
    assert lines[-1] == ("CENTROID FAIL mim_moved_dummy: 1 unmatched cap(s), "
                         "the first at (10.700, 7.280) um on DUM, no net")


@pytest.mark.parametrize("case, options", [
    ("missing", ["--set", "S:DA,DB"]), ("garbled", ["--set", "S:DA,DB"]),
    ("floating", ["--set", "S:DA,DB"]), ("abba", ["--set", "S:DA,DB,DC"]),
    ("mim_floating", ["--caps", "TA,TB"]), ("mim_array", ["--caps", ","]), ("mim_array", []),
])
def test_cli_errors(tmp_path, case, options):
    if case == "missing":
        path = tmp_path / "none.gds"
    else:
        path = getattr(cases, case)(tmp_path)
    run = _cli(path, case, *options)
    assert run.returncode == 2
    assert run.stdout.startswith(f"CENTROID ERROR {case}: ")
