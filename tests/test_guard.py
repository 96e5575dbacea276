# ----------------------------------------------------------------------------
# test_guard.py           Guard-ring check on drawn cases and the gallery
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from cases import guard_cases as cases
from sislay.guard import check_file, main

ROOT = Path(__file__).resolve().parents[1]


def run(capsys, *paths) -> tuple:
    code = main([str(path) for path in paths])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


# ---- Cases -----------------------------------------------------------------

PASSING = {
    "ring_closed": cases.ring_closed,
    "ring_clear5": lambda folder: cases.ring_clearance(folder, 5),
    "placed_twice": cases.placed_twice,
    "dnw_closed": cases.dnw_closed,
    "dnw_tap900": lambda folder: cases.dnw_tap(folder, 900),
    "dnw_tap1000": lambda folder: cases.dnw_tap(folder, 1000),
}

FAILING = {
    "ring_gap": (cases.ring_gap, "no closed tap ring or deep n-well ring"),
    "ring_poke5": (lambda folder: cases.ring_clearance(folder, -5),
                   "1 of 1 devices outside its own closed rings"),
    "ring_missing": (cases.ring_missing, "no closed tap ring or deep n-well ring"),
    "ring_bare_side": (cases.ring_bare_side, "tap ring has no licon within 1 um"),
    "dnw_gap": (cases.dnw_gap, "no closed tap ring or deep n-well ring"),
    "dnw_tap1050": (lambda folder: cases.dnw_tap(folder, 1050), "no p-tap of its own p-well"),
    "dnw_tap1200": (lambda folder: cases.dnw_tap(folder, 1200), "no p-tap of its own p-well"),
    "dnw_tap_split": (cases.dnw_tap_split, "no p-tap of its own p-well"),
}

UNUSABLE = {
    "missing": lambda folder: Path(folder) / "nosuch.gds",
    "garbled": cases.garbled,
    "garbled_body": cases.garbled_body,
    "truncated": cases.truncated,
    "no_cells": cases.no_cells,
    "no_devices": cases.no_devices,
}


@pytest.mark.parametrize("name", sorted(PASSING))
def test_case_passes(name, tmp_path, capsys):
    code, out, err = run(capsys, PASSING[name](tmp_path))
    assert code == 0, out + err
    assert out[-1].startswith("guard: PASS ")


@pytest.mark.parametrize("name", sorted(FAILING))
def test_case_fails(name, tmp_path, capsys):
    draw, reason = FAILING[name]
    code, out, err = run(capsys, draw(tmp_path))
    assert code == 1, out + err
    assert any(line.startswith("guard: FAIL diffpair_case_") and reason in line
               for line in out[:-1]), out
    assert out[-1].startswith("guard: FAIL ")


@pytest.mark.parametrize("name", sorted(UNUSABLE))
def test_unusable_file_is_an_error(name, tmp_path, capsys):
    code, out, err = run(capsys, UNUSABLE[name](tmp_path))
    assert code == 2
    assert err and err[0].startswith("guard: ERROR ")
    assert not out[-1].startswith("guard: PASS")


# ---- Reporting -------------------------------------------------------------


def test_neighbour_ring_does_not_count(tmp_path, capsys):
    code, out, _ = run(capsys, cases.neighbour_ring(tmp_path))
    assert code == 1
    assert out[:-1] == ["guard: FAIL diffpair_case_guest at (6.000, 3.000) um: "
                        "no closed tap ring or deep n-well ring of its own"]
    assert out[-1] == "guard: FAIL 1 of 2 instances in 1 file"


def test_each_placement_is_counted(tmp_path):
    report = check_file(cases.placed_twice(tmp_path))
    assert report.passed and report.instances == 2


def test_nmos_place_is_reported(tmp_path, capsys):
    _, out, _ = run(capsys, cases.dnw_tap(tmp_path, 1200))
    assert out[0].startswith("guard: FAIL diffpair_case_dnw_tap1200 at (0.000, 0.000) um: nMOS")
    assert out[-1] == "guard: FAIL 1 nMOS diffusion too far from a p-tap in 1 file"


def test_error_outranks_failure(tmp_path, capsys):
    code, _, _ = run(capsys, cases.ring_missing(tmp_path), cases.garbled(tmp_path))
    assert code == 2


def test_failure_among_passes(tmp_path, capsys):
    code, out, _ = run(capsys, cases.ring_closed(tmp_path), cases.ring_gap(tmp_path))
    assert code == 1
    assert out[-1] == "guard: FAIL 1 of 2 instances in 2 files"


def test_command_line(tmp_path):
    path = cases.ring_gap(tmp_path)
    result = subprocess.run([sys.executable, "-m", "sislay.guard", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("guard: FAIL ")


# ---- Gallery ---------------------------------------------------------------


def test_gallery_passes(tmp_path):
    build = subprocess.run([sys.executable, "-m", "sislay.build", "--out", str(tmp_path)],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    files = sorted(str(path) for path in (tmp_path / "gds").glob("*.gds"))
    assert files
    result = subprocess.run([sys.executable, "-m", "sislay.guard", *files], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("guard: PASS ")
