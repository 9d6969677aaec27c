import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.pa_cell_bias import node, port_lines  # noqa: E402
from doherty import bias, design, ngspice, schematic  # noqa: E402

CORE = "doherty28_core"

# Each cell's ports held as in the cell's own bias bench, under the cell's prefix, VDD shared.
BENCH = """* {core} bias bench: both cells at rest
.include "{header}"
.include "{netlist}"
VVDD vdd 0 {{vdd}}
{ports}
XDUT {nodes} {core}

.control
option numdgt=10
op
{lets}
print {names}
.endc
.end
"""


def cells(plan):
    """The core's cells as (name, bench prefix, cell), main first."""
    return [(name, prefix.lower(), getattr(plan, name)) for prefix, name in schematic.CORE_CELLS]


def deck(plan, header, netlist):
    ports, lets, names = [], [], []
    for name, prefix, cell in cells(plan):
        ports += [f"* {name}", *port_lines(cell, prefix)]
        for half in ("p", "n"):
            lets += [f"let {prefix}_iq_{half} = -i(v{prefix}cc{half})", f"let {prefix}_vb_{half} = v({prefix}in{half})"]
            names += [f"{prefix}_iq_{half}", f"{prefix}_vb_{half}"]
    return BENCH.format(core=CORE, header=header, netlist=netlist, ports="\n".join(ports),
                        nodes=" ".join(node(port) for port in schematic.core_ports(plan)),
                        lets="\n".join(lets), names=" ".join(names))


def figures(plan, printed):
    """The main and auxiliary cells' figures of bias.core_targets from what the operating point printed."""
    found = []
    for _, prefix, _ in cells(plan):
        found.append({figure: printed[f"{prefix}_{figure}"] for figure in bias.HALF_FIGURES
                      if f"{prefix}_{figure}" in printed})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="core_bias.py")
    parser.add_argument("--design", default=str(design.DEFAULT_PATH))
    options = parser.parse_args(argv)
    try:
        folder, header, netlist, text = ngspice.signoff_inputs()
    except ngspice.SpiceError as error:
        sys.stderr.write(f"core bias: {error}\n")
        return 1

    try:
        plan = design.load(options.design)
        bias.check_ports(text, CORE, schematic.core_ports(plan))
        printed = ngspice.values(ngspice.run(deck(plan, header, netlist), folder / "rest", "rest"))
        main_cell, auxiliary = figures(plan, printed)
        ratio, offset_p, offset_n = bias.core_targets(main_cell, auxiliary)
    except (bias.BiasError, design.DesignError, ngspice.SpiceError) as error:
        sys.stderr.write(f"core bias: {error}\n")
        return 1

    print("* both cells of the core at rest, each port held as in the cell's own bias bench")
    for name, _, cell in cells(plan):
        print(f"* {name}: VCC {cell.vcc:g} V, VCAS {cell.rail_source.supply:g} V, upper bases held at "
              + ", ".join(f"{rail:g}" for rail in cell.rails) + " V by the cell's own source")
    for label, values in (("main", main_cell), ("aux", auxiliary)):
        print(f"iq_{label}_p_ma = {values['iq_p'] * 1e3:.4f}")
        print(f"iq_{label}_n_ma = {values['iq_n'] * 1e3:.4f}")
    print(f"aux_ratio_pct = {ratio:.4f}")
    print(f"vb_offset_p_mv = {offset_p:.3f}")
    print(f"vb_offset_n_mv = {offset_n:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
