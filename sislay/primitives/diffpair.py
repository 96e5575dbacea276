# ----------------------------------------------------------------------------
# diffpair.py             Common-centroid differential pair with dummies
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, choice, count, length_um
from sislay.devices import Gate, mos_row, tie_heads
from sislay.geometry import Shapes, via_pad, via_stack
from sislay.primitives.guard_ring import RING_WIDTH, ring_around
from sislay.tech import nm

BUS = tech.RULES["via_size"].nm + 2 * tech.RULES["m2_enc_via"].nm
BUS_PITCH = BUS + tech.RULES["m2_space"].nm
VIA_REACH = tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via_one"].nm


@dataclass(frozen=True)
class DiffPair(Cell):
    """Two matched MOSFETs, A and B, on one diffusion with a common source.

    Fingers come in units of two that share a drain. ABBA places the units in
    common centroid, ABAB interdigitates them. Dummies at each end are tied to
    the common source, gate included, so they are shorted devices.
    """

    prefix = "diffpair"
    device: str = choice("nfet", ("nfet", "pfet"))
    w_um: float = length_um(2.0, *tech.MOS_W_UM, key="w")
    l_um: float = length_um(0.5, *tech.MOS_L_UM, key="l")
    fingers: int = count(4, 2, 32, key="f")
    dummies: int = count(1, 0, 4, key="d")
    pattern: str = choice("abba", ("abba", "abab"))
    body: str = choice("well", ("well", "source"))

    def check(self):
        if self.fingers % 2:
            raise ValueError(f"DiffPair.fingers = {self.fingers}: must be even, "
                             "two fingers share each drain")
        if self.pattern == "abba" and self.fingers % 4:
            raise ValueError(f"DiffPair.fingers = {self.fingers}: must be a multiple of 4 "
                             "for pattern abba")
        if self.device == "nfet" and self.body == "source":
            raise ValueError("DiffPair.body = 'source': only a pfet pair has a well of its own "
                             "to tie to its source")

    # ---- Schematic ---------------------------------------------------------

    def ports(self):
        names = ("DA", "DB", "GA", "GB", "S")
        return names + ("B",) if self.body == "well" else names

    def devices(self):
        model = tech.MOS_MODELS[self.device]
        body = "B" if self.body == "well" else "S"
        size = f"W={self.w_um:g} L={self.l_um:g}"
        lines = [
            f"XA DA GA S {body} {model} {size} m={self.fingers}",
            f"XB DB GB S {body} {model} {size} m={self.fingers}",
        ]
        if self.dummies:
            lines.append(f"XDUMMY S S S {body} {model} {size} m={2 * self.dummies}")
        return lines

    # ---- Layout ------------------------------------------------------------

    def units(self) -> str:
        per_side = self.fingers // 2
        if self.pattern == "abba":
            return "ABBA" * (per_side // 2)
        return "AB" * per_side

    def draw(self):
        shapes = Shapes()
        w, l = nm(self.w_um), nm(self.l_um)

        # gates and strips: dummies, units of two fingers, dummies
        gates, strips = [], ["S"]
        for _ in range(self.dummies):
            gates.append(Gate("S", "bottom"))
            strips.append("S")
        for unit in self.units():
            side = "top" if unit == "A" else "bottom"
            gates += [Gate("G" + unit, side)] * 2
            strips += ["D" + unit, "S"]
        for _ in range(self.dummies):
            gates.append(Gate("S", "bottom"))
            strips.append("S")
        row = mos_row(shapes, self.device, w, l, gates, strips)

        # bus rows mirrored about the row: side A above, side B below
        top_head = sum(row.head_y["top"]) // 2
        low_head = sum(row.head_y["bottom"]) // 2
        bus_y = {
            "GA": top_head, "DA": top_head + BUS_PITCH, "S_top": top_head + 2 * BUS_PITCH,
            "GB": low_head, "DB": low_head - BUS_PITCH, "S_bottom": low_head - 2 * BUS_PITCH,
        }
        left = row.strip_metal[0].left
        right = row.strip_metal[-1].right
        buses = {net: shapes.rect("met2", left, y - BUS // 2, right, y + BUS // 2)
                 for net, y in bus_y.items()}

        # drains to their own side's bus, sources to both source buses
        reach = VIA_REACH
        for net, x, metal in zip(strips, row.strip_x, row.strip_metal):
            if net == "DA":
                shapes.rect("met1", metal.left, metal.bottom, metal.right, bus_y["DA"] + reach)
                via_pad(shapes, "met1", "met2", x, bus_y["DA"], vertical=("met1",))
            elif net == "DB":
                shapes.rect("met1", metal.left, bus_y["DB"] - reach, metal.right, metal.top)
                via_pad(shapes, "met1", "met2", x, bus_y["DB"], vertical=("met1",))
            else:
                shapes.rect("met1", metal.left, bus_y["S_bottom"] - reach,
                            metal.right, bus_y["S_top"] + reach)
                for bus in ("S_top", "S_bottom"):
                    via_pad(shapes, "met1", "met2", x, bus_y[bus], vertical=("met1",))

        # gate heads joined on li1, taken up to their bus over the other side's drains
        pitch = row.strip_x[1] - row.strip_x[0]
        reach_li = tech.RULES["mcon_size"].nm // 2 + tech.RULES["li_enc_licon_one"].nm
        for net, side, free in (("GA", "top", "DB"), ("GB", "bottom", "DA")):
            span = kdb.Box()
            for head_net, head_side, box in row.head_li:
                if head_net == net and head_side == side:
                    span += box
            taps = [x for strip, x in zip(strips, row.strip_x)
                    if strip == free and span.left - 2 * pitch < x < span.right + 2 * pitch]
            span += kdb.Box(taps[0] - reach_li, span.bottom, taps[-1] + reach_li, span.top)
            shapes.add("li1", span)
            for x in taps:
                via_stack(shapes, "li1", "met2", x, bus_y[net], vertical=("met1",))

        # dummy heads tied to the source strips beside them
        tie_heads(shapes, row, "S")

        # guard ring around everything drawn so far
        ring, inner, ring_top = ring_around(shapes, self.device)
        width = nm(RING_WIDTH)

        # a source-tied well joins the ring to the source bus at both sides
        if self.body == "source":
            for bus in ("S_top", "S_bottom"):
                y = bus_y[bus]
                shapes.rect("met2", inner.left - width // 2, y - BUS // 2,
                            inner.right + width // 2, y + BUS // 2)
                for x in (inner.left - width // 2, inner.right + width // 2):
                    via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))

        buses["S"] = buses["S_top"]
        ports = [Port(net, "met2", buses[net]) for net in ("DA", "DB", "GA", "GB", "S")]
        if self.body == "well":
            ports.append(Port("B", "met1", ring_top, "GROUND" if self.device == "nfet" else "POWER"))
        return shapes, [(ring, inner.left, inner.bottom)], ports
