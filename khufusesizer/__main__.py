# Command line

import argparse
import sys

from . import cells, netlist, spec
from .errors import InputError
from .sizer import command as sizer_command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khufusesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    make_netlists = commands.add_parser("netlists", help="write the cell netlists for a sizes file")
    make_netlists.add_argument("sizes")
    make_netlists.add_argument("--out", default="netlists")
    check_spec = commands.add_parser("spec", help="check a specification file and print its summary")
    check_spec.add_argument("spec")
    list_cells = commands.add_parser("cells", help="print the names of the registered cells for a specification")
    list_cells.add_argument("spec")
    choice = list_cells.add_mutually_exclusive_group()
    choice.add_argument("--drawn", action="store_true", help="only the cells that have a layout")
    choice.add_argument("--links", action="store_true", help="only the drawn cells that hold an rsil link")
    size = commands.add_parser("size", help="size the read path of a specification and write its sizes file")
    sizer_command.add_arguments(size)
    arguments = parser.parse_args(argv)
    if arguments.command == "size":
        return sizer_command.main(arguments)

    try:
        if arguments.command == "netlists":
            netlist.write(arguments.sizes, arguments.out)
        elif arguments.command == "cells":
            rows = spec.load(arguments.spec).rows
            chosen = cells.with_links if arguments.links else cells.drawn if arguments.drawn else cells.names
            print(" ".join(chosen(rows)))
        elif arguments.command == "spec":
            loaded = spec.load(arguments.spec)
            binding = sum(1 for row in loaded.limits if not row.stretch)
            print(f"spec: {arguments.spec} is {loaded.name}, {loaded.rows} x {loaded.columns} on {loaded.kit},"
                  f" {len(loaded.corners)} corners, {binding} binding and {len(loaded.limits) - binding} stretch rows")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
