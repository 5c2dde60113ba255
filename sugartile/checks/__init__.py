from . import ring
from .common import CheckError, Result

CHECKS = {"ring": ring.check}
