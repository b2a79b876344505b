# ---------------------------------------------------------------------------
# test_caparray_centroid.py: the generated array under the centroid check
# ---------------------------------------------------------------------------
import pytest

from vibra_tiles import gds
from vibra_tiles.checks import centroid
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
