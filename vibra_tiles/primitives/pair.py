# ---------------------------------------------------------------------------
# pair.py: two-row ABBA / BAAB common-centroid pair
# ---------------------------------------------------------------------------
from vibra_tiles.primitives.array import MatchedArray
from vibra_tiles.primitives.base import device_kind
from vibra_tiles.primitives.matched import Row


class Pair(MatchedArray):
    """A differential pair of units a side in two rows, dummies at the row ends.

    Row 0 reads X A B B A X from the left and row 1, mirrored about the line
    between them, X B A A B X. Sources join on S and dummies are tied to it.
    """

    ports = ("DA", "DB", "GA", "GB", "S", "B")

    def __init__(self, name, kind, w, l, units=4, fingers=1):
        kind = device_kind(name, kind)
        if units < 2 or units % 2:
            raise ValueError(f"{name}: the pair needs an even number of units a side, not {units}")
        pattern = _abba(units)
        nets = {("A", "D"): "DA", ("A", "G"): "GA", ("A", "S"): "S",
                ("B", "D"): "DB", ("B", "G"): "GB", ("B", "S"): "S"}
        rows = [
            Row("R0", kind, w, l, fingers, "X" + pattern + "X", nets, "S"),
            Row("R1", kind, w, l, fingers, "X" + _swap(pattern) + "X", nets, "S", mirrored=True),
        ]
        super().__init__(name, kind, rows)
        self.w, self.l, self.per_side = w, l, units
        # drains group the units for the centroid check
        self.centroid_sets = [({"S"}, {"DA", "DB"})]



def _abba(units):
    """Half of a two-row pattern: units per row, A and B each units / 2."""
    per_row = units
    pattern = ""
    while len(pattern) < per_row:
        pattern += "ABBA"
    return pattern[:per_row]


def _swap(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))
