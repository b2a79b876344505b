# ---------------------------------------------------------------------------
# conftest.py: shared fixtures of the tests
# ---------------------------------------------------------------------------
import pytest

from vibra_tiles.units import devices


@pytest.fixture(scope="session")
def unit_devices(tmp_path_factory):
    """Every unit device of the tests, drawn once by Magic."""
    from vibra_tiles.units.mim import MimUnit
    from vibra_tiles.units.nfet import nfet
    from vibra_tiles.units.pfet import pfet

    units = {
        "nfet": nfet(1.0, 0.5, 2),
        "nfet_bottom": nfet(1.0, 0.5, 2, gate="bottom"),
        "pfet": pfet(4.0, 1.0, 1),
        "pfet_wide": pfet(2.0, 0.5, 3),
        "mim": MimUnit(6.6, 6.6),
    }
    outdir = tmp_path_factory.mktemp("units")
    paths = devices.draw([u.device for u in units.values()], outdir=str(outdir))
    return units, paths
