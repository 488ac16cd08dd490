"""Cell GDS writer."""

import pathlib
import sys

from simtah.cells import tah_hold, tah_main_switch
from simtah.layout.shapes import write_gds

CELLS = [tah_hold, tah_main_switch]


def main(argv):
    """Build each cell with its default sizes into OUTDIR."""
    if len(argv) != 1:
        print("usage: python -m simtah.cells OUTDIR", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for module in CELLS:
        path = folder / f"{module.NAME}.gds"
        print(f"writing {path}")
        write_gds(module.build(), path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
