# ---------------------------------------------------------------------------
# test_grid.py: snapping to the placement and routing grids
# ---------------------------------------------------------------------------
import pytest

from vibra_tiles import grid


def test_just_past_a_pitch_rounds_up():
    assert grid.snap_up(461, grid.X_PITCH) == 920
    assert grid.snap_up(341, grid.Y_PITCH) == 680
    assert grid.pitches(461, grid.X_PITCH) == 2


def test_exactly_on_a_pitch_stays():
    assert grid.snap_up(460, grid.X_PITCH) == 460
    assert grid.snap_up(1020, grid.Y_PITCH) == 1020
    assert grid.pitches(1020, grid.Y_PITCH) == 3


def test_zero_pitch_refused():
    with pytest.raises(ValueError):
        grid.snap_up(100, 0)


def test_placement_grid_pitches():
    placement = grid.placement_grid()
    assert list(placement[3, 2]) == [1380, 680]
    assert list(placement.mn([920, 680])) == [2, 2]


def test_routing_grid_pitches():
    grids = grid.routing_grids()
    assert list(grids["m1m2"][2, 3]) == [920, 1020]
    assert list(grids["m2m3"][1, 1]) == [460, 680]
    assert list(grids["m3m4"][1, 1]) == [920, 680]


def test_manufacturing_grid():
    assert grid.on_manufacturing_grid(0.42)
    assert grid.on_manufacturing_grid(4.0)
    assert not grid.on_manufacturing_grid(0.4213)
