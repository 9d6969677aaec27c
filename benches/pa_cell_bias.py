import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doherty import bias, design, ngspice, schematic  # noqa: E402

TAP_OHM = 2.0               # interstage winding from the centre tap to each lower base
SWEEP = "dec 20 1k 100g"    # loop gain
LOADED_MA = 3.0             # added DC load of the second loop-gain run, above the base current at Psat drive
SINK_STEP_MA = 0.1          # source capability sweep
SINK_END_MA = 40.0

# The cell's ports as in use: collectors at VCC, VCAS at the bias supply of the cell's own upper-base
# source, VBIAS into the lower bases through the winding resistance. VPORT reads the current out of the
# VBIAS port, ISINK adds DC load there.
BENCH = """* {cell} bias bench: {title}
.include "{header}"
.include "{netlist}"
.param loop_va={va} loop_ia={ia} sink={sink}m
VVDD vdd 0 {{vdd}}
{ports}
ISINK tap 0 DC {{sink}}
XDUT {nodes} {cell}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{analysis}
.endc
.end
"""


def node(port, prefix=""):
    """The bench node of a port: the port's own name under the cell's prefix, the supplies shared."""
    return {"GND": "0", "VDD": "vdd"}.get(port, prefix + port.lower())


def port_lines(cell, prefix=""):
    """Sources and taps that hold a cell's ports as in use, on the nodes that node() names."""
    lines = []
    for port in schematic.pa_cell_ports(cell):
        here = node(port, prefix)
        if port in ("OUTP", "OUTN"):
            lines.append(f"V{prefix}CC{port[-1]} {here} 0 {cell.vcc:g}")
        elif port == "VCAS":
            lines.append(f"V{prefix}CAS {here} 0 {cell.rail_source.supply:g}")
        elif port == "VBIAS":
            lines.append(f"V{prefix}PORT {here} {prefix}tap 0")
        elif port in ("INP", "INN"):
            lines.append(f"R{prefix}TAP{port[-1]} {prefix}tap {here} {TAP_OHM:g}")
        elif port not in ("VDD", "GND"):
            raise bias.BiasError(f"the bias bench has no source for the port {port} of {cell.name}")
    return lines


def rest_analysis(cell):
    """The operating point at rest, printing the names of rest_names(cell)."""
    lines = ["op",
             "let iq_p = -i(vccp)",
             "let iq_n = -i(vccn)",
             "let vb_p = v(inp)",
             "let vb_n = v(inn)",
             "let vbias = v(vbias)",
             "let vref = v(xdut.vref)",
             "let feed = i(vport)"]
    if cell.offset:
        lines.append(f"let vfb = v(xdut.{bias.feedback_net(cell).lower()})")
    return "\n".join([*lines, "print " + " ".join(rest_names(cell))])


def rest_names(cell):
    return ("iq_p", "iq_n", "vb_p", "vb_n", "vbias", "vref", "feed") + (("vfb",) if cell.offset else ())


class Bench:
    def __init__(self, folder, header, netlist, cell=None):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.cell = cell or design.load().pa_cell

    def deck(self, name, analysis, va=0, ia=0, sink=0.0):
        ports = schematic.pa_cell_ports(self.cell)
        return BENCH.format(cell=self.cell.name, title=name, header=self.header, netlist=self.netlist, va=va, ia=ia,
                            sink=sink, ports="\n".join(port_lines(self.cell)), nodes=" ".join(map(node, ports)),
                            analysis=analysis)

    def run(self, name, analysis, va=0, ia=0, sink=0.0):
        self.last = ngspice.run(self.deck(name, analysis, va, ia, sink), self.folder / name, name)
        return self.folder / name

    def rest(self, name="rest", sink=0.0):
        """The figures of rest_names() at rest, by name."""
        self.run(name, rest_analysis(self.cell), sink=sink)
        printed = ngspice.values(self.last)
        if missing := [figure for figure in rest_names(self.cell) if figure not in printed]:
            raise bias.BiasError("the operating point printed no value for " + ", ".join(missing))
        return {figure: printed[figure] for figure in rest_names(self.cell)}

    def loop(self, label, driven, sink):
        """Low-frequency loop gain in dB, unity-gain frequency and phase margin at one DC load."""
        # a port keeps the bench's node name, an extracted piece of it lies inside the cell
        driven_node = "vbias" if driven.lower() == "vbias" else f"xdut.{driven.lower()}"
        frequency, gain = bias.injection(lambda name, analysis, va, ia: self.run(f"{label}_{name}", analysis, va, ia, sink),
                                         driven_node, SWEEP)
        (self.folder / f"{label}_loop_gain.txt").write_text(
            "".join(f"{f:.6e} {g.real:.6e} {g.imag:.6e}\n" for f, g in zip(frequency, gain)))
        return bias.margins(frequency, gain)

    def source(self):
        self.run("load", f"dc isink 0 {SINK_END_MA}m {SINK_STEP_MA}m\nwrdata load.txt v(vbias) i(vport)")
        load = ngspice.table(self.folder / "load" / "load.txt", 3, header=True)
        return bias.source_capability(load[:, 0], load[:, 1], load[:, 2])


def arguments(argv):
    parser = argparse.ArgumentParser(prog="pa_cell_bias.py")
    parser.add_argument("--cell", default="pa_cell", choices=("pa_cell", "aux_cell"))
    parser.add_argument("--design", default=str(design.DEFAULT_PATH))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        folder, header, _, netlist = ngspice.signoff_inputs()
    except ngspice.SpiceError as error:
        sys.stderr.write(f"bias: {error}\n")
        return 1

    try:
        cell = getattr(design.load(options.design), options.cell)
        bias.check_ports(netlist, cell.name, schematic.pa_cell_ports(cell))
        probed, driven = bias.break_loop(netlist, cell.name, bias.feedback_net(cell), "sg13_lv_nmos")
        (folder / "probed.spice").write_text(probed)
        bench = Bench(folder, header, str(folder / "probed.spice"), cell)
        rest = bench.rest()
        level, unity, rest_margin = bench.loop("rest", driven, 0.0)
        _, _, loaded_margin = bench.loop("loaded", driven, LOADED_MA)
        source = bench.source()
        least_at, margin = bias.least({"rest": rest_margin, "loaded": loaded_margin})
    except (bias.BiasError, design.DesignError, ngspice.SpiceError) as error:
        sys.stderr.write(f"bias: {error}\n")
        return 1

    print(f"* {cell.name} at VCC {cell.vcc:g} V, VCAS {cell.rail_source.supply:g} V, upper bases held at "
          + ", ".join(f"{rail:g}" for rail in cell.rails) + " V by the cell's own source")
    print(f"* loop broken at the feedback gates on {driven}, loaded run at {LOADED_MA:g} mA added")
    print(f"* least phase margin in the {least_at} run")
    print(f"iq_p_ma = {rest['iq_p'] * 1e3:.4f}")
    print(f"iq_n_ma = {rest['iq_n'] * 1e3:.4f}")
    print(f"vb_p_v = {rest['vb_p']:.5f}")
    print(f"vb_n_v = {rest['vb_n']:.5f}")
    print(f"vbias_v = {rest['vbias']:.5f}")
    print(f"vref_v = {rest['vref']:.5f}")
    if cell.offset:
        print(f"vfb_v = {rest['vfb']:.5f}")
        print(f"offset_mv = {(rest['vref'] - rest['vbias']) * 1e3:.3f}")
    print(f"rest_feed_ma = {rest['feed'] * 1e3:.4f}")
    print(f"loop_gain_db = {level:.3f}")
    print(f"loop_unity_mhz = {unity / 1e6:.4f}")
    print(f"loop_pm_rest_deg = {rest_margin:.3f}")
    print(f"loop_pm_loaded_deg = {loaded_margin:.3f}")
    print(f"loop_pm_deg = {margin:.3f}")
    print(f"source_ma = {source * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
