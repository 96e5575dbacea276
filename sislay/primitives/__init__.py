# ----------------------------------------------------------------------------
# __init__.py             Layout primitives of the first release
# ----------------------------------------------------------------------------

from sislay.primitives.diffpair import DiffPair
from sislay.primitives.guard_ring import GuardRing

__all__ = ["DiffPair", "GuardRing"]
