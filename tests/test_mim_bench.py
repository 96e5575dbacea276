# ----------------------------------------------------------------------------
# test_mim_bench.py       Capacitor ratio bench against hand values
# ----------------------------------------------------------------------------

import pytest

from bench_runner import ROOT, run_deck
from modulator import sizing
from sislay.gallery import CELLS

DECK = ROOT / "benches" / "mim_ratio.sp"
LIMIT_PCT = 1.0
ARRAYS = [cell for cell in CELLS if cell.prefix == "mimarray"]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_deck(DECK, tmp_path_factory.mktemp("clean"))


def test_schematic_ratios_are_exact(clean):
    assert not clean["failed"]
    assert len(clean["ratio_error_pct"]) == 6
    assert max(clean["ratio_error_pct"]) < 1e-3


def test_group_capacitance_is_units_times_the_unit(clean):
    """Integrator 1's Cs1 of one half: 8 units at 2 fF/um2, each side 5 um plus the
    0.15 um that the kit's model adds (sw_cap_mim_dw)."""
    assert clean["group_ff"][0] == pytest.approx(8 * (5.0 + 0.15) ** 2 * 2.0, rel=0.01)


@pytest.mark.parametrize("group, value, index, sign",
                         [(2, 1, 0, 1), (1, 0, 0, -1), (3, 3, 1, 1), (4, 2, 1, -1)],
                         ids=["first numerator", "first denominator", "second numerator",
                              "second denominator"])
def test_extra_capacitor_reads_its_hand_value(clean, tmp_path, group, value, index, sign):
    """12 fF across one group of integrator 1's array: its half's Ci1/Cs1 moves by 12 fF
    over that group. The second half's Ci1 is group 3 and its Cs1 group 4, printed as
    the fourth and the third value."""
    extra = f"Cextra top{group}_1g{group} bot{group}_1g{group} 12f"
    run = run_deck(DECK, tmp_path, extra)
    base = clean["group_ff"][value]
    hand = 100 * ((base + 12) / base - 1) if sign > 0 else 100 * (1 - base / (base + 12))
    assert run["ratio_error_pct"][index] == pytest.approx(hand, rel=0.02)
    others = [pct for position, pct in enumerate(run["ratio_error_pct"]) if position != index]
    unmoved = [pct for position, pct in enumerate(clean["ratio_error_pct"]) if position != index]
    assert others == pytest.approx(unmoved, abs=1e-3)


def test_second_half_of_integrator_2_reads_its_hand_value(clean, tmp_path):
    """12 fF across Cs2 of the second half, the array's group 6 and the eighth value
    printed, lowers both of that half's ratios alike."""
    run = run_deck(DECK, tmp_path, "Cextra top6_2g6 bot6_2g6 12f")
    base = clean["group_ff"][7]
    hand = 100 * (1 - base / (base + 12))
    assert run["ratio_error_pct"][4:] == pytest.approx([hand, hand], rel=0.02)
    assert run["ratio_error_pct"][:4] == pytest.approx(clean["ratio_error_pct"][:4], abs=1e-3)


def test_error_just_past_the_limit(clean, tmp_path):
    """Ci1 of the second half is the array's group 3 and the fourth value printed."""
    base = clean["group_ff"][3]
    extra_ff = base * LIMIT_PCT * 1.05 / 100
    run = run_deck(DECK, tmp_path, f"Cextra top3_1g3 bot3_1g3 {extra_ff:.4f}f")
    assert LIMIT_PCT < run["ratio_error_pct"][1] < LIMIT_PCT * 1.2


def test_missing_array_fails(tmp_path):
    run = run_deck(DECK, tmp_path, cells=[cell for cell in CELLS if cell != ARRAYS[1]])
    assert run["failed"]


def test_sizing_arrays_are_the_gallery_arrays():
    drawn = [sizing.drawn_array(item) for item in sizing.arrays(sizing.Inputs())]
    assert drawn == ARRAYS
