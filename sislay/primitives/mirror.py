# ----------------------------------------------------------------------------
# mirror.py               Cascoded current mirror with integer ratios
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, choice, count, length_um, ratios
from sislay.devices import STRIP, STRIP_METAL, Gate, mos_row, tie_heads
from sislay.geometry import Shapes, via_pad, via_stack
from sislay.primitives.guard_ring import RING_CLEAR, GuardRing, ring_around

BUS = tech.RULES["via_size"].nm + 2 * tech.RULES["m2_enc_via"].nm
BUS_PITCH = BUS + tech.RULES["m2_space"].nm
VIA_REACH = tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via_one"].nm
TRACK_PITCH = 2 * VIA_REACH + tech.RULES["m1_space"].nm   # strips from both rows meet here
ISLAND_GAP = 300            # diffusion gap between two cascode branches
ROW_GAP = 300               # mirror row top to the first track, cascode row to the last
STRAP_GAP = 600             # the gate strap to the rows
JUMPER_PITCH = STRIP_METAL + tech.RULES["m1_space"].nm + 2 * tech.GRID_NM


def interleave(counts: list) -> list:
    """Units of each group spread along the row: unit j of a group with c units sits
    near (j + 1/2) / c of the way along."""
    keyed = [((unit + 0.5) / total, group, unit)
             for group, total in enumerate(counts) for unit in range(total)]
    return [group for _, group, _ in sorted(keyed)]


@dataclass(frozen=True)
class CurrentMirror(Cell):
    """A reference branch and outputs of integer ratios, every branch cascoded.

    The mirror devices carry the match: units of two fingers sharing a drain,
    interleaved on one diffusion with shorted dummies at both ends. Their gates
    tie to IN, the drain of the reference cascode (wide-swing connection); the
    cascode gates come out on CG. Each branch's cascodes sit on a diffusion of
    their own above the mirror row. With taps "all", each output's node between
    its mirror devices and its cascodes comes out too (X1 to Xn), as a folded
    cascode needs.
    """

    prefix = "currentmirror"
    device: str = choice("nfet", ("nfet", "pfet"))
    w_um: float = length_um(2.0, *tech.MOS_W_UM, key="w")
    l_um: float = length_um(1.0, *tech.MOS_L_UM, key="l")
    cascode_w_um: float = length_um(2.0, *tech.MOS_W_UM, key="cw")
    cascode_l_um: float = length_um(0.5, *tech.MOS_L_UM, key="cl")
    ratios: tuple = ratios((1, 2), 1, 32, 4)
    dummies: int = count(1, 0, 4, key="d")
    taps: str = choice("none", ("none", "all"), key="taps")

    @property
    def name(self) -> str:
        # mirrors without taps keep the names they had before taps existed
        return super().name.removesuffix("_tapsnone")

    def check(self):
        widest = next(item.metadata["high"] for item in fields(GuardRing)
                      if item.name == "inner_w_um")
        inner = self.ring_width() / 1000
        if inner > widest:
            raise ValueError(f"CurrentMirror.ratios = {self.ratios!r}: with l_um = {self.l_um:g} "
                             f"and cascode_l_um = {self.cascode_l_um:g} the guard ring would be "
                             f"{inner:g} um wide inside, at most {widest:g} um")

    def ring_width(self) -> int:
        """Inner width of the guard ring in nm, as draw() will make it."""
        l, lc = tech.nm(self.l_um), tech.nm(self.cascode_l_um)
        gates = 2 * sum(self.units()) + 2 * self.dummies
        row = (gates + 1) * STRIP + gates * l
        islands = sum((2 * units + 1) * STRIP + 2 * units * lc for units in self.units())
        islands += ISLAND_GAP * len(self.ratios)
        x = (row - islands) // 2
        x -= x % tech.GRID_NM
        inset = (STRIP - STRIP_METAL) // 2
        span = max(row, x + islands) - min(0, x) - 2 * inset
        return (span + 2 * (STRAP_GAP + VIA_REACH + RING_CLEAR)
                + len(self.ratios) * JUMPER_PITCH)

    # ---- Schematic ---------------------------------------------------------

    def outputs(self) -> list:
        return [f"OUT{index}" for index in range(1, len(self.ratios) + 1)]

    def taps_out(self) -> list:
        if self.taps == "none":
            return []
        return [f"X{index}" for index in range(1, len(self.ratios) + 1)]

    def ports(self):
        return ("IN", *self.outputs(), *self.taps_out(), "CG", "S", "B")

    def units(self) -> list:
        """Units of two fingers of each branch, the reference first."""
        return [1, *self.ratios]

    def devices(self):
        model = tech.MOS_MODELS[self.device]
        mirror = f"W={self.w_um:g} L={self.l_um:g}"
        cascode = f"W={self.cascode_w_um:g} L={self.cascode_l_um:g}"
        lines = []
        for branch, units in enumerate(self.units()):
            drain = "IN" if branch == 0 else f"OUT{branch}"
            lines += [f"XM{branch} X{branch} IN S B {model} {mirror} m={2 * units}",
                      f"XC{branch} {drain} CG X{branch} B {model} {cascode} m={2 * units}"]
        if self.dummies:
            lines.append(f"XDUMMY S S S B {model} {mirror} m={2 * self.dummies}")
        return lines

    # ---- Layout ------------------------------------------------------------

    def draw(self):
        shapes = Shapes()
        w, l = tech.nm(self.w_um), tech.nm(self.l_um)
        wc, lc = tech.nm(self.cascode_w_um), tech.nm(self.cascode_l_um)
        branches = len(self.units())
        drains = ["IN", *self.outputs()]

        # mirror row: dummies, interleaved units, dummies
        gates, strips = [], ["S"]
        for _ in range(self.dummies):
            gates.append(Gate("S", "bottom"))
            strips.append("S")
        for branch in interleave(self.units()):
            gates += [Gate("G", "bottom")] * 2
            strips += [f"X{branch}", "S"]
        for _ in range(self.dummies):
            gates.append(Gate("S", "bottom"))
            strips.append("S")
        row = mos_row(shapes, self.device, w, l, gates, strips)

        # tracks between the rows: the mirror drains reach the lower set, the cascode
        # sources the upper set, and a jumper at the side joins each branch's pair
        track_y = [w + ROW_GAP + VIA_REACH + index * TRACK_PITCH for index in range(branches)]
        upper_y = [track_y[-1] + (index + 1) * TRACK_PITCH for index in range(branches)]

        # cascode row: one diffusion for each branch, heads on top, centred
        base_y = upper_y[-1] + VIA_REACH + ROW_GAP + tech.RULES["poly_endcap"].nm
        widths = [(2 * units + 1) * STRIP + 2 * units * lc for units in self.units()]
        x = (row.diff.width() - sum(widths) - ISLAND_GAP * (branches - 1)) // 2
        x -= x % tech.GRID_NM
        islands = []
        for branch, units in enumerate(self.units()):
            part = Shapes()
            nets = [drains[branch]]
            for _ in range(units):
                nets += [f"X{branch}", drains[branch]]
            island = mos_row(part, self.device, wc, lc, [Gate("CG", "top")] * (2 * units), nets)
            shapes.merge(part, x, base_y)
            islands.append((branch, nets, [centre + x for centre in island.strip_x],
                            [box.moved(x, base_y) for box in island.strip_metal],
                            [(net, side, box.moved(x, base_y)) for net, side, box in island.head_li],
                            island.head_y["top"]))
            x += widths[branch] + ISLAND_GAP

        # one implant over the cascode row, so the branches' implants do not fall short
        cascode_box = kdb.Box()
        for _, _, _, metals, _, _ in islands:
            for box in metals:
                cascode_box += box
        enc = tech.RULES["implant_enc_diff"].nm
        implant = "nsdm" if self.device == "nfet" else "psdm"
        shapes.rect(implant, cascode_box.left - enc, base_y - enc,
                    cascode_box.right + enc, base_y + wc + enc)

        # buses: gate and source below the mirror row, cascode gate and drains above
        low_head = sum(row.head_y["bottom"]) // 2
        top_head = base_y + sum(islands[0][5]) // 2
        gate_y, source_y = low_head, low_head - BUS_PITCH
        cg_y = top_head
        drain_y = {drains[index]: top_head + (index + 1) * BUS_PITCH for index in range(branches)}

        # mirror strips: sources down, drains up to their track
        for net, x, metal in zip(strips, row.strip_x, row.strip_metal):
            if net == "S":
                shapes.rect("met1", metal.left, source_y - VIA_REACH, metal.right, metal.top)
                via_pad(shapes, "met1", "met2", x, source_y, vertical=("met1",))
            else:
                y = track_y[int(net[1:])]
                shapes.rect("met1", metal.left, metal.bottom, metal.right, y + VIA_REACH)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))

        # cascode strips: sources down to their upper track, drains up to their bus
        spans = {}
        for branch, nets, xs, metals, _, _ in islands:
            for net, x, metal in zip(nets, xs, metals):
                y = upper_y[branch] if net.startswith("X") else drain_y[net]
                low, high = (y - VIA_REACH, metal.top) if net.startswith("X") else \
                    (metal.bottom, y + VIA_REACH)
                shapes.rect("met1", metal.left, low, metal.right, high)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
                spans.setdefault(y, []).append(x)
        for net, x in zip(strips, row.strip_x):
            if net.startswith("X"):
                spans.setdefault(track_y[int(net[1:])], []).append(x)

        # mirror gates on li1, up to the gate bus over the drain columns
        reach_li = tech.RULES["mcon_size"].nm // 2 + tech.RULES["li_enc_licon_one"].nm
        span = kdb.Box()
        for net, side, box in row.head_li:
            if net == "G":
                span += box
        gate_taps = [x for net, x in zip(strips, row.strip_x) if net.startswith("X")]
        span += kdb.Box(gate_taps[0] - reach_li, span.bottom, gate_taps[-1] + reach_li, span.top)
        shapes.add("li1", span)
        for x in gate_taps:
            via_stack(shapes, "li1", "met2", x, gate_y, vertical=("met1",))
        spans.setdefault(gate_y, []).extend(gate_taps)

        # cascode gates on li1, up to their bus over the cascode sources
        span = kdb.Box()
        cg_taps = []
        for branch, nets, xs, _, heads, _ in islands:
            for _, _, box in heads:
                span += box
            cg_taps += [x for net, x in zip(nets, xs) if net.startswith("X")]
        shapes.add("li1", span)
        for x in cg_taps:
            via_stack(shapes, "li1", "met2", x, cg_y, vertical=("met1",))
        spans.setdefault(cg_y, []).extend(cg_taps)

        # dummy heads tied to the source strips beside them
        tie_heads(shapes, row, "S")

        # tracks and buses on met2, jumpers at the right
        left = min(row.strip_metal[0].left, min(box.left for _, _, _, metals, _, _ in islands
                                                for box in metals))
        right = max(row.strip_metal[-1].right, max(box.right for _, _, _, metals, _, _ in islands
                                                   for box in metals))
        strap_x = left - STRAP_GAP
        for branch in range(branches):
            x = right + STRAP_GAP + branch * JUMPER_PITCH
            for y in (track_y[branch], upper_y[branch]):
                spans.setdefault(y, []).append(x)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
            shapes.rect("met1", x - STRIP_METAL // 2, track_y[branch] - VIA_REACH,
                        x + STRIP_METAL // 2, upper_y[branch] + VIA_REACH)

        # taps: each output's lower track runs from the left edge past the last jumper
        taps = []
        end = right + STRAP_GAP + (branches - 1) * JUMPER_PITCH + VIA_REACH
        for branch, net in enumerate(self.taps_out(), start=1):
            y = track_y[branch]
            track = shapes.rect("met2", left, y - BUS // 2, end, y + BUS // 2)
            taps.append(Port(net, "met2", track))

        buses = {}
        for y, xs in spans.items():
            buses[y] = shapes.rect("met2", min(xs) - VIA_REACH, y - BUS // 2,
                                   max(xs) + VIA_REACH, y + BUS // 2)
        buses[source_y] = shapes.rect("met2", left, source_y - BUS // 2, right, source_y + BUS // 2)
        for y in drain_y.values():
            buses[y] = shapes.rect("met2", left, y - BUS // 2, right, y + BUS // 2)

        # gate strap: the mirror gates join IN at the left
        for y in (gate_y, drain_y["IN"]):
            shapes.rect("met2", strap_x, y - BUS // 2, buses[y].left + tech.GRID_NM, y + BUS // 2)
            via_pad(shapes, "met1", "met2", strap_x, y, vertical=("met1",))
        shapes.rect("met1", strap_x - STRIP_METAL // 2, gate_y - VIA_REACH,
                    strap_x + STRIP_METAL // 2, drain_y["IN"] + VIA_REACH)

        # guard ring
        ring, inner, ring_top = ring_around(shapes, self.device)
        ports = [Port(net, "met2", kdb.Box(left, drain_y[net] - BUS // 2, right,
                                           drain_y[net] + BUS // 2)) for net in drains]
        ports += taps
        ports += [Port("CG", "met2", buses[cg_y]),
                  Port("S", "met2", kdb.Box(left, source_y - BUS // 2, right, source_y + BUS // 2)),
                  Port("B", "met1", ring_top, "GROUND" if self.device == "nfet" else "POWER")]
        return shapes, [(ring, inner.left, inner.bottom)], ports
