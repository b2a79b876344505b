# ---------------------------------------------------------------------------
# nfet.py: nfet_01v8 unit tile
# ---------------------------------------------------------------------------
from vibra_tiles.units.mos import MosUnit


def nfet(w, l, fingers=1, gate="top", bars=None, flavour="svt"):
    """nfet_01v8 of W per finger and L (um), svt or lvt; pins G, S and D on met1."""
    return MosUnit("nfet", w, l, fingers, gate, bars, flavour)
