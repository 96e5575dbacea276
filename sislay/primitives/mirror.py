# ----------------------------------------------------------------------------
# mirror.py               Cascoded current mirror with integer ratios
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, choice, count, length_um, ratios
from sislay.devices import STRIP, STRIP_METAL, TAP_WIDTH, Gate, mos_row, tie_heads
from sislay.geometry import Shapes, cut_array, via_pad, via_stack
from sislay.primitives.guard_ring import RING_CLEAR, RING_WIDTH, GuardRing, ring_around

BUS = tech.RULES["via_size"].nm + 2 * tech.RULES["m2_enc_via"].nm
BUS_PITCH = BUS + tech.RULES["m2_space"].nm
STACK_PITCH = BUS_PITCH + 2 * tech.GRID_NM      # room for a via2 pad, taller than a bus
VIA_REACH = tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via_one"].nm
TRACK_PITCH = 2 * VIA_REACH + tech.RULES["m1_space"].nm   # strips from both rows meet here
ISLAND_GAP = 300            # diffusion gap between two cascode branches
ROW_GAP = 300               # mirror row top to the first track, cascode row to the last
STRAP_GAP = 600             # the gate strap to the rows
JUMPER_PITCH = STRIP_METAL + tech.RULES["m1_space"].nm + 2 * tech.GRID_NM
TAP_GAP = 300               # a row's diffusion to the p-tap strip beside it
TAP_END = 200               # strip contacts to the ring's inner edge

assert TAP_GAP >= tech.RULES["difftap_space"].nm
assert TAP_GAP - tech.RULES["poly_endcap"].nm >= tech.RULES["poly_tap_space"].nm


def interleave(counts: list) -> list:
    """Units of each group spread along the row: unit j of a group with c units sits
    near (j + 1/2) / c of the way along."""
    keyed = [((unit + 0.5) / total, group, unit)
             for group, total in enumerate(counts) for unit in range(total)]
    return [group for _, group, _ in sorted(keyed)]


def tap_across(shapes: Shapes, inner: kdb.Box, bottom: int):
    """A p-tap strip across the ring, from bottom upwards.

    Inside a DNW, Magic builds a p-well only around tap and n-diffusion, so the
    mirror row and the cascode islands need taps of their own within reach. A
    strip carries licon and li1 but no met1, because the strips of both rows,
    the jumpers and the gate strap cross it on met1; it joins the ring's sides
    on tap and li1.
    """
    width = tech.nm(RING_WIDTH)
    strip = kdb.Box(inner.left - width, bottom, inner.right + width, bottom + TAP_WIDTH)
    shapes.add("tap", strip)
    enc = tech.RULES["implant_enc_diff"].nm
    shapes.add("psdm", strip.enlarged(enc, enc))
    shapes.add("li1", strip)
    room = kdb.Box(inner.left + TAP_END, strip.bottom, inner.right - TAP_END, strip.top)
    cut_array(shapes, "licon", room, tech.RULES["licon_size"].nm, tech.RULES["licon_space"].nm,
              0, tech.RULES["tap_enc_licon_one"].nm)


@dataclass(frozen=True)
class CurrentMirror(Cell):
    """A reference branch and outputs of integer ratios, every branch cascoded.

    The mirror devices carry the match: units of two fingers sharing a drain,
    interleaved on one diffusion with shorted dummies at both ends. Their gates
    tie to IN, the drain of the reference cascode (wide-swing connection); the
    cascode gates come out on CG. Each branch's cascodes sit on a diffusion of
    their own above the mirror row. An nfet mirror has a p-tap strip above its
    mirror row and one under its cascode row, so that both rows keep a body tap
    inside a DNW. With taps "all", each output's node between its mirror
    devices and its cascodes comes out too (X1 to Xn), as a folded cascode
    needs.

    The reference sits in the middle of the outputs: its cascode island between
    theirs, its drain bus between theirs, and its two tracks between the rows
    under the outputs' lower tracks and over them. With an even number of
    outputs a second CG bus closes the stack of drain buses, so that the
    outputs pair off with alike neighbours (OUT1 between CG and IN, OUT2
    between IN and CG).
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

    def island_order(self) -> list:
        """Branches of the cascode row from left to right, the reference in the middle."""
        outputs = list(range(1, len(self.units())))
        half = len(outputs) // 2
        return outputs[:half] + [0] + outputs[half:]

    def bus_order(self) -> list:
        """Nets of the buses above the cascode row, from the bottom up."""
        outputs = self.outputs()
        half = len(outputs) // 2
        stack = ["CG", *outputs[:half], "IN", *outputs[half:]]
        if len(outputs) % 2 == 0:
            stack.append("CG")
        return stack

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
        # sources the upper set, and a jumper at the side joins each branch's pair.
        # The reference's two tracks run the whole width, under the outputs' lower
        # tracks and over them, so that the first and the last output meet alike
        # neighbours. The outputs' upper tracks run out to the side of their island,
        # a left and a right one on each level, from the middle outwards.
        order = self.island_order()
        west, east = order[:order.index(0)], order[order.index(0) + 1:]
        track_y = [w + ROW_GAP + VIA_REACH + index * TRACK_PITCH for index in range(branches)]
        upper_y = [track_y[-1] + TRACK_PITCH] * branches
        for level in range(max(len(west), len(east))):
            for side, index in ((west, -1 - level), (east, level)):
                if level < len(side):
                    upper_y[side[index]] = upper_y[0] + (level + 1) * TRACK_PITCH

        # cascode row: one diffusion for each branch, heads on top, centred
        base_y = max(upper_y) + VIA_REACH + ROW_GAP + tech.RULES["poly_endcap"].nm
        widths = [(2 * units + 1) * STRIP + 2 * units * lc for units in self.units()]
        x = (row.diff.width() - sum(widths) - ISLAND_GAP * (branches - 1)) // 2
        x -= x % tech.GRID_NM
        islands = []
        for branch in self.island_order():
            units = self.units()[branch]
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

        # buses: gate and source below the mirror row, cascode gates and drains above
        low_head = sum(row.head_y["bottom"]) // 2
        top_head = base_y + sum(islands[0][5]) // 2
        gate_y, source_y = low_head, low_head - BUS_PITCH
        stack = self.bus_order()
        cg_ys = [top_head + index * STACK_PITCH for index, net in enumerate(stack) if net == "CG"]
        cg_y = cg_ys[0]
        drain_y = {net: top_head + index * STACK_PITCH for index, net in enumerate(stack)
                   if net != "CG"}

        # mirror strips: sources down, drains up to their track
        for net, x, metal in zip(strips, row.strip_x, row.strip_metal):
            if net == "S":
                shapes.rect("met1", metal.left, source_y - VIA_REACH, metal.right, metal.top)
                via_pad(shapes, "met1", "met2", x, source_y, vertical=("met1",))
            else:
                y = track_y[int(net[1:])]
                shapes.rect("met1", metal.left, metal.bottom, metal.right, y + VIA_REACH)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))

        # cascode strips: sources down to their upper track, drains up to their bus.
        # Every output's drains rise to the highest output bus, so that all outputs
        # cross the same buses. spans holds the x of every cut on each met2 track,
        # by height and net.
        spans = {}
        highest = max(drain_y[net] for net in self.outputs())
        for branch, nets, xs, metals, _, _ in islands:
            for net, x, metal in zip(nets, xs, metals):
                y = upper_y[branch] if net.startswith("X") else drain_y[net]
                low, high = (y - VIA_REACH, metal.top) if net.startswith("X") else \
                    (metal.bottom, (y if net == "IN" else highest) + VIA_REACH)
                shapes.rect("met1", metal.left, low, metal.right, high)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
                spans.setdefault((y, net), []).append(x)
        for net, x in zip(strips, row.strip_x):
            if net.startswith("X"):
                spans.setdefault((track_y[int(net[1:])], net), []).append(x)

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
        spans.setdefault((gate_y, "G"), []).extend(gate_taps)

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
        spans.setdefault((cg_y, "CG"), []).extend(cg_taps)

        # dummy heads tied to the source strips beside them
        tie_heads(shapes, row, "S")

        # jumpers: the reference's and the east outputs' at the right, the west
        # outputs' left of the gate strap
        left = min(row.strip_metal[0].left, min(box.left for _, _, _, metals, _, _ in islands
                                                for box in metals))
        right = max(row.strip_metal[-1].right, max(box.right for _, _, _, metals, _, _ in islands
                                                   for box in metals))
        strap_x = left - STRAP_GAP
        jumper_x = {branch: right + STRAP_GAP + index * JUMPER_PITCH
                    for index, branch in enumerate([0, *east])}
        jumper_x.update({branch: strap_x - (index + 1) * JUMPER_PITCH
                         for index, branch in enumerate(reversed(west))})
        for branch, x in jumper_x.items():
            for y in (track_y[branch], upper_y[branch]):
                spans.setdefault((y, f"X{branch}"), []).append(x)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
            shapes.rect("met1", x - STRIP_METAL // 2, track_y[branch] - VIA_REACH,
                        x + STRIP_METAL // 2, upper_y[branch] + VIA_REACH)

        # the lower tracks of the outputs (their taps) and both of the reference's run
        # from the leftmost jumper or the rows past the last one at the right
        start = min(left, *(x - VIA_REACH for x in jumper_x.values()))
        end = right + STRAP_GAP + len(east) * JUMPER_PITCH + VIA_REACH
        whole = {(track_y[branch], f"X{branch}") for branch in range(branches)}
        whole.add((upper_y[0], "X0"))
        buses = {}
        for (y, net), xs in spans.items():
            low, high = (start, end) if (y, net) in whole else \
                (min(xs) - VIA_REACH, max(xs) + VIA_REACH)
            buses[y, net] = shapes.rect("met2", low, y - BUS // 2, high, y + BUS // 2)
        taps = [Port(net, "met2", buses[track_y[branch], f"X{branch}"])
                for branch, net in enumerate(self.taps_out(), start=1)]
        buses[source_y, "S"] = shapes.rect("met2", left, source_y - BUS // 2, right,
                                           source_y + BUS // 2)
        for net, y in drain_y.items():
            buses[y, net] = shapes.rect("met2", left, y - BUS // 2, right, y + BUS // 2)

        # a second cascode gate bus: both run the whole width, joined at the right
        if len(cg_ys) > 1:
            x = right + STRAP_GAP
            for y in cg_ys:
                buses[y, "CG"] = shapes.rect("met2", left, y - BUS // 2, x + VIA_REACH,
                                             y + BUS // 2)
                via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
            shapes.rect("met1", x - STRIP_METAL // 2, cg_ys[0] - VIA_REACH,
                        x + STRIP_METAL // 2, cg_ys[-1] + VIA_REACH)

        # gate strap: the mirror gates join IN at the left
        for y, net in ((gate_y, "G"), (drain_y["IN"], "IN")):
            shapes.rect("met2", strap_x, y - BUS // 2, buses[y, net].left + tech.GRID_NM,
                        y + BUS // 2)
            via_pad(shapes, "met1", "met2", strap_x, y, vertical=("met1",))
        shapes.rect("met1", strap_x - STRIP_METAL // 2, gate_y - VIA_REACH,
                    strap_x + STRIP_METAL // 2, drain_y["IN"] + VIA_REACH)

        # guard ring
        ring, inner, ring_top = ring_around(shapes, self.device)
        if self.device == "nfet":
            tap_across(shapes, inner, w + TAP_GAP)
            tap_across(shapes, inner, base_y - TAP_GAP - TAP_WIDTH)
        ports = [Port(net, "met2", kdb.Box(left, drain_y[net] - BUS // 2, right,
                                           drain_y[net] + BUS // 2)) for net in drains]
        ports += taps
        ports += [Port("CG", "met2", buses[cg_y, "CG"]),
                  Port("S", "met2", kdb.Box(left, source_y - BUS // 2, right, source_y + BUS // 2)),
                  Port("B", "met1", ring_top, "GROUND" if self.device == "nfet" else "POWER")]
        return shapes, [(ring, inner.left, inner.bottom)], ports
