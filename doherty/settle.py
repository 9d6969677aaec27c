import math
import re
import resource
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy

from doherty import ngspice

CONDITION_LIMIT = 1e12      # of the design matrix with every column scaled to unit length
MODE_APART = 0.2            # time constants closer than this, relative, are fitted as one
POWER_NOISE_W = 1e-9        # a dissipated power this far below zero is taken as zero
EDGE_SLACK = 1e-6           # of a period, the record may stop this short of the cycles it must cover
PREFIXES = {-12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k"}


class SettleError(ValueError):
    """A record that gives no settled figure: too short, garbled, badly posed, or still moving."""


def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


# THERMAL

def thermal(nx):
    """Thermal resistance (K/W) and capacitance (J/K) of one npn13G2 with nx emitters, at selft = 1."""
    if not (real(nx) and math.isfinite(nx) and nx == int(nx) and nx >= 1):
        raise SettleError(f"Nx must be a whole number of emitters, 1 or more, not {nx!r}")
    return 3.26e3 * (4 / nx) ** 0.9, 1.60e-12 * (nx * 0.25) ** 0.95


def thermal_start(power_w, nx):
    """Temperature rise in K of a device that dissipates power_w (DC in less RF out), once its heating has settled."""
    if not (real(power_w) and math.isfinite(power_w) and power_w >= -POWER_NOISE_W):
        raise SettleError(f"no dissipated power to start the self-heating from ({power_w!r} W)")
    resistance, _ = thermal(nx)
    return resistance * max(float(power_w), 0.0)


# MODES

@dataclass(frozen=True)
class Modes:
    """Decaying modes of a record: real time constants in s, and damped pairs as (sigma in 1/s, omega in rad/s)."""
    constants: tuple = ()
    pairs: tuple = ()

    def __post_init__(self):
        constants = tuple(float(tau) for tau in self.constants)
        pairs = tuple((float(sigma), float(omega)) for sigma, omega in self.pairs)
        if not all(math.isfinite(tau) and tau > 0 for tau in constants):
            raise SettleError(f"a time constant is not positive and finite: {constants}")
        if not all(math.isfinite(sigma) and math.isfinite(omega) and sigma > 0 and omega > 0
                   for sigma, omega in pairs):
            raise SettleError(f"a pair must decay and ring, with sigma and omega positive and finite: {pairs}")
        object.__setattr__(self, "constants", constants)
        object.__setattr__(self, "pairs", pairs)

    @property
    def width(self):
        return 1 + len(self.constants) + 2 * len(self.pairs)

    def joined(self, other):
        return Modes(self.constants + other.constants, self.pairs + other.pairs)


def distinct(constants, apart=MODE_APART):
    """Time constants that a fit can tell apart: any within `apart` of a longer one is dropped.

    The thermal constants of npn13G2 are 4.9 ns at Nx = 1 and 5.5 ns at Nx = 10, and over a window of
    a few ns two exponentials that close give a design matrix that is all but singular.
    """
    kept = []
    for constant in sorted((float(value) for value in constants), reverse=True):
        if not (math.isfinite(constant) and constant > 0):
            raise SettleError(f"a time constant is not positive and finite: {constant!r}")
        if not kept or constant < kept[-1] * (1 - apart):
            kept.append(constant)
    return tuple(kept)


def loop_pair(unity_hz, margin_deg):
    """Closed-loop modes of T(s) = K / (s (1 + s/p)) with unity gain at unity_hz and the given phase margin."""
    if not (real(unity_hz) and math.isfinite(unity_hz) and unity_hz > 0):
        raise SettleError(f"the unity-gain frequency must be positive and finite, not {unity_hz!r}")
    if not (real(margin_deg) and 0 < margin_deg < 90):
        raise SettleError(f"the phase margin must lie between 0 and 90 degrees, not {margin_deg!r}")
    unity = 2 * math.pi * unity_hz
    pole = unity * math.tan(math.radians(margin_deg))
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)

    # roots of s^2 + p s + K p
    discriminant = pole ** 2 - 4 * gain * pole
    if discriminant < 0:
        return Modes(pairs=((pole / 2, math.sqrt(-discriminant) / 2),))
    # The slow root is taken from the product of the roots, because p less the square root cancels
    # at margins near 90 degrees.
    fast = (pole + math.sqrt(discriminant)) / 2
    slow = gain * pole / fast
    return Modes(constants=(1 / slow, 1 / fast))


# FIT

@dataclass(frozen=True)
class Fit:
    """Fitted asymptote of a record and how far its last point still lies from it, in the record's unit."""
    final: float            # asymptote
    last: float             # fitted value at the sample judged, the last one unless told
    remaining: float        # that value less final
    uncertainty: float      # three standard errors of remaining
    residual: float         # RMS

    @property
    def bound(self):
        return abs(self.remaining) + self.uncertainty


def basis(times, modes):
    """Design matrix: a constant, one column for each time constant and two for each pair, t from times[0]."""
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise SettleError("no times to build the fit on")
    t = times - times[0]
    columns = [numpy.ones_like(t)]
    columns += [numpy.exp(-t / tau) for tau in modes.constants]
    for sigma, omega in modes.pairs:
        envelope = numpy.exp(-sigma * t)
        columns += [envelope * numpy.cos(omega * t), envelope * numpy.sin(omega * t)]
    return numpy.column_stack(columns)


def fit(times, values, modes, floor=0.0, at=-1):
    """Least-squares fit of the modes to a record, and how far its sample `at` (the last one unless told)
    still lies from the asymptote.

    floor is the smallest residual standard deviation that the uncertainty is worked from (the
    simulator's own noise), so that an exact record is not taken as known exactly.
    """
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise SettleError(f"times and values differ in length ({times.size} and {values.size})")
    width = modes.width
    if times.size < 3 * width:
        raise SettleError(f"{times.size} samples, at least {3 * width} needed to fit {width} columns")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise SettleError("a time or value of the record is not finite")
    if not numpy.all(numpy.diff(times) > 0):
        raise SettleError("the times do not rise strictly")
    if not (real(floor) and math.isfinite(floor) and floor >= 0):
        raise SettleError(f"the noise floor must be zero or more, not {floor!r}")

    # scaled solve
    design = basis(times, modes)
    scale = numpy.linalg.norm(design, axis=0)
    if not numpy.all(scale > 0):
        raise SettleError("a pair has died out by the second sample, so the design is singular")
    left, singular, right = numpy.linalg.svd(design / scale, full_matrices=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if not condition <= CONDITION_LIMIT:
        raise SettleError(f"the modes cannot be told apart in this window: the design is nearly singular "
                          f"(condition number {condition:.3g}, limit {CONDITION_LIMIT:g})")
    coefficients = right.T @ ((left.T @ values) / singular) / scale

    # remaining part and its error
    gradient = design[at].copy()
    gradient[0] = 0.0
    remaining = float(gradient @ coefficients)
    errors = values - design @ coefficients
    deviation = max(math.sqrt(float(errors @ errors) / (times.size - width)), floor)
    spread = numpy.linalg.norm((right @ (gradient / scale)) / singular)
    final = float(coefficients[0])
    return Fit(final=final, last=final + remaining, remaining=remaining, uncertainty=3 * deviation * float(spread),
               residual=math.sqrt(float(numpy.mean(errors ** 2))))


# CYCLES

def cycle_edges(times, values, period, start, count):
    """Edges of count whole cycles from start, after checking that the record is usable and covers them."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values)
    if times.ndim != 1 or times.shape != values.shape:
        raise SettleError(f"times and values differ in length ({times.size} and {values.size})")
    if not (real(count) and math.isfinite(count) and count == int(count) and count >= 1):
        raise SettleError(f"the cycle count must be a whole number, 1 or more, not {count!r}")
    if not (real(period) and math.isfinite(period) and period > 0):
        raise SettleError(f"the period must be positive and finite, not {period!r}")
    if not (real(start) and math.isfinite(start)):
        raise SettleError(f"the first cycle must start at a finite time, not {start!r}")
    if times.size < 2:
        raise SettleError(f"{times.size} samples, no record to integrate")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise SettleError("a time or value of the record is not finite")
    if not numpy.all(numpy.diff(times) > 0):
        raise SettleError("the times do not rise strictly")
    edges = start + period * numpy.arange(int(count) + 1)
    slack = EDGE_SLACK * period
    if times[0] > edges[0] + slack or times[-1] < edges[-1] - slack:
        raise SettleError(f"the record runs from {times[0]:.6e} s to {times[-1]:.6e} s and does not cover the "
                          f"{int(count)} cycles from {edges[0]:.6e} s to {edges[-1]:.6e} s")
    return edges


def running_integral(times, samples, points):
    """Trapezoidal integral of the samples from times[0] to each point, taking the samples as joined by lines."""
    steps = numpy.diff(times)
    sums = numpy.concatenate([[0.0], numpy.cumsum(steps * (samples[1:] + samples[:-1]) / 2)])
    index = numpy.clip(numpy.searchsorted(times, points, side="right") - 1, 0, times.size - 2)
    offset = points - times[index]
    edge = samples[index] + (samples[index + 1] - samples[index]) * offset / steps[index]
    return sums[index] + offset * (samples[index] + edge) / 2


def span(times, values, edges):
    """The samples that span the edges, one either side, so that a long record is not summed from its start."""
    first = max(numpy.searchsorted(times, edges[0], side="right") - 1, 0)
    last = min(numpy.searchsorted(times, edges[-1], side="left") + 1, times.size)
    last = max(last, first + 2)
    return times[first:last], values[first:last]


def cycle_means(times, values, period, start, count):
    """Means of count whole cycles from start, of a record on an uneven time grid.

    A decaying mode keeps its time constant, or its sigma and omega, in the means over whole cycles, so
    the means can be fitted at the cycle centres with the modes of the record itself.
    """
    edges = cycle_edges(times, values, period, start, count)
    times, values = span(numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float), edges)
    return numpy.diff(running_integral(times, values, edges)) / period


def fundamental(times, values, period, start, count):
    """Complex peak amplitude of the first harmonic over count whole cycles from start, phase taken from t = 0."""
    edges = cycle_edges(times, values, period, start, count)
    times, values = span(numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float), edges)
    rotated = values * numpy.exp(-2j * math.pi * times / period)
    integral = running_integral(times, rotated, edges[[0, -1]])
    return complex(2 * (integral[1] - integral[0]) / (int(count) * period))


# JUDGING

def worst(figures):
    """Name and value of the figure of largest magnitude."""
    if not figures:
        raise SettleError("no figures to pick the worst from")
    if bad := [name for name, value in figures.items() if not (real(value) and math.isfinite(value))]:
        raise SettleError(f"not a finite figure: {', '.join(bad)}")
    name = max(figures, key=lambda name: abs(figures[name]))
    return name, figures[name]


def quantity(value, power, unit, sign=""):
    return f"{value / 10 ** power:{sign}.3g} {PREFIXES[power]}{unit}"


def settled(label, fits, bounds, units=None):
    """Refuses a drive point at which any node's fitted remaining part, with its uncertainty, exceeds its bound.

    bounds and the fits are in each node's own unit, which units names for the message (volts if not given).
    """
    units = units or {}
    if missing := [node for node in fits if node not in bounds]:
        raise SettleError(f"{label}: no bound for {', '.join(missing)}")
    if missing := [node for node in bounds if node not in fits]:
        raise SettleError(f"{label}: no fit for {', '.join(missing)}")
    if not fits:
        raise SettleError(f"{label}: no node to judge")
    for node, limit in bounds.items():
        if not (real(limit) and math.isfinite(limit) and limit > 0):
            raise SettleError(f"{label}: the bound of {node} must be positive and finite, not {limit!r}")
    ratios = {node: fits[node].bound / bounds[node] for node in fits}
    if unknown := [node for node, ratio in ratios.items() if not math.isfinite(ratio)]:
        raise SettleError(f"{label}: {', '.join(unknown)} has no finite remaining part")

    node, ratio = worst(ratios)
    if ratio > 1:
        figure, limit, unit = fits[node], bounds[node], units.get(node, "V")
        power = min(max(3 * math.floor((math.log10(limit) + 1) / 3), -12), 3)
        raise SettleError(f"{label}: {node} has {quantity(figure.bound, power, unit)} left "
                          f"({quantity(figure.remaining, power, unit, '+')} fitted and "
                          f"{quantity(figure.uncertainty, power, unit)} uncertainty), "
                          f"more than {quantity(limit, power, unit)}")


# TABLES

def load(path, names):
    """Time and the named columns of a table that wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names = list(names)
    # ngspice writes no table at all when one of the vectors does not exist, so a missing file
    # is often a node that was not saved.
    try:
        with path.open() as file:
            header = file.readline().split()
    except OSError as error:
        raise SettleError(f"{path}: cannot read ({error.strerror})") from None
    if not header:
        raise SettleError(f"{path}: empty, no line of vector names")
    if header[0] != "time":
        raise SettleError(f"{path}: the first column is {header[0]}, not time "
                          "(the table needs set wr_singlescale and set wr_vecnames)")
    if missing := [name for name in names if name not in header[1:]]:
        raise SettleError(f"{path}: the run did not save {', '.join(missing)}")
    if header[1:] != names:
        raise SettleError(f"{path}: the columns are {' '.join(header)}, not time {' '.join(names)}")

    data = ngspice.table(path, len(names) + 1, header=True)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


# NETLIST WITH HOLDS

@dataclass(frozen=True)
class Held:
    """A copy of an extracted cell with the loop's slow internal nets and every HBT thermal node brought out."""
    text: str
    nets: tuple             # ports of the loop's internal nets, the pass-device gate first
    thermals: dict          # port of each HBT's thermal node: its Nx
    ammeters: tuple         # ports that read, at SENSE_OHM, the current of each device that feeds the gate


def held_netlist(text, cell, bias_port, nets=(), hbt="npn13g2", pass_model="sg13_lv_pmos"):
    """The netlist with every HBT of the cell on the kit's five-terminal npn13G2, whose fifth terminal is the
    thermal node (its voltage is the rise in K), and with the gate of the pass devices that drive bias_port
    and the named internal nets brought out as ports after the cell's own."""
    lines, start, end = ngspice.subcircuit(text, cell, SettleError)

    piece = re.compile(rf"{re.escape(bias_port)}(__\S+)?$", re.I)
    thermals, gates, nodes = {}, set(), set()
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        nodes.update(field.lower() for field in fields[1:] if "=" not in field)
        if not fields[0].lower().startswith("x"):
            continue
        if len(fields) >= 6 and fields[5].lower() == hbt:
            count = re.search(r"\bnx\s*=\s*(\d+)\b", lines[index], re.I)
            if count is None:
                raise SettleError(f"{fields[0]}: an {hbt} with no Nx")
            port = f"thermal_{fields[0].lower()}"
            thermals[port] = int(count.group(1))
            lines[index] = " ".join(fields[:5] + [port, f"{hbt}_5t"] + fields[6:])
        elif len(fields) >= 6 and fields[5].lower() == pass_model and (piece.match(fields[1]) or piece.match(fields[3])):
            gates.add(fields[2])
    if not thermals:
        raise SettleError(f"the subcircuit {cell} holds no {hbt}")
    if not gates:
        raise SettleError(f"no {pass_model} of {cell} drives {bias_port}")
    if len({gate.lower() for gate in gates}) > 1:
        raise SettleError(f"the pass devices on {bias_port} have their gates on several pieces "
                          f"({', '.join(sorted(gates))})")
    if missing := [net for net in nets if net.lower() not in nodes]:
        raise SettleError(f"the subcircuit {cell} has no net {', '.join(missing)}")
    gate = gates.pop()

    # The loop amplifier's output current is a fraction of a microampere near balance, far below what
    # a hold's voltage can resolve, so it is read by a zero-volt source on each device that feeds the gate.
    gate_piece = re.compile(rf"{re.escape(gate.split('__')[0])}(__\S+)?$", re.I)
    ammeters = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or not fields[5].lower().startswith("sg13_"):
            continue
        for terminal in (1, 3):
            if gate_piece.match(fields[terminal]) and not piece.match(fields[1]) and not piece.match(fields[3]):
                number = len(ammeters) + 1
                lines[index] = " ".join(fields[:terminal] + [f"ammeter{number}"] + fields[terminal + 1:])
                lines[index] += (f"\nva{number} ammeter{number} {fields[terminal]} 0"
                                 f"\nha{number} {AMMETER_PORT}{number} 0 va{number} {SENSE_OHM:g}")
                ammeters.append(f"{AMMETER_PORT}{number}")
                break
    if not ammeters:
        raise SettleError(f"no device of {cell} feeds the gate {gate} of the pass devices")
    brought = (gate, *nets)
    lines[start] = " ".join([lines[start], *brought, *ammeters, *thermals])
    return Held("\n".join(lines), brought, thermals, tuple(ammeters))


def rail_holds(text, cell):
    """The rails of the upper-base loops that the netlist holds (VCAS2, VCAS3, ...), lowest level first, in
    the lower case of ngspice's vectors. A rail counts where its loop's gate (GATE2, ...) is there too."""
    lines, start, end = ngspice.subcircuit(text, cell, SettleError)
    nets = {field.lower().split("__")[0] for line in lines[start + 1:end] for field in line.split()[1:] if "=" not in field}
    levels = sorted(int(found[1]) for net in nets if (found := re.fullmatch(r"gate(\d+)", net)))
    if missing := [f"vcas{level}" for level in levels if f"vcas{level}" not in nets]:
        raise SettleError(f"the subcircuit {cell} has no rail {', '.join(missing)} for its loop's gate")
    return tuple(f"vcas{level}" for level in levels)


# HOLDS
# A hold on a node that carries RF is a transconductance to a set voltage, read through two RC sections
# at 16 GHz, so that it pulls the node's mean and loads 56 GHz, where VBIAS carries its ripple, with
# under a tenth of its DC conductance. A node with no RF to keep (the mirror, a thermal node) is held
# through a plain resistor, so that it follows its hold within picoseconds.
HOLD_SIEMENS = 40e-3
HOLD_SECTIONS = 2
HOLD_SECTION_OHM = 1e3
HOLD_SECTION_FARAD = 10e-15
STIFF_HOLD_OHM = 10.0
RAIL_HOLD_OHM = 1.0        # a held rail must not move with the current of its free-running pass device
THERMAL_HOLD_OHM = 20.0     # K/W, so that the power shows as a rise that ngspice resolves
SENSE_OHM = 1e6             # volts a current-controlled source gives for each ampere it reads
AMMETER_PORT = "held_sense"     # a name of the cell's own nets (SENSE2) must not be taken
RELEASED_OHM = 1e12


def clamp_lines(nodes):
    """Deck lines of a clamp on each node, released: a stiff hold that only the operating points of
    Sweep.begin engage."""
    lines = []
    for index, node in enumerate(nodes, start=1):
        lines += [f"RCLAMP{index} {node} clamp{index}set {RELEASED_OHM:g}", f"VCLAMP{index} clamp{index}set 0 DC 0"]
    return lines


def hold_lines(nodes, thermals, stiff=()):
    """Deck lines of a hold on each loop node and each thermal port, all released."""
    lines = []
    for index, node in enumerate(nodes, start=1):
        if node in stiff:
            lines += [f"RHOLD{index} {node} hold{index}set {RELEASED_OHM:g}", f"VHOLD{index} hold{index}set 0 DC 0",
                      f"HHOLD{index} hold{index}sense 0 VHOLD{index} {SENSE_OHM:g}"]
            continue
        taps = [node] + [f"hold{index}s{section}" for section in range(1, HOLD_SECTIONS + 1)]
        for section in range(1, HOLD_SECTIONS + 1):
            lines += [f"RHOLD{index}S{section} {taps[section - 1]} {taps[section]} {HOLD_SECTION_OHM:g}",
                      f"CHOLD{index}S{section} {taps[section]} 0 {HOLD_SECTION_FARAD:g}"]
        lines += [f"GHOLD{index} {node} 0 {taps[-1]} hold{index}set 0", f"VHOLD{index} hold{index}set 0 DC 0"]
    for index, port in enumerate(thermals, start=1):
        lines += [f"RT{index} {port} {port}_set {RELEASED_OHM:g}", f"VT{index} {port}_set 0 DC 0"]
    return lines


# QUASI-STATIC SWEEP
# Newton's step on the two loop holds is limited, because a drive step far from the last point can
# give a first residual that a Jacobian of the point before extrapolates badly.
STEP_LIMIT_V = 0.03
PROBE_V = 1e-3
BROYDEN_V = 0.2e-3          # smaller moves of the holds are too near the noise to update the Jacobian
SECANT_K = 0.02             # likewise for the thermal secant
SECANT_GAIN = 0.6           # largest electrothermal gain the step takes out


@dataclass
class Window:
    """Cycle means and harmonics of the saved vectors over the last whole cycles of a run."""
    times: numpy.ndarray
    vectors: dict
    period: float
    start: float
    count: int

    def vector(self, name):
        if name not in self.vectors:
            raise SettleError(f"the run did not save {name}")
        return self.vectors[name]

    def mean(self, name):
        return float(numpy.mean(cycle_means(self.times, self.vector(name), self.period, self.start, self.count)))

    def harmonic(self, name, order=1):
        """Complex peak amplitude of a harmonic of the drive."""
        return fundamental(self.times, self.vector(name), self.period / order, self.start, self.count * order)

    def change(self, name):
        """Rise of a node across the window, from its first edge to its last."""
        values = self.vector(name)
        return float(numpy.interp(self.start + self.count * self.period, self.times, values)
                     - numpy.interp(self.start, self.times, values))

    def peak_to_peak(self, name):
        inside = (self.times >= self.start) & (self.times <= self.start + self.count * self.period)
        values = self.vector(name)[inside]
        if values.size < 2:
            raise SettleError(f"no samples of {name} in the window")
        return float(values.max() - values.min())


@dataclass
class Point:
    drive: float
    figures: dict           # of the last window, by name
    window: Window
    holds: numpy.ndarray    # loop hold voltages
    temperatures: dict      # rise of each thermal port, K
    windows: int            # windows run at this drive
    nanoseconds: float      # simulated at this drive
    seconds: float          # CPU of the process at this drive


class Sweep:
    """Drive steps of one transient, each iterated to a quasi-static bias and temperature state.

    The loop's slow nets and every HBT's temperature are held at set values while the RF network runs
    free, and the set values are moved, window by window, until the holds carry no mean current: the
    loop amplifier's output current is zero, the mirror and the bias node balance, and each device's
    rise equals rth times its dissipated power. A hold that carries no mean current changes nothing
    at DC, and it is nearly open at 28 GHz and its harmonics, so the held circuit then sits in the CW
    steady state of the free one. The loop's envelope and the self-heating are hundreds of RF cycles
    long, so their ripple at the drive's harmonics is negligible either way.

    The deck must hold the holds of hold_lines, a source VAMP whose DC value is the drive amplitude, and
    the cell. session is a doherty.session.Session with the deck loaded.
    """

    def __init__(self, session, held, nodes, period, per_cycle, saved, stiff=(), settle_cycles=8, measure_cycles=3,
                 most_windows=12, rails=None, clamps=()):
        self.session = session
        self.held = held
        self.nodes = list(nodes)                # the loop holds, in the order of hold_lines
        self.stiff = set(stiff)
        # The rails of slower loops (the upper-base source), each held stiff while its gate runs free. Its
        # residual is its loop's input error, the mean of its bases times the sense divider's ratio less
        # REF, against that error at rest, and that ratio is its Jacobian column. The bases are read, not
        # the sense node, because the sense divider's own time constant (near 0.7 ns) made the holds hunt.
        self.rails = {self.nodes.index(node): entry for node, entry in (rails or {}).items()}
        if not {self.nodes[index] for index in self.rails} <= self.stiff:
            raise SettleError("a held rail must be stiff")
        self.offsets = {}
        self.clamps = list(clamps)              # the free gates of the held rails, in the order of clamp_lines
        self.clamped = False
        self.period = period
        self.per_cycle = per_cycle
        self.ammeters = [f"v({port})" for port in held.ammeters]
        self.branches = {node: f"v(hold{index}sense)" for index, node in enumerate(self.nodes, start=1) if node in self.stiff}
        errors = [vector for bases, reference, _ in self.rails.values() for vector in (*bases, reference)]
        errors += [f"v({node})" for node in self.clamps]
        self.saved = list(dict.fromkeys(saved + [f"v({node})" for node in self.nodes] + self.ammeters
                                        + list(self.branches.values()) + [f"v({port})" for port in held.thermals]
                                        + errors))
        self.settle_cycles = settle_cycles
        self.measure_cycles = measure_cycles
        self.most_windows = most_windows
        self.time = 0.0
        self.running = False
        self.jacobian = None
        self.history = []
        self.trace = ["ns drive window, hold V of each loop node, its current A, its next step mV, rise step K, figures"]

    # COMMANDS
    def rest(self):
        """Operating point with every hold released: node values, hold voltages and temperatures at rest."""
        self.session.command("op")
        rest = {name: float(self.session.vector(name)[0]) for name in self.saved if name.startswith("v(")}
        holds = numpy.array([rest[f"v({node})"] for node in self.nodes])
        temperatures = {port: rest[f"v({port})"] for port in self.held.thermals}
        self.clamp_values = {node: rest[f"v({node})"] for node in self.clamps}
        return rest, holds, temperatures

    def set_holds(self, holds, temperatures):
        for index, value in enumerate(holds, start=1):
            self.session.command(f"alter vhold{index} dc={value:.9f}")
        for index, port in enumerate(self.held.thermals, start=1):
            self.session.command(f"alter vt{index} dc={temperatures[port]:.6f}")

    def rail_supply(self, window):
        """Mean current that the holds of the held rails give into their rails, in A, all rails together:
        what the pass devices would carry from VCAS in their place."""
        return -sum(window.mean(self.branches[self.nodes[index]]) for index in self.rails) / SENSE_OHM

    def engage(self, on, rails_held=None):
        """Every hold engaged or released; the held rails follow `on` unless rails_held says otherwise."""
        gain = HOLD_SIEMENS if on else 0.0
        rails_held = on if rails_held is None else rails_held
        for index, node in enumerate(self.nodes, start=1):
            if index - 1 in self.rails:
                self.session.command(f"alter rhold{index} r={RAIL_HOLD_OHM if rails_held else RELEASED_OHM:g}")
            elif node in self.stiff:
                self.session.command(f"alter rhold{index} r={STIFF_HOLD_OHM if on else RELEASED_OHM:g}")
            else:
                self.session.command(f"alter ghold{index} gain={gain:g}")
        for index in range(1, len(self.held.thermals) + 1):
            self.session.command(f"alter rt{index} r={THERMAL_HOLD_OHM if on else RELEASED_OHM:g}")

    def advance(self, cycles):
        """Run on by whole cycles, so that every stop falls on a zero of the drive. A stop that has fired
        is left in place, because it never fires again."""
        target = self.time + cycles * self.period
        self.session.command(f"stop when time = {target:.12e}")
        if self.running:
            self.session.command("resume")
        else:
            step = self.period / self.per_cycle
            # a few vectors a command, to keep each line short
            for first in range(0, len(self.saved), 8):
                self.session.command("save " + " ".join(["time"] * (first == 0) + self.saved[first:first + 8]))
            self.session.command(f"tran {step:.10e} {1e-6:.3e} 0 {step:.10e}")
            self.running = True
        reached = self.session.vector("time")[-1]
        if abs(reached - target) > 1e-6 * self.period:
            raise SettleError(f"the run stopped at {reached:.6e} s, not at {target:.6e} s")
        self.time = target

    def window(self, settle_cycles, measure_cycles):
        self.advance(settle_cycles + measure_cycles)
        times = self.session.vector("time")
        first = int(numpy.searchsorted(times, self.time - (measure_cycles + 1) * self.period))
        vectors = {name: self.session.vector(name, first) for name in self.saved}
        return Window(times[first:], vectors, self.period, self.time - measure_cycles * self.period, measure_cycles)

    # SELF-CONSISTENCY
    def residuals(self, window, holds, temperatures):
        """Mean current that each loop hold draws from its node, and each thermal port's rise at its
        measured power. The gate's is the amplifier's output current, read directly."""
        currents = []
        for index, node in enumerate(self.nodes):
            if index in self.rails:
                bases, reference, ratio = self.rails[index]
                error = ratio * sum(window.mean(base) for base in bases) / len(bases) - window.mean(reference)
                currents.append(error - self.offsets[index])
            elif index == 0:
                currents.append(sum(window.mean(name) for name in self.ammeters) / SENSE_OHM)
            elif node in self.branches:
                currents.append(window.mean(self.branches[node]) / SENSE_OHM)
            else:
                currents.append(HOLD_SIEMENS * (window.mean(f"v({node})") - holds[index]))
        rises = {}
        for port, nx in self.held.thermals.items():
            resistance, capacitance = thermal(nx)
            node = window.mean(f"v({port})")
            # the heat still going into cth counts, or a node a few mK short of its hold reads as watts
            stored = capacitance * window.change(f"v({port})") / (window.count * window.period)
            power = (node - temperatures[port]) / THERMAL_HOLD_OHM + node / resistance + stored
            rises[port] = thermal_start(power, nx)
        return numpy.array(currents), rises

    def operating_currents(self, holds):
        """The loop-hold currents of residuals, at an operating point."""
        currents = []
        for index, node in enumerate(self.nodes):
            if index in self.rails:
                bases, reference, ratio = self.rails[index]
                error = (ratio * sum(self.session.vector(base)[0] for base in bases) / len(bases)
                         - self.session.vector(reference)[0])
                currents.append(error - self.offsets.setdefault(index, error))
            elif index == 0:
                currents.append(sum(self.session.vector(name)[0] for name in self.ammeters) / SENSE_OHM)
            elif node in self.branches:
                currents.append(self.session.vector(self.branches[node])[0] / SENSE_OHM)
            else:
                currents.append(HOLD_SIEMENS * (self.session.vector(f"v({node})")[0] - holds[index]))
        return numpy.array(currents)

    def begin(self, holds, temperatures):
        """Holds engaged at the rest state, from which the first drive point starts: the one DC solution.

        The first Jacobian comes from operating points with one hold moved at a time, before the
        transient starts, because a DC solution needs no settling.
        """
        self.session.command("alter vamp dc=0")
        # The probed points run with the held rails released and their loops closed: with a rail held, an
        # operating point probed off balance swings the loop's gate to a supply or fails to converge.
        self.engage(True, rails_held=False)
        columns = []
        probed = [index for index in range(len(self.nodes)) if index not in self.rails]
        for column in [None, *probed]:
            moved = holds.copy()
            if column is not None:
                moved[column] += PROBE_V
            self.set_holds(moved, temperatures)
            self.session.command("op")
            columns.append(self.operating_currents(moved))
        self.jacobian = numpy.zeros((len(self.nodes), len(self.nodes)))
        for index, column in zip(probed, columns[1:]):
            self.jacobian[:, index] = (column - columns[0]) / PROBE_V
        for index, (_, _, ratio) in self.rails.items():
            self.jacobian[index, index] = ratio

        # The rails are then held, and each gate clamped at rest until the first window has run, because the
        # transient starts from an operating point of its own.
        self.engage(True)
        for index, node in enumerate(self.clamps, start=1):
            self.session.command(f"alter vclamp{index} dc={self.clamp_values[node]:.9f}")
            self.session.command(f"alter rclamp{index} r={STIFF_HOLD_OHM:g}")
        self.clamped = bool(self.clamps)
        if not numpy.all(numpy.isfinite(self.jacobian)) or abs(numpy.linalg.det(self.jacobian)) == 0:
            raise SettleError("the loop holds give a singular Jacobian; the loop does not act on its holds")
        self.set_holds(holds, temperatures)
        self.holds, self.temperatures = holds, temperatures

    def predict(self, drive):
        """Hold voltages and rises for a new drive, by a line through the two nearest points run."""
        if len(self.history) < 2:
            return self.holds, self.temperatures
        nearest = sorted(self.history, key=lambda point: abs(point.drive - drive))[:2]
        near, far = nearest
        if near.drive == far.drive:
            return near.holds, near.temperatures
        reach = (drive - near.drive) / (near.drive - far.drive)
        holds = near.holds + (near.holds - far.holds) * reach
        temperatures = {port: max(near.temperatures[port] + (near.temperatures[port] - far.temperatures[port]) * reach, 0.0)
                        for port in near.temperatures}
        return holds, temperatures

    def point(self, drive, label, figures, bounds, hold_bound_v=50e-6, gate_bound_a=5e-9, rise_bound_k=0.02,
              rail_bound_v=0.2e-3):
        """One drive step, iterated until the holds are self-consistent and the figures stopped moving.

        figures(window) gives the bench's figures; bounds gives, by name, how far each may move between
        the last two windows. The point counts once the next Newton step on the last loop hold (the bias
        node, whose value the cell sees) is under hold_bound_v, the loop amplifier's output current is
        under gate_bound_a (5 nA needs about 17 uV at the pair's input), the next step on every held rail is
        under rail_bound_v, every rise moves under rise_bound_k and every figure under its bound. A rail's
        step moves its bases by as much, against the 10 mV of the droop rows.
        """
        begun, start = cpu_seconds(), self.time
        holds, temperatures = self.predict(drive)
        self.set_holds(holds, temperatures)
        self.session.command(f"alter vamp dc={drive:.9f}")
        before, last = None, None
        for count in range(1, self.most_windows + 1):
            window = self.window(self.settle_cycles, self.measure_cycles)
            if self.clamped:
                for index in range(1, len(self.clamps) + 1):
                    self.session.command(f"alter rclamp{index} r={RELEASED_OHM:g}")
                self.clamped = False
            currents, rises = self.residuals(window, holds, temperatures)
            if last is not None:
                moved, change = holds - last[0], currents - last[1]
                if numpy.max(numpy.abs(moved)) > BROYDEN_V:
                    self.jacobian = self.jacobian + numpy.outer(change - self.jacobian @ moved, moved) / (moved @ moved)
            step = -numpy.linalg.solve(self.jacobian, currents)
            if numpy.max(numpy.abs(step)) > STEP_LIMIT_V:
                step *= STEP_LIMIT_V / numpy.max(numpy.abs(step))
            shown = figures(window)
            rise_move = max(abs(rises[port] - temperatures[port]) for port in rises)
            self.trace.append(f"{self.time * 1e9:.4f} {drive:.4f} {count} " + " ".join(f"{value:.6f}" for value in holds)
                              + " " + " ".join(f"{value:+.3e}" for value in currents)
                              + " " + " ".join(f"{value * 1e3:+.4f}" for value in step)
                              + f" {rise_move:.4f} " + " ".join(f"{value:.5f}" for value in shown.values()))
            moving = {name: abs(shown[name] - before[name]) for name in bounds} if before else None
            balanced = (abs(currents[0]) < gate_bound_a and abs(step[-1]) < hold_bound_v
                        and all(abs(step[index]) < rail_bound_v for index in self.rails))
            if (moving is not None and balanced
                    and rise_move < rise_bound_k and all(moving[name] <= bounds[name] for name in bounds)):
                point = Point(drive, shown, window, holds.copy(), dict(temperatures), count, (self.time - start) * 1e9,
                              cpu_seconds() - begun)
                self.history.append(point)
                self.holds, self.temperatures = holds, temperatures
                return point
            heated = self.heat(temperatures, rises, last[2] if last else None, last[3] if last else None)
            last, before = (holds.copy(), currents, dict(temperatures), rises), shown
            holds, temperatures = holds + step, heated
            self.set_holds(holds, temperatures)
        detail = ", ".join(f"{name} {value:.4g}" for name, value in (moving or {}).items())
        raise SettleError(f"{label}: not settled after {self.most_windows} windows (last hold step "
                          f"{numpy.max(numpy.abs(step)) * 1e3:.3f} mV, rise step {rise_move:.3f} K; moves {detail})")

    @staticmethod
    def heat(temperatures, rises, earlier, earlier_rises):
        """Next held rise of each device, stepped past plain substitution by the electrothermal gain.

        The rise at the measured power, rth P(T), grows with T itself (Ic grows at a fixed base voltage),
        so plain substitution closes the error by only part of itself each window. The gain is taken
        once for all devices, from the last two windows, and only where the step before was large enough
        to measure it.
        """
        gain = 0.0
        if earlier is not None:
            moved = sum(abs(temperatures[port] - earlier[port]) for port in rises)
            if moved > SECANT_K * len(rises):
                gain = sum((rises[port] - earlier_rises[port]) * (temperatures[port] - earlier[port]) for port in rises)
                gain /= sum((temperatures[port] - earlier[port]) ** 2 for port in rises)
                gain = min(max(gain, 0.0), SECANT_GAIN)
        return {port: max(temperatures[port] + (rise - temperatures[port]) / (1 - gain), 0.0) for port, rise in rises.items()}

    def release(self, nodes, cycles):
        """Every hold released at the present state, but the held rails, and the circuit run free: the cycle
        means of each node over that run, at the cycle centres, for a fit of the loop and thermal modes.

        The rails stay held because their gates have run free beside them: released, each pass device would
        start from a gate off balance, and a secant search of the gates on the rails' hold currents did not
        converge at level 2, whose hold current drifted about 30 uA a window."""
        self.engage(False, rails_held=True)
        return self.free(nodes, cycles)

    def free(self, nodes, cycles):
        """The circuit run on, held or not as it stands: cycle means of each node at the cycle centres."""
        begin = self.time
        self.advance(cycles)
        times = self.session.vector("time")
        first = int(numpy.searchsorted(times, begin - self.period))
        centres = begin + self.period * (numpy.arange(cycles) + 0.5)
        return centres, {node: cycle_means(times[first:], self.session.vector(node, first), self.period, begin, cycles)
                         for node in nodes}


def cpu_seconds():
    """CPU time of this process, in which the shared ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime
