import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doherty import bias, design, ngspice, rails, schematic  # noqa: E402

TAP_OHM = 2.0               # interstage winding from the centre tap to each lower base
SWEEP = "dec 20 1k 100g"    # loop gain
LOADED_MA = 0.5             # into each base of the level in the loaded loop-gain run, over the rise at Psat drive
SINK_STEP_MA = 0.05         # source capability sweep, into each base of the level
SINK_END_MA = 30.0
SECOND_CORNER = "typical"   # the corner of the second method
STEP_UA = 0.5               # into the sense node: about 5 mV at the bases
STEP_AT_S = 20e-9
STEP_LENGTH_S = 400e-9
STEP_PRINT_S = 0.1e-9

BENCH = """* {cell} rail-source bench: {title}
.include "{header}"
.include "{netlist}"
.param loop_va={va} loop_ia={ia} sink={sink}m
VVDD vdd 0 {{vdd}}
VCCP outp 0 {vcc:g}
VCCN outn 0 {vcc:g}
VCAS vcas 0 {supply:g}
VPORT vbias tap 0
RTAPP tap inp {tap:g}
RTAPN tap inn {tap:g}
{sinks}
XDUT inp inn outp outn vcas vbias vdd 0 {cell}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{analysis}
.endc
.end
"""


def sink_lines(cell, level, nets):
    """A DC current source from each base of the level to ground, of the parameter sink, on the
    extracted piece of the base that the netlist names."""
    if level is None:
        return "* no added load"
    return "\n".join(f"ISINK{half} xdut.{nets[f'BASE{level}{half}']} 0 DC {{sink}}" for half in schematic.HALVES)


class Bench:
    def __init__(self, folder, header, netlist, text, cell):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.cell = cell
        self.nets = rails.pieces(text, cell.name)

    def deck(self, name, analysis, level=None, va=0, ia=0, sink=0.0):
        return BENCH.format(cell=self.cell.name, title=name, header=self.header, netlist=self.netlist, va=va, ia=ia,
                            sink=sink, vcc=self.cell.vcc, supply=self.cell.rail_source.supply, tap=TAP_OHM,
                            sinks=sink_lines(self.cell, level, self.nets), analysis=analysis)

    def run(self, name, analysis, level=None, va=0, ia=0, sink=0.0, netlist=None):
        deck = self.deck(name, analysis, level, va, ia, sink)
        if netlist is not None:
            deck = deck.replace(f'.include "{self.netlist}"', f'.include "{netlist}"')
        self.last = ngspice.run(deck, self.folder / name, name)
        return self.folder / name

    def rest(self):
        """Every node voltage of the cell at rest and the supplies' currents."""
        self.run("rest", "op\nprint all > nodes.txt\nprint i(vcas) i(vccp) i(vccn) i(vvdd) i(vport)")
        voltages = rails.node_voltages((self.folder / "rest" / "nodes.txt").read_text())
        currents = ngspice.values(self.last.replace("i(", "i_").replace(")", ""))
        return voltages, currents

    def loop(self, label, level, probed, driven, sink):
        driven_node = f"xdut.{driven.lower()}"

        def run(name, analysis, va, ia):
            return self.run(f"{label}_{name}", analysis, level, va, ia, sink, netlist=probed)
        frequency, gain = bias.injection(run, driven_node, SWEEP)
        (self.folder / f"{label}_loop_gain.txt").write_text(
            "".join(f"{f:.6e} {g.real:.6e} {g.imag:.6e}\n" for f, g in zip(frequency, gain)))
        return bias.margins(frequency, gain)

    def step(self, level):
        """Overshoot of the mean of the level's bases after a current step into the level's sense node."""
        bases = [f"v(xdut.{self.nets[f'BASE{level}{half}']})" for half in schematic.HALVES]
        name = f"step_{level}"
        sense = self.nets[f"SENSE{level}"]
        analysis = (f"tran {STEP_PRINT_S:g} {STEP_AT_S + STEP_LENGTH_S:g} 0 {STEP_PRINT_S:g}\n"
                    f"let mean = ({bases[0]} + {bases[1]}) / 2\nwrdata step.txt mean")
        deck = self.deck(name, analysis).replace(
            "XDUT ", f"ISTEP 0 xdut.{sense} PULSE(0 {STEP_UA:g}u {STEP_AT_S:g} 1n 1n 1 2)\nXDUT ", 1)
        self.last = ngspice.run(deck, self.folder / name, name)
        data = ngspice.table(self.folder / name / "step.txt", 2, header=True)
        return rails.step_margin(data[:, 0], data[:, 1], STEP_AT_S)

    def capability(self, level):
        """Added current into each base of the level at which the mean of its bases falls 10 mV."""
        bases = [f"v(xdut.{self.nets[f'BASE{level}{half}']})" for half in schematic.HALVES]
        name = f"load_{level}"
        self.run(name, f"dc isinkp 0 {SINK_END_MA}m {SINK_STEP_MA}m\nlet mean = ({bases[0]} + {bases[1]}) / 2\n"
                       f"wrdata load.txt mean", level, sink=0.0)
        load = ngspice.table(self.folder / name / "load.txt", 2, header=True)
        return bias.source_capability(load[:, 0], load[:, 1], load[:, 0])


def arguments(argv):
    parser = argparse.ArgumentParser(prog="rail_source.py")
    parser.add_argument("--cell", default="pa_cell", choices=("pa_cell", "aux_cell"))
    parser.add_argument("--design", default=str(design.DEFAULT_PATH))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        folder, header, _, text = ngspice.signoff_inputs()
        corner = rails.corner()
    except (ngspice.SpiceError, rails.RailError) as error:
        sys.stderr.write(f"rail source: {error}\n")
        return 1
    try:
        cell = getattr(design.load(options.design), options.cell)
        bias.check_ports(text, cell.name, schematic.pa_cell_ports(cell))
        (folder / "cell.spice").write_text(text)
        bench = Bench(folder, header, str(folder / "cell.spice"), text, cell)
        voltages, currents = bench.rest()
        stress = rails.device_stress(text, cell.name, voltages)
        figures = {}
        for level in range(2, cell.stack + 1):
            # At the pair's sense input the loop through REF stays closed (the rail's current moves the
            # divider's ground by a few uV), and at the pass device's gate the loop through the compensation
            # capacitor does; either inner loop turned the measured gain's phase the wrong way.
            probed, driven = rails.break_loop(text, cell.name, f"GATE{level}")
            (folder / f"probed_{level}.spice").write_text(probed)
            path = str(folder / f"probed_{level}.spice")
            gain, unity, rest_margin = bench.loop(f"rest_{level}", None, path, driven, 0.0)
            _, _, loaded_margin = bench.loop(f"loaded_{level}", level, path, driven, LOADED_MA)
            least_at, margin = bias.least({"rest": rest_margin, "loaded": loaded_margin})
            figures[level] = {"gain": gain, "unity": unity, "rest_pm": rest_margin, "loaded_pm": loaded_margin,
                              "pm": margin, "least_at": least_at, "source": bench.capability(level)}
            if corner == SECOND_CORNER:
                overshoot, second_margin = bench.step(level)
                figures[level].update(second_pm=second_margin, overshoot=overshoot)
        nets = bench.nets
        rest = {level: {"rail": rails.highest(voltages, f"VCAS{level}"),
                        "base_p": voltages[f"xdut.{nets[f'BASE{level}P'].lower()}"],
                        "base_n": voltages[f"xdut.{nets[f'BASE{level}N'].lower()}"]} for level in figures}
        reference = voltages[f"xdut.{nets['REF'].lower()}"]
    except (bias.BiasError, rails.RailError, design.DesignError, ngspice.SpiceError, KeyError) as error:
        sys.stderr.write(f"rail source: {error}\n")
        return 1

    source = cell.rail_source
    print(f"* {cell.name} at {corner}: VCC {cell.vcc:g} V, VCAS {source.supply:g} V, targets "
          + ", ".join(f"{rail:g}" for rail in cell.rails) + " V")
    print(f"* loop of each level broken at its amplifier's output; loaded runs at {LOADED_MA:g} mA added into each base")
    print(f"ref_v = {reference:.5f}")
    print(f"vcas_rest_ma = {-currents['i_vcas'] * 1e3:.4f}")
    print(f"vcas_rest_mw = {-currents['i_vcas'] * source.supply * 1e3:.4f}")
    for level, found in figures.items():
        here = rest[level]
        print(f"rail{level}_v = {here['rail']:.5f}")
        print(f"base{level}p_v = {here['base_p']:.5f}")
        print(f"base{level}n_v = {here['base_n']:.5f}")
        print(f"base{level}_error_mv = {((here['base_p'] + here['base_n']) / 2 - cell.rail(level)) * 1e3:.3f}")
        print(f"loop{level}_gain_db = {found['gain']:.3f}")
        print(f"loop{level}_unity_mhz = {found['unity'] / 1e6:.4f}")
        print(f"loop{level}_pm_rest_deg = {found['rest_pm']:.3f}")
        print(f"loop{level}_pm_loaded_deg = {found['loaded_pm']:.3f}")
        print(f"* level {level}: least phase margin in the {found['least_at']} run")
        print(f"loop{level}_pm_deg = {found['pm']:.3f}")
        print(f"source{level}_ma = {found['source'] * 1e3:.4f}")
        if "second_pm" in found:
            print(f"* level {level}, second method (closed-loop step into the sense node): overshoot "
                  f"{found['overshoot'] * 100:.2f} %, {found['second_pm']:.2f} degrees for a loop of two poles")
            print(f"loop{level}_overshoot_pct = {found['overshoot'] * 100:.3f}")
            print(f"loop{level}_second_pm_deg = {found['second_pm']:.3f}")
            print(f"loop{level}_methods_deg = {found['second_pm'] - found['rest_pm']:.3f}")
    least_level = min(figures, key=lambda level: figures[level]["pm"])
    print(f"loop_pm_deg = {figures[least_level]['pm']:.3f}")
    print(f"source_ma = {min(found['source'] for found in figures.values()) * 1e3:.4f}")
    for kind, (value, where) in stress.items():
        print(f"* largest {kind} at rest: {value:.4f} V, {where}")
        print(f"{kind}_rest_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
