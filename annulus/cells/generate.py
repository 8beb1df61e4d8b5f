"""Write generated schematics"""

import argparse
import sys
from pathlib import Path

from . import ladder

SCHEMATICS = {ladder.NAME: ladder.schematic_text}
FOLDER = Path(__file__).resolve().parents[2] / "xschem"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m annulus.cells.generate", description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(SCHEMATICS), help="cells whose schematic to write")
    parser.add_argument("-o", "--output", type=Path, default=FOLDER, help="folder for the xschem files")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in SCHEMATICS:
            print(f"generate: error: no generated schematic {name!r}; known: {', '.join(sorted(SCHEMATICS))}",
                  file=sys.stderr)
            return 2
        path = args.output / f"{name}.sch"
        print(f"generate: writing {path}")
        path.write_text(SCHEMATICS[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
