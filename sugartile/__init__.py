from .catalogue import CELLS, build
from .errors import DesignError
from .primitives import GuardRing, Mirror, Pair
