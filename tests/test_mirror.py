# ----------------------------------------------------------------------------
# test_mirror.py          Current mirror taps, schematic and layout
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from sislay import tech
from sislay.cell import drawing
from sislay.devices import STRIP
from sislay.gallery import CELLS
from sislay.primitives import CurrentMirror
from sislay.primitives.mirror import interleave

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
    """The track under X_k joins the mirror drains of branch k, one a unit, and the jumper."""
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
