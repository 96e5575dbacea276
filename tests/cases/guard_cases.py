# ----------------------------------------------------------------------------
# guard_cases.py          Small layouts for the guard-check tests
# ----------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as kdb

from sislay import tech
from sislay.guard import LAYERS

# ---- Drawing (nm) ----------------------------------------------------------

STRIP = 300                 # source or drain strip beside the gate
ENDCAP = 130
IMPLANT = 125
RING_WIDTH = 410
LICON = 170
LICON_PITCH = 340
LICON_END = 120             # first cut to the end of a side
DNW_OUTSIDE = 400           # n-well ring past the deep n-well edge
DNW_INSIDE = 1030           # n-well ring inside the deep n-well edge


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def rect(layout: kdb.Layout, cell: kdb.Cell, name: str, box: kdb.Box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def write(layout: kdb.Layout, folder, name: str) -> Path:
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def nmos(layout: kdb.Layout, cell: kdb.Cell, x: int, y: int,
         w: int = 2000, l: int = 500) -> kdb.Box:
    """One nMOS finger with its diffusion's lower left corner at x, y; returns the gate."""
    diff = kdb.Box(x, y, x + 2 * STRIP + l, y + w)
    rect(layout, cell, "diff", diff)
    rect(layout, cell, "nsdm", diff.enlarged(IMPLANT, IMPLANT))
    rect(layout, cell, "poly", kdb.Box(x + STRIP, y - ENDCAP, x + STRIP + l, y + w + ENDCAP))
    return kdb.Box(x + STRIP, y, x + STRIP + l, y + w)


def ptap(layout: kdb.Layout, cell: kdb.Cell, box: kdb.Box):
    rect(layout, cell, "tap", box)
    rect(layout, cell, "psdm", box.enlarged(IMPLANT, IMPLANT))


def licons(layout: kdb.Layout, cell: kdb.Cell, side: kdb.Box):
    """A row of cuts along the long direction of one side."""
    along_x = side.width() >= side.height()
    start, stop = (side.left, side.right) if along_x else (side.bottom, side.top)
    middle = side.center().y if along_x else side.center().x
    position = start + LICON_END
    while position + LICON + LICON_END <= stop:
        if along_x:
            cut = kdb.Box(position, middle - LICON // 2, position + LICON, middle + LICON // 2)
        else:
            cut = kdb.Box(middle - LICON // 2, position, middle + LICON // 2, position + LICON)
        rect(layout, cell, "licon", cut)
        position += LICON_PITCH


def ring_sides(inner: kdb.Box, width: int, gap: int = 0) -> list:
    """Four sides around inner; a gap opens the top side near its middle."""
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    sides = [
        kdb.Box(left - width, bottom - width, right + width, bottom),
        kdb.Box(left - width, bottom, left, top),
        kdb.Box(right, bottom, right + width, top),
    ]
    upper = kdb.Box(left - width, top, right + width, top + width)
    if gap:
        middle = upper.center().x // tech.GRID_NM * tech.GRID_NM
        sides += [kdb.Box(upper.left, upper.bottom, middle, upper.top),
                  kdb.Box(middle + gap, upper.bottom, upper.right, upper.top)]
    else:
        sides.append(upper)
    return sides


def tap_ring(layout: kdb.Layout, parent: kdb.Cell, name: str, inner: kdb.Box,
             gap: int = 0, bare_sides: int = 0) -> kdb.Cell:
    """A p-tap ring in a child cell of its own; bare_sides leaves cuts off the first sides."""
    ring = layout.create_cell(name)
    for index, side in enumerate(ring_sides(inner, RING_WIDTH, gap)):
        ptap(layout, ring, side)
        if index >= bare_sides:
            licons(layout, ring, side)
    parent.insert(kdb.CellInstArray(ring.cell_index(), kdb.Trans()))
    return ring


def dnw_ring(layout: kdb.Layout, cell: kdb.Cell, dnwell: kdb.Box, gap: int = 0):
    """A deep n-well with its n-well ring across the deep n-well edge."""
    rect(layout, cell, "dnwell", dnwell)
    inner = dnwell.enlarged(-DNW_INSIDE, -DNW_INSIDE)
    for side in ring_sides(inner, DNW_OUTSIDE + DNW_INSIDE, gap):
        rect(layout, cell, "nwell", side)


def place(parent: kdb.Cell, child: kdb.Cell, x: int, y: int, rotation: int = 0,
          mirror: bool = False):
    parent.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(rotation, mirror, x, y)))


# ---- Tap rings -------------------------------------------------------------


def ringed_pair(layout: kdb.Layout, name: str, gap: int = 0, bare_sides: int = 0,
                ring: bool = True) -> kdb.Cell:
    """Two nMOS fingers with a p-tap ring 0.5 um clear of everything."""
    cell = layout.create_cell(f"diffpair_case_{name}")
    nmos(layout, cell, 0, 0)
    nmos(layout, cell, 2000, 0)
    if ring:
        tap_ring(layout, cell, f"guardring_case_{name}", kdb.Box(-500, -630, 3600, 2630),
                 gap, bare_sides)
    return cell


def ring_closed(folder) -> Path:
    layout = new_layout()
    ringed_pair(layout, "closed")
    return write(layout, folder, "ring_closed")


def ring_gap(folder) -> Path:
    """The closed case opened by one grid step in its top side."""
    layout = new_layout()
    ringed_pair(layout, "gap", gap=tech.GRID_NM)
    return write(layout, folder, "ring_gap")


def ring_missing(folder) -> Path:
    layout = new_layout()
    ringed_pair(layout, "missing", ring=False)
    return write(layout, folder, "ring_missing")


def ring_bare_side(folder) -> Path:
    layout = new_layout()
    ringed_pair(layout, "bare_side", bare_sides=1)
    return write(layout, folder, "ring_bare_side")


def ring_clearance(folder, clearance: int) -> Path:
    """A ring whose lower inner edge lies clearance nm below the gate, or above it if negative."""
    layout = new_layout()
    tag = f"clear{clearance}" if clearance >= 0 else f"poke{-clearance}"
    cell = layout.create_cell(f"diffpair_case_{tag}")
    gate = nmos(layout, cell, 0, 0)
    inner = kdb.Box(-500, gate.bottom - clearance, 1600, 2630)
    tap_ring(layout, cell, f"guardring_case_{tag}", inner)
    return write(layout, folder, f"ring_{tag}")


def placed_twice(folder) -> Path:
    """The closed case placed once plainly and once rotated and mirrored."""
    layout = new_layout()
    pair = ringed_pair(layout, "twice")
    top = layout.create_cell("stage_case_twice")
    place(top, pair, 0, 0)
    place(top, pair, 20000, 0, rotation=1, mirror=True)
    return write(layout, folder, "placed_twice")


def neighbour_ring(folder) -> Path:
    """A guest without a ring placed inside the ring of its host."""
    layout = new_layout()
    host = layout.create_cell("diffpair_case_host")
    nmos(layout, host, 0, 0)
    tap_ring(layout, host, "guardring_case_host", kdb.Box(-500, -630, 12000, 8000))
    guest = layout.create_cell("diffpair_case_guest")
    nmos(layout, guest, 0, 0)
    top = layout.create_cell("stage_case_neighbour")
    place(top, host, 0, 0)
    place(top, guest, 6000, 3000)
    return write(layout, folder, "neighbour_ring")


# ---- Deep n-well -----------------------------------------------------------


def dnw_pair(folder, name: str, gap: int = 0, tap_space: int = 500,
             split: bool = False) -> Path:
    """An nMOS and a p-tap strip tap_space nm to its right, in a deep n-well ring.

    split draws an n-well strip between them, so they sit on two p-well islands.
    """
    layout = new_layout()
    cell = layout.create_cell(f"diffpair_case_{name}")
    dnw_ring(layout, cell, kdb.Box(-4000, -4000, 8000, 6000), gap)
    nmos(layout, cell, 0, 0)
    right = 2 * STRIP + 500
    ptap(layout, cell, kdb.Box(right + tap_space, 0, right + tap_space + 410, 2000))
    if split:
        middle = right + tap_space // 2
        rect(layout, cell, "nwell", kdb.Box(middle - 150, -1000, middle + 150, 3000))
    return write(layout, folder, name)


def dnw_closed(folder) -> Path:
    return dnw_pair(folder, "dnw_closed")


def dnw_gap(folder) -> Path:
    return dnw_pair(folder, "dnw_gap", gap=tech.GRID_NM)


def dnw_tap(folder, space: int) -> Path:
    return dnw_pair(folder, f"dnw_tap{space}", tap_space=space)


def dnw_tap_split(folder) -> Path:
    return dnw_pair(folder, "dnw_tap_split", tap_space=900, split=True)


# ---- Unusable files --------------------------------------------------------


def no_devices(folder) -> Path:
    layout = new_layout()
    cell = layout.create_cell("diffpair_case_empty")
    tap_ring(layout, cell, "guardring_case_empty", kdb.Box(0, 0, 4000, 4000))
    return write(layout, folder, "no_devices")


def no_cells(folder) -> Path:
    return write(new_layout(), folder, "no_cells")


def garbled(folder) -> Path:
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def garbled_body(folder) -> Path:
    """A GDS header followed by random bytes."""
    path = Path(folder) / "garbled_body.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + random.Random(131).randbytes(4096))
    return path


def truncated(folder) -> Path:
    """The closed case cut off after half of its bytes."""
    whole = ring_closed(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path
