import argparse
import os
import sys
from pathlib import Path

from . import calibrate, carry, chain, characterise, datasheet, effort, kit, library, ring, side_load, verilog


def add_corners(parser):
    parser.add_argument("--corner", action="append", choices=kit.CORNERS, help="default: every corner")


def add_jobs(parser):
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sipitch")
    commands = parser.add_subparsers(dest="command", required=True)

    chain_parser = commands.add_parser("chain", help="check the chain pins of leaf cells against the chain rule")
    chain_parser.add_argument("cells", nargs="+", help="cell names, read from cells/NAME/NAME.mag")
    chain_parser.add_argument("--root", default=".", help="the repository root")

    calibrate_parser = commands.add_parser(
        "calibrate", help="extract and time the kit's inv_1, and measure Cg, Rn and Rp at each corner"
    )
    add_corners(calibrate_parser)
    calibrate_parser.add_argument("--out", default="build/calibration.json", help="the constants, as JSON")
    calibrate_parser.add_argument("--work", default="build/calibrate", help="run folders")
    add_jobs(calibrate_parser)

    characterise_parser = commands.add_parser(
        "characterise", help="NLDM Liberty of the cells at each corner, from the netlists of signoff extract"
    )
    characterise_parser.add_argument("cells", nargs="+", choices=sorted(library.CELLS), metavar="CELL")
    add_corners(characterise_parser)
    characterise_parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice")
    characterise_parser.add_argument("--lef", default="lef", help="folder of CELL.lef, for the areas")
    characterise_parser.add_argument("--out", default="build/lib", help="folder of sipitch__CORNER.lib")
    characterise_parser.add_argument("--work", default="build/characterise", help="run folders")
    add_jobs(characterise_parser)

    verilog_parser = commands.add_parser(
        "verilog", help="Verilog models of the cells from the cell table, with delays from the typical Liberty"
    )
    verilog_parser.add_argument("cells", nargs="+", choices=sorted(library.CELLS), metavar="CELL")
    verilog_parser.add_argument("--lib", default=str(verilog.TYPICAL), help="the typical Liberty")
    verilog_parser.add_argument("--out", default="build/verilog", help="folder of CELL.v")

    datasheet_parser = commands.add_parser(
        "datasheet", help="the cells beside the kit's nearest equivalents at one slew and load"
    )
    datasheet_parser.add_argument(
        "cells", nargs="*", metavar="CELL", help="one of " + ", ".join(sorted(datasheet.EQUIVALENTS))
    )
    datasheet_parser.add_argument("--lib-dir", default="lib", help="folder of sipitch__CORNER.lib")
    datasheet_parser.add_argument("--load", type=float, default=datasheet.LOAD_PF, help="output load in pF")
    datasheet_parser.add_argument(
        "--adder-bit", action="store_true", help="sip_maj3i_1 with sip_sumi_1 beside fa_1, in place of the cells"
    )
    add_corners(datasheet_parser)

    effort_parser = commands.add_parser(
        "effort", help="input capacitance, logical effort and parasitic delay of the cells at each corner"
    )
    effort_parser.add_argument("cells", nargs="+", choices=sorted(library.CELLS), metavar="CELL")
    add_corners(effort_parser)
    effort_parser.add_argument("--calibration", default="build/calibration.json", help="Cg, Rn and Rp")
    effort_parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from Magic")
    effort_parser.add_argument("--schematic", default="build/spice", help="folder of CELL.spice from xschem")
    effort_parser.add_argument("--work", default="build/effort", help="run folders")
    effort_parser.add_argument("--load", type=float, help="fF on each output: adds the predicted delay of every arc")

    ring_parser = commands.add_parser(
        "ring", help="31-stage rings of sip_maj3i_1 and of maj3_1 with inv_1, extracted, at each corner"
    )
    add_corners(ring_parser)
    ring_parser.add_argument("--benches", default="benches", help="folder of ring_NAME.sp")
    ring_parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice")
    ring_parser.add_argument("--work", default="build/ring", help="run folders")
    ring_parser.add_argument("--calibration", default="build/calibration.json", help="Cg, Rn and Rp")
    add_jobs(ring_parser)

    carry_parser = commands.add_parser(
        "carry", help="16-bit carry chains of sip_inc_1 with sip_incb_1 and of ha_1, extracted, at each corner"
    )
    add_corners(carry_parser)
    carry_parser.add_argument("--benches", default="benches", help="folder of carry_NAME.sp")
    carry_parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice")
    carry_parser.add_argument("--calibration", default="build/calibration.json", help="Cg, Rn and Rp")
    carry_parser.add_argument("--work", default="build/carry", help="run folders")
    add_jobs(carry_parser)

    side_parser = commands.add_parser(
        "side-load", help="a two-output cell's arcs with its other output at its load in a stack, against the Liberty"
    )
    side_parser.add_argument("cell", choices=sorted(side_load.CASES), metavar="CELL")
    side_parser.add_argument("--corner", required=True, choices=kit.CORNERS)
    side_parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    side_parser.add_argument("--header", help="models, temperature and options of the corner (signoff's header)")
    side_parser.add_argument("--lib-dir", default="lib", help="folder of the committed sipitch__CORNER.lib")
    side_parser.add_argument("--work", default="build/side_load", help="run folder")

    args = parser.parse_args(argv)
    if args.command == "chain":
        return chain.run(args.cells, Path(args.root))
    if args.command == "calibrate":
        return calibrate.run(args.corner or list(kit.CORNERS), Path(args.out), Path(args.work), args.jobs)
    if args.command == "characterise":
        return characterise.run(
            args.cells, args.corner or list(kit.CORNERS), Path(args.extracted), Path(args.out), Path(args.work),
            args.jobs, Path(args.lef),
        )
    if args.command == "verilog":
        return verilog.run(args.cells, Path(args.lib), Path(args.out))
    if args.command == "datasheet":
        if not args.cells and not args.adder_bit:
            parser.error("datasheet needs cells or --adder-bit")
        return datasheet.run(args.cells, args.corner or list(kit.CORNERS), Path(args.lib_dir), args.load, args.adder_bit)
    if args.command == "effort":
        return effort.run(
            args.cells, args.corner or list(kit.CORNERS), Path(args.calibration), Path(args.extracted),
            Path(args.schematic), Path(args.work), args.load,
        )
    if args.command == "ring":
        return ring.run(
            args.corner or list(kit.CORNERS), Path(args.benches), Path(args.extracted), Path(args.work), args.jobs,
            Path(args.calibration),
        )
    if args.command == "carry":
        return carry.run(
            args.corner or list(kit.CORNERS), Path(args.benches), Path(args.extracted), Path(args.work), args.jobs,
            Path(args.calibration),
        )
    if args.command == "side-load":
        netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
        header = Path(args.header) if args.header else None
        return side_load.run(args.cell, args.corner, netlist, Path(args.lib_dir), Path(args.work), header)
    return 2


if __name__ == "__main__":
    sys.exit(main())
