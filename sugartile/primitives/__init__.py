from .guard_ring import GuardRing
from .mirror import Mirror
from .pair import Pair

KINDS = {cell.kind: cell for cell in (Pair, Mirror, GuardRing)}
