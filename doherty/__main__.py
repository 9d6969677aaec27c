import argparse
import math
import sys
from pathlib import Path

from . import combiner, combiner_check, loadpull, netcap, ngspice, relations, schematic, transformer
from . import design as design_file


def _schematic(arguments):
    design = design_file.load(arguments.design)
    text = schematic.VIEWS[arguments.cell](design)
    schematic.write(text, arguments.out)
    print(f"wrote {arguments.out}")


def _netcap(arguments):
    for pair in arguments.pairs:
        first, _, second = pair.partition(":")
        if not first or not second:
            raise netcap.NetcapError(f"'{pair}' is not a pair of nets such as OUTP:OUTN")
        print(f"{first} {second} {netcap.between(arguments.netlist, first, second) * 1e15:.2f} fF")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def _combiner(arguments):
    sized = combiner.size(arguments.r_opt, arguments.r_load, arguments.n1, arguments.k1, arguments.n2,
                          arguments.alpha, arguments.frequency, arguments.c_out_main * 1e-15,
                          arguments.c_out_aux * 1e-15)
    print(f"R_opt {sized.r_opt:g} ohm, R_L {sized.r_load:g} ohm, alpha {sized.alpha:g}, "
          f"{sized.frequency / 1e9:g} GHz, n1 {sized.n1:g}, n2 {sized.n2:g}")
    print(combiner.table(sized))


def _relations(arguments):
    r_opt, r_load, alpha, i_main = arguments.r_opt, arguments.r_load, arguments.alpha, arguments.i_main
    rows = (
        ("i_aux", relations.aux_current(i_main, alpha), ""),
        ("back-off", relations.backoff_db(i_main, alpha), "dB"),
        ("Z_main", relations.main_impedance(i_main, r_opt, alpha), "ohm"),
        ("Z_aux", relations.aux_impedance(i_main, r_opt, alpha), "ohm"),
        ("Z01", relations.z01(r_opt, r_load, alpha), "ohm"),
        ("Z03/Z02", relations.z03_over_z02(r_opt, r_load), ""),
        ("ITR two-line, eq. 4", relations.itr_conventional(i_main, alpha), ""),
        ("ITR three-line, eq. 7", relations.itr_three_line(i_main, r_opt, r_load, alpha), ""),
        ("ITR three-line, network", relations.itr_three_line_network(i_main, r_opt, r_load, alpha), ""),
    )
    print(f"R_opt {r_opt:g} ohm, R_L {r_load:g} ohm, alpha {alpha:g}, i_main {i_main:g} "
          f"(break point {relations.break_point(alpha):.4g}, peak {relations.full_drive(alpha):.4g})")
    for label, value, unit in rows:
        print(f"{label:24} {value:10.4g} {unit}")


def _combiner_check(arguments):
    text, misses = combiner_check.report(combiner_check.run(arguments.out))
    print(text)
    return 1 if misses else 0


def _transformers(arguments):
    entries = transformer.load(arguments.design)
    transformer.write(entries, arguments.out, arguments.frequency, arguments.sheet_factor, arguments.coupling_offset,
                      arguments.sections, source=str(arguments.design))
    print(f"wrote {arguments.out}")
    print(transformer.table(entries, arguments.frequency, arguments.sheet_factor, arguments.coupling_offset))


def _transformer_size(arguments):
    sized = transformer.size(arguments.name, arguments.lp * 1e-12, arguments.ls * 1e-12, arguments.k,
                             arguments.frequency, primary_tap=arguments.primary_tap,
                             secondary_tap=arguments.secondary_tap)
    geometry = sized.geometry
    print(f"{geometry.name}: {geometry.arrangement}, {geometry.turns} turn, diameter {geometry.diameter:g} um, "
          f"width {geometry.width:g} um, spacing {geometry.spacing:g} um")
    print(f"Lp {sized.lp * 1e12:.1f} pH (wanted {arguments.lp:g}), Ls {sized.ls * 1e12:.1f} pH (wanted "
          f"{arguments.ls:g}), k {sized.k:.3f} (wanted {arguments.k:g}), Qp {sized.qp:.1f}, Qs {sized.qs:.1f} "
          f"at {arguments.frequency / 1e9:g} GHz and 27 C, largest miss {100 * sized.error:.1f} %")


def _loadpull_table(arguments):
    results = loadpull.read_results(arguments.results)
    print(loadpull.study_tables(results))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doherty", description="Sizing tool for the 28 GHz Doherty stage.")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("schematic", help="write a cell's subcircuit from the design file")
    writer.add_argument("--cell", default="pa_cell", choices=sorted(schematic.VIEWS), help="cell (default: %(default)s)")
    writer.add_argument("--design", default=design_file.DEFAULT_PATH, help="design file (default: %(default)s)")
    writer.add_argument("--out", default="schematic/pa_cell.spice", help="subcircuit to write")
    writer.set_defaults(run=_schematic)

    summer = commands.add_parser("netcap", help="sum the capacitance between pairs of nets of an extracted netlist")
    summer.add_argument("netlist", help="extracted SPICE netlist")
    summer.add_argument("pairs", nargs="+", help="net pairs such as OUTP:OUTN")
    summer.set_defaults(run=_netcap)

    sizer = commands.add_parser("combiner", help="print the transformer combiner's values")
    for option, help_text in (("--r-opt", "load-pull optimum in ohm"), ("--r-load", "load in ohm"),
                              ("--n1", "TF1 turn ratio"), ("--k1", "TF1 coupling"), ("--n2", "TF2 turn ratio"),
                              ("--alpha", "auxiliary over main peak current"), ("--frequency", "in Hz")):
        sizer.add_argument(option, type=_number, required=True, help=help_text)
    sizer.add_argument("--c-out-main", type=_number, default=0.0, help="main cell output capacitance in fF")
    sizer.add_argument("--c-out-aux", type=_number, default=0.0, help="auxiliary cell output capacitance in fF")
    sizer.set_defaults(run=_combiner)

    relater = commands.add_parser("relations", help="print the Doherty relations at one main current")
    for option, help_text in (("--r-opt", "load-pull optimum in ohm"), ("--r-load", "load in ohm"),
                              ("--alpha", "auxiliary over main peak current"),
                              ("--i-main", "normalised main current, 0 to 2/(1+alpha)")):
        relater.add_argument(option, type=_number, required=True, help=help_text)
    relater.set_defaults(run=_relations)

    checker = commands.add_parser("combiner-check", help="compare the combiner with an ngspice .ac run of its "
                                                         "ideal network")
    checker.add_argument("--out", type=Path, default=Path("build/combiner_check"), help="run folder")
    checker.set_defaults(run=_combiner_check)

    models = commands.add_parser("transformers", help="write the transformer models of the design file and print "
                                                      "their L, R and Q")
    models.add_argument("--design", default=design_file.DEFAULT_PATH, help="design file (default: %(default)s)")
    models.add_argument("--out", default="build/models/transformers.spice", help="SPICE file to write")
    models.add_argument("--frequency", type=_number, default=28e9,
                        help="design frequency in Hz, where L is given and the loss fitted (with twice it)")
    models.add_argument("--sections", type=int, default=8, help="coupled sections a winding (default: %(default)s)")
    models.add_argument("--sheet-factor", type=_number, default=1.0, help="scales the top-metal sheet resistance")
    models.add_argument("--coupling-offset", type=_number, default=0.0, help="added to every k")
    models.set_defaults(run=_transformers)

    finder = commands.add_parser("transformer-size", help="choose a coil geometry for a wanted Lp, Ls and k")
    finder.add_argument("--name", default="coil", help="name of the geometry")
    finder.add_argument("--lp", type=_number, required=True, help="primary inductance in pH")
    finder.add_argument("--ls", type=_number, required=True, help="secondary inductance in pH")
    finder.add_argument("--k", type=_number, required=True, help="coupling")
    finder.add_argument("--frequency", type=_number, default=28e9, help="where L and Q are given, in Hz")
    finder.add_argument("--primary-tap", action="store_true", help="the primary has a centre tap")
    finder.add_argument("--secondary-tap", action="store_true", help="the secondary has a centre tap")
    finder.set_defaults(run=_transformer_size)

    tables = commands.add_parser("loadpull-table", help="print the tables of the closure study from its results")
    tables.add_argument("results", type=Path, help="folder of the study's CORNER.json files (build/loadpull)")
    tables.set_defaults(run=_loadpull_table)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (design_file.DesignError, netcap.NetcapError, relations.RelationError, ngspice.SpiceError,
            combiner_check.CheckError, transformer.TransformerError, loadpull.LoadPullError) as error:
        print(f"doherty: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
