# ----------------------------------------------------------------------------
# devices.py              Drawn MOSFET finger rows and tap strips
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay.geometry import Shapes, cut_array
from sislay.tech import rule

# ---- MOSFET row geometry (nm) ----------------------------------------------

STRIP = 300                 # source or drain strip between gates
CONTACT_TO_GATE = (STRIP - rule("licon_size")) // 2
HEAD_GAP = 350              # diffusion edge to the poly head
HEAD_HEIGHT = rule("licon_size") + 2 * rule("poly_enc_licon_one")
STRIP_METAL = 260           # met1 over a strip, wide enough for a via1
MCON_ENC_END = rule("m1_enc_mcon_one")
NPC_ENC_LICON = rule("npc_enc_licon")

assert CONTACT_TO_GATE >= rule("licon_gate_space")
assert STRIP >= rule("diff_ext_gate")
assert HEAD_GAP >= rule("poly_endcap") + rule("poly_space")


@dataclass(frozen=True)
class Gate:
    net: str
    side: str               # "top" or "bottom": where its poly head lies


@dataclass
class Row:
    """What a drawn row offers to the routing around it."""
    strip_x: list           # centre of each strip
    gate_x: list            # (left, right) of each gate
    head_y: dict            # side -> (bottom, top) of the licon row in the heads
    strip_metal: list       # met1 box over each strip
    head_li: list           # (net, side, li1 box) of each head run
    diff: kdb.Box


def head_runs(gates: list) -> list:
    """Consecutive gates on one net and side share one poly head."""
    runs = []
    for index, gate in enumerate(gates):
        if runs and runs[-1][1] == gate and runs[-1][0][-1] == index - 1:
            runs[-1][0].append(index)
        else:
            runs.append(([index], gate))
    return runs


def mos_row(shapes: Shapes, device: str, w: int, l: int, gates: list, strips: list) -> Row:
    """Draw fingers of one device type side by side on one diffusion.

    strips holds the net of each strip, one more than gates. The row's lower left
    diffusion corner is at 0, 0.
    """
    if len(strips) != len(gates) + 1:
        raise ValueError("a row needs one strip more than gates")
    pitch = STRIP + l
    width = len(strips) * STRIP + len(gates) * l
    diff = shapes.rect("diff", 0, 0, width, w)
    enc = rule("implant_enc_diff")
    implant = "nsdm" if device == "nfet" else "psdm"
    shapes.rect(implant, -enc, -enc, width + enc, w + enc)
    if device == "pfet":
        well = rule("nwell_enc_pdiff")
        shapes.rect("nwell", -well, -well, width + well, w + well)

    # source and drain strips
    strip_x, strip_metal = [], []
    licon = rule("licon_size")
    for index in range(len(strips)):
        left = index * pitch
        centre = left + STRIP // 2
        strip_x.append(centre)
        column = kdb.Box(centre - licon // 2, 0, centre + licon // 2, w)
        cuts = cut_array(shapes, "licon", column, licon, rule("licon_space"),
                         0, rule("diff_enc_licon_one"))
        bottom = min(cut.bottom for cut in cuts) - rule("li_enc_licon_one")
        top = max(cut.top for cut in cuts) + rule("li_enc_licon_one")
        li = shapes.rect("li1", centre - licon // 2, bottom, centre + licon // 2, top)
        mcons = cut_array(shapes, "mcon", li, rule("mcon_size"), rule("mcon_space"), 0, 0)
        low = min(cut.bottom for cut in mcons) - MCON_ENC_END
        high = max(cut.top for cut in mcons) + MCON_ENC_END
        strip_metal.append(shapes.rect("met1", centre - STRIP_METAL // 2, low,
                                       centre + STRIP_METAL // 2, high))

    # gates
    gate_x = []
    for index in range(len(gates)):
        left = index * pitch + STRIP
        gate_x.append((left, left + l))
        shapes.rect("poly", left, -rule("poly_endcap"), left + l, w + rule("poly_endcap"))

    # poly heads, one per run of gates on the same net and side
    head_y = {
        "top": (w + HEAD_GAP + rule("poly_enc_licon_one"),
                w + HEAD_GAP + rule("poly_enc_licon_one") + licon),
        "bottom": (-HEAD_GAP - rule("poly_enc_licon_one") - licon,
                   -HEAD_GAP - rule("poly_enc_licon_one")),
    }
    head_li = []
    npc_span = {}
    for members, gate in head_runs(gates):
        left = gate_x[members[0]][0]
        right = gate_x[members[-1]][1]
        need = licon + 2 * rule("poly_enc_licon")
        if right - left < need:
            grow = (need - (right - left) + 9) // 10 * 5
            left, right = left - grow, right + grow
        low, high = head_y[gate.side]
        bar = shapes.rect("poly", left, low - rule("poly_enc_licon_one"),
                          right, high + rule("poly_enc_licon_one"))
        for index in members:
            gl, gr = gate_x[index]
            if gate.side == "top":
                shapes.rect("poly", gl, w, gr, bar.bottom)
            else:
                shapes.rect("poly", gl, bar.top, gr, 0)
        cuts = cut_array(shapes, "licon", bar, licon, rule("licon_space"),
                         rule("poly_enc_licon"), rule("poly_enc_licon_one"))
        li_left = min(cut.left for cut in cuts) - rule("li_enc_licon_one")
        li_right = max(cut.right for cut in cuts) + rule("li_enc_licon_one")
        head_li.append((gate.net, gate.side, shapes.rect("li1", li_left, low, li_right, high)))
        span = npc_span.get(gate.side, kdb.Box())
        for cut in cuts:
            span += cut
        npc_span[gate.side] = span

    # one npc bar over the poly contacts of each side
    for side, span in npc_span.items():
        grow = NPC_ENC_LICON
        shapes.rect("npc", span.left - grow, span.bottom - grow, span.right + grow, span.top + grow)

    return Row(strip_x, gate_x, head_y, strip_metal, head_li, diff)


def tie_heads(shapes: Shapes, row: Row, net: str):
    """Join each poly head of net to the strips on both sides of it on met1.

    Dummies tied this way have gate, drain and source on one net.
    """
    mcon = rule("mcon_size")
    enclosure = rule("m1_enc_mcon_one")
    for head_net, _, box in row.head_li:
        if head_net != net:
            continue
        centre = box.center()
        first = max(x for x in row.strip_x if x < box.left)
        last = min(x for x in row.strip_x if x > box.right)
        shapes.rect("mcon", centre.x - mcon // 2, centre.y - mcon // 2,
                    centre.x + mcon // 2, centre.y + mcon // 2)
        shapes.rect("met1", first - STRIP_METAL // 2, centre.y - mcon // 2 - enclosure,
                    last + STRIP_METAL // 2, centre.y + mcon // 2 + enclosure)


# ---- Tap strips ------------------------------------------------------------

TAP_WIDTH = rule("licon_size") + 2 * rule("tap_enc_licon_one")


def tap_strip(shapes: Shapes, kind: str, box: kdb.Box, contacts: kdb.Box = None) -> None:
    """A contacted tap with li1 and met1 over it.

    kind is "ptap" (p+ in p-well or substrate) or "ntap" (n+ in an n-well).
    contacts, if given, is the part of the box that may hold cuts.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap kind {kind!r}: must be ptap or ntap")
    shapes.add("tap", box)
    enc = rule("implant_enc_diff")
    shapes.add("psdm" if kind == "ptap" else "nsdm", box.enlarged(enc, enc))
    if kind == "ntap":
        well = rule("nwell_enc_ntap")
        shapes.add("nwell", box.enlarged(well, well))
    shapes.add("li1", box)
    shapes.add("met1", box)
    room = contacts if contacts is not None else box
    along_x = box.width() >= box.height()
    across = rule("tap_enc_licon_one")
    licon_enc = (40, across) if along_x else (across, 40)
    cut_array(shapes, "licon", room, rule("licon_size"), rule("licon_space"), *licon_enc)
    mcon_enc = (30, rule("m1_enc_mcon_one")) if not along_x else (rule("m1_enc_mcon_one"), 30)
    cut_array(shapes, "mcon", room, rule("mcon_size"), rule("mcon_space"), *mcon_enc)
