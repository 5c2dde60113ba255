from .cmim_plate import CmimOverPair, CmimPlate
from .guard_ring import GuardRing
from .mirror import Mirror
from .pair import Pair
from .strap_row import StrapRow

KINDS = {cell.kind: cell for cell in (Pair, Mirror, GuardRing, CmimPlate, CmimOverPair, StrapRow)}
