# ----------------------------------------------------------------------------
# pnp.py                  Common-centroid pnp_05v5 array, ratio 1:8
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from sislay import tech
from sislay.cell import Cell, Port, choice, count
from sislay.geometry import Shapes, cut_array, via_pad
from sislay.primitives.guard_ring import ring_around
from sislay.tech import rule

# ---- Devices ---------------------------------------------------------------

PNP_MODELS = {
    "W3p40L3p40": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
    "W0p68L0p68": "sky130_fd_pr__pnp_05v5_W0p68L0p68",
}
EMITTER_NM = {"W3p40L3p40": 3400, "W0p68L0p68": 680}

# ---- Unit geometry (nm) ----------------------------------------------------

# Magic extracts a model-named PNP only for an emitter of exactly the named area in
# an n-well under the pnp marker. The rings follow the kit's units, because the
# models' base-collector capacitance assumes their n-well (5.17 um square around
# the 3.4 um emitter, 2.45 um around the 0.68 um one).
EMITTER_TO_BASE = 345       # emitter to the n-tap ring
BASE_WIDTH = 360
WELL_ENC_BASE = rule("nwell_enc_ntap")
WELL_TO_COLLECTOR = 130     # Magic's p-tap to n-well spacing
COLLECTOR_WIDTH = (rule("nwell_space") - 2 * WELL_TO_COLLECTOR) // 2
WELL_ENC_EMITTER = EMITTER_TO_BASE + BASE_WIDTH + WELL_ENC_BASE
CORNER_CLEAR = 120          # ring contacts to the ring's inner corner

IMPLANT_ENC = rule("implant_enc_diff")
LICON = rule("licon_size")
MCON = rule("mcon_size")

# ---- Routing (nm) ----------------------------------------------------------

BUS = tech.RULES["via_size"].nm + 2 * tech.RULES["m2_enc_via"].nm
BUS_PITCH = BUS + tech.RULES["m2_space"].nm
VIA_REACH = tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via_one"].nm
STRAP = 2 * (tech.RULES["via_size"].nm // 2 + tech.RULES["m1_enc_via"].nm)
STRAP_GAP = 300             # between the straps and to the collector grid
EMITTER_TRACK = BUS_PITCH   # the eight's tracks above and below the unit centre


def ring_sides(outer: kdb.Box, width: int) -> dict:
    """Four sides of a ring inside outer; the top and bottom hold the corners."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    return {
        "bottom": kdb.Box(left, bottom, right, bottom + width),
        "top": kdb.Box(left, top - width, right, top),
        "left": kdb.Box(left, bottom + width, left + width, top - width),
        "right": kdb.Box(right - width, bottom + width, right, top - width),
    }


def contacted_ring(shapes: Shapes, implant: str, outer: kdb.Box, width: int):
    """A closed tap ring with licon, li1, mcon and met1 over all of it."""
    clear = width + CORNER_CLEAR
    for name, box in ring_sides(outer, width).items():
        for layer in ("tap", "li1", "met1"):
            shapes.add(layer, box)
        shapes.add(implant, box.enlarged(IMPLANT_ENC, IMPLANT_ENC))
        if name in ("bottom", "top"):
            room = kdb.Box(outer.left + clear, box.bottom, outer.right - clear, box.top)
        else:
            room = kdb.Box(box.left, outer.bottom + clear, box.right, outer.top - clear)
        cut_array(shapes, "licon", room, LICON, rule("licon_space"))
        cut_array(shapes, "mcon", room, MCON, rule("mcon_space"))


def pnp_unit(shapes: Shapes, emitter: int, x: int, y: int) -> kdb.Box:
    """One PNP centred on (x, y): emitter, n-well base, p-tap collector ring, marker.

    Returns the outer edge of the collector ring.
    """
    half = emitter // 2

    # emitter
    box = kdb.Box(x - half, y - half, x + half, y + half)
    shapes.add("diff", box)
    shapes.add("psdm", box.enlarged(IMPLANT_ENC, IMPLANT_ENC))
    enc = rule("diff_enc_licon_one")
    cut_array(shapes, "licon", box, LICON, rule("licon_space"), enc, enc)
    shapes.add("li1", box)
    cut_array(shapes, "mcon", box, MCON, rule("mcon_space"))
    reach_x = max(half, VIA_REACH)
    reach_y = max(half, EMITTER_TRACK + BUS // 2)
    shapes.rect("met1", x - reach_x, y - reach_y, x + reach_x, y + reach_y)

    # base: n-well and its n-tap ring
    base = box.enlarged(EMITTER_TO_BASE + BASE_WIDTH, EMITTER_TO_BASE + BASE_WIDTH)
    contacted_ring(shapes, "nsdm", base, BASE_WIDTH)
    well = box.enlarged(WELL_ENC_EMITTER, WELL_ENC_EMITTER)
    shapes.add("nwell", well)

    # collector ring and marker
    grow = WELL_TO_COLLECTOR + COLLECTOR_WIDTH
    outer = well.enlarged(grow, grow)
    contacted_ring(shapes, "psdm", outer, COLLECTOR_WIDTH)
    shapes.add("pnp", outer)
    return outer


@dataclass(frozen=True)
class PnpArray(Cell):
    """Nine pnp_05v5 units in a 3 x 3 grid: Q1 in the centre, the eight Q8 around it.

    Each unit has its own n-tap base ring inside its n-well and a p-tap collector
    ring. The units sit at the n-well spacing, so neighbouring collector rings merge
    into one grid under the pnp marker. A closed p-tap guard ring outside the marker
    is joined to the grid on li1 and met1 at top and bottom, so the collector is the
    guard ring's net.
    """

    prefix = "pnparray"
    emitter: str = choice("W3p40L3p40", tuple(PNP_MODELS))
    ratio: int = count(8, 8, 8, key="r")

    # ---- Schematic ---------------------------------------------------------

    def ports(self):
        return ("E1", "E8", "B", "C")

    def devices(self):
        model = PNP_MODELS[self.emitter]
        return [f"XQ1 C B E1 {model}",
                f"XQ8 C B E8 {model} m={self.ratio}"]

    # ---- Layout ------------------------------------------------------------

    def draw(self):
        shapes = Shapes()
        emitter = EMITTER_NM[self.emitter]
        pitch = emitter + 2 * (WELL_ENC_EMITTER + WELL_TO_COLLECTOR + COLLECTOR_WIDTH)

        # units, the centre one alone on E1
        grid = kdb.Box()
        for row in range(3):
            for column in range(3):
                grid += pnp_unit(shapes, emitter, column * pitch, row * pitch)

        # tracks on met2: base and the eight in every row, E1 through the centre
        base_offset = emitter // 2 + EMITTER_TO_BASE + BASE_WIDTH // 2
        tracks = {"E1": [pitch]}
        tracks["E8"] = [row * pitch + side * EMITTER_TRACK for row in range(3) for side in (-1, 1)]
        tracks["B"] = [row * pitch + side * base_offset for row in range(3) for side in (-1, 1)]

        # emitters and bases up to their tracks
        for row in range(3):
            for column in range(3):
                x, y = column * pitch, row * pitch
                if (column, row) == (1, 1):
                    via_pad(shapes, "met1", "met2", x, y)
                else:
                    for side in (-1, 1):
                        via_pad(shapes, "met1", "met2", x, y + side * EMITTER_TRACK)
                for side in (-1, 1):
                    via_pad(shapes, "met1", "met2", x, y + side * base_offset)

        # straps on met1 at both sides: the eight inside, the base outside
        inner_x = STRAP_GAP + STRAP // 2
        outer_x = inner_x + STRAP + STRAP_GAP
        strap_x = {"E8": (grid.left - inner_x, grid.right + inner_x),
                   "B": (grid.left - outer_x, grid.right + outer_x)}
        for net, xs in strap_x.items():
            low, high = min(tracks[net]) - VIA_REACH, max(tracks[net]) + VIA_REACH
            for x in xs:
                shapes.rect("met1", x - STRAP // 2, low, x + STRAP // 2, high)
                for y in tracks[net]:
                    via_pad(shapes, "met1", "met2", x, y, vertical=("met1",))
        buses = {}
        for net, ys in tracks.items():
            left, right = strap_x.get(net, strap_x["E8"])
            for y in ys:
                buses[net, y] = shapes.rect("met2", left - VIA_REACH, y - BUS // 2,
                                            right + VIA_REACH, y + BUS // 2)

        # p-tap guard ring, joined to the collector grid at top and bottom
        ring, inner, ring_top = ring_around(shapes, "nfet")
        for low, high in ((inner.bottom, grid.bottom), (grid.top, inner.top)):
            for layer in ("li1", "met1"):
                shapes.rect(layer, grid.left, low, grid.right, high)

        # one p implant from the grid to the ring, as two would sit too close
        for box in (kdb.Box(inner.left, inner.bottom, inner.right, grid.bottom),
                    kdb.Box(inner.left, grid.top, inner.right, inner.top),
                    kdb.Box(inner.left, grid.bottom, grid.left, grid.top),
                    kdb.Box(grid.right, grid.bottom, inner.right, grid.top)):
            shapes.add("psdm", box)

        ports = [Port("E1", "met2", buses["E1", pitch]),
                 Port("E8", "met2", buses["E8", pitch + EMITTER_TRACK]),
                 Port("B", "met2", buses["B", pitch + base_offset]),
                 Port("C", "met1", ring_top, "GROUND")]
        return shapes, [(ring, inner.left, inner.bottom)], ports
