# ----------------------------------------------------------------------------
# __init__.py             Layout primitives of the first release
# ----------------------------------------------------------------------------

from sislay.primitives.diffpair import DiffPair
from sislay.primitives.dnw import DnwProbe, DnwRing
from sislay.primitives.guard_ring import GuardRing
from sislay.primitives.mim import MimArray
from sislay.primitives.mirror import CurrentMirror
from sislay.primitives.pnp import PnpArray
from sislay.primitives.polyres import PolyRes
from sislay.primitives.resistor import ResArray
from sislay.primitives.switch import Switch

__all__ = ["CurrentMirror", "DiffPair", "DnwProbe", "DnwRing", "GuardRing", "MimArray",
           "PnpArray", "PolyRes", "ResArray", "Switch"]
