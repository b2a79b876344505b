# ---------------------------------------------------------------------------
# matched.py: rows of matched units for the pair and mirror
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from vibra_tiles.netlist import render


@dataclass
class Row:
    """One row of a matched array: a unit kind and its column pattern.

    pattern holds one letter a column: "A", "B" or "X" (a dummy). nets maps
    a side and a terminal, such as ("A", "D"), to a net. Dummies take every
    terminal to the row's source rail.
    """
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    pattern: str
    nets: dict
    rail: str
    mirrored: bool = False
    trunks: list = field(default_factory=list)

    def net(self, side, terminal):
        if side == "X":
            return self.rail
        return self.nets[(side, terminal)]

    def elements(self, body):
        elements = []
        for column, side in enumerate(self.pattern):
            drain, gate, source = (self.net(side, t) for t in ("D", "G", "S"))
            name = f"{self.name}{'D' if side == 'X' else side}{column}"
            elements += render.mos(name, self.kind, self.w, self.l, self.fingers,
                                   drain, gate, source, body)
        return elements
