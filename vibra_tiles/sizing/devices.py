# ---------------------------------------------------------------------------
# devices.py: the sized device and the sizing's error
# ---------------------------------------------------------------------------
from dataclasses import dataclass


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    fingers: int
    role: str

    def __post_init__(self):
        if self.kind not in ("nfet", "pfet", "mim"):
            raise SizingError(f"{self.role}: unknown kind {self.kind}")
        if self.fingers < 1 or self.w <= 0 or self.l <= 0:
            raise SizingError(f"{self.role}: w {self.w}, l {self.l}, fingers {self.fingers}")
