"""annulus command line"""

import argparse
import sys
from pathlib import Path

from .layout import ParameterError


class UsageError(Exception):
    """Bad input, reported in one line."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def check_output(output):
    """Refuse, before drawing, an output where the layout or its netlist cannot go."""
    # Probe in append mode and remove only what the probe made. KLayout reports a failed open as a
    # bare RuntimeError after the drawing, which would otherwise escape as a traceback.
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        for path in (output, output.with_suffix(".spice")):
            existed = path.exists()
            with open(path, "ab"):
                pass
            if not existed:
                path.unlink()
    except FileExistsError as error:
        raise UsageError(f"cannot write {output}: {error.filename} is not a folder") from None
    except OSError as error:
        raise UsageError(f"cannot write {output}: {error.strerror}") from None


def prim_hbt_pair(args):
    from .prims.hbt_pair import write

    write(Path(args.output), nx=args.nx, ring=args.ring)


def prim_cmim_array(args):
    from .prims.cmim_array import parse_units, write

    write(Path(args.output), units=parse_units(args.units), centroid=args.centroid, dummies=args.dummies)


def prim_rppd_ladder(args):
    from .prims.rppd_ladder import write

    sizes = {name: value for name, value in (("w", args.w), ("l", args.l)) if value is not None}
    write(Path(args.output), taps=args.taps, shield=args.shield, **sizes)


def build_parser():
    parser = Parser(prog="annulus", description="SG13G2 layout primitives and the flash5 blocks")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw a composite primitive")
    prims = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    pair = prims.add_parser("hbt-pair", help="npn13G2 pair in a guard ring, with its netlist")
    pair.add_argument("--nx", type=int, default=1, help="emitters per device, 1 to 10")
    pair.add_argument("--ring", default="ptap", help="guard ring kind: ptap")
    pair.add_argument("-o", "--output", default="build/hbtpair.gds", help="GDS file; the netlist goes beside it")
    pair.set_defaults(run=prim_hbt_pair)

    array = prims.add_parser("cmim-array", help="cap_cmim array in two halves with a ring of dummies, with its netlist")
    array.add_argument("--units", default="4x4", help="active units as COLUMNSxROWS")
    array.add_argument("--centroid", action="store_true", help="common-centroid halves; otherwise side by side")
    array.add_argument("--dummies", type=int, default=1, help="rings of dummy units round the active ones")
    array.add_argument("-o", "--output", default="build/cmimarray.gds", help="GDS file; the netlist goes beside it")
    array.set_defaults(run=prim_cmim_array)

    ladder = prims.add_parser("rppd-ladder", help="rppd string with shielded taps and end dummies, with its netlist")
    ladder.add_argument("--taps", type=int, default=32, help="equal segments, 2 or more")
    ladder.add_argument("--shield", default="m2", help="shield metal, m2 to m4; the taps run on the metal above")
    ladder.add_argument("--w", type=float, help="segment width in um (default: 16, sized for matching)")
    ladder.add_argument("--l", type=float, help="segment length in um (default: 62.5 ohm at the width)")
    ladder.add_argument("-o", "--output", default="build/rppdladder.gds", help="GDS file; the netlist goes beside it")
    ladder.set_defaults(run=prim_rppd_ladder)
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        if getattr(args, "output", None):
            check_output(Path(args.output))
        args.run(args)
    except (UsageError, ParameterError, OSError) as error:
        text = str(error) if not isinstance(error, OSError) else f"{error.strerror}: {error.filename}"
        print(f"annulus: error: {text}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
