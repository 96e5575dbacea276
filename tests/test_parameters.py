# ----------------------------------------------------------------------------
# test_parameters.py      Parameter checks of every primitive
# ----------------------------------------------------------------------------

from dataclasses import fields, replace

import pytest

from sislay.primitives import (CurrentMirror, DiffPair, DnwProbe, DnwRing, GuardRing, MimArray,
                               PnpArray, ResArray, Switch)

PRIMITIVES = [DiffPair(), DiffPair("pfet", body="source"), GuardRing(), CurrentMirror(),
              CurrentMirror("pfet", ratios=(1, 1, 3, 8)),
              CurrentMirror(ratios=(20, 20, 1), taps="all"), DnwRing(), DnwProbe(),
              MimArray(groups=(2, 2), rows=2, columns=2), PnpArray(), PnpArray("W0p68L0p68"),
              ResArray(), ResArray(width_um=1.41, groups=(4, 4), connection="parallel"),
              Switch(), Switch("pfet", fingers=3, dummy=1)]


def past_limits(item):
    meta = item.metadata
    if meta["kind"] == "length":
        return [round(meta["low"] - 0.005, 3), round(meta["high"] + 0.005, 3)]
    if meta["kind"] == "count":
        return [meta["low"] - 1, meta["high"] + 1]
    if meta["kind"] == "ratios":
        return [(meta["low"] - 1,), (meta["high"] + 1,), (1,) * (meta["longest"] + 1), ()]
    return ["bogus", ""]


def garbled(item):
    if item.metadata["kind"] == "length":
        return ["2um", None, True, float("nan"), float("inf")]
    if item.metadata["kind"] == "count":
        return ["4", 4.0, True, None]
    if item.metadata["kind"] == "ratios":
        return [[1, 2], "1x2", (1, 2.0), (True,), None]
    return [None, 1]


CASES = [(cell, item.name, value)
         for cell in PRIMITIVES for item in fields(cell) for value in past_limits(item)]
GARBLED = [(cell, item.name, value)
           for cell in PRIMITIVES for item in fields(cell) for value in garbled(item)]


@pytest.mark.parametrize("cell, name, value", CASES)
def test_value_just_past_a_limit_fails(cell, name, value):
    with pytest.raises(ValueError, match=rf"{type(cell).__name__}\.{name} = "):
        replace(cell, **{name: value})


@pytest.mark.parametrize("cell, name, value", GARBLED)
def test_garbled_value_fails(cell, name, value):
    with pytest.raises(ValueError, match=rf"{type(cell).__name__}\.{name} = "):
        replace(cell, **{name: value})


@pytest.mark.parametrize("cell", [DiffPair(pattern="abab"), DiffPair("pfet", pattern="abab"),
                                  GuardRing(), CurrentMirror(), DnwRing(), DnwProbe(),
                                  PnpArray()])
def test_values_at_the_limits_pass(cell):
    for item in fields(cell):
        meta = item.metadata
        if meta["kind"] in ("length", "count"):
            for value in (meta["low"], meta["high"]):
                assert getattr(replace(cell, **{item.name: value}), item.name) == value
        if meta["kind"] == "ratios":
            for value in ((meta["low"],), (meta["high"],) * meta["longest"]):
                assert getattr(replace(cell, **{item.name: value}), item.name) == value


def test_length_off_the_grid_fails():
    with pytest.raises(ValueError, match=r"DiffPair\.w_um = 2\.0001: must be a multiple of 5 nm"):
        DiffPair(w_um=2.0001)


def test_abba_needs_four_fingers_a_unit():
    DiffPair(pattern="abba", fingers=8)
    with pytest.raises(ValueError, match=r"DiffPair\.fingers = 6: must be a multiple of 4"):
        DiffPair(pattern="abba", fingers=6)


def test_fingers_come_in_pairs():
    with pytest.raises(ValueError, match=r"DiffPair\.fingers = 3: must be even"):
        DiffPair(pattern="abab", fingers=3)


def test_nfet_body_cannot_follow_its_source():
    DiffPair("pfet", body="source")
    with pytest.raises(ValueError, match=r"DiffPair\.body = 'source'"):
        DiffPair("nfet", body="source")


def test_name_follows_the_parameters():
    one = DiffPair("nfet", w_um=2.0, l_um=0.5, fingers=4, dummies=1)
    assert one.name == "diffpair_nfet_w2_l0p5_f4_d1_abba_well"
    assert DiffPair("nfet", w_um=2.0, l_um=0.5, fingers=4, dummies=1).name == one.name
    assert DiffPair("nfet", w_um=2.0, l_um=0.5, fingers=4, dummies=2).name != one.name


def test_probe_fingers_come_in_pairs():
    with pytest.raises(ValueError, match=r"DnwProbe\.fingers = 3: must be even"):
        DnwProbe(fingers=3)


def test_mirror_name_carries_its_ratios():
    assert CurrentMirror(ratios=(1, 2)).name == "currentmirror_nfet_w2_l1_cw2_cl0p5_r1x2_d1"
    assert CurrentMirror(ratios=(2, 1)).name != CurrentMirror(ratios=(1, 2)).name


def test_mirror_ratios_reach_32():
    assert CurrentMirror(ratios=(20, 20, 1)).ratios == (20, 20, 1)
    assert CurrentMirror(ratios=(32,) * 4).ratios == (32,) * 4
    for value in ((33,), (20, 20, 33), (0, 20), (20, 20, 1, 1, 1)):
        with pytest.raises(ValueError, match=r"CurrentMirror\.ratios = "):
            CurrentMirror(ratios=value)


def test_mirror_row_must_fit_its_guard_ring():
    """At (32, 32, 32, 32) without dummies the ring is 81.48 um + 258 l wide inside."""
    assert CurrentMirror(l_um=3.56, ratios=(32,) * 4, dummies=0).ring_width() == 999960
    with pytest.raises(ValueError, match=r"CurrentMirror\.ratios = \(32, 32, 32, 32\): with "
                                         r"l_um = 3\.565 .* 1001\.25 um wide inside, at most 1000"):
        CurrentMirror(l_um=3.565, ratios=(32,) * 4, dummies=0)


@pytest.mark.parametrize("value", [True, False, 0, 1, None, "All", "ALL", "all ", "X", "some",
                                   "", ("all",), ["all"]])
def test_mirror_garbled_taps_fail(value):
    with pytest.raises(ValueError, match=r"CurrentMirror\.taps = .*: must be one of none, all"):
        CurrentMirror(taps=value)


def test_mirror_name_shows_taps_only_when_on():
    assert CurrentMirror(ratios=(1, 2), taps="none").name == \
        "currentmirror_nfet_w2_l1_cw2_cl0p5_r1x2_d1"
    assert CurrentMirror(ratios=(1, 2), taps="all").name == \
        "currentmirror_nfet_w2_l1_cw2_cl0p5_r1x2_d1_tapsall"


def test_mirror_interleaves_its_branches():
    from sislay.primitives.mirror import interleave
    order = interleave([1, 2, 4])
    assert sorted(order) == [0, 1, 1, 2, 2, 2, 2]
    assert order[0] == order[-1] == 2


def test_mim_groups_that_cannot_be_common_centroid_fail():
    """Integrator 2's groups in 50 fF units hold two odd counts: no common centroid."""
    with pytest.raises(ValueError, match=r"MimArray\.groups = \(3, 2, 6, 6, 2, 3\): .*cannot be "
                                         r"placed in common centroid"):
        MimArray(unit_w_um=5.0, unit_l_um=5.0, groups=(3, 2, 6, 6, 2, 3), rows=5, columns=5)
    with pytest.raises(ValueError, match=r"do not fit a 2 x 2 grid"):
        MimArray(groups=(4, 2), rows=2, columns=2)


def test_mim_groups_share_the_centre():
    from sislay.primitives.mim import common_centroid
    placed = common_centroid([6, 4, 12, 12, 4, 6], 7, 7)
    for group in range(6):
        cells = [position for position, owner in placed.items() if owner == group]
        rows = sum(row for row, _ in cells) / len(cells)
        columns = sum(column for _, column in cells) / len(cells)
        assert (rows, columns) == (3.0, 3.0)


# ---- Mirrored MiM placement -------------------------------------------------


def owned(placed: dict, group: int) -> list:
    return sorted(position for position, owner in placed.items() if owner == group)


def centroid(cells: list) -> tuple:
    return (sum(row for row, _ in cells) / len(cells),
            sum(column for _, column in cells) / len(cells))


def test_mirrored_groups_are_mirrors_about_the_centre_column():
    from sislay.primitives.mim import mirrored_centroid
    placed = mirrored_centroid([8, 24, 24, 8], 8, 8)
    assert len(placed) == 64
    for group, units in enumerate((8, 24, 24, 8)):
        cells = owned(placed, group)
        assert len(cells) == units
        assert centroid(cells) == (3.5, 3.5)
        assert owned(placed, 3 - group) == sorted((row, 7 - column) for row, column in cells)


def test_mirrored_odd_grid_puts_the_smallest_pair_on_the_centre_lines():
    """Integrator 2's array: 9 fours hold Cs2 and Ci2, and Cr2 (4 units a half)
    takes the centre column and row at distances 1 and 2, one of each per half."""
    from sislay.primitives.mim import mirrored_centroid
    placed = mirrored_centroid([6, 4, 12, 12, 4, 6], 7, 7)
    for group, units in enumerate((6, 4, 12, 12, 4, 6)):
        cells = owned(placed, group)
        assert len(cells) == units
        assert centroid(cells) == (3.0, 3.0)
    for group in (0, 2):
        assert owned(placed, 5 - group) == sorted((row, 6 - column)
                                                  for row, column in owned(placed, group))
    assert owned(placed, 1) == [(1, 3), (3, 2), (3, 4), (5, 3)]
    assert owned(placed, 4) == [(2, 3), (3, 1), (3, 5), (4, 3)]
    assert owned(placed, -1) == [(0, 3), (3, 0), (3, 3), (3, 6), (6, 3)]


@pytest.mark.parametrize("counts, smallest", [((4, 6, 12, 12, 6, 4), 0),
                                              ((6, 4, 12, 12, 4, 6), 1)],
                         ids=["smallest first", "smallest second"])
def test_mirrored_centre_lines_go_to_the_smallest_pair_in_either_order(counts, smallest):
    from sislay.primitives.mim import mirrored_centroid
    placed = mirrored_centroid(list(counts), 7, 7)
    on_lines = {owner for (row, column), owner in placed.items()
                if (row == 3 or column == 3) and owner >= 0}
    assert on_lines == {smallest, 5 - smallest}


@pytest.mark.parametrize("counts, fits", [((4, 4, 4, 4), True), ((6, 4, 4, 6), False)],
                         ids=["all places", "one pair past"])
def test_mirrored_places_just_inside_and_past_the_grid(counts, fits):
    """3 x 7: three fours and one pair on the centre lines, 16 units, although 21
    positions would hold 20."""
    if fits:
        MimArray(groups=counts, rows=3, columns=7, placement="mirrored")
    else:
        with pytest.raises(ValueError, match=r"cannot be placed mirrored on a 3 x 7 grid: "
                                             r"4 places for 5 pairs"):
            MimArray(groups=counts, rows=3, columns=7, placement="mirrored")


@pytest.mark.parametrize("groups, rows, columns, message", [
    ((8, 24, 8, 24), 8, 8, "reading the same from both ends"),
    ((8, 24, 24), 8, 8, "reading the same from both ends"),
    ((3, 2, 6, 6, 2, 3), 5, 5, "every count must be even"),
    ((2, 8, 8, 2), 3, 8, "both even or both odd"),
    ((24, 24, 24, 24), 8, 8, "do not fit"),
], ids=["unpaired", "odd length", "odd count", "mixed grid", "too many"])
def test_mirrored_refuses_what_it_cannot_place(groups, rows, columns, message):
    with pytest.raises(ValueError, match=rf"MimArray\.groups = .*{message}"):
        MimArray(groups=groups, rows=rows, columns=columns, placement="mirrored")


def test_default_placement_keeps_the_array_names():
    assert MimArray().name == "mimarray_w5_l5_g8x24x8x24_r8_c8"
    assert (MimArray(groups=(8, 24, 24, 8), placement="mirrored").name
            == "mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored")


def test_only_the_integrators_place_mirrored():
    from modulator.build import CELLS as STAGE
    from modulator.integrator import Integrator
    for cell in STAGE:
        caps = cell.caps() if isinstance(cell, Integrator) else cell.parts()["caps"]
        assert caps.placement == ("mirrored" if isinstance(cell, Integrator) else "centroid")
