"""guidearray command line"""

import argparse
import sys
from pathlib import Path

from . import mismatch
from .layout.build import CELLS, segment_size, write
from .layout.rules import LayoutError
from .spice import SpiceError


def layout_command(args):
    w, l = segment_size(args.segment)
    if args.w is not None:
        w = args.w
    if args.l is not None:
        l = args.l
    for name in args.cells or CELLS:
        path = write(name, w, l, args.out)
        print(f"layout {name}: {path} (segment W = {w} um, L = {l} um)")


def mismatch_command(args):
    result = mismatch.measure(args.device, args.runs, args.seed, run_root=args.run_root)
    path = mismatch.write(result, Path(args.out) / f"{args.device}.json")
    print(mismatch.table(result))
    print(f"mismatch {args.device}: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guidearray")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("layout", help="write the GDS of the drawn cells")
    draw.add_argument("cells", nargs="*", help=f"cells to draw (default: {' '.join(CELLS)})")
    draw.add_argument("--out", default="build/gds")
    draw.add_argument("--segment", default="cells/cs_seg.spice", help="segment netlist giving W and L")
    draw.add_argument("--w", type=float, help="segment W in um, instead of the netlist's")
    draw.add_argument("--l", type=float, help="segment L in um, instead of the netlist's")
    draw.set_defaults(run=layout_command)

    fit = commands.add_parser("mismatch", help="fit the mismatch of a device from the kit's Monte Carlo models")
    fit.add_argument("--device", default="nfet_01v8")
    fit.add_argument("--runs", type=int, default=40, help="pairs of each geometry")
    fit.add_argument("--seed", type=int, default=7)
    fit.add_argument("--out", default="build/mismatch")
    fit.add_argument("--run-root", default="build/run", help="folder of the ngspice jobs")
    fit.set_defaults(run=mismatch_command)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (LayoutError, SpiceError, mismatch.MismatchError, OSError) as error:
        print(f"guidearray {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
