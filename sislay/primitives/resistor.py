# ----------------------------------------------------------------------------
# resistor.py             res_xhigh_po segment array in a p-tap ring
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay.cell import Cell, Port, choice, count, length_um, ratios, tag
from sislay.geometry import Shapes, cut_array, cut_positions
from sislay.primitives.guard_ring import RING_CLEAR, RING_WIDTH, GuardRing
from sislay.tech import nm, rule

WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
MODEL = "sky130_fd_pr__res_xhigh_po"
MOST_SEGMENTS = 64

# ---- Segment geometry (nm) -------------------------------------------------

LICON_LENGTH = 2000                          # licon.1c
LI_ENC = rule("li_enc_licon_one")
# Magic's contact region starts 0.08 um inside the poly.res marker, so a head
# that runs 2.08 um past the marker meets the 2.16 um extension exactly.
MARKER_OVERLAP = 80
HEAD = rule("res_head_extension") - MARKER_OVERLAP
SLOT_SPACE = 520            # the spacing Magic writes for xpc slots, above licon.2b
POLY_CLEAR = 600            # resistor poly to the ring's tap, above poly.9
TRACK_GAP = 400             # head end to the first bus track
NPC_ENC = 100
MCON_ENC = rule("m1_enc_mcon_one")

BUS = rule("via_size") + 2 * rule("m2_enc_via")
BUS_PITCH = BUS + rule("m2_space")
VIA_ENC = rule("m1_enc_via_one")

assert HEAD >= LICON_LENGTH + LI_ENC
assert SLOT_SPACE >= rule("res_licon_space")
assert POLY_CLEAR >= rule("res_space")
assert POLY_CLEAR >= rule("psdm_enc_res")
assert NPC_ENC >= rule("npc_enc_res")
assert nm(WIDTHS_UM[0]) >= rule("res_contact_width")
assert 3 * nm(WIDTHS_UM[0]) + 2 * rule("res_space") + 2 * rule("urpm_enc_res") \
    >= rule("urpm_width")


# ---- Segment row -----------------------------------------------------------


@dataclass(frozen=True)
class SegmentRow(Cell):
    """Poly resistor segments side by side in a p-tap ring, joined into groups.

    A subclass has the fields width_um, length_um, groups, connection and
    dummies, and draws one segment with its two heads. Each group's segments
    are in series (a meander through alternate heads) or in parallel. Dummy
    segments at both ends of the row have both heads on B, the ring.
    """

    head_length = HEAD          # poly and met1 past the body at each end

    def check(self):
        total = sum(self.groups)
        if total > MOST_SEGMENTS:
            raise ValueError(f"{type(self).__name__}.groups = {self.groups!r}: {total} segments, "
                             f"at most {MOST_SEGMENTS} in one row")

    # ---- Schematic ---------------------------------------------------------

    def ends(self) -> list:
        return [(f"A{index}", f"B{index}") for index in range(1, len(self.groups) + 1)]

    def ports(self):
        return (*[name for pair in self.ends() for name in pair], "B")

    def segment_nets(self) -> list:
        """(instance, first end, second end) of every segment, dummies last."""
        nets = []
        for index, (segments, (head, tail)) in enumerate(zip(self.groups, self.ends()), 1):
            for segment in range(1, segments + 1):
                if self.connection == "parallel":
                    first, second = head, tail
                else:
                    first = head if segment == 1 else f"N{index}_{segment - 1}"
                    second = tail if segment == segments else f"N{index}_{segment}"
                nets.append((f"XR{index}_{segment}", first, second))
        for dummy in range(1, 2 * self.dummies + 1):
            nets.append((f"XDUMMY{dummy}", "B", "B"))
        return nets

    # ---- Layout ------------------------------------------------------------

    def columns(self) -> list:
        """(group, segment) of each column from left to right; group None for a dummy."""
        row = [(None, 0)] * self.dummies
        for index, segments in enumerate(self.groups):
            row += [(index, segment) for segment in range(segments)]
        return row + [(None, 0)] * self.dummies

    def joins(self, segment: int, segments: int) -> dict:
        """What each head of a segment meets: its group's end A or B, the segment
        before it (previous) or the segment after it (next)."""
        if self.connection == "parallel":
            return {"bottom": "A", "top": "B"}
        entry, leave = ("bottom", "top") if segment % 2 == 0 else ("top", "bottom")
        return {entry: "A" if segment == 0 else "previous",
                leave: "B" if segment == segments - 1 else "next"}

    def draw_segment(self, shapes: Shapes, left: int) -> dict:
        """One segment with its body's lower left corner at left, 0; returns
        the met1 box of each head ("bottom", "top")."""
        raise NotImplementedError

    def implants(self, shapes: Shapes, row: kdb.Box, inner: kdb.Box):
        """Implants and markers over the row's poly (row) or the ring's inside."""
        raise NotImplementedError

    def draw(self):
        shapes = Shapes()
        width, length = nm(self.width_um), nm(self.length_um)
        pitch = width + rule("res_space")
        columns = self.columns()

        # segments side by side
        heads = {}
        for position in range(len(columns)):
            for side, box in self.draw_segment(shapes, position * pitch).items():
                heads[position, side] = box
        row = shapes.bbox(["poly"])

        # links of each series meander, and the heads that end a group
        ends = {}
        for position, (group, segment) in enumerate(columns):
            if group is None:
                continue
            for side, net in self.joins(segment, self.groups[group]).items():
                if net == "next":
                    here, there = heads[position, side], heads[position + 1, side]
                    shapes.rect("met1", here.left, here.bottom, there.right, here.top)
                elif net in ("A", "B"):
                    ends[position, side] = f"{net}{group + 1}"

        # bus tracks, one for each group end, below or above the row
        track_y = {}
        for side, sign, base in (("bottom", -1, 0), ("top", 1, length)):
            names = sorted({name for (_, at), name in ends.items() if at == side},
                           key=self.ports().index)
            for order, name in enumerate(names):
                track_y[name] = base + sign * (self.head_length + TRACK_GAP + BUS // 2
                                               + order * BUS_PITCH)
        bus_left = heads[0, "bottom"].left
        bus_right = heads[len(columns) - 1, "bottom"].right
        buses = {name: shapes.rect("met2", bus_left, y - BUS // 2, bus_right, y + BUS // 2)
                 for name, y in track_y.items()}

        # group ends down or up to their track
        via = rule("via_size")
        reach = via // 2 + VIA_ENC
        for (position, side), name in sorted(ends.items()):
            head, y = heads[position, side], track_y[name]
            if side == "bottom":
                shapes.rect("met1", head.left, y - reach, head.right, head.bottom)
            else:
                shapes.rect("met1", head.left, head.top, head.right, y + reach)
            for x in cut_positions(head.left + VIA_ENC, head.right - VIA_ENC, via,
                                   rule("via_space")):
                shapes.rect("via", x, y - via // 2, x + via, y + via // 2)

        # guard ring clear of the poly and the wiring
        inner = row.enlarged(POLY_CLEAR, POLY_CLEAR)
        inner += shapes.bbox(["li1", "met1", "met2"]).enlarged(RING_CLEAR, RING_CLEAR)
        ring_width = nm(RING_WIDTH)
        ring = GuardRing("ptap", inner.width() / 1000, inner.height() / 1000, RING_WIDTH)
        self.implants(shapes, row, inner)

        # dummy heads strapped to the ring sides
        half = ring_width // 2
        for side in ("bottom", "top"):
            first = heads[self.dummies - 1, side]
            shapes.rect("met1", inner.left - half, first.bottom, first.right, first.top)
            last = heads[len(columns) - self.dummies, side]
            shapes.rect("met1", last.left, last.bottom, inner.right + half, last.top)

        ring_top = kdb.Box(inner.left - ring_width, inner.top,
                           inner.right + ring_width, inner.top + ring_width)
        ports = [Port(name, "met2", buses[name]) for name in self.ports() if name != "B"]
        ports.append(Port("B", "met1", ring_top, "GROUND"))
        return shapes, [(ring, inner.left, inner.bottom)], ports


# ---- res_xhigh_po array ----------------------------------------------------


@dataclass(frozen=True)
class ResArray(SegmentRow):
    """res_xhigh_po segments side by side, joined into groups.

    The body of every segment, dummies included, is tied to B.
    """

    prefix = "resarray"
    width_um: float = choice(0.35, WIDTHS_UM, key="w")
    length_um: float = length_um(21.0, 1.0, 100.0, key="l")
    groups: tuple = ratios((10,), 1, 32, 8, key="g")
    connection: str = choice("series", ("series", "parallel"))
    dummies: int = count(1, 1, 4, key="d")

    # ---- Schematic ---------------------------------------------------------

    @property
    def model(self) -> str:
        return f"{MODEL}_{tag(self.width_um)}"

    def devices(self):
        size = f"L={self.length_um:g}"
        return [f"{name} {first} {second} B {self.model} {size}"
                for name, first, second in self.segment_nets()]

    # ---- Layout ------------------------------------------------------------

    def draw_segment(self, shapes, left):
        """Body under poly.res, a slotted head at each end."""
        width, length = nm(self.width_um), nm(self.length_um)
        licon = rule("res_licon_width")
        shapes.rect("poly", left, -HEAD, left + width, length + HEAD)
        shapes.rect("poly.res", left, 0, left + width, length)
        heads = {}
        for side, start in (("bottom", -LICON_LENGTH), ("top", length)):
            for x in cut_positions(left + LI_ENC, left + width - LI_ENC, licon, SLOT_SPACE):
                shapes.rect("licon", x, start, x + licon, start + LICON_LENGTH)
            li = shapes.rect("li1", left, start - LI_ENC, left + width,
                             start + LICON_LENGTH + LI_ENC)
            cut_array(shapes, "mcon", li, rule("mcon_size"), rule("mcon_space"),
                      MCON_ENC, MCON_ENC)
            heads[side] = shapes.add("met1", li)
        return heads

    def implants(self, shapes, row, inner):
        shapes.add("npc", row.enlarged(NPC_ENC, NPC_ENC))
        urpm = rule("urpm_enc_res")
        shapes.add("urpm", row.enlarged(urpm, urpm))
        shapes.add("psdm", inner)
