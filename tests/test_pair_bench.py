# ----------------------------------------------------------------------------
# test_pair_bench.py      Pair balance bench against hand values
# ----------------------------------------------------------------------------

import pytest

from bench_runner import ROOT
from bench_runner import run_deck as run_bench
from sislay.gallery import CELLS

DECK = ROOT / "benches" / "pair_balance.sp"
LIMIT_PCT = 2.0
PAIRS = [cell for cell in CELLS if cell.prefix == "diffpair"]


def run_deck(folder, extra="", cells=CELLS):
    return run_bench(DECK, folder, extra, cells)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("clean"))


def test_schematic_pairs_are_balanced(clean):
    assert not clean["failed"]
    assert len(clean["drain_imbalance_pct"]) == 4
    assert max(clean["drain_imbalance_pct"]) < 1e-3
    assert max(clean["gate_imbalance_pct"]) < 1e-3


@pytest.mark.parametrize("node", ["da_4da", "db_4db"])
def test_added_capacitor_reads_its_hand_value(clean, tmp_path, node):
    added_ff = 0.2
    run = run_deck(tmp_path, f"Cextra {node} 0 {added_ff}f")
    assert not run["failed"]
    base = clean["drain_cap_ff"][3]
    # the measured drain capacitance grows by the added value
    if node.startswith("da"):
        assert run["drain_cap_ff"][3] - base == pytest.approx(added_ff, rel=0.02)
    hand = 200 * added_ff / (2 * base + added_ff)
    assert run["drain_imbalance_pct"][3] == pytest.approx(hand, rel=0.02)
    assert run["drain_imbalance_pct"][:3] == pytest.approx(clean["drain_imbalance_pct"][:3], abs=1e-3)


def test_imbalance_just_past_the_limit(clean, tmp_path):
    base = clean["drain_cap_ff"][0]
    target = LIMIT_PCT * 1.05
    added = 2 * base * target / (200 - target)
    run = run_deck(tmp_path, f"Cextra db_1db 0 {added:.6f}f")
    assert LIMIT_PCT < run["drain_imbalance_pct"][0] == pytest.approx(target, rel=0.02)


def test_gate_capacitor_on_either_side(clean, tmp_path):
    run = run_deck(tmp_path, "Cga ga_2ga 0 0.3f\nCgb gb_3gb 0 0.3f")
    assert run["gate_imbalance_pct"][1] > 0.1 and run["gate_imbalance_pct"][2] > 0.1
    assert run["gate_imbalance_pct"][0] < 1e-3


def test_missing_cell_fails(tmp_path):
    run = run_deck(tmp_path, cells=[cell for cell in CELLS if cell != PAIRS[0]])
    assert run["failed"]
