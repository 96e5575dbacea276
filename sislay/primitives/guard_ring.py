# ----------------------------------------------------------------------------
# guard_ring.py           Closed p-tap and n-tap guard rings
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, choice, length_um
from sislay.devices import tap_strip
from sislay.geometry import Shapes
from sislay.tech import nm

RING_CLEAR = 330            # drawn devices and wiring to the ring's inner edge
RING_WIDTH = 0.41

CORNER_CLEAR = 60           # keeps side cuts clear of the corner cuts

def draw_ring(shapes: Shapes, kind: str, inner: kdb.Box, width: int) -> dict:
    """A closed tap ring around inner; returns its four sides."""
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    sides = {
        "bottom": kdb.Box(left - width, bottom - width, right + width, bottom),
        "top": kdb.Box(left - width, top, right + width, top + width),
        "left": kdb.Box(left - width, bottom, left, top),
        "right": kdb.Box(right, bottom, right + width, top),
    }
    for name, box in sides.items():
        room = box
        if name in ("left", "right"):
            room = kdb.Box(box.left, box.bottom + CORNER_CLEAR, box.right, box.top - CORNER_CLEAR)
        tap_strip(shapes, kind, box, room)
    return sides

@dataclass(frozen=True)
class GuardRing(Cell):
    """A closed ring of contacted tap, li1 and met1 around an outline."""

    prefix = "guardring"
    kind: str = choice("ptap", ("ptap", "ntap"))
    inner_w_um: float = length_um(5.0, 1.0, 1000.0, key="w")
    inner_h_um: float = length_um(5.0, 1.0, 1000.0, key="h")
    width_um: float = length_um(0.41, 0.41, 2.0, key="t")

    def ports(self):
        return ("B",)

    def devices(self):
        return []

    def draw(self):
        shapes = Shapes()
        inner = kdb.Box(0, 0, nm(self.inner_w_um), nm(self.inner_h_um))
        sides = draw_ring(shapes, self.kind, inner, nm(self.width_um))
        use = "GROUND" if self.kind == "ptap" else "POWER"
        return shapes, [], [Port("B", "met1", sides["top"], use)]


def ring_around(shapes: Shapes, device: str) -> tuple:
    """A guard ring around everything drawn so far, for a row of one device type.

    nfet rows get a p-tap ring, pfet rows an n-tap ring and an n-well over all.
    Returns the ring cell, where to place it, and its top side.
    """
    inner = shapes.bbox(["diff", "poly", "li1", "met1", "met2", "met3", "met4", "capm", "npc",
                         "licon"])
    inner = inner.enlarged(RING_CLEAR, RING_CLEAR)
    ring = GuardRing("ntap" if device == "pfet" else "ptap",
                     inner.width() / 1000, inner.height() / 1000, RING_WIDTH)
    width = nm(RING_WIDTH)
    if device == "pfet":
        grow = width + tech.RULES["nwell_enc_ntap"].nm
        shapes.add("nwell", inner.enlarged(grow, grow))
    top = kdb.Box(inner.left - width, inner.top, inner.right + width, inner.top + width)
    return ring, inner, top
