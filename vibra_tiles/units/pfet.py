# ---------------------------------------------------------------------------
# pfet.py: pfet_01v8 unit tile with its n-well to the tile edge
# ---------------------------------------------------------------------------
from vibra_tiles.units.mos import MosUnit


def pfet(w, l, fingers=1, gate="top", bars=None, flavour="svt"):
    """pfet_01v8 of W per finger and L (um), svt or lvt; pins G, S and D on met1."""
    return MosUnit("pfet", w, l, fingers, gate, bars, flavour)
