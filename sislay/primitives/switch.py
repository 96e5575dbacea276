# ----------------------------------------------------------------------------
# switch.py               MOS switch with a charge-injection dummy
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, choice, count, length_um
from sislay.devices import Gate, mos_row
from sislay.geometry import Shapes, via_pad, via_stack
from sislay.primitives.guard_ring import ring_around
from sislay.tech import nm

BUS = tech.RULES["via_size"].nm + 2 * tech.RULES["m2_enc_via"].nm
BUS_PITCH = BUS + tech.RULES["m2_space"].nm
VIA_REACH = tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via_one"].nm
HEAD_REACH = tech.RULES["mcon_size"].nm // 2 + tech.RULES["li_enc_licon_one"].nm


@dataclass(frozen=True)
class Switch(Cell):
    """One MOSFET between S and D in fingers on one diffusion, in its own guard ring.

    dummy fingers of the same size sit on S with their own gate GD, source and
    drain both on S: driven by the opposite phase, half as many fingers as the
    switch take up the channel charge that the switch leaves on S when it
    opens. An nfet switch has a p-tap ring on B, a pfet switch an n-well with
    an n-tap ring on B. Two switches of opposite type in parallel make a
    transmission gate.
    """

    prefix = "switch"
    device: str = choice("nfet", ("nfet", "pfet"))
    w_um: float = length_um(4.0, *tech.MOS_W_UM, key="w")
    l_um: float = length_um(0.15, *tech.MOS_L_UM, key="l")
    fingers: int = count(2, 1, 32, key="f")
    dummy: int = count(0, 0, 16, key="d")

    def check(self):
        if self.dummy > self.fingers:
            raise ValueError(f"Switch.dummy = {self.dummy}: must not exceed fingers "
                             f"({self.fingers})")

    # ---- Schematic ---------------------------------------------------------

    def ports(self):
        return ("S", "D", "G") + (("GD",) if self.dummy else ()) + ("B",)

    def devices(self):
        model = tech.MOS_MODELS[self.device]
        size = f"W={self.w_um:g} L={self.l_um:g}"
        lines = [f"XM D G S B {model} {size} m={self.fingers}"]
        if self.dummy:
            lines.append(f"XDUMMY S GD S B {model} {size} m={self.dummy}")
        return lines

    # ---- Layout ------------------------------------------------------------

    def strips(self) -> list:
        """Net of each strip from the left: the dummies' S strips, then S D S D ..."""
        return ["S"] * (self.dummy + 1) + [("D", "S")[index % 2] for index in range(self.fingers)]

    def draw(self):
        shapes = Shapes()
        w, l = nm(self.w_um), nm(self.l_um)

        # dummies at the left end, heads below; switch fingers, heads above
        gates = [Gate("GD", "bottom")] * self.dummy + [Gate("G", "top")] * self.fingers
        strips = self.strips()
        row = mos_row(shapes, self.device, w, l, gates, strips)

        # G and D buses above the row, GD and S below it
        top_head = sum(row.head_y["top"]) // 2
        low_head = sum(row.head_y["bottom"]) // 2
        bus_y = {"G": top_head, "D": top_head + BUS_PITCH,
                 "S": low_head - BUS_PITCH if self.dummy else low_head}
        if self.dummy:
            bus_y["GD"] = low_head
        left = row.strip_metal[0].left
        right = row.strip_metal[-1].right
        buses = {net: shapes.rect("met2", left, y - BUS // 2, right, y + BUS // 2)
                 for net, y in bus_y.items()}

        # drains up to D, sources down to S
        for net, x, metal in zip(strips, row.strip_x, row.strip_metal):
            if net == "D":
                shapes.rect("met1", metal.left, metal.bottom, metal.right, bus_y["D"] + VIA_REACH)
            else:
                shapes.rect("met1", metal.left, bus_y["S"] - VIA_REACH, metal.right, metal.top)
            via_pad(shapes, "met1", "met2", x, bus_y[net], vertical=("met1",))

        # gate heads joined on li1, taken up to their bus beside the strips that turn away
        pitch = row.strip_x[1] - row.strip_x[0]
        for net, side, free in (("G", "top", "S"), ("GD", "bottom", "D")):
            if net not in bus_y:
                continue
            span = kdb.Box()
            for head_net, head_side, box in row.head_li:
                if head_net == net and head_side == side:
                    span += box
            spots = [x for strip, x in zip(strips, row.strip_x) if strip == free]
            taps = [x for x in spots if span.left - pitch < x < span.right + pitch]
            if not taps:
                taps = [min(spots, key=lambda x: abs(x - span.center().x))]
            span += kdb.Box(taps[0] - HEAD_REACH, span.bottom, taps[-1] + HEAD_REACH, span.top)
            shapes.add("li1", span)
            for x in taps:
                via_stack(shapes, "li1", "met2", x, bus_y[net], vertical=("met1",))

        # guard ring around everything drawn so far
        ring, inner, ring_top = ring_around(shapes, self.device)

        ports = [Port(net, "met2", buses[net]) for net in self.ports() if net != "B"]
        ports.append(Port("B", "met1", ring_top, "GROUND" if self.device == "nfet" else "POWER"))
        return shapes, [(ring, inner.left, inner.bottom)], ports
