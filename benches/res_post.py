# ----------------------------------------------------------------------------
# res_post.py             xhigh_po body temperature coefficient, after a run
# ----------------------------------------------------------------------------

import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's sislay, not an installed copy

from sislay.tech import XHIGH_SHEET, xhigh_body_factor  # noqa: E402

LIMITS = ROOT / "signoff" / "primitives.limits.toml"
GROUPS = 3


def body_factor(temp_c: float, sheet: float) -> float:
    """On the whole value: the heads, under 1 % of it, fall less with temperature,
    so the result errs low."""
    return xhigh_body_factor(temp_c, sheet)


def corner_sheet(name: str) -> float:
    for corner in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if corner["name"] == name:
            return XHIGH_SHEET[corner.get("res", "typical")]
    raise ValueError(f"no corner named {name!r} in {LIMITS.name}")


def corrected(log: str, temp_c: float, sheet: float) -> list:
    values = [float(value) for value in re.findall(r"^res_mohm = (\S+)$", log, re.M)]
    if len(values) != GROUPS:
        raise ValueError(f"run.log holds {len(values)} res_mohm values, expected {GROUPS}")
    if any(value <= 0 for value in values):
        raise ValueError(f"res_mohm values {values} must be positive")
    return [value * body_factor(temp_c, sheet) for value in values]


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        sheet = corner_sheet(os.environ["SIGNOFF_CORNER"])
        values = corrected((folder / "run.log").read_text(), temp_c, sheet)
    except (KeyError, OSError, ValueError) as error:
        print(f"res_post: {error}", file=sys.stderr)
        return 1
    for value in values:
        print(f"res_tc_mohm = {value:.6g}")
    print(f"cmfb_half_tc_mohm = {values[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
