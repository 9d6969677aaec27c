import math

import numpy


class DroopError(ValueError):
    """A drive sweep that gives no figure: no whole cycles, no output, or no peak passed."""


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


def efficiency(power, supply_v, supply_a):
    """Collector efficiency: output power over the DC power drawn from the supply."""
    if not supply_a > 0:
        raise DroopError(f"the supply delivers no current ({supply_a * 1e3:.4f} mA)")
    return power / (supply_v * supply_a)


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
