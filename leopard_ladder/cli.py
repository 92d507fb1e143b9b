"""The leopard-ladder command line."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import record as record_module
from . import textfile, views
from .section import SectionError


def _pair(text: str) -> tuple[str, str]:
    template, separator, output = text.partition("=")
    if not separator or not template or not output:
        raise argparse.ArgumentTypeError(f"{text}: give TEMPLATE=OUTPUT")
    return template, output


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["coils"]:
        from . import coil_check

        return coil_check.main(argv[1:])
    if argv[:1] == ["layouts"]:
        from . import layout_check

        return layout_check.main(argv[1:])

    parser = argparse.ArgumentParser(prog="leopard-ladder")
    commands = parser.add_subparsers(dest="command", required=True)

    views_parser = commands.add_parser("views", help="write the schematics and the Magic sizes from a sizing record")
    views_parser.add_argument("record")
    views_parser.add_argument("--schematic", type=_pair, action="append", required=True,
                              metavar="TEMPLATE=OUTPUT")
    views_parser.add_argument("--tcl", required=True)
    commands.add_parser("coils", help="check each drawn coil against the sizing record (see coils --help)")
    commands.add_parser("layouts", help="check the drawn shields and guard rings, traced to VSS in metal, against "
                        "the sizing record (see layouts --help)")
    line_parser = commands.add_parser("line", help="print alpha, beta and the N-stage gain of a line described in TOML")
    line_parser.add_argument("file")
    line_parser.add_argument("--loss-terms", action="store_true",
                             help="add the series and shunt parts of alpha in the small-loss limit")
    stages_parser = commands.add_parser("stages", help="print the weighted gain of 1 to N stages and the best count")
    stages_parser.add_argument("file")
    stages_parser.add_argument("--most", type=int, default=10, help="the largest stage count (default 10)")
    stages_parser.add_argument("--plot", metavar="PNG", help="write the gains and the best count as a plot")
    network_parser = commands.add_parser("network", help="solve the whole lumped amplifier of a line file")
    network_parser.add_argument("file")
    network_parser.add_argument("--touchstone", metavar="S2P", help="write the S parameters as Touchstone")
    network_parser.add_argument("--stages", type=int, help="the stage count (default: the file's [cell] stages)")
    network_parser.add_argument("--cells", metavar="DIR", help="solve once for each corner and supply in this "
                                "folder of cell runs, with its cell in place of the file's Touchstone file, and "
                                "print the worst point of each band of the specification")
    cell_parser = commands.add_parser("cell", help="print the gain cell's small-signal values at one corner, "
                                      "supply and density per finger, or extract them at every corner, supply and "
                                      "density of a set with ngspice")
    cell_parser.add_argument("--corner", help="tt, ss or ff")
    cell_parser.add_argument("--vdd", type=float, help="2.97, 3.3 or 3.63")
    cell_parser.add_argument("--density", type=float, metavar="MA",
                             help="drain current per finger in mA (default: the summary's record density); a set "
                             "of three densities is interpolated between them")
    cell_parser.add_argument("--extract", action="store_true", help="run every case of the set and write its files")
    cell_parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                             help="the gain cell's netlist: the schematic's at the record's density (the default), "
                             "or signoff's extracted one at 0.8, 1.0 and 1.2 times it")
    cell_parser.add_argument("--cases", help="the folder of the written files (default tests/cases/cell, or "
                             "tests/cases/cell_extracted with --netlist extracted)")
    cell_parser.add_argument("--record", default="sizing/twa.record.toml")
    cell_parser.add_argument("--netlists", default="build/netlist", help="the folder of make netlists")
    cell_parser.add_argument("--extracted-netlist", default="build/extracted/gain_cell.spice",
                             help="the gain cell's extracted netlist, for --netlist extracted")
    cell_parser.add_argument("--extracted-replica-netlist", default="build/extracted/replica_bias.spice",
                             help="the replica bias's extracted netlist, for --netlist extracted")
    cell_parser.add_argument("--work", help="the folder of the ngspice runs (default build/cell/NETLIST)")
    cell_parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores, at most)")
    cell_parser.add_argument("--pdk-root", help="the kits' folder (default: PDK_ROOT)")
    cell_parser.add_argument("--timeout", type=float, default=120.0, help="seconds a run may take (default 120)")
    stack_parser = commands.add_parser("stack", help="write the kit's layer stack from its ITF file, process "
                                       "specification and resistor and capacitor corners")
    stack_parser.add_argument("--output", default="sizing/stack.toml")
    stack_parser.add_argument("--kit", default="ihp-sg13g2")
    stack_parser.add_argument("--pdk-root", help="the kits' folder (default: PDK_ROOT)")
    model_parser = commands.add_parser("spiral-model", help="write the spiral's SPICE model from the layer stack "
                                       "and the sizing record")
    model_parser.add_argument("--stack", default="sizing/stack.toml")
    model_parser.add_argument("--record", default="sizing/twa.record.toml")
    model_parser.add_argument("--template", default="models/spiral.lib.in")
    model_parser.add_argument("--output", default="models/spiral.lib")

    spirals_parser = commands.add_parser("spirals", help="size the line and feed spirals from their targets")
    spirals_parser.add_argument("targets", nargs="?", default="sizing/spirals.toml")
    spirals_parser.add_argument("--stack", default="sizing/stack.toml")
    spirals_parser.add_argument("--record", help="write the line and feed coils' geometry into this sizing record")

    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            record = record_module.load(args.record)
            views.write(record, args.record, args.schematic, args.tcl)
        elif args.command == "line":
            from . import linereport

            print(linereport.report(args.file, split=args.loss_terms), end="")
        elif args.command == "stages":
            from . import linereport

            print(linereport.stages_report(args.file, args.most, args.plot), end="")
        elif args.command == "network":
            from . import linereport

            if args.cells is None:
                print(linereport.network_report(args.file, args.touchstone, args.stages), end="")
            elif args.touchstone is not None:
                raise SectionError("network: --cells prints one row for each case, so it takes no --touchstone")
            else:
                from . import cell

                try:
                    print(linereport.cells_report(args.file, args.cells, args.stages), end="")
                except cell.CellError as error:
                    print(f"leopard-ladder: {error}", file=sys.stderr)
                    return 2
        elif args.command == "cell":
            from . import cell

            try:
                print(cell.command(args.extract, args.corner, args.vdd, args.cases, args.record, args.netlists,
                                   args.work, args.pdk_root, args.timeout, args.netlist, args.extracted_netlist,
                                   args.density, args.jobs, args.extracted_replica_netlist), end="")
            except cell.CellError as error:
                print(f"leopard-ladder: {error}", file=sys.stderr)
                return 2
        elif args.command == "stack":
            from . import stack

            try:
                print(stack.command(args.pdk_root, args.kit, args.output), end="")
            except stack.StackError as error:
                print(f"leopard-ladder: {error}", file=sys.stderr)
                return 2
        elif args.command == "spiral-model":
            from . import spiral, stack

            try:
                print(spiral.write_model(args.stack, args.record, args.template, args.output), end="")
            except (spiral.SpiralError, stack.StackError) as error:
                print(f"leopard-ladder: {error}", file=sys.stderr)
                return 2
        elif args.command == "spirals":
            from . import sizing, spiral, stack

            try:
                text, line, feed = sizing.report(args.targets, stack.load(args.stack))
                print(text, end="")
                if args.record:
                    path = Path(args.record)
                    text = textfile.read(path, record_module.RecordError, "the sizing record")
                    for key, pick in (("line", line), ("feed", feed)):
                        text = sizing.write_geometry(text, key, pick.coil)
                    if textfile.write(path, text):
                        print(f"line and feed coils written to {path}")
                    else:
                        print(f"{path} already holds these line and feed coils, left as it was")
            except (sizing.SizingError, spiral.SpiralError, stack.StackError) as error:
                print(f"leopard-ladder: {error}", file=sys.stderr)
                return 2
    except (record_module.RecordError, SectionError, OSError) as error:
        print(f"leopard-ladder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
