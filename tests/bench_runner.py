# ----------------------------------------------------------------------------
# bench_runner.py         Runs a sign-off bench deck on the schematics
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from sislay.gallery import CELLS

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_deck(deck: Path, folder: Path, extra: str = "", cells=CELLS) -> dict:
    """The deck on the cells' schematics at tt, with lines added; figures by name, in order."""
    body = deck.read_text().split("\n", 1)[1]
    netlists = "\n".join(cell.spice() for cell in cells)
    text = (f"* bench test\n.lib {MODELS} tt\n.param vdd=1.8\n.temp 27\n"
            f"{netlists}\n{extra}\n{body}")
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    failed = result.returncode != 0 or re.search(r"^Error|error on line|unknown subckt",
                                                 result.stdout + result.stderr, re.M | re.I)
    return {"failed": bool(failed), **figures}
