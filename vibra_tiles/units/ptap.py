# ---------------------------------------------------------------------------
# ptap.py: p+ substrate tap tile
# ---------------------------------------------------------------------------
from vibra_tiles.units.taps import TapUnit


def ptap(columns):
    """Substrate tap strip of columns placement pitches; pin B on met1."""
    return TapUnit("ptap", columns)
