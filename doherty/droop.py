import math

import numpy

from doherty import relations


class DroopError(ValueError):
    """A drive sweep that gives no figure: no whole cycles, no output, or no peak passed."""


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# WAVEFORMS

def fundamental(samples, per_cycle):
    """Amplitude of the first harmonic of whole cycles sampled evenly, per_cycle samples to a cycle."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size == 0 or samples.size % per_cycle:
        raise DroopError(f"{samples.size} samples are not whole cycles of {per_cycle}")
    phase = numpy.exp(-2j * numpy.pi * numpy.arange(samples.size) / per_cycle)
    return 2 * abs(numpy.dot(samples, phase)) / samples.size


def output_power(differential, per_cycle, load_ohm):
    """Power of the fundamental in watts, from the differential output voltage across a resistive load."""
    return fundamental(differential, per_cycle) ** 2 / (2 * load_ohm)


def dbm(watts):
    if not watts > 0:
        raise DroopError(f"no output power ({watts:.3e} W)")
    return 10 * math.log10(watts * 1e3)


def efficiency(power, supplies):
    """Collector efficiency: output power over the DC power drawn from the supplies, each a (volts, amperes) pair."""
    supplies = list(supplies)
    if not supplies:
        raise DroopError("no supply to take the DC power from")
    if not all(finite(volts) and finite(amperes) for volts, amperes in supplies):
        raise DroopError("a supply's voltage or current is not finite")
    drawn = sum(volts * amperes for volts, amperes in supplies)
    if not drawn > 0:
        raise DroopError(f"the supplies deliver no power ({drawn * 1e3:.4f} mW)")
    return power / drawn


# PSAT

def psat(drives, pout_dbm, efficiencies, window_db=3.0):
    """Index of the Psat drive: the drive of peak efficiency among those whose output lies within window_db
    of the largest output of the sweep.

    The sweep must pass the peak, so a peak at the largest drive is refused, as is one at the smallest,
    where a smaller drive might lie in the window too. Drives may come in any order.
    """
    drives, pout_dbm, efficiencies = (numpy.asarray(values, dtype=float) for values in (drives, pout_dbm, efficiencies))
    if not (drives.shape == pout_dbm.shape == efficiencies.shape) or drives.ndim != 1:
        raise DroopError("drives, output powers and efficiencies differ in length")
    if drives.size < 3:
        raise DroopError(f"{drives.size} drives; a sweep needs at least 3 to pass a peak")
    if not (numpy.all(numpy.isfinite(drives)) and numpy.all(numpy.isfinite(pout_dbm))
            and numpy.all(numpy.isfinite(efficiencies))):
        raise DroopError("a drive, output power or efficiency is not finite")
    if numpy.unique(drives).size != drives.size:
        raise DroopError("a drive appears twice")
    candidates = numpy.flatnonzero(pout_dbm >= pout_dbm.max() - window_db)
    best = candidates[numpy.argmax(efficiencies[candidates])]
    if numpy.count_nonzero(efficiencies[candidates] == efficiencies[best]) > 1:
        raise DroopError(f"two drives share the peak efficiency {efficiencies[best]:.6g}")
    if drives[best] == drives.max():
        raise DroopError(f"the efficiency peaks at the largest drive, {drives[best]:g} V; "
                         "the sweep does not pass the peak")
    if drives[best] == drives.min():
        raise DroopError(f"the efficiency peaks at the smallest drive, {drives[best]:g} V, within {window_db:g} dB "
                         "of the largest output; the sweep must start below the peak")
    return int(best)


def next_drive(ladder, drives, pout_dbm, efficiencies, window_db=3.0):
    """The next rung of the drive ladder to run, or None once the efficiency peak has a run drive on each side.

    The peak is taken as psat takes it, among the drives within window_db of the largest output so far.
    A peak at the highest run drive calls for the rung above it, one at the lowest for the rung below.
    """
    ladder = sorted(ladder)
    if len(drives) < 2 or not set(drives) <= set(ladder):
        raise DroopError("the sweep needs two run drives, each a rung of the ladder")
    pout_dbm, efficiencies = numpy.asarray(pout_dbm, dtype=float), numpy.asarray(efficiencies, dtype=float)
    candidates = numpy.flatnonzero(pout_dbm >= pout_dbm.max() - window_db)
    best = drives[candidates[numpy.argmax(efficiencies[candidates])]]
    if best == max(drives) and best != ladder[-1]:
        return ladder[ladder.index(best) + 1]
    if best == min(drives) and best != ladder[0]:
        return ladder[ladder.index(best) - 1]
    return None


def drop_mv(rest, driven):
    """Fall of a DC level from rest to drive in mV, positive for a fall."""
    return (rest - driven) * 1e3


def largest_line(amplitudes):
    """Order and amplitude of the largest of a node's harmonic lines, given by order."""
    if not amplitudes:
        raise DroopError("no harmonic lines to pick from")
    if bad := [order for order, amplitude in amplitudes.items() if not (finite(amplitude) and amplitude >= 0)]:
        raise DroopError(f"the line of order {bad[0]} is not a finite amplitude")
    order = max(amplitudes, key=amplitudes.get)
    if list(amplitudes.values()).count(amplitudes[order]) > 1:
        raise DroopError(f"two harmonics share the largest amplitude {amplitudes[order]:.6g}")
    return order, amplitudes[order]


# BENCH

CELLS = ("pa_cell", "aux_cell")
FIXED_NODES = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VBIAS": "vbias", "VDD": "vdd", "GND": "0"}


def cell_of(design, name):
    """The design's power cell of that name."""
    if name not in CELLS:
        raise DroopError(f"no power cell '{name}' (cells: {', '.join(CELLS)})")
    return getattr(design, name)


def rails(cell):
    """The supply port of the cell's own upper-base source and its voltage in V, from the design. The
    rails VCAS2, VCAS3 ... are nets inside the cell, driven by that source."""
    return {"VCAS": cell.rail_source.supply}


def bench_nodes(ports, rail_volts):
    """The bench's node for each port of the cell, in order; each supply port of rail_volts on a node of its own."""
    upper = [port.upper() for port in ports]
    nodes = []
    for port in upper:
        if port in FIXED_NODES:
            nodes.append(FIXED_NODES[port])
        elif port in rail_volts:
            nodes.append(port.lower())
        else:
            raise DroopError(f"the cell's port {port} has no node in the droop bench")
    if missing := [port for port in [*FIXED_NODES, *rail_volts] if port not in upper]:
        raise DroopError(f"the cell has no port {', '.join(missing)}")
    return nodes


def target_load(design, cell, r_opt):
    """The cell's load-pull target in ohm: (1 + alpha) R_opt / 2 for the main cell and (1 + alpha) R_opt / (2 alpha) for
    the auxiliary cell."""
    alpha = design.aux_cell.alpha
    if cell.name == "aux_cell":
        return relations.aux_target(r_opt, alpha)
    return relations.main_target(r_opt, alpha)


def winding_henry(tuned_farad, coupling, frequency):
    """Each half of a centre-tapped winding whose halves, coupled at `coupling`, tune `tuned_farad` across
    the whole winding at `frequency`."""
    if not (finite(tuned_farad) and tuned_farad > 0):
        raise DroopError(f"the tuned capacitance must be positive, not {tuned_farad!r}")
    if not (finite(coupling) and 0 <= coupling < 1):
        raise DroopError(f"the coupling must lie from 0 to under 1, not {coupling!r}")
    if not (finite(frequency) and frequency > 0):
        raise DroopError(f"the frequency must be positive, not {frequency!r}")
    omega = 2 * math.pi * frequency
    return 1 / (omega ** 2 * tuned_farad * 2 * (1 + coupling))
