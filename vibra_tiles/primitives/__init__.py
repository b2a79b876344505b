# ---------------------------------------------------------------------------
# __init__.py: the primitives a user places
# ---------------------------------------------------------------------------
from vibra_tiles.primitives.caparray import CapArray
from vibra_tiles.primitives.guardring import GuardRing, RingCell
from vibra_tiles.primitives.mirror import Mirror
from vibra_tiles.primitives.pair import Pair
from vibra_tiles.primitives.switch import Switch

__all__ = ["CapArray", "GuardRing", "Mirror", "Pair", "RingCell", "Switch"]
