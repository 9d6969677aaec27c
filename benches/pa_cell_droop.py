import math
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pa_cell_bias  # noqa: E402
from doherty import bias, droop, ngspice, reduce, settle  # noqa: E402
from doherty.session import Session  # noqa: E402

import numpy  # noqa: E402

DECK = Path(__file__).with_suffix(".spice")
CELL = "pa_cell"
PORTS = "inp inn outp outn vcc vbias vdd 0"
LADDER = (0.15, 0.25, 0.35, 0.5, 0.6)     # sine amplitude on each side, V
FIRST_DRIVES = (0.25, 0.35)               # then up or down the ladder until the efficiency peak is passed
PER_CYCLE = 40                            # largest time step, a fraction of a cycle
LOOP_NETS = ("mirror",)                   # held beside the pass-device gate and VBIAS; its pole is near 60 MHz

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

# REFERENCE
# Outside CI the free run at Psat drive goes on, REFERENCE_CYCLES at a time, for at least
# REFERENCE_LEAST_CYCLES (45 ns) and until the fitted modes leave under REFERENCE_BOUND_V on every
# bias node, or REFERENCE_MOST_CYCLES (120 ns) have run.
REFERENCE_CYCLES = 140
REFERENCE_LEAST_CYCLES = 1260
REFERENCE_BOUND_V = 0.05e-3
REFERENCE_MOST_CYCLES = 3360
FIGURE_CYCLES = 28

NODES = {"vbias": "v(vbias)", "inp": "v(inp)", "inn": "v(inn)", "base2p": "v(xdut.base2p)", "base2n": "v(xdut.base2n)"}
SAVED = ["v(outp)", "v(outn)", "i(vcc)", "i(vfeed)", "i(vbasep)", "i(vbasen)", "v(xdut.vref)", *NODES.values()]


def parameters():
    """The .param values of the deck, which the post-processing needs as well."""
    found = re.search(r"^\.param\s+(.*)$", DECK.read_text(), re.M)
    values = dict(re.findall(r"(\w+)=(\S+)", found.group(1)))
    scale = {"p": 1e-12, "n": 1e-9}
    return {name: float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
            for name, value in values.items()}


PARAMETERS = parameters()
FREQUENCY = PARAMETERS["frequency"]
VCC = PARAMETERS["vcc"]
LOAD_OHM = PARAMETERS["load"]


def figures(window):
    differential = window.harmonic("v(outp)") - window.harmonic("v(outn)")
    power = abs(differential) ** 2 / (2 * LOAD_OHM)
    supply = -window.mean("i(vcc)")         # VCC feeds the collectors and VCAS2
    return {"pout_dbm": droop.dbm(power), "efficiency_pct": 100 * droop.efficiency(power, VCC, supply),
            "icc_db": 20 * math.log10(supply) if supply > 0 else -math.inf}


def largest_line(window, name):
    """Frequency and peak amplitude of the largest harmonic of the drive on a node."""
    amplitudes = {order: abs(window.harmonic(name, order)) for order in range(1, LINES + 1)}
    order = max(amplitudes, key=amplitudes.get)
    return order * FREQUENCY, amplitudes[order]


def loop_modes(folder, header, netlist):
    """The loop's closed-loop pair at this corner, from the bias bench's own loop-gain measurement."""
    probed, driven = bias.break_loop(netlist, CELL, "VBIAS", "sg13_lv_nmos")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probed.spice").write_text(probed)
    bench = pa_cell_bias.Bench(folder, header, str(folder / "probed.spice"))
    _, unity, margin = bench.loop("rest", driven, 0.0)
    return settle.loop_pair(unity, margin), unity, margin


def output_capacitance(session):
    """The cell's differential output capacitance at 28 GHz, at rest: what IPROBE sees less the load and winding."""
    session.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    omega = 2 * math.pi * FREQUENCY
    inductance = 2 * PARAMETERS["winding"] * (1 + PARAMETERS["coupling"])
    seen = 1 / (session.vector("v(outp)")[0] - session.vector("v(outn)")[0])
    cell = seen - 1 / LOAD_OHM + 1j / (omega * inductance)
    return cell.imag / omega, 1 / (omega ** 2 * inductance)


def reference(sweep, best, centres, means, modes):
    """The free run at Psat drive carried on until its fitted error is under REFERENCE_BOUND_V, and the
    quasi-static point compared with where it ends."""
    while True:
        fits = {name: settle.fit(centres, means[vector], modes, floor=NOISE_FLOOR_V) for name, vector in NODES.items()}
        left = max(result.bound for result in fits.values())
        if (left < REFERENCE_BOUND_V and len(centres) >= REFERENCE_LEAST_CYCLES) or len(centres) >= REFERENCE_MOST_CYCLES:
            break
        more, extra = sweep.free(list(NODES.values()), REFERENCE_CYCLES)
        centres = numpy.concatenate([centres, more])
        means = {vector: numpy.concatenate([means[vector], extra[vector]]) for vector in means}
    window = sweep.window(0, FIGURE_CYCLES)
    shown = figures(window)
    free_ns = len(centres) * sweep.period * 1e9
    print(f"* reference: free for {free_ns:.1f} ns after the quasi-static point, fitted error {left * 1e3:.4f} mV")
    print("* node: quasi-static mV, reference mV, difference mV")
    for name, vector in NODES.items():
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


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        sys.stderr.write(f"droop: {error.args[0]} is not set; signoff runs this bench\n")
        return 1

    try:
        held = settle.held_netlist(reduce.reduce(netlist), CELL, "VBIAS", LOOP_NETS)
        pair, unity, margin = loop_modes(folder / "loop", header, netlist)

        run = folder / "sweep"
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(header, run / "header.spice")
        (run / "held.spice").write_text(held.text)
        nodes = [*held.nets, "vbias"]
        instance = " ".join(["XDUT", PORTS, *held.nets, *held.ammeters, *held.thermals, CELL])
        (run / "holds.spice").write_text("\n".join(settle.hold_lines(nodes, held.thermals, stiff=LOOP_NETS) + [instance]) + "\n")
        session = Session(run, "droop")
        session.load(DECK.read_text())

        period = 1 / FREQUENCY
        sweep = settle.Sweep(session, held, nodes, period, PER_CYCLE, SAVED, stiff=LOOP_NETS)
        rest, rest_holds, rest_rises = sweep.rest()
        cout, tuned = output_capacitance(session)
        sweep.begin(rest_holds, rest_rises)

        points = []
        queue = list(FIRST_DRIVES)
        while queue or (drive := droop.next_drive(LADDER, [point.drive for point in points],
                                                  [point.figures["pout_dbm"] for point in points],
                                                  [point.figures["efficiency_pct"] for point in points])) is not None:
            drive = queue.pop(0) if queue else drive
            points.append(sweep.point(drive, f"{drive:g} V drive", figures, FIGURE_BOUNDS))
        ordered = sorted(points, key=lambda point: point.drive)
        chosen = ordered[droop.psat([point.drive for point in ordered], [point.figures["pout_dbm"] for point in ordered],
                                    [point.figures["efficiency_pct"] for point in ordered])]

        # Psat drive again, then free
        best = sweep.point(chosen.drive, f"{chosen.drive:g} V drive, again", figures, FIGURE_BOUNDS)
        rises = {port: rise for port, rise in best.temperatures.items() if rise > HOTTER_K}
        modes = settle.Modes(constants=settle.distinct(
            [settle.thermal(held.thermals[port])[0] * settle.thermal(held.thermals[port])[1] for port in rises])).joined(pair)
        centres, means = sweep.release(list(NODES.values()), FREE_CYCLES)
        if "--reference" in sys.argv[1:]:
            return reference(sweep, best, centres, means, modes)
        (run / "free.txt").write_text("".join(
            " ".join([f"{centre:.6e}"] + [f"{means[vector][index]:.7f}" for vector in NODES.values()]) + "\n"
            for index, centre in enumerate(centres)))
        fits = {name: settle.fit(centres, means[vector], modes, floor=NOISE_FLOOR_V, at=0) for name, vector in NODES.items()}
        settle.settled(f"{best.drive:g} V drive, free run", fits, {name: BIAS_BOUND_V for name in NODES})
    except (settle.SettleError, droop.DroopError, bias.BiasError, reduce.ReduceError, ngspice.SpiceError, OSError) as error:
        sys.stderr.write(f"droop: {error}\n")
        return 1
    finally:
        if "sweep" in locals():
            (folder / "sweep" / "trace.txt").write_text("\n".join(sweep.trace) + "\n")

    window = best.window
    means = {name: window.mean(vector) for name, vector in NODES.items()}
    print(f"* cell output {cout * 1e15:.1f} fF differential at rest; the winding tunes {tuned * 1e15:.1f} fF")
    print(f"* loop pair from the loop gain: unity {unity / 1e6:.2f} MHz, margin {margin:.2f} deg, "
          f"sigma {pair.pairs[0][0]:.4g} 1/s, omega {pair.pairs[0][1]:.4g} rad/s" if pair.pairs else
          f"* loop modes from the loop gain: unity {unity / 1e6:.2f} MHz, margin {margin:.2f} deg, real")
    print("* drive V, Pout dBm, efficiency %, VBIAS mV, feed mA, windows, simulated ns, CPU s")
    for point in points + [best]:
        print(f"* {point.drive:.3f} {point.figures['pout_dbm']:.3f} {point.figures['efficiency_pct']:.2f} "
              f"{point.window.mean('v(vbias)') * 1e3:.2f} {point.window.mean('i(vfeed)') * 1e3:.4f} "
              f"{point.windows} {point.nanoseconds:.3f} {point.seconds:.1f}")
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
    print(f"load_ohm = {LOAD_OHM:.1f}")
    ib_p, ib_n = window.mean("i(vbasep)"), window.mean("i(vbasen)")
    print(f"ib_p_ma = {ib_p * 1e3:.4f}")
    print(f"ib_n_ma = {ib_n * 1e3:.4f}")
    print(f"ib_ma = {(ib_p + ib_n) * 1e3:.4f}")
    print(f"feed_ma = {window.mean('i(vfeed)') * 1e3:.4f}")
    for name, vector in NODES.items():
        print(f"drop_{name}_mv = {droop.drop_mv(rest[vector], means[name]):.3f}")
        print(f"settle_{name}_mv = {fits[name].bound * 1e3:.4f}")
    for name, vector in (("vbias", "v(vbias)"), ("vref", "v(xdut.vref)")):
        frequency, amplitude = largest_line(window, vector)
        print(f"ripple_{name}_mv = {window.peak_to_peak(vector) * 1e3:.3f}")
        print(f"line_{name}_ghz = {frequency / 1e9:.1f}")
        print(f"line_{name}_mv = {amplitude * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
