# ----------------------------------------------------------------------------
# dnw.py                  Deep n-well guard ring and its probe cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, count, length_um
from sislay.devices import Gate, mos_row
from sislay.geometry import Shapes, via_pad, via_stack
from sislay.primitives.guard_ring import RING_CLEAR, RING_WIDTH, draw_ring
from sislay.tech import nm

# n-well ring over the DNW edge: 0.4 um out and 1.03 um in at least (nwell.5a, nwell.6)
WELL_OUT = 500
WELL_IN = 1100
TAP_TO_WELL = 340           # inner p-tap ring to the n-well ring
SUBSTRATE_GAP = 1000        # n-well ring to the substrate tap ring of the probe

BUS = tech.RULES["via_size"].nm + 2 * tech.RULES["m2_enc_via"].nm
VIA_REACH = tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via_one"].nm


def draw_dnw_ring(shapes: Shapes, inner: kdb.Box) -> dict:
    """DNW with its n-well ring and n-tap, and an inner p-tap ring, around inner.

    Returns the boxes of the inner p-tap ring's top side, the n-tap ring's top
    side and the outline of the n-well.
    """
    width = nm(RING_WIDTH)
    ptap = draw_ring(shapes, "ptap", inner, width)
    well_inner = inner.enlarged(width + TAP_TO_WELL, width + TAP_TO_WELL)
    well_outer = well_inner.enlarged(WELL_IN + WELL_OUT, WELL_IN + WELL_OUT)
    for box in (kdb.Box(well_outer.left, well_outer.bottom, well_outer.right, well_inner.bottom),
                kdb.Box(well_outer.left, well_inner.top, well_outer.right, well_outer.top),
                kdb.Box(well_outer.left, well_inner.bottom, well_inner.left, well_inner.top),
                kdb.Box(well_inner.right, well_inner.bottom, well_outer.right, well_inner.top)):
        shapes.add("nwell", box)
    shapes.add("dnwell", well_inner.enlarged(WELL_IN, WELL_IN))
    centre = (WELL_IN + WELL_OUT - width) // 2
    ntap = draw_ring(shapes, "ntap", well_inner.enlarged(centre, centre), width)
    return {"ptap": ptap["top"], "ntap": ntap["top"], "well": well_outer}


@dataclass(frozen=True)
class DnwRing(Cell):
    """A deep n-well island: DNW, a closed n-well ring tied to NW, an inner p-tap ring on B."""

    prefix = "dnwring"
    inner_w_um: float = length_um(5.0, 1.0, 1000.0, key="w")
    inner_h_um: float = length_um(5.0, 1.0, 1000.0, key="h")

    def ports(self):
        return ("NW", "B")

    def devices(self):
        return []

    def draw(self):
        shapes = Shapes()
        sides = draw_dnw_ring(shapes, kdb.Box(0, 0, nm(self.inner_w_um), nm(self.inner_h_um)))
        return shapes, [], [Port("NW", "met1", sides["ntap"], "POWER"),
                            Port("B", "met1", sides["ptap"], "GROUND")]


@dataclass(frozen=True)
class DnwProbe(Cell):
    """An nMOS in a DNW island on AVSS, inside a substrate tap ring on DVSS.

    Extraction must see the island's p-well (AVSS) apart from the substrate
    (DVSS), which is what every analog cell of the stage relies on.
    """

    prefix = "dnwprobe"
    w_um: float = length_um(2.0, *tech.MOS_W_UM, key="w")
    l_um: float = length_um(0.5, *tech.MOS_L_UM, key="l")
    fingers: int = count(2, 2, 16, key="f")

    def ports(self):
        return ("D", "G", "S", "AVSS", "AVDD", "DVSS")

    def devices(self):
        model = tech.MOS_MODELS["nfet"]
        return [f"XM D G S AVSS {model} W={self.w_um:g} L={self.l_um:g} m={self.fingers}"]

    def check(self):
        if self.fingers % 2:
            raise ValueError(f"DnwProbe.fingers = {self.fingers}: must be even, "
                             "so that both end strips are sources")

    def draw(self):
        shapes = Shapes()
        w, l = nm(self.w_um), nm(self.l_um)
        strips = ["S"]
        for _ in range(self.fingers // 2):
            strips += ["D", "S"]
        row = mos_row(shapes, "nfet", w, l, [Gate("G", "top")] * self.fingers, strips)

        # drains up, sources down, gate above the drains' bus
        head = sum(row.head_y["top"]) // 2
        drain_y, gate_y = head + BUS + 2 * VIA_REACH, head
        source_y = -BUS - 2 * VIA_REACH
        left, right = row.strip_metal[0].left, row.strip_metal[-1].right
        for net, x, metal in zip(strips, row.strip_x, row.strip_metal):
            y = drain_y if net == "D" else source_y
            low, high = (metal.bottom, y + VIA_REACH) if net == "D" else (y - VIA_REACH, metal.top)
            shapes.rect("met1", metal.left, low, metal.right, high)
            via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
        buses = {net: shapes.rect("met2", left, y - BUS // 2, right, y + BUS // 2)
                 for net, y in (("D", drain_y), ("S", source_y))}
        span = kdb.Box()
        for _, _, box in row.head_li:
            span += box
        taps = [x for net, x in zip(strips, row.strip_x) if net == "S"]
        reach = tech.RULES["mcon_size"].nm // 2 + tech.RULES["li_enc_licon_one"].nm
        span += kdb.Box(taps[0] - reach, span.bottom, taps[-1] + reach, span.top)
        shapes.add("li1", span)
        for x in taps:
            via_stack(shapes, "li1", "met2", x, gate_y, vertical=("met1",))
        buses["G"] = shapes.rect("met2", taps[0] - VIA_REACH, gate_y - BUS // 2,
                                 taps[-1] + VIA_REACH, gate_y + BUS // 2)

        # the DNW island close around the device, the substrate ring around it
        inner = shapes.bbox(["diff", "poly", "li1", "met1", "met2", "npc", "licon"])
        inner = inner.enlarged(RING_CLEAR, RING_CLEAR)
        island = DnwRing(inner.width() / 1000, inner.height() / 1000)
        sides = draw_dnw_ring(Shapes(), inner)
        outer = sides["well"].enlarged(SUBSTRATE_GAP, SUBSTRATE_GAP)
        substrate = draw_ring(shapes, "ptap", outer, nm(RING_WIDTH))

        ports = [Port(net, "met2", buses[net]) for net in ("D", "G", "S")]
        ports += [Port("AVSS", "met1", sides["ptap"], "GROUND"),
                  Port("AVDD", "met1", sides["ntap"], "POWER"),
                  Port("DVSS", "met1", substrate["top"], "GROUND")]
        return shapes, [(island, inner.left, inner.bottom)], ports
