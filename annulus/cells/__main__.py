"""Write flash5 cell layouts"""

import argparse
import sys

from . import CELLS, write

parser = argparse.ArgumentParser(prog="python -m annulus.cells", description="write flash5 cell layouts as GDS")
parser.add_argument("cells", nargs="+", help=f"cell names: {', '.join(sorted(CELLS))}")
parser.add_argument("-o", "--output", default="build/gds", help="folder for the GDS files")
args = parser.parse_args()
for name in args.cells:
    try:
        write(name, args.output)
    except KeyError as error:
        print(f"cells: error: {error.args[0]}", file=sys.stderr)
        sys.exit(2)
