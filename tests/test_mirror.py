# ----------------------------------------------------------------------------
# test_mirror.py          Current mirror taps, schematic and layout
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as kdb
import pytest

from sislay import tech
from sislay.cell import Cell, drawing
from sislay.devices import STRIP, TAP_WIDTH
from sislay.gallery import CELLS
from sislay.geometry import Shapes
from sislay.guard import far_diffusions
from sislay.primitives import CurrentMirror, DnwRing
from sislay.primitives import mirror as mirror_module
from sislay.primitives.guard_ring import RING_WIDTH
from sislay.primitives.mirror import TAP_GAP, interleave

FOLDING = CurrentMirror("nfet", w_um=2.0, l_um=2.0, cascode_w_um=1.0, cascode_l_um=0.25,
                        ratios=(20, 20, 1), dummies=2, taps="all")


def subckt(cell):
    text = cell.subckt()
    header = re.match(rf"\.subckt {cell.name} (.*)$", text, re.M)
    devices = {line.split()[0]: line.split()[1:] for line in text.splitlines()
               if line.startswith("X")}
    return header.group(1).split(), devices


def met2_pieces(cell):
    """Merged met2 and the via cuts, copied out so that they outlive the layout."""
    layout = cell.layout()
    top = layout.cell(cell.name)
    met2 = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"]))).merged()
    vias = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["via"]))).merged()
    return met2, vias


# ---- Schematic --------------------------------------------------------------


def test_taps_come_out_after_the_outputs():
    ports, _ = subckt(FOLDING)
    assert ports == ["IN", "OUT1", "OUT2", "OUT3", "X1", "X2", "X3", "CG", "S", "B"]


def test_each_tap_is_its_branch_node_between_mirror_and_cascode():
    _, devices = subckt(FOLDING)
    for branch, units in enumerate((20, 20, 1), start=1):
        mirror, cascode = devices[f"XM{branch}"], devices[f"XC{branch}"]
        assert mirror[:3] == [f"X{branch}", "IN", "S"]
        assert cascode[:3] == [f"OUT{branch}", "CG", f"X{branch}"]
        assert f"m={2 * units}" in mirror and f"m={2 * units}" in cascode


def test_reference_node_stays_inside():
    ports, devices = subckt(FOLDING)
    assert "X0" not in ports
    assert devices["XM0"][0] == devices["XC0"][2] == "X0"


def test_without_taps_the_ports_are_as_before():
    ports, _ = subckt(CurrentMirror("pfet", ratios=(2, 4), dummies=2))
    assert ports == ["IN", "OUT1", "OUT2", "CG", "S", "B"]


def test_gallery_mirror_names_are_kept():
    names = [cell.name for cell in CELLS if cell.prefix == "currentmirror"]
    assert names == ["currentmirror_nfet_w2_l1_cw2_cl0p5_r1x2_d1",
                     "currentmirror_pfet_w3_l1_cw2_cl0p5_r2x4_d2",
                     "currentmirror_nfet_w2_l2_cw1_cl0p25_r20x20x1_d2_tapsall"]


# ---- Layout -----------------------------------------------------------------


def test_tap_track_holds_its_branch_drains_and_jumper():
    """The track under X_k joins the mirror drains of branch k, one a unit, and the jumper:
    at the left for the outputs left of the reference's island, at the right for the rest."""
    met2, vias = met2_pieces(FOLDING)
    ports = {port.name: port for port in drawing(FOLDING).ports}
    shift, _ = drawing(FOLDING).shift
    pitch = STRIP + tech.nm(FOLDING.l_um)
    strips = ["S"] * (1 + FOLDING.dummies)
    for branch in interleave(FOLDING.units()):
        strips += [f"X{branch}", "S"]
    for branch, units in enumerate((20, 20, 1), start=1):
        track = met2.interacting(kdb.Region(ports[f"X{branch}"].box))
        assert track.count() == 1
        drains = [shift + index * pitch + STRIP // 2
                  for index, net in enumerate(strips) if net == f"X{branch}"]
        found = sorted(via.bbox().center().x for via in vias.interacting(track).each())
        assert len(drains) == units
        order = FOLDING.island_order()
        if order.index(branch) < order.index(0):
            assert found[1:] == drains
            assert found[0] < ports["IN"].box.left
        else:
            assert found[:-1] == drains
            assert found[-1] > ports["IN"].box.right


def test_every_met2_port_is_a_net_of_its_own():
    met2, _ = met2_pieces(FOLDING)
    pieces = {}
    for port in drawing(FOLDING).ports:
        if port.layer == "met2":
            piece = met2.interacting(kdb.Region(port.box))
            assert piece.count() == 1, port.name
            pieces[port.name] = piece
    for name, piece in pieces.items():
        for other, rest in pieces.items():
            if other != name:
                assert not piece.interacting(rest).count(), f"{name} touches {other}"


def test_tap_tracks_run_the_whole_width():
    ports = {port.name: port.box for port in drawing(FOLDING).ports}
    for branch in (1, 2, 3):
        tap = ports[f"X{branch}"]
        assert tap.left <= ports["IN"].left
        assert tap.right > ports["IN"].right


@pytest.mark.parametrize("cell", [
    *[cell for cell in CELLS if cell.prefix == "currentmirror"],
    CurrentMirror(l_um=3.56, ratios=(32,) * 4, dummies=0),
    CurrentMirror("pfet", l_um=0.15, cascode_l_um=2.0, ratios=(4, 4), dummies=0, taps="all")],
    ids=["nfet", "pfet", "taps", "widest", "cascodes wider"])
def test_ring_width_is_the_drawn_one(cell):
    """The width that check() holds to the ring's limit, mirror or cascode row the wider."""
    ring = drawing(cell).placed[0][0]
    assert tech.nm(ring.inner_w_um) == cell.ring_width()


def test_long_rows_draw_and_stay_interleaved():
    """(1, 20, 20, 1) units: every branch's centroid lies within half a unit of the middle."""
    order = interleave(FOLDING.units())
    middle = (len(order) - 1) / 2
    for branch in range(4):
        places = [index for index, owner in enumerate(order) if owner == branch]
        assert abs(sum(places) / len(places) - middle) <= 0.5
    widest = CurrentMirror("pfet", ratios=(32, 32, 32, 32), dummies=4, taps="all")
    box = widest.outline()
    assert box.width() > 0 and [port.name for port in drawing(widest).ports] == list(widest.ports())


# ---- Two outputs alike ----------------------------------------------------------

FOLDING_PAIR = CurrentMirror("nfet", w_um=2.0, l_um=2.0, cascode_w_um=1.0, cascode_l_um=0.25,
                             ratios=(20, 20), dummies=2, taps="all")
TWO_OUTPUTS = [cell for cell in CELLS if cell.prefix == "currentmirror" and len(cell.ratios) == 2]


def nets_of(cell, layer: str = "met2"):
    """A probe that names the net under a point of met1 or met2: a port's name, or "" for
    an inner net; met2 pieces join through via1 and met1."""
    layout = cell.layout()
    top = layout.cell(cell.name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("met1", "via", "met2")}
    l2n.connect(layers["met1"])
    l2n.connect(layers["met2"])
    l2n.connect(layers["met1"], layers["via"])
    l2n.connect(layers["via"], layers["met2"])
    l2n.extract_netlist()
    owners = {l2n.probe_net(layers["met2"], port.box.center()).cluster_id: port.name
              for port in drawing(cell).ports if port.layer == "met2"}
    return lambda point: owners.get(l2n.probe_net(layers[layer], point).cluster_id, "")


def neighbours(cell, name: str) -> list:
    """(gap, owner) of the nearest met2 under a port's bus and over it, along the bus's whole
    length: owner is the port whose net the neighbour is on, or "" for an inner net. A
    neighbour that leaves part of the bus's length bare is returned as (None, owner)."""
    met2, _ = met2_pieces(cell)
    ports = {port.name: port.box for port in drawing(cell).ports if port.layer == "met2"}
    net_at = nets_of(cell)
    box = ports[name]
    own = met2.interacting(kdb.Region(box))
    band = kdb.Box(box.left, box.bottom - 5000, box.right, box.top + 5000)
    others = (met2 - own) & kdb.Region(band)
    found = []
    for side in ("below", "above"):
        pieces = [piece for piece in others.each()
                  if (piece.bbox().top <= box.bottom if side == "below"
                      else piece.bbox().bottom >= box.top)]
        if not pieces:
            found.append((None, ""))
            continue
        nearest = (max(pieces, key=lambda piece: piece.bbox().top) if side == "below"
                   else min(pieces, key=lambda piece: piece.bbox().bottom))
        gap = (box.bottom - nearest.bbox().top if side == "below"
               else nearest.bbox().bottom - box.top)
        whole = nearest.bbox().left <= box.left and nearest.bbox().right >= box.right
        inside = nearest.bbox().center()
        found.append((gap if whole else None, net_at(kdb.Point(box.center().x, inside.y))))
    return found


def mirrored(pair: list) -> list:
    """Neighbours of one output with the other output's name in its place, turned over."""
    swap = {"OUT1": "OUT2", "OUT2": "OUT1", "X1": "X2", "X2": "X1"}
    return [(gap, swap.get(owner, owner)) for gap, owner in reversed(pair)]


def test_two_outputs_put_in_between_them():
    assert FOLDING_PAIR.bus_order() == ["CG", "OUT1", "IN", "OUT2", "CG"]
    assert FOLDING_PAIR.island_order() == [1, 0, 2]
    assert CurrentMirror(ratios=(3,)).bus_order() == ["CG", "IN", "OUT1"]
    assert FOLDING.bus_order() == ["CG", "OUT1", "IN", "OUT2", "OUT3"]


@pytest.mark.parametrize("cell", TWO_OUTPUTS + [FOLDING_PAIR], ids=lambda cell: cell.name)
def test_both_outputs_have_alike_bus_neighbours(cell):
    """OUT1 lies between CG and IN, OUT2 between IN and CG, at one gap, each neighbour along
    the whole bus."""
    first, second = neighbours(cell, "OUT1"), neighbours(cell, "OUT2")
    assert first == [(first[0][0], "CG"), (first[0][0], "IN")]
    assert second == mirrored(first)
    assert first[0][0] is not None


def test_both_taps_have_alike_track_neighbours():
    """X1 lies on the reference's lower track and under X2, X2 under the reference's upper
    track, at one gap, each neighbour along the whole tap."""
    first, second = neighbours(FOLDING_PAIR, "X1"), neighbours(FOLDING_PAIR, "X2")
    assert first == [(first[0][0], ""), (first[0][0], "X2")]
    assert second == mirrored(first)
    assert first[0][0] is not None


def test_both_outputs_drains_rise_to_one_height():
    """The cascode drain strips of OUT1 and OUT2 end at one height, over OUT2's bus."""
    shapes = drawing(FOLDING_PAIR).shapes
    ports = {port.name: port.box for port in drawing(FOLDING_PAIR).ports}
    net_at = nets_of(FOLDING_PAIR, "met1")
    strips = [box for box in shapes.boxes["met1"]
              if box.bottom < ports["CG"].bottom and box.top > ports["OUT1"].top
              and box.height() > 1000]
    tops = {net: {box.top for box in strips if net_at(box.center()) == net}
            for net in ("OUT1", "OUT2")}
    assert tops["OUT1"] == tops["OUT2"]
    assert len(tops["OUT1"]) == 1
    assert ports["OUT2"].bottom < min(tops["OUT1"]) < ports["OUT2"].top + 1000


# ---- Body taps inside a deep n-well -------------------------------------------

ISLAND_MARGIN = 2000        # mirror outline to the DNW ring, beyond the 1 um reach


@dataclass(frozen=True)
class Island(Cell):
    """A mirror alone inside a DNW ring kept out of its rows' reach."""

    mirror: CurrentMirror = FOLDING

    @property
    def name(self) -> str:
        return f"island_{self.mirror.name}"

    def ports(self):
        return ()

    def devices(self):
        return []

    def draw(self):
        box = self.mirror.outline()
        dx, dy = drawing(self.mirror).shift
        ring = DnwRing((box.width() + 2 * ISLAND_MARGIN) / 1000,
                       (box.height() + 2 * ISLAND_MARGIN) / 1000)
        return Shapes(), [(self.mirror, dx, dy), (ring, -ISLAND_MARGIN, -ISLAND_MARGIN)], []


def far_from_taps(mirror) -> list:
    island = Island(mirror)
    layout = island.layout()
    return far_diffusions(layout, layout.cell(island.name))


NFET_MIRRORS = [cell for cell in CELLS if cell.prefix == "currentmirror" and cell.device == "nfet"]


@pytest.mark.parametrize("mirror", NFET_MIRRORS + [CurrentMirror("nfet", ratios=(3,), dummies=0)],
                         ids=lambda cell: cell.name)
def test_every_nfet_row_has_a_tap_within_reach_inside_a_dnw(mirror):
    assert far_from_taps(mirror) == []


def test_without_the_strips_both_rows_are_out_of_reach(monkeypatch):
    """The case the strips mend: the mirror row and every cascode island float."""
    drawing.cache_clear()
    monkeypatch.setattr(mirror_module, "tap_across", lambda *args: None)
    try:
        far = far_from_taps(FOLDING)
    finally:
        drawing.cache_clear()
    assert len(far) == 1 + len(FOLDING.units())


def test_strips_lie_beside_both_rows_and_join_the_ring():
    """Each strip spans the ring from side to side, TAP_GAP from its row, and has no
    mcon, because the strips of both rows cross it on met1."""
    shapes = drawing(FOLDING).shapes
    ring = drawing(FOLDING).placed[0][0]
    taps = sorted(shapes.boxes["tap"], key=lambda box: box.bottom)
    assert len(taps) == 2
    row = min(shapes.boxes["diff"], key=lambda box: box.bottom)
    cascodes = [box for box in shapes.boxes["diff"] if box.bottom > row.top]
    assert taps[0].bottom - row.top == TAP_GAP
    assert min(box.bottom for box in cascodes) - taps[1].top == TAP_GAP
    width = tech.nm(ring.inner_w_um) + 2 * tech.nm(RING_WIDTH)
    for tap in taps:
        assert (tap.width(), tap.height()) == (width, TAP_WIDTH)
        assert [box for box in shapes.boxes["licon"] if box.inside(tap)]
        assert not [box for box in shapes.boxes["mcon"] if box.overlaps(tap)]


def test_pfet_mirror_has_no_strip():
    for cell in CELLS:
        if cell.prefix == "currentmirror" and cell.device == "pfet":
            assert not drawing(cell).shapes.boxes.get("tap")
