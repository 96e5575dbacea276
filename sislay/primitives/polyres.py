# ----------------------------------------------------------------------------
# polyres.py              res_generic_po segment array in a p-tap ring
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from sislay.cell import choice, count, length_um, ratios
from sislay.geometry import cut_array, cut_positions
from sislay.primitives.resistor import LI_ENC, MCON_ENC, SegmentRow
from sislay.tech import nm, rule

MODEL = "sky130_fd_pr__res_generic_po"
WIDTH_UM = (0.33, 10.0)

# ---- Segment geometry (nm) -------------------------------------------------

LICON = rule("licon_size")
LICON_SPACE = rule("licon_space")
# The model leaves the contacts out, and Magic takes 152 Ohm for each. Three
# rows of licon hold a 1 um head to about 25 Ohm.
HEAD_ROWS = 3
CONTACTS = HEAD_ROWS * LICON + (HEAD_ROWS - 1) * LICON_SPACE
# The licon rows stand back from the marker by the npc enclosure, so the npc
# bar over them ends at the body and Magic's mrp1 is exactly the marker.
MARKER_GAP = rule("npc_enc_licon")
END_ENC = rule("poly_enc_licon_one")
HEAD = MARKER_GAP + CONTACTS + END_ENC

assert nm(WIDTH_UM[0]) == rule("polyres_width")
assert nm(WIDTH_UM[0]) >= LICON + 2 * max(LI_ENC, rule("poly_enc_licon_one"))
assert END_ENC >= LI_ENC
assert MARKER_GAP >= LI_ENC


@dataclass(frozen=True)
class PolyRes(SegmentRow):
    """res_generic_po segments side by side, joined into groups.

    The body is plain n+ poly under poly.res, with no rpm or urpm, and has no
    body terminal. Dummies have both heads on B.
    """

    prefix = "polyres"
    head_length = HEAD
    width_um: float = length_um(1.0, *WIDTH_UM, key="w")
    length_um: float = length_um(4.0, 1.0, 100.0, key="l")
    groups: tuple = ratios((1,), 1, 32, 8, key="g")
    connection: str = choice("series", ("series", "parallel"))
    dummies: int = count(1, 1, 4, key="d")

    # ---- Schematic ---------------------------------------------------------

    def devices(self):
        size = f"W={self.width_um:g} L={self.length_um:g}"
        return [f"{name} {first} {second} {MODEL} {size}"
                for name, first, second in self.segment_nets()]

    # ---- Layout ------------------------------------------------------------

    def contact_rows(self) -> dict:
        """(bottom, top) of the licon rows in each head."""
        length = nm(self.length_um)
        pitch = LICON + LICON_SPACE
        rows = {"bottom": [], "top": []}
        for row in range(HEAD_ROWS):
            low = -MARKER_GAP - LICON - row * pitch
            rows["bottom"].append((low, low + LICON))
            high = length + MARKER_GAP + LICON + row * pitch
            rows["top"].append((high - LICON, high))
        return rows

    def draw_segment(self, shapes, left):
        """Body under poly.res, a head of licon rows at each end."""
        width, length = nm(self.width_um), nm(self.length_um)
        shapes.rect("poly", left, -HEAD, left + width, length + HEAD)
        shapes.rect("poly.res", left, 0, left + width, length)
        heads = {}
        for side, rows in self.contact_rows().items():
            for x in cut_positions(left + LI_ENC, left + width - LI_ENC, LICON, LICON_SPACE):
                for low, high in rows:
                    shapes.rect("licon", x, low, x + LICON, high)
            low = min(bottom for bottom, _ in rows) - LI_ENC
            high = max(top for _, top in rows) + LI_ENC
            li = shapes.rect("li1", left, low, left + width, high)
            cut_array(shapes, "mcon", li, rule("mcon_size"), rule("mcon_space"),
                      MCON_ENC, MCON_ENC)
            heads[side] = shapes.add("met1", li)
        return heads

    def implants(self, shapes, row, inner):
        """One npc bar over each row of heads, none over the bodies."""
        cuts = shapes.bbox(["licon"])
        grow = rule("npc_enc_licon")
        for rows in self.contact_rows().values():
            low = min(bottom for bottom, _ in rows)
            high = max(top for _, top in rows)
            shapes.rect("npc", cuts.left - grow, low - grow, cuts.right + grow, high + grow)
