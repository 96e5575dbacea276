# ----------------------------------------------------------------------------
# mim.py                  Common-centroid cap_mim_m3_1 unit array
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from sislay import tech
from sislay.cell import Cell, Port, choice, count, length_um, ratios
from sislay.geometry import Shapes, cut_array
from sislay.primitives.guard_ring import ring_around
from sislay.primitives.mirror import interleave
from sislay.tech import rule

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "DUM"

# Unit: capm with its met3 bottom plate around it and a met4 top plate over it
PLATE = rule("m3_enc_capm")
PLATE_GAP = rule("plate_space")                 # bottom plate to bottom plate
VIA3_INSET = rule("capm_enc_via3") + rule("m4_enc_via3")

# Channel between two rows: met3 tracks of the lower row's top plates, then
# the upper row's bottom-plate tabs down to met2 tracks
TRACK3_WIDTH = rule("via3_size") + 2 * rule("m3_enc_via3_one")     # 0.38
TRACK3_PITCH = TRACK3_WIDTH + rule("m3_space")
TRACK2_WIDTH = rule("via2_size") + 2 * rule("m2_enc_via2")         # 0.28
TRACK2_PITCH = TRACK2_WIDTH + rule("m2_space") + 2 * tech.GRID_NM
TAB3 = rule("via2_size") + 2 * rule("m3_enc_via2_one")             # bottom-plate tab width
TAB4 = rule("via3_size") + 2 * rule("m4_enc_via3")                 # top-plate tab width
SPINE4 = 400
SPINE1 = 300
SPINE_GAP = 2000            # array edge to the first spine


def common_centroid(counts: list, rows: int, columns: int) -> dict:
    """Grid position -> group, each group point-symmetric about the array centre.

    Positions are paired with their mirror through the centre and handed out
    from the centre outwards, interleaved by group. A group with an odd count
    takes the centre position, so one at most may have one, and only on a grid
    with a centre. Positions left over are dummies (group -1).
    """
    cells = rows * columns
    if sum(counts) > cells:
        raise ValueError(f"{sum(counts)} units do not fit a {rows} x {columns} grid")
    odd = [group for group, total in enumerate(counts) if total % 2]
    has_centre = cells % 2 == 1
    if len(odd) > 1 or (odd and not has_centre):
        raise ValueError(
            f"groups {counts} cannot be placed in common centroid on a {rows} x {columns} "
            f"grid: {len(odd)} group(s) with an odd count, and the grid has "
            f"{'one centre position' if has_centre else 'no centre position'}")
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                distance = math.hypot(row - centre[0], column - centre[1])
                angle = math.atan2(row - centre[0], column - centre[1])
                pairs.append((round(distance, 9), angle, (row, column), mirror))
    pairs.sort()
    placed = {}
    remaining = sum(total // 2 for total in counts)
    if odd:
        placed[(rows // 2, columns // 2)] = odd[0]
    order = interleave([total // 2 for total in counts])
    for index, (_, _, first, second) in enumerate(pairs):
        group = order[index] if index < remaining else -1
        placed[first] = placed[second] = group
    if has_centre and not odd:
        placed[(rows // 2, columns // 2)] = -1
    return placed


def mirrored_centroid(counts: list, rows: int, columns: int) -> dict:
    """Grid position -> group, each group point-symmetric about the array centre
    and group i the left-right mirror of group n+1-i.

    Positions are dealt in fours, a position, its mirror through the centre and
    its two mirrors across the centre lines, from the centre outwards and
    interleaved by pair: the first group of the pair takes the position and its
    mirror through the centre, the second the other two. A pair's groups must
    therefore have equal, even counts, and the grid must be even or odd on both
    sides. On an odd grid the centre row and the centre column hold no fours.
    Where the fours run short, the pair with the fewest units takes, at each
    distance from the centre, two positions on the centre column for one group
    and two on the centre row for the other, which group taking the column
    alternating from one distance to the next. This pair's groups are then not
    mirrors of one another, but each holds its share of column and row.
    Positions left over are dummies (group -1).
    """
    total = len(counts)
    half = total // 2
    if total % 2 or any(counts[group] != counts[total - 1 - group] for group in range(half)):
        raise ValueError(f"groups {counts} cannot be placed mirrored: the list must hold pairs "
                         f"of equal count, reading the same from both ends")
    if any(units % 2 for units in counts):
        raise ValueError(f"groups {counts} cannot be placed mirrored: every count must be even")
    if rows % 2 != columns % 2:
        raise ValueError(f"groups {counts} cannot be placed mirrored on a {rows} x {columns} "
                         f"grid: rows and columns must be both even or both odd")
    if sum(counts) > rows * columns:
        raise ValueError(f"{sum(counts)} units do not fit a {rows} x {columns} grid")

    # fours, by the lower left position of each
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    fours = []
    for row in range(rows // 2):
        for column in range(columns // 2):
            distance = math.hypot(row - centre[0], column - centre[1])
            angle = math.atan2(row - centre[0], column - centre[1])
            fours.append((round(distance, 9), angle, (row, column)))
    fours.sort()

    # centre column and row of an odd grid, innermost first
    needed = [counts[group] // 2 for group in range(half)]
    short = sum(needed) - len(fours)
    crosses = min(rows, columns) // 2 if rows % 2 else 0
    if short > crosses:
        raise ValueError(f"groups {counts} cannot be placed mirrored on a {rows} x {columns} "
                         f"grid: {len(fours) + crosses} places for {sum(needed)} pairs of units")
    placed = {}
    middle = (rows // 2, columns // 2)
    distance = 1
    for group in sorted(range(half), key=lambda group: (counts[group], group)):
        while short > 0 and needed[group] > 0:
            column, row = group, total - 1 - group
            if needed[group] % 2 == 0:
                column, row = row, column
            placed[middle[0] - distance, middle[1]] = column
            placed[middle[0] + distance, middle[1]] = column
            placed[middle[0], middle[1] - distance] = row
            placed[middle[0], middle[1] + distance] = row
            needed[group] -= 1
            short -= 1
            distance += 1

    order = interleave(needed)
    for index, (_, _, (row, column)) in enumerate(fours):
        group = order[index] if index < len(order) else -1
        partner = total - 1 - group if group >= 0 else -1
        placed[row, column] = placed[rows - 1 - row, columns - 1 - column] = group
        placed[row, columns - 1 - column] = placed[rows - 1 - row, column] = partner
    for row in range(rows):
        for column in range(columns):
            placed.setdefault((row, column), -1)
    return placed


PLACEMENTS = {"centroid": common_centroid, "mirrored": mirrored_centroid}


@dataclass(frozen=True)
class MimArray(Cell):
    """Unit capacitors in groups, common centroid, inside one ring of dummy units.

    Group g has its top plates on TOPg (met4 spine at the left) and its bottom
    plates on BOTg (met1 spine at the right). Dummy units have both plates on
    DUM, whose bottom spine lies next to the array and whose top spine lies
    outermost. Each unit's top plate is reached through its own via3 array.

    Placement "centroid" interleaves every group on its own (common_centroid).
    Placement "mirrored" makes group i the left-right mirror of group n+1-i, so
    that the two halves of a differential pair of capacitors see alike
    neighbours and wiring (mirrored_centroid). Each group keeps its centroid at
    the centre in both. The mirrored placement gives up any group list that is
    not symmetric with even counts, and on an odd grid its smallest pair may be
    placed on the centre row and column rather than mirrored. Its cell names end
    in _mirrored.
    """

    prefix = "mimarray"
    unit_w_um: float = length_um(5.0, 1.0, 30.0, key="w")
    unit_l_um: float = length_um(5.0, 1.0, 30.0, key="l")
    groups: tuple = ratios((8, 24, 8, 24), 1, 256, 8, key="g")
    rows: int = count(8, 1, 16, key="r")
    columns: int = count(8, 1, 16, key="c")
    placement: str = choice("centroid", tuple(PLACEMENTS))

    @property
    def name(self) -> str:
        # arrays of the default placement keep the names they had before it existed
        return super().name.removesuffix("_centroid")

    def check(self):
        try:
            self.place()
        except ValueError as error:
            raise ValueError(f"MimArray.groups = {self.groups!r}: {error}") from None

    def place(self) -> dict:
        return PLACEMENTS[self.placement](list(self.groups), self.rows, self.columns)

    # ---- Schematic ---------------------------------------------------------

    def nets(self) -> list:
        return [(f"TOP{index}", f"BOT{index}") for index in range(1, len(self.groups) + 1)]

    def ports(self):
        names = [name for pair in self.nets() for name in pair]
        return (*names, DUMMY, "B")

    def dummies(self) -> int:
        return (self.rows + 2) * (self.columns + 2) - sum(self.groups)

    def devices(self):
        size = f"W={self.unit_w_um:g} L={self.unit_l_um:g}"
        lines = [f"XC{index} {top} {bottom} {MODEL} {size} m={total}"
                 for index, ((top, bottom), total) in enumerate(zip(self.nets(), self.groups), 1)]
        lines.append(f"XCDUMMY {DUMMY} {DUMMY} {MODEL} {size} m={self.dummies()}")
        return lines

    # ---- Layout ------------------------------------------------------------

    def draw(self):
        shapes = Shapes()
        w, l = tech.nm(self.unit_w_um), tech.nm(self.unit_l_um)
        rows, columns = self.rows + 2, self.columns + 2
        inner = self.place()
        nets = self.nets() + [(DUMMY, DUMMY)]
        group_of = {}
        for row in range(rows):
            for column in range(columns):
                group = inner.get((row - 1, column - 1), -1)
                group_of[row, column] = group if group >= 0 else len(nets) - 1

        # channel above each row: top tracks low, bottom tracks high. The dummy net's
        # bottom track lies in the middle of the others, which stand in mirrored order
        # on either side (BOT2, BOT1, DUM, BOT4, BOT3 from the deepest), so that the
        # first and the last group both run beside it, and the second and the last
        # but one at the two ends. Its top track lies beside the first group's and its
        # top spine outermost, beside the last group's. The top tracks stay in group
        # order: mirrored, they would put the second and the last but one group at the
        # two edges of the channel, where one's tabs cross every other track and the
        # other's none.
        top_nets = sorted({nets[group][0] for group in group_of.values()},
                          key=lambda net: (net != DUMMY, net))
        named = sorted({nets[group][1] for group in group_of.values()} - {DUMMY})
        half = len(named) // 2
        bottom_nets = named[:half][::-1] + [DUMMY] + named[half:][::-1]
        spine_order = [DUMMY, *named]
        top_zone = PLATE_GAP + len(top_nets) * TRACK3_PITCH
        channel = top_zone + PLATE_GAP + len(bottom_nets) * TRACK2_PITCH + TRACK2_PITCH
        pitch_x = w + 2 * PLATE + PLATE_GAP
        pitch_y = l + 2 * PLATE + channel
        bottom_channel = PLATE_GAP + len(bottom_nets) * TRACK2_PITCH + TRACK2_PITCH

        def top_track_y(row, net):
            """Centre of a top-plate track in the channel above a row."""
            plate_top = row * pitch_y + l + PLATE
            return plate_top + PLATE_GAP + top_nets.index(net) * TRACK3_PITCH + TRACK3_WIDTH // 2

        def bottom_track_y(row, net):
            """Centre of a bottom-plate track in the channel below a row."""
            plate_bottom = row * pitch_y - PLATE
            depth = (len(bottom_nets) - bottom_nets.index(net)) * TRACK2_PITCH
            return plate_bottom - depth

        # units
        tracks_top, tracks_bottom = {}, {}
        for (row, column), group in group_of.items():
            top, bottom = nets[group]
            x, y = column * pitch_x, row * pitch_y
            capm = shapes.rect("capm", x, y, x + w, y + l)
            shapes.add("met3", capm.enlarged(PLATE, PLATE))
            shapes.add("met4", capm)
            cut_array(shapes, "via3", capm.enlarged(-VIA3_INSET, -VIA3_INSET),
                      rule("via3_size"), rule("via3_space"))
            centre = x + w // 2 - (w // 2) % tech.GRID_NM

            # top plate up to its track on met3
            ty = top_track_y(row, top)
            shapes.rect("met4", centre - TAB4 // 2, y + l - TAB4, centre + TAB4 // 2,
                        ty + TAB4 // 2)
            half = rule("via3_size") // 2
            shapes.rect("via3", centre - half, ty - half, centre + half, ty + half)
            tracks_top.setdefault((row, top), []).append(centre)

            # bottom plate down to its track on met2
            by = bottom_track_y(row, bottom)
            shapes.rect("met3", centre - TAB3 // 2, by - TAB3 // 2, centre + TAB3 // 2, y - PLATE)
            half = rule("via2_size") // 2
            shapes.rect("via2", centre - half, by - half, centre + half, by + half)
            tracks_bottom.setdefault((row, bottom), []).append(centre)

        # spines: top nets on met4 at the left, bottom nets on met1 at the right
        left = -PLATE - SPINE_GAP
        right = (columns - 1) * pitch_x + w + PLATE + SPINE_GAP
        top_spines = [*top_nets[1:], DUMMY]
        spine_x = {net: left - index * (SPINE4 + rule("m4_space") + 100)
                   for index, net in enumerate(top_spines)}
        bottom_x = {net: right + index * (SPINE1 + rule("m1_space") + 100)
                    for index, net in enumerate(spine_order)}
        low = bottom_track_y(0, bottom_nets[0]) - TRACK2_PITCH
        high = top_track_y(rows - 1, top_nets[-1]) + TRACK3_PITCH
        spines = {}
        for net, x in spine_x.items():
            spines["top", net] = shapes.rect("met4", x - SPINE4 // 2, low, x + SPINE4 // 2, high)
        for net, x in bottom_x.items():
            spines["bottom", net] = shapes.rect("met1", x - SPINE1 // 2, low, x + SPINE1 // 2, high)

        # tracks, from their units to the spines
        for (row, net), xs in tracks_top.items():
            y = top_track_y(row, net)
            x = spine_x[net]
            shapes.rect("met3", x - TRACK3_WIDTH // 2, y - TRACK3_WIDTH // 2,
                        max(xs) + TRACK3_WIDTH // 2, y + TRACK3_WIDTH // 2)
            half = rule("via3_size") // 2
            shapes.rect("via3", x - half, y - half, x + half, y + half)
            shapes.rect("met4", x - SPINE4 // 2, y - TAB4 // 2, x + SPINE4 // 2, y + TAB4 // 2)
        for (row, net), xs in tracks_bottom.items():
            y = bottom_track_y(row, net)
            x = bottom_x[net]
            shapes.rect("met2", min(xs) - TRACK2_WIDTH // 2 - 45, y - TRACK2_WIDTH // 2,
                        x + 180, y + TRACK2_WIDTH // 2)
            for centre in xs:
                shapes.rect("met2", centre - TRACK2_WIDTH // 2 - 45, y - TRACK2_WIDTH // 2,
                            centre + TRACK2_WIDTH // 2 + 45, y + TRACK2_WIDTH // 2)
            self._via1(shapes, x, y)

        # the dummy net's two spines, joined below the array
        y = bottom_track_y(0, DUMMY)
        x = spine_x[DUMMY]
        reach = rule("via2_size") // 2 + rule("m2_enc_via2_one")
        shapes.rect("met2", x - reach, y - TRACK2_WIDTH // 2, bottom_x[DUMMY] + 180,
                    y + TRACK2_WIDTH // 2)
        half = rule("via2_size") // 2
        shapes.rect("via2", x - half, y - half, x + half, y + half)
        pad = 250                   # met3 minimum area, 0.24 um2
        shapes.rect("met3", x - pad, y - pad, x + pad, y + pad)
        shapes.rect("met4", x - SPINE4 // 2, y - TAB4 // 2, x + SPINE4 // 2, y + TAB4 // 2)
        half = rule("via3_size") // 2
        shapes.rect("via3", x - half, y - half, x + half, y + half)

        ring, inner_box, ring_top = ring_around(shapes, "nfet")
        ports = []
        for top, bottom in self.nets():
            ports += [Port(top, "met4", spines["top", top]),
                      Port(bottom, "met1", spines["bottom", bottom])]
        ports += [Port(DUMMY, "met4", spines["top", DUMMY]), Port("B", "met1", ring_top, "GROUND")]
        return shapes, [(ring, inner_box.left, inner_box.bottom)], ports

    @staticmethod
    def _via1(shapes: Shapes, x: int, y: int):
        half = rule("via_size") // 2
        shapes.rect("via", x - half, y - half, x + half, y + half)
        enc, one = rule("m1_enc_via"), rule("m1_enc_via_one")
        shapes.rect("met1", x - half - enc, y - half - one, x + half + enc, y + half + one)
        shapes.rect("met2", x - half - one, y - half - enc, x + half + one, y + half + enc)
