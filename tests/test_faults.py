# ----------------------------------------------------------------------------
# test_faults.py          Planted layout faults, on a copy of the project
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from sislay import tech

ROOT = Path(__file__).resolve().parents[1]
ARRAY = "mimarray_w5_l5_g8x24x24x8_r8_c8_mirrored"
CAPM_SPACE_NM = tech.RULES["capm_space"].nm


def build_copy(folder: Path, patch: str = "") -> Path:
    """The library copied into folder, the patch applied, the gallery built."""
    shutil.copytree(ROOT / "sislay", folder / "sislay")
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                                cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "sislay.build", "--out", "build"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "build" / "gds" / f"{ARRAY}.gds"


def capm_spacing_faults(path: Path) -> int:
    layout = kdb.Layout()
    layout.read(str(path))
    capm = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    return capm.space_check(CAPM_SPACE_NM).count()


@pytest.mark.parametrize("patch, faults", [("", 0), ("mim_spacing_cut.patch", 1)],
                         ids=["clean", "mim_spacing_cut"])
def test_capm_spacing_of_the_array(tmp_path, patch, faults):
    """The patch cuts the capm spacing under capm.2a; the clean copy keeps it."""
    found = capm_spacing_faults(build_copy(tmp_path, patch))
    assert (found > 0) == bool(faults)


def test_patches_say_what_they_are():
    for patch in (ROOT / "tests" / "faults").glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
