import argparse
import sys
from pathlib import Path

from . import chain


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sipitch")
    commands = parser.add_subparsers(dest="command", required=True)

    chain_parser = commands.add_parser("chain", help="check the chain pins of leaf cells against the chain rule")
    chain_parser.add_argument("cells", nargs="+", help="cell names, read from cells/NAME/NAME.mag")
    chain_parser.add_argument("--root", default=".", help="the repository root")

    args = parser.parse_args(argv)
    if args.command == "chain":
        return chain.run(args.cells, Path(args.root))
    return 2


if __name__ == "__main__":
    sys.exit(main())
