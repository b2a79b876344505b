# ---------------------------------------------------------------------------
# mirror.py: common-centroid cascode current mirror
# ---------------------------------------------------------------------------
from vibra_tiles.netlist import render
from vibra_tiles.primitives.array import MatchedArray
from vibra_tiles.primitives.pair import _abba, _swap
from vibra_tiles.primitives.matched import Row


class Mirror(MatchedArray):
    """A low-voltage cascode mirror of ratio 1 : ratio, in four rows.

    From the bottom: cascodes X A B B A X, mirror devices X A B B A X, then
    the same two rows mirrored about the centre line with A and B swapped.
    A is the input side (diode through its cascode), B the output. The
    cascode gates take VC from outside, and NIN and NOUT, the nodes between
    mirror device and cascode, are brought out as ports.
    """

    ports = ("IN", "OUT", "NIN", "NOUT", "VC", "S", "B")

    def __init__(self, name, kind, w, l, units=4, cascode_w=1.0, cascode_l=1.0, ratio=1):
        if ratio != 1:
            raise ValueError(f"{name}: only a 1:1 ratio is drawn so far, not 1:{ratio}")
        if units < 2 or units % 2:
            raise ValueError(f"{name}: the mirror needs an even number of units a side, not {units}")
        pattern = _abba(units)
        cascode = {("A", "D"): "IN", ("A", "G"): "VC", ("A", "S"): "NIN",
                   ("B", "D"): "OUT", ("B", "G"): "VC", ("B", "S"): "NOUT"}
        mirror = {("A", "D"): "NIN", ("A", "G"): "IN", ("A", "S"): "S",
                  ("B", "D"): "NOUT", ("B", "G"): "IN", ("B", "S"): "S"}
        rows = [
            Row("C0", kind, cascode_w, cascode_l, 1, "X" + pattern + "X", cascode, "S"),
            Row("M0", kind, w, l, 1, "X" + pattern + "X", mirror, "S"),
            Row("M1", kind, w, l, 1, "X" + _swap(pattern) + "X", mirror, "S", mirrored=True),
            Row("C1", kind, cascode_w, cascode_l, 1, "X" + _swap(pattern) + "X", cascode, "S",
                mirrored=True),
        ]
        super().__init__(name, kind, rows)
        self.centroid_sets = [({"S"}, {"NIN", "NOUT"}), ({"NIN", "NOUT"}, {"IN", "OUT"})]

    def schematic(self, name=None):
        elements = [e for row in self.rows for e in row.elements("B")]
        return render.render(name or self.name, self.ports, elements)
