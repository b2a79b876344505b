# ---------------------------------------------------------------------------
# ntap.py: n+ well tap tile in its own n-well
# ---------------------------------------------------------------------------
from vibra_tiles.units.taps import TapUnit


def ntap(columns):
    """Well tap strip of columns placement pitches in n-well; pin B on met1."""
    return TapUnit("ntap", columns)
