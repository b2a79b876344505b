# ---------------------------------------------------------------------------
# mirror.py: common-centroid cascode current mirror
# ---------------------------------------------------------------------------
from vibra_tiles.primitives.array import MatchedArray
from vibra_tiles.primitives.base import device_kind
from vibra_tiles.primitives.pair import _abba, _swap
from vibra_tiles.primitives.matched import Row


class Mirror(MatchedArray):
    """A low-voltage cascode mirror of ratio 1 : ratio, in four rows.

    From the bottom: cascodes X A B B A X, mirror devices X A B B A X, then
    the same two rows mirrored about the centre line with A and B swapped.
    For a ratio above 1 every row is a palindrome, such as X B A B B A B X,
    and the upper rows repeat it unswapped.
    A is the input side (diode through its cascode), B the output. The
    cascode gates take VC from outside, and NIN and NOUT, the nodes between
    mirror device and cascode, are brought out as ports.
    """

    ports = ("IN", "OUT", "NIN", "NOUT", "VC", "S", "B")

    def __init__(self, name, kind, w, l, units=4, cascode_w=1.0, cascode_l=1.0, ratio=1):
        kind = device_kind(name, kind)
        if int(ratio) != ratio or ratio < 1:
            raise ValueError(f"{name}: the ratio 1:{ratio} is not a whole number")
        if units < 2 or units % 2:
            raise ValueError(f"{name}: the mirror needs an even number of input units, not {units}")
        if ratio == 1:
            pattern, upper = _abba(units), _swap(_abba(units))
        else:
            # unequal sides can't trade places, so each row is its own mirror image
            pattern = upper = _palindrome(units // 2, ratio * units // 2)
        cascode = {("A", "D"): "IN", ("A", "G"): "VC", ("A", "S"): "NIN",
                   ("B", "D"): "OUT", ("B", "G"): "VC", ("B", "S"): "NOUT"}
        mirror = {("A", "D"): "NIN", ("A", "G"): "IN", ("A", "S"): "S",
                  ("B", "D"): "NOUT", ("B", "G"): "IN", ("B", "S"): "S"}
        rows = [
            Row("C0", kind, cascode_w, cascode_l, 1, "X" + pattern + "X", cascode, "S"),
            Row("M0", kind, w, l, 1, "X" + pattern + "X", mirror, "S"),
            Row("M1", kind, w, l, 1, "X" + upper + "X", mirror, "S", mirrored=True),
            Row("C1", kind, cascode_w, cascode_l, 1, "X" + upper + "X", cascode, "S",
                mirrored=True),
        ]
        super().__init__(name, kind, rows)
        self.centroid_sets = [({"S"}, {"NIN", "NOUT"}), ({"NIN", "NOUT"}, {"IN", "OUT"})]



def _palindrome(inputs, outputs):
    """A row of inputs A and outputs B that reads the same both ways."""
    if inputs % 2 and outputs % 2:
        raise ValueError(f"{inputs} A and {outputs} B units can't form a palindrome")
    half_a, half_b = inputs // 2, outputs // 2
    length = half_a + half_b
    # the A units of one half sit evenly among its B units
    places = {int((index + 0.5) * length / half_a) for index in range(half_a)} if half_a else set()
    half = ["A" if index in places else "B" for index in range(length)]
    middle = "A" if inputs % 2 else ("B" if outputs % 2 else "")
    return "".join(half) + middle + "".join(reversed(half))
