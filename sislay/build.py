# ----------------------------------------------------------------------------
# build.py                Writes every view of the gallery cells
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from sislay import tech
from sislay.cell import BuildError
from sislay.gallery import CELLS


def check_kit(kit: str):
    if kit != tech.KIT:
        raise BuildError(f"kit {kit!r} is not supported: sislay draws for {tech.KIT} only")
    root = os.environ.get("PDK_ROOT", "")
    if not root or not (Path(root) / tech.PROCESS).is_dir():
        raise BuildError(f"PDK_ROOT ({root or 'unset'}) holds no {tech.PROCESS}")


def main(argv=None, cells=CELLS, prog="python -m sislay.build", what="the gallery cells") -> int:
    parser = argparse.ArgumentParser(prog=prog, description=f"Write SPICE, GDS and LEF of {what}.")
    parser.add_argument("--out", default="build", help="folder for spice/, gds/ and lef/")
    parser.add_argument("--views", action="store_true",
                        help="write only the committed views (spice/ and lef/)")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    views = ("spice", "lef") if args.views else ("spice", "gds", "lef")
    try:
        check_kit(args.kit)
        for cell in cells:
            cell.write(args.out, views)
    except (BuildError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    print(f"build: {len(cells)} cells written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
