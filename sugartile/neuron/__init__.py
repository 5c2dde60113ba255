from .lif import Lif
