import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doherty import droop, ngspice  # noqa: E402

VCC = 1.5                   # collectors and VCAS2
FREQUENCY = 28e9
LOAD_OHM = 40.0             # stand-in differential load until the load study
SOURCE_OHM = 5.0            # interstage secondary, each side
TAP_OHM = 2.0               # winding resistance from the centre tap to each lower base
CHOKE_NH = 2.0              # carries the DC base current past SOURCE_OHM
WINDING_PH = 87.0           # each half of the collector winding
COUPLING = 0.99
LADDER = (0.15, 0.25, 0.35, 0.5, 0.6)     # sine amplitude on each side, V
FIRST_DRIVES = (0.25, 0.35)               # then up or down the ladder until the efficiency peak is passed

PER_CYCLE = 40              # output samples and largest time step per cycle
TRANSIENT_NS = 24.0
WINDOW_CYCLES = 28          # each of the two settling windows at the end of a run, 1 ns
GAP_CYCLES = 56             # between the two windows
DRIFT_MV = 0.5              # largest move of a node's mean from the earlier window to the later
ATTEMPTS = 2                # runs per drive, a rerun preloaded with the feed current the first run measured
RELTOL = 1e-4

# DECKS
# The winding halves are written OUTP to tap and tap to OUTN, as one winding in one sense, so that they
# aid for the differential signal and cancel for the common mode. 2 x 87 pH x 1.99 tunes 93.3 fF at
# 28 GHz, the extracted cell's differential output capacitance in this bench at rest at the typical
# corner. The rest run prints it for the corner at hand.
#
# LDCP and LDCN carry the DC base current round the source resistance, which a transformer secondary
# shows only at RF. 2 nH is 350 ohm at 28 GHz.
#
# IPRE draws the expected feed current from the VBIAS port in the operating point and lets it go over the
# first few cycles, as the drive takes over. The loop then starts near the gate voltage that the drive
# needs. From rest it slews there for 40 ns and more at the wcs_ss_hot corner. The release is an
# exponential because the corner of a PWL release stopped a run with "timestep too small".
#
# The base and feed currents are DC means of RF currents a hundred times larger, and the loop integrates
# every Newton error. At the default reltol of 1e-3 the feed at bcs_ff_cold came out below half its
# value and unequal in the two halves, so the decks tighten it.
BENCH = """* pa_cell droop bench: {title}
.include "{header}"
.include "{netlist}"
.param vcc={vcc}
VVDD vdd 0 {{vdd}}
VCC vcc 0 {{vcc}}
LWP outp vcc {winding}p
LWN vcc outn {winding}p
KW LWP LWN {coupling}
RLOAD outp outn {load}
VFEED vbias tap 0
IPRE tap 0 EXP({preload:.6e} 0 0 {period:.6e} 1 {period:.6e})
RTAPP tap ap {tap}
RTAPN tap an {tap}
VDRVP ap bp DC 0 SIN(0 {drive} {frequency})
VDRVN an bn DC 0 SIN(0 {antidrive} {frequency})
RSRCP bp inp {source}
RSRCN bn inn {source}
LDCP bp inp {choke}n
LDCN bn inn {choke}n
{probe}
XDUT inp inn outp outn vcc vbias vdd 0 pa_cell
.option klu reltol={reltol}
{options}
.control
set wr_singlescale
option numdgt=10
{analysis}
.endc
.end
"""

NODES = {"vbias": "v(vbias)", "inp": "v(inp)", "inn": "v(inn)", "base2p": "v(xdut.base2p)", "base2n": "v(xdut.base2n)"}
CURRENTS = {"vcc": "i(vcc)", "feed": "i(vfeed)", "ib_p": "i(vdrvp)", "ib_n": "i(vdrvn)"}
SAVED = {"outp": "v(outp)", "outn": "v(outn)", **NODES, **CURRENTS}

# The cell's output admittance is what the probe sees less the load and the winding.
REST = """op
{lets}
print {names}
ac lin 1 {frequency} {frequency}
let cell = 1 / (v(outp) - v(outn)) - {conductance} + j(1 / ({omega} * {inductance}))
let cout = imag(cell) / {omega}
print cout"""


# RUNS

class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, title, analysis, drive=0.0, preload=0.0, probe="", options=""):
        deck = BENCH.format(title=title, header=self.header, netlist=self.netlist, vcc=VCC, winding=WINDING_PH,
                            coupling=COUPLING, load=LOAD_OHM, preload=preload, period=1 / FREQUENCY, tap=TAP_OHM,
                            drive=drive, antidrive=-drive, frequency=FREQUENCY, source=SOURCE_OHM, choke=CHOKE_NH,
                            probe=probe, reltol=RELTOL, options=options, analysis=analysis)
        return ngspice.run(deck, self.folder / name, name)

    def rest(self):
        """DC levels at rest, and the cell's differential output capacitance at 28 GHz."""
        omega = 2 * math.pi * FREQUENCY
        inductance = 2 * WINDING_PH * 1e-12 * (1 + COUPLING)
        levels = {**NODES, "feed": CURRENTS["feed"]}
        analysis = REST.format(lets="\n".join(f"let rest_{name} = {vector}" for name, vector in levels.items()),
                               names=" ".join(f"rest_{name}" for name in levels), frequency=FREQUENCY,
                               conductance=1 / LOAD_OHM, omega=omega, inductance=inductance)
        printed = ngspice.values(self.run("rest", "rest", analysis, probe="IPROBE outn outp DC 0 AC 1"))
        wanted = [f"rest_{name}" for name in levels] + ["cout"]
        if missing := [name for name in wanted if name not in printed]:
            raise droop.DroopError("the rest run printed no value for " + ", ".join(missing))
        return {name: printed[f"rest_{name}"] for name in levels}, printed["cout"], 1 / (omega ** 2 * inductance)

    def driven(self, label, drive, preload):
        """Output power, efficiency, means over the last window and drifts of one transient."""
        period = 1 / FREQUENCY
        step = period / PER_CYCLE
        stop = TRANSIENT_NS * 1e-9
        cycles = 2 * WINDOW_CYCLES + GAP_CYCLES
        analysis = (f"tran {step:.10e} {stop:.10e} {stop - cycles * period:.10e} {step:.10e}\n"
                    f"wrdata droop.txt {' '.join(SAVED.values())}")
        self.run(label, f"{drive:g} V drive", analysis, drive=drive, preload=preload,
                 options=".option interp\n.save " + " ".join(SAVED.values()))

        time, series = droop.columns(ngspice.table(self.folder / label / "droop.txt", len(SAVED) + 1), list(SAVED))
        series = droop.last_cycles(time, series, period, PER_CYCLE, cycles)
        means, drifts = {}, {}
        for name in (*NODES, *CURRENTS):
            earlier, means[name] = droop.window_means(series[name], PER_CYCLE, WINDOW_CYCLES, GAP_CYCLES)
            if name in NODES:
                drifts[name] = means[name] - earlier
        last = slice(-WINDOW_CYCLES * PER_CYCLE, None)
        power = droop.output_power(series["outp"][last] - series["outn"][last], PER_CYCLE, LOAD_OHM)
        # VCC feeds the collectors and VCAS2
        return {"drive": drive, "pout_dbm": droop.dbm(power), "efficiency": droop.efficiency(power, VCC, -means["vcc"]),
                "means": means, "drifts": drifts}

    def settled(self, name, drive, preload):
        """The first of up to ATTEMPTS runs at this drive that settles; each rerun starts from the feed
        current that the run before it measured."""
        start = cpu_seconds()
        for attempt in range(1, ATTEMPTS + 1):
            point = self.driven(f"{name}_{attempt}", drive, preload)
            if not droop.unsettled(point["drifts"], DRIFT_MV * 1e-3) or attempt == ATTEMPTS:
                break
            preload = point["means"]["feed"]
        droop.check_settled(f"{drive:g} V drive, run {attempt}", point["drifts"], DRIFT_MV * 1e-3)
        point["runs"] = attempt
        point["seconds"] = cpu_seconds() - start
        return point


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.stderr.write(f"droop: {error.args[0]} is not set; signoff runs this bench\n")
        return 1

    try:
        if ".subckt pa_cell " not in Path(netlist).read_text().lower():
            raise droop.DroopError(f"{netlist} holds no subcircuit pa_cell")
        bench = Bench(folder, header, netlist)
        rest, cout, tuned = bench.rest()
        points = []
        queue = list(FIRST_DRIVES)
        while queue or (drive := droop.next_drive(LADDER, [point["drive"] for point in points],
                                                  [point["pout_dbm"] for point in points],
                                                  [point["efficiency"] for point in points])) is not None:
            drive = queue.pop(0) if queue else drive
            # preload from the rest point and the run drives nearest the new one, nearest last
            known = sorted([(0.0, rest["feed"])] + [(point["drive"], point["means"]["feed"]) for point in points],
                           key=lambda pair: -abs(pair[0] - drive))
            point = bench.settled(f"drive_{drive * 1e3:04.0f}mv", drive,
                                  droop.preload([pair[0] for pair in known], [pair[1] for pair in known], drive))
            points.append(point)
        points.sort(key=lambda point: point["drive"])
        best = points[droop.psat([point["drive"] for point in points], [point["pout_dbm"] for point in points],
                                 [point["efficiency"] for point in points])]
    except (droop.DroopError, ngspice.SpiceError, OSError) as error:
        sys.stderr.write(f"droop: {error}\n")
        return 1

    print(f"* cell output {cout * 1e15:.1f} fF differential at rest; the winding tunes {tuned * 1e15:.1f} fF")
    print("* drive V, Pout dBm, efficiency %, VBIAS mV, its move mV, feed mA, runs, ngspice CPU s")
    for point in points:
        print(f"* {point['drive']:.3f} {point['pout_dbm']:.3f} {100 * point['efficiency']:.2f} "
              f"{point['means']['vbias'] * 1e3:.2f} {point['drifts']['vbias'] * 1e3:+.3f} "
              f"{point['means']['feed'] * 1e3:.4f} {point['runs']} {point['seconds']:.0f}")
    seconds = sum(point["seconds"] for point in points)
    print(f"* ngspice CPU {seconds / len(points):.0f} s per drive point, {seconds:.0f} s for {len(points)} drives")

    means = best["means"]
    print(f"drive_v = {best['drive']:.4f}")
    print(f"pout_dbm = {best['pout_dbm']:.3f}")
    print(f"efficiency_pct = {100 * best['efficiency']:.3f}")
    print(f"load_ohm = {LOAD_OHM:.1f}")
    print(f"ib_p_ma = {means['ib_p'] * 1e3:.4f}")
    print(f"ib_n_ma = {means['ib_n'] * 1e3:.4f}")
    print(f"ib_ma = {(means['ib_p'] + means['ib_n']) * 1e3:.4f}")
    print(f"feed_ma = {means['feed'] * 1e3:.4f}")
    for node in NODES:
        print(f"drop_{node}_mv = {droop.drop_mv(rest[node], means[node]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
