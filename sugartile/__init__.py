from .bias import LeakBias
from .catalogue import CELLS, build
from .errors import DesignError
from .primitives import CmimOverPair, CmimPlate, GuardRing, Mirror, Pair, StrapRow
