import argparse
import sys

from . import design as design_file
from . import netcap
from . import schematic


def _schematic(arguments):
    design = design_file.load(arguments.design)
    text = schematic.pa_cell(design)
    schematic.write(text, arguments.out)
    print(f"wrote {arguments.out}")


def _netcap(arguments):
    for pair in arguments.pairs:
        first, _, second = pair.partition(":")
        if not first or not second:
            raise netcap.NetcapError(f"'{pair}' is not a pair of nets such as OUTP:OUTN")
        print(f"{first} {second} {netcap.between(arguments.netlist, first, second) * 1e15:.2f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doherty", description="Sizing tool for the 28 GHz Doherty stage.")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("schematic", help="write the pa_cell subcircuit from the design file")
    writer.add_argument("--design", default=design_file.DEFAULT_PATH, help="design file (default: %(default)s)")
    writer.add_argument("--out", default="schematic/pa_cell.spice", help="subcircuit to write")
    writer.set_defaults(run=_schematic)

    summer = commands.add_parser("netcap", help="sum the capacitance between pairs of nets of an extracted netlist")
    summer.add_argument("netlist", help="extracted SPICE netlist")
    summer.add_argument("pairs", nargs="+", help="net pairs such as OUTP:OUTN")
    summer.set_defaults(run=_netcap)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design_file.DesignError, netcap.NetcapError) as error:
        print(f"doherty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
