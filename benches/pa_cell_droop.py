import argparse
import math
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pa_cell_bias  # noqa: E402
from doherty import bias, droop, ngspice, rails, reduce, relations, schematic, settle  # noqa: E402
from doherty import design as design_file  # noqa: E402
from doherty.session import Session  # noqa: E402

import numpy  # noqa: E402

DECK = Path(__file__).with_suffix(".spice")
R_OPT_OHM = 35.0                          # closure study, the stack of 3 at VCC 1.8 V (doc/power_cell.md)
# At 40 steps a cycle the schematic stack of 3 stopped on 'timestep too small' at typical, in its third
# drive point; at 50 it ran.
PER_CYCLE = 50                            # largest time step, a fraction of a cycle
LOOP_NETS = ("mirror",)                   # held beside the pass-device gate and VBIAS; its pole is near 60 MHz

# DRIVE
# Sine amplitude on each side, V. Each cell starts at its first two drives and walks its ladder up or
# down until the efficiency peak is passed. The class-C cell rests near cut-off, so its ladder starts
# higher and reaches further.
LADDERS = {"pa_cell": (0.15, 0.25, 0.35, 0.5, 0.65, 0.8), "aux_cell": (0.35, 0.5, 0.65, 0.8, 1.0, 1.2)}
FIRST_DRIVES = {"pa_cell": (0.35, 0.5), "aux_cell": (0.65, 0.8)}

# SETTLING
# Between two windows of a drive point each figure may move by at most its bound. At Psat drive the
# holds are then released for FREE_CYCLES (20 ns, half the period of the loop's pair at typical), and the
# fitted loop and thermal modes may leave at most BIAS_BOUND_V on any bias node against its
# quasi-static value. Over 10 ns a fit put VBIAS 0.3 mV from a fit over 20 ns of the same run.
FIGURE_BOUNDS = {"pout_dbm": 0.05, "efficiency_pct": 0.2, "icc_db": 0.05}
BIAS_BOUND_V = 0.5e-3
FREE_CYCLES = 560
NOISE_FLOOR_V = 1e-6
HOTTER_K = 0.05             # a device whose rise is under this gives no thermal mode (the dummies)
LINES = 5                   # harmonics searched for the largest line of a bias node

# Cycles to settle in each window. In the extracted aux_cell the residuals still carried the decay of
# each step of the holds into the next window (a time constant near 0.4 ns, read with the holds fixed),
# where the main cell's had settled. With 8 cycles (schematic) and 12 (extracted) its holds hunted at
# wcs_ss_hot and the first point never counted; with 16 a point took up to 9 windows, with 20 up to 8.
# The class-C loop's FB is left free: a stiff hold there took away its ripple, and in the extracted
# free run at Psat drive FB then ended 5.3 mV from its held value.
SETTLE_CYCLES = {"pa_cell": 8, "aux_cell": 20}

# REFERENCE
# Outside CI the free run at Psat drive goes on, REFERENCE_CYCLES at a time, for at least
# REFERENCE_LEAST_CYCLES (45 ns) and until the fitted modes leave under REFERENCE_BOUND_V on every
# bias node, or REFERENCE_MOST_CYCLES (120 ns) have run.
REFERENCE_CYCLES = 140
REFERENCE_LEAST_CYCLES = 1260
REFERENCE_BOUND_V = 0.05e-3
REFERENCE_MOST_CYCLES = 3360
FIGURE_CYCLES = 28


def parameters():
    """The .param values of the deck, which the post-processing needs as well."""
    found = re.search(r"^\.param\s+(.*)$", DECK.read_text(), re.M)
    values = dict(re.findall(r"(\w+)=(\S+)", found.group(1)))
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return {name: float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
            for name, value in values.items()}


PARAMETERS = parameters()
FREQUENCY = PARAMETERS["frequency"]


class Setup:
    """The cell under test and what the bench takes from the design file for it."""

    def __init__(self, design, name, netlist):
        self.cell = droop.cell_of(design, name)
        self.name = self.cell.name
        self.vcc = self.cell.vcc
        self.rails = droop.rails(self.cell)
        self.load_ohm = droop.target_load(design, self.cell, R_OPT_OHM)
        self.winding = droop.winding_henry(PARAMETERS["tuned"], PARAMETERS["coupling"], FREQUENCY)
        ports = schematic.pa_cell_ports(self.cell)
        bias.check_ports(netlist, self.name, ports)
        self.nodes = droop.bench_nodes(ports, self.rails)
        self.ladder, self.first = LADDERS[self.name], FIRST_DRIVES[self.name]

        # bias nodes fitted in the free run: the class-C loop's own sense node too
        self.bias_nodes = {"vbias": "v(vbias)", "inp": "v(inp)", "inn": "v(inn)"}
        for level in range(2, self.cell.stack + 1):
            for half in "pn":
                self.bias_nodes[f"base{level}{half}"] = f"v(xdut.base{level}{half})"
        feedback = bias.feedback_net(self.cell).lower()
        if feedback != "vbias":
            self.bias_nodes[feedback] = f"v(xdut.{feedback})"
        # the upper-base rails, driven inside the cell by its own source and brought out with its holds
        self.upper_rails = {level: f"v(vcas{level})" for level in range(2, self.cell.stack + 1)}
        self.saved = ["v(outp)", "v(outn)", "i(vcc)", "i(vfeed)", "i(vbasep)", "i(vbasen)", "v(xdut.vref)",
                      "i(vvdd)", "v(vdd)", *[f"i({port.lower()})" for port in self.rails],
                      *self.upper_rails.values(), *self.bias_nodes.values()]

    def supplies(self):
        lines = [f".param vcc={self.vcc:g} load={self.load_ohm:g} winding={self.winding:.6e}"]
        lines += [f"{port} {port.lower()} 0 {volts:g}" for port, volts in self.rails.items()]
        return "\n".join(lines) + "\n"

    def figures(self, window):
        differential = window.harmonic("v(outp)") - window.harmonic("v(outn)")
        power = abs(differential) ** 2 / (2 * self.load_ohm)
        supply = -window.mean("i(vcc)")
        # Collector efficiency takes VCC power alone. The VCAS and VDD supplies feed bias, not the
        # collectors, so their power is reported apart.
        return {"pout_dbm": droop.dbm(power), "efficiency_pct": 100 * droop.efficiency(power, [(self.vcc, supply)]),
                "icc_db": 20 * math.log10(supply) if supply > 0 else -math.inf}

    def drawn(self, current, vdd):
        """Current in A and power in W drawn from VCC, from each port of rails and from VDD, given current(),
        the current of a saved source by its vector, and VDD in V."""
        volts = {"vcc": self.vcc, **{port.lower(): value for port, value in self.rails.items()}, "vdd": vdd}
        vectors = {"vcc": "i(vcc)", **{port.lower(): f"i({port.lower()})" for port in self.rails}, "vdd": "i(vvdd)"}
        return {name: (-current(vectors[name]), -current(vectors[name]) * volts[name]) for name in volts}


def largest_line(window, name):
    """Frequency and peak amplitude of the largest harmonic of the drive on a node."""
    order, amplitude = droop.largest_line({order: abs(window.harmonic(name, order)) for order in range(1, LINES + 1)})
    return order * FREQUENCY, amplitude


def loop_modes(setup, folder, header, netlist):
    """The loop's closed-loop pair at this corner, from the bias bench's own loop-gain measurement."""
    probed, driven = bias.break_loop(netlist, setup.name, bias.feedback_net(setup.cell), "sg13_lv_nmos")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probed.spice").write_text(probed)
    bench = pa_cell_bias.Bench(folder, header, str(folder / "probed.spice"), cell=setup.cell)
    _, unity, margin = bench.loop("rest", driven, 0.0)
    return settle.loop_pair(unity, margin), unity, margin


def rail_errors(setup, netlist, rail_nets):
    """For each held rail, its level's two bases, REF and the sense divider's ratio, REF over the level's target."""
    nets = rails.pieces(netlist, setup.name)
    reference = f"v(xdut.{nets['REF'].lower()})"
    return {net: (tuple(f"v(xdut.{nets[f'BASE{net[4:]}{half}'].lower()})" for half in schematic.HALVES), reference,
                  setup.cell.rail(2) / setup.cell.rail(int(net[4:])))
            for net in rail_nets}


def output_capacitance(setup, session):
    """The cell's differential output capacitance at 28 GHz, at rest: what IPROBE sees less the load and winding."""
    session.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    omega = 2 * math.pi * FREQUENCY
    inductance = 2 * setup.winding * (1 + PARAMETERS["coupling"])
    seen = 1 / (session.vector("v(outp)")[0] - session.vector("v(outn)")[0])
    cell = seen - 1 / setup.load_ohm + 1j / (omega * inductance)
    return cell.imag / omega, 1 / (omega ** 2 * inductance)


def reference(setup, sweep, best, centres, means, modes):
    """The free run at Psat drive carried on until its fitted error is under REFERENCE_BOUND_V, and the
    quasi-static point compared with where it ends."""
    nodes = setup.bias_nodes
    while True:
        fits = {name: settle.fit(centres, means[vector], modes, floor=NOISE_FLOOR_V) for name, vector in nodes.items()}
        left = max(result.bound for result in fits.values())
        if (left < REFERENCE_BOUND_V and len(centres) >= REFERENCE_LEAST_CYCLES) or len(centres) >= REFERENCE_MOST_CYCLES:
            break
        more, extra = sweep.free(list(nodes.values()), REFERENCE_CYCLES)
        centres = numpy.concatenate([centres, more])
        means = {vector: numpy.concatenate([means[vector], extra[vector]]) for vector in means}
    window = sweep.window(0, FIGURE_CYCLES)
    shown = setup.figures(window)
    free_ns = len(centres) * sweep.period * 1e9
    print(f"* {setup.name} reference: free for {free_ns:.1f} ns after the quasi-static point, "
          f"fitted error {left * 1e3:.4f} mV")
    print("* node: quasi-static mV, reference mV, difference mV")
    for name, vector in nodes.items():
        held = best.window.mean(vector)
        print(f"* {name} {held * 1e3:.3f} {fits[name].final * 1e3:.3f} {(held - fits[name].final) * 1e3:+.4f}")
        print(f"difference_{name}_mv = {(held - fits[name].final) * 1e3:.4f}")
    print(f"reference_ns = {free_ns:.1f}")
    print(f"reference_error_mv = {left * 1e3:.4f}")
    print(f"drive_v = {best.drive:.4f}")
    for name in ("pout_dbm", "efficiency_pct"):
        print(f"quasi_static_{name} = {best.figures[name]:.4f}")
        print(f"reference_{name} = {shown[name]:.4f}")
        print(f"difference_{name} = {best.figures[name] - shown[name]:.4f}")
    if left >= REFERENCE_BOUND_V:
        sys.stderr.write(f"droop: the reference run still has {left * 1e3:.3f} mV left after {free_ns:.0f} ns\n")
        return 1
    return 0


def main(arguments):
    try:
        folder, header, _, netlist = ngspice.signoff_inputs()
    except ngspice.SpiceError as error:
        sys.stderr.write(f"droop: {error}\n")
        return 1

    try:
        setup = Setup(design_file.load(), arguments.cell, netlist)
        reduced = reduce.reduce(netlist)
        rail_nets = settle.rail_holds(reduced, setup.name)
        gates = tuple(f"gate{net[4:]}" for net in rail_nets)
        stiff = (*LOOP_NETS, *rail_nets)
        held = settle.held_netlist(reduced, setup.name, "VBIAS", (*stiff, *gates))
        pair, unity, margin = loop_modes(setup, folder / "loop", header, netlist)


        run = folder / "sweep"
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(header, run / "header.spice")
        (run / "held.spice").write_text(held.text)
        (run / "supplies.spice").write_text(setup.supplies())
        # ngspice keeps vector names in lower case, and the schematic's nets are in capitals
        nodes = [*(net.lower() for net in held.nets if net.lower() not in gates), "vbias"]
        instance = " ".join(["XDUT", *setup.nodes, *held.nets, *held.ammeters, *held.thermals, setup.name])
        (run / "holds.spice").write_text("\n".join(settle.hold_lines(nodes, held.thermals, stiff=stiff)
                                                   + settle.clamp_lines(gates) + [instance]) + "\n")
        session = Session(run, "droop")
        session.load(DECK.read_text())

        period = 1 / FREQUENCY
        sweep = settle.Sweep(session, held, nodes, period, PER_CYCLE, setup.saved, stiff=stiff,
                             settle_cycles=SETTLE_CYCLES[setup.name], rails=rail_errors(setup, netlist, rail_nets),
                             clamps=gates)
        rest, rest_holds, rest_rises = sweep.rest()
        rest_supplies = setup.drawn(lambda vector: float(session.vector(vector)[0]), rest["v(vdd)"])
        cout, tuned = output_capacitance(setup, session)
        sweep.begin(rest_holds, rest_rises)

        points = []
        queue = list(setup.first)
        while queue or (drive := droop.next_drive(setup.ladder, [point.drive for point in points],
                                                  [point.figures["pout_dbm"] for point in points],
                                                  [point.figures["efficiency_pct"] for point in points])) is not None:
            drive = queue.pop(0) if queue else drive
            points.append(sweep.point(drive, f"{drive:g} V drive", setup.figures, FIGURE_BOUNDS))
        ordered = sorted(points, key=lambda point: point.drive)
        chosen = ordered[droop.psat([point.drive for point in ordered], [point.figures["pout_dbm"] for point in ordered],
                                    [point.figures["efficiency_pct"] for point in ordered])]

        # Psat drive again, then free
        best = sweep.point(chosen.drive, f"{chosen.drive:g} V drive, again", setup.figures, FIGURE_BOUNDS)
        rises = {port: rise for port, rise in best.temperatures.items() if rise > HOTTER_K}
        modes = settle.Modes(constants=settle.distinct(
            [settle.thermal(held.thermals[port])[0] * settle.thermal(held.thermals[port])[1] for port in rises])).joined(pair)
        centres, means = sweep.release(list(setup.bias_nodes.values()), FREE_CYCLES)
        if arguments.reference:
            return reference(setup, sweep, best, centres, means, modes)
        (run / "free.txt").write_text("".join(
            " ".join([f"{centre:.6e}"] + [f"{means[vector][index]:.7f}" for vector in setup.bias_nodes.values()]) + "\n"
            for index, centre in enumerate(centres)))
        fits = {name: settle.fit(centres, means[vector], modes, floor=NOISE_FLOOR_V, at=0)
                for name, vector in setup.bias_nodes.items()}
        settle.settled(f"{best.drive:g} V drive, free run", fits, {name: BIAS_BOUND_V for name in setup.bias_nodes})
    except (settle.SettleError, droop.DroopError, bias.BiasError, reduce.ReduceError, ngspice.SpiceError,
            design_file.DesignError, relations.RelationError, OSError) as error:
        sys.stderr.write(f"droop: {error}\n")
        return 1
    finally:
        if "sweep" in locals():
            (folder / "sweep" / "trace.txt").write_text("\n".join(sweep.trace) + "\n")

    window = best.window
    means = {name: window.mean(vector) for name, vector in setup.bias_nodes.items()}
    rails = ", ".join(f"{port} {volts:g} V" for port, volts in setup.rails.items())
    targets = ", ".join(f"{rail:g}" for rail in setup.cell.rails)
    print(f"* {setup.name} at VCC {setup.vcc:g} V, {rails} (upper bases held at {targets} V), "
          f"into {setup.load_ohm:g} ohm differential (R_opt {R_OPT_OHM:g} ohm, alpha {setup.cell.alpha:g}), "
          f"winding tuning {PARAMETERS['tuned'] * 1e15:g} fF")
    print(f"* cell output {cout * 1e15:.1f} fF differential at rest; the winding tunes {tuned * 1e15:.1f} fF")
    print(f"* loop broken at {bias.feedback_net(setup.cell)}, its pair from the loop gain: unity {unity / 1e6:.2f} MHz, "
          f"margin {margin:.2f} deg, sigma {pair.pairs[0][0]:.4g} 1/s, omega {pair.pairs[0][1]:.4g} rad/s" if pair.pairs else
          f"* loop broken at {bias.feedback_net(setup.cell)}, its modes from the loop gain: unity {unity / 1e6:.2f} MHz, "
          f"margin {margin:.2f} deg, real")
    print("* drive V, Pout dBm, efficiency %, VBIAS mV, feed mA, collector mA, windows, simulated ns, CPU s")
    for point in points + [best]:
        print(f"* {point.drive:.3f} {point.figures['pout_dbm']:.3f} {point.figures['efficiency_pct']:.2f} "
              f"{point.window.mean('v(vbias)') * 1e3:.2f} {point.window.mean('i(vfeed)') * 1e3:.4f} "
              f"{-point.window.mean('i(vcc)') * 1e3:.3f} {point.windows} {point.nanoseconds:.3f} {point.seconds:.1f}")
    print("* free run at Psat drive, node: quasi-static mV, fitted final mV, left at the start mV, uncertainty mV")
    for name, result in fits.items():
        print(f"* {name} {means[name] * 1e3:.3f} {result.final * 1e3:.3f} {result.remaining * 1e3:+.4f} "
              f"{result.uncertainty * 1e3:.4f}")

    later = points[1:] + [best]
    print(f"sweep_points = {len(points) + 1}")
    print(f"ns_per_point = {sum(point.nanoseconds for point in later) / len(later):.3f}")
    print(f"first_point_ns = {points[0].nanoseconds:.3f}")
    print(f"cpu_per_point_s = {sum(point.seconds for point in later) / len(later):.1f}")
    print(f"cpu_s = {settle.cpu_seconds():.1f}")
    print(f"drive_v = {best.drive:.4f}")
    print(f"pout_dbm = {best.figures['pout_dbm']:.3f}")
    print(f"efficiency_pct = {best.figures['efficiency_pct']:.3f}")
    print(f"load_ohm = {setup.load_ohm:.1f}")
    print(f"cout_ff = {cout * 1e15:.2f}")
    print(f"icc_rest_ma = {rest_supplies['vcc'][0] * 1e3:.4f}")
    print(f"icc_ma = {-window.mean('i(vcc)') * 1e3:.4f}")
    ib_p, ib_n = window.mean("i(vbasep)"), window.mean("i(vbasen)")
    print(f"ib_p_ma = {ib_p * 1e3:.4f}")
    print(f"ib_n_ma = {ib_n * 1e3:.4f}")
    print(f"ib_ma = {(ib_p + ib_n) * 1e3:.4f}")
    print(f"feed_ma = {window.mean('i(vfeed)') * 1e3:.4f}")

    # SUPPLIES AND RAILS
    supplies = setup.drawn(window.mean, window.mean("v(vdd)"))
    # The rails are held at the quasi-static point, so the current that their holds give is what the
    # pass devices carry from VCAS when free.
    held = sweep.rail_supply(window)
    current = supplies["vcas"][0] + held
    supplies["vcas"] = (current, current * setup.rails["VCAS"])
    print(f"* VCAS at Psat drive counts {held * 1e3:.4f} mA that the rails' holds give in place of the pass devices")
    print(f"vcc_rest_mw = {rest_supplies['vcc'][1] * 1e3:.4f}")
    print(f"vcc_mw = {supplies['vcc'][1] * 1e3:.4f}")
    for name in [port.lower() for port in setup.rails] + ["vdd"]:
        print(f"{name}_rest_ma = {rest_supplies[name][0] * 1e3:.4f}")
        print(f"{name}_rest_mw = {rest_supplies[name][1] * 1e3:.4f}")
        print(f"{name}_ma = {supplies[name][0] * 1e3:.4f}")
        print(f"{name}_mw = {supplies[name][1] * 1e3:.4f}")
    print(f"vcas_rise_ma = {(supplies['vcas'][0] - rest_supplies['vcas'][0]) * 1e3:.4f}")
    for level, vector in setup.upper_rails.items():
        print(f"rail{level}_rest_v = {rest[vector]:.5f}")
        print(f"rail{level}_v = {window.mean(vector):.5f}")
        print(f"rail{level}_rise_mv = {-droop.drop_mv(rest[vector], window.mean(vector)):.3f}")

    for name, vector in setup.bias_nodes.items():
        print(f"drop_{name}_mv = {droop.drop_mv(rest[vector], means[name]):.3f}")
        print(f"settle_{name}_mv = {fits[name].bound * 1e3:.4f}")
    print(f"drop_vref_mv = {droop.drop_mv(rest['v(xdut.vref)'], window.mean('v(xdut.vref)')):.3f}")
    for name, vector in (("vbias", "v(vbias)"), ("vref", "v(xdut.vref)")):
        frequency, amplitude = largest_line(window, vector)
        print(f"ripple_{name}_mv = {window.peak_to_peak(vector) * 1e3:.3f}")
        print(f"line_{name}_ghz = {frequency / 1e9:.1f}")
        print(f"line_{name}_mv = {amplitude * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Drive sweep of a power cell at 28 GHz with its bias settled at each point")
    parser.add_argument("--cell", default="pa_cell", help="the power cell of the design: pa_cell or aux_cell")
    parser.add_argument("--reference", action="store_true", help="carry the free run at Psat drive on, outside CI")
    sys.exit(main(parser.parse_args()))
