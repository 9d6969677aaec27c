import argparse
import sys

from . import design as design_file
from . import schematic


def _schematic(arguments):
    design = design_file.load(arguments.design)
    text = schematic.pa_cell(design)
    schematic.write(text, arguments.out)
    print(f"wrote {arguments.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doherty", description="Sizing tool for the 28 GHz Doherty stage.")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("schematic", help="write the pa_cell subcircuit from the design file")
    writer.add_argument("--design", default=design_file.DEFAULT_PATH, help="design file (default: %(default)s)")
    writer.add_argument("--out", default="schematic/pa_cell.spice", help="subcircuit to write")
    writer.set_defaults(run=_schematic)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except design_file.DesignError as error:
        print(f"doherty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
