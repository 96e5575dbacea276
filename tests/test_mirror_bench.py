# ----------------------------------------------------------------------------
# test_mirror_bench.py    Mirror ratio bench against hand values
# ----------------------------------------------------------------------------

import pytest

from bench_runner import ROOT, run_deck
from sislay.gallery import CELLS

DECK = ROOT / "benches" / "mirror_ratio.sp"
LIMIT_PCT = 2.0
MIRRORS = [cell for cell in CELLS if cell.prefix == "currentmirror"]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_deck(DECK, tmp_path_factory.mktemp("clean"))


def test_schematic_mirrors_are_within_the_limit(clean):
    assert not clean["failed"]
    assert len(clean["ratio_error_pct"]) == 7
    assert max(clean["ratio_error_pct"]) < 0.5


@pytest.mark.parametrize("node, index, reference_ua, sense", [
    ("o12", 1, 20.0, 1), ("o21", 2, 20.0, -1), ("t31", 4, 200.0, 1), ("t33", 6, 10.0, 1)],
    ids=["nfet OUT2", "pfet OUT1", "taps X1", "taps X3"])
def test_extra_output_current_reads_its_hand_value(clean, tmp_path, node, index, reference_ua,
                                                   sense):
    """0.3 uA pulled from one output node shows as 0.3/I of error with the right sign.

    Pulled from a tap, the folding node, it comes through that branch's cascode
    and adds to the same output's current alone.
    """
    run = run_deck(DECK, tmp_path, f"Iextra {node} 0 0.3u")
    assert not run["failed"]
    shift = run["signed_error_pct"][index] - clean["signed_error_pct"][index]
    assert shift == pytest.approx(sense * 100 * 0.3 / reference_ua, rel=0.02)
    others = [value for number, value in enumerate(run["signed_error_pct"]) if number != index]
    expected = [value for number, value in enumerate(clean["signed_error_pct"]) if number != index]
    assert others == pytest.approx(expected, abs=1e-3)


def test_error_just_past_the_limit(clean, tmp_path):
    extra_ua = 10.0 * LIMIT_PCT * 1.05 / 100
    run = run_deck(DECK, tmp_path, f"Iextra 0 o11 {extra_ua:.6f}u")
    assert LIMIT_PCT < run["ratio_error_pct"][0] < LIMIT_PCT * 1.2


def test_missing_mirror_fails(tmp_path):
    run = run_deck(DECK, tmp_path, cells=[cell for cell in CELLS if cell != MIRRORS[1]])
    assert run["failed"]
