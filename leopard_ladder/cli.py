"""The leopard-ladder command line."""

from __future__ import annotations

import argparse
import sys

from . import record as record_module
from . import views


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leopard-ladder")
    commands = parser.add_subparsers(dest="command", required=True)

    views_parser = commands.add_parser("views", help="write the schematic and the Magic sizes from a sizing record")
    views_parser.add_argument("record")
    views_parser.add_argument("--template", required=True)
    views_parser.add_argument("--schematic", required=True)
    views_parser.add_argument("--tcl", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            record = record_module.load(args.record)
            views.write(record, args.record, args.template, args.schematic, args.tcl)
    except (record_module.RecordError, OSError) as error:
        print(f"leopard-ladder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
