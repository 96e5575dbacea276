# ----------------------------------------------------------------------------
# build.py                Writes every view of the first stage's drawn cells
# ----------------------------------------------------------------------------

import sys

from modulator.integrator import Integrator
from modulator.ota import Ota
from sislay.build import main as build

CELLS = (Ota("ota1"), Ota("ota2"), Integrator("integrator1"), Integrator("integrator2"))


def main(argv=None) -> int:
    return build(argv, CELLS, "python -m modulator.build", "the first stage's drawn cells")


if __name__ == "__main__":
    sys.exit(main())
