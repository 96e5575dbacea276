# ----------------------------------------------------------------------------
# test_geometry.py        Via stacks up to metal 4
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from sislay import tech
from sislay.geometry import CUTS, MIN_AREA, STACK, Shapes, via_stack
from sislay.tech import rule

# Cut, metal below and above, and the enclosures each metal needs all round and,
# on one pair of opposite sides, the larger one, read from the rules table.
ENCLOSURES = {
    "via": ("met1", "met2", rule("m1_enc_via"), rule("m1_enc_via_one"),
            rule("m2_enc_via"), rule("m2_enc_via_one")),
    "via2": ("met2", "met3", rule("m2_enc_via2"), rule("m2_enc_via2_one"),
             rule("m3_enc_via2"), rule("m3_enc_via2")),
    "via3": ("met3", "met4", rule("m3_enc_via3"), rule("m3_enc_via3_one"),
             rule("m4_enc_via3"), rule("m4_enc_via3")),
}


def region(shapes: Shapes, layer: str) -> kdb.Region:
    found = kdb.Region()
    for box in shapes.boxes.get(layer, []):
        found.insert(box)
    return found.merged()


def enclosed(metal: kdb.Region, cut: kdb.Box, enc: int, one: int) -> bool:
    """The metal covers the cut by enc all round and by one on two opposite sides."""
    return any(metal.covering(kdb.Region(cut.enlarged(ex, ey))).count() for ex, ey in
               ((one, enc), (enc, one)))


def test_stack_reaches_metal4():
    assert STACK[-2:] == ("met3", "met4")
    assert set(CUTS) >= {("met2", "met3"), ("met3", "met4")}
    assert MIN_AREA["met3"] == MIN_AREA["met4"] == 240000


@pytest.mark.parametrize("vertical", [(), ("met3",)], ids=["along x", "met3 along y"])
def test_stack_from_metal1_to_metal4_keeps_every_enclosure_and_area(vertical):
    shapes = Shapes()
    pads = via_stack(shapes, "met1", "met4", 10000, 20000, vertical)
    assert sorted(pads) == ["met1", "met2", "met3", "met4"]
    for cut_layer, (below, above, enc_below, one_below, enc_above, one_above) in \
            ENCLOSURES.items():
        cuts = shapes.boxes[cut_layer]
        assert len(cuts) == 1
        cut = cuts[0]
        assert cut.width() == cut.height() == rule(f"{cut_layer}_size")
        assert cut.center() == kdb.Point(10000, 20000)
        assert enclosed(region(shapes, above), cut, enc_above, one_above), above
        assert enclosed(region(shapes, below), cut, enc_below, one_below), below
    for layer in ("met1", "met2", "met3", "met4"):
        for polygon in region(shapes, layer).each():
            assert polygon.area() >= MIN_AREA[layer], layer


def test_a_cut_one_nm_short_of_its_enclosure_is_seen():
    shapes = Shapes()
    via_stack(shapes, "met2", "met3", 0, 0)
    cut = shapes.boxes["via2"][0]
    metal = region(shapes, "met3")
    enc = rule("m3_enc_via2")
    assert enclosed(metal, cut, enc, enc)
    assert not enclosed(metal, cut, enc + tech.GRID_NM, enc + tech.GRID_NM)


@pytest.mark.parametrize("bottom, top", [("met3", "met1"), ("met2", "met2"), ("met1", "met5"),
                                         ("poly", "met1")])
def test_a_stack_that_does_not_go_up_is_refused(bottom, top):
    with pytest.raises(ValueError, match="no via stack"):
        via_stack(Shapes(), bottom, top, 0, 0)
