import argparse
import os
import sys
from pathlib import Path

from . import calibrate, chain, kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sipitch")
    commands = parser.add_subparsers(dest="command", required=True)

    chain_parser = commands.add_parser("chain", help="check the chain pins of leaf cells against the chain rule")
    chain_parser.add_argument("cells", nargs="+", help="cell names, read from cells/NAME/NAME.mag")
    chain_parser.add_argument("--root", default=".", help="the repository root")

    calibrate_parser = commands.add_parser(
        "calibrate", help="extract and time the kit's inv_1, and measure Cg, Rn and Rp at each corner"
    )
    calibrate_parser.add_argument("--corner", action="append", choices=kit.CORNERS, help="default: every corner")
    calibrate_parser.add_argument("--out", default="build/calibration.json", help="the constants, as JSON")
    calibrate_parser.add_argument("--work", default="build/calibrate", help="run folders")
    calibrate_parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")

    args = parser.parse_args(argv)
    if args.command == "chain":
        return chain.run(args.cells, Path(args.root))
    if args.command == "calibrate":
        return calibrate.run(args.corner or list(kit.CORNERS), Path(args.out), Path(args.work), args.jobs)
    return 2


if __name__ == "__main__":
    sys.exit(main())
