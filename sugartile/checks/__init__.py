from . import latchup, ring, spacing
from .common import CheckError, Result

CHECKS = {"ring": ring.check, "latchup": latchup.check, "spacing": spacing.check}
