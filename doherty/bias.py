import re

import numpy

from . import ngspice

SENSE = "loop_x"        # the gate side of the probe
PROBE = "vloopinj"      # series voltage source of the probe, inside the cell


class BiasError(ValueError):
    """A loop that can't be probed, or a measurement that gives no figure."""


# CELL NETS

def feedback_net(cell):
    """The net that the loop's feedback gate senses: VBIAS, or FB one offset above it in a class-C cell."""
    return "FB" if cell.offset else "VBIAS"


def check_ports(text, cell, ports):
    """Refuse a netlist whose subcircuit `cell` does not have exactly `ports`, in that order."""
    lines, start, _ = ngspice.subcircuit(text, cell, BiasError)
    found = lines[start].split()[2:]
    if [name.lower() for name in found] != [name.lower() for name in ports]:
        raise BiasError(f"{cell} has the ports {' '.join(found) or '(none)'}, the bench expects {' '.join(ports)}")


# LOOP BREAK

def break_loop(text, cell, net, model):
    """The netlist with the gates of the cell's `model` devices on `net` moved onto a probe.

    The probe is a series voltage source from the driven net to the moved gates and a current source
    into the gates, each with an AC magnitude taken from the parameters loop_va and loop_ia. An
    extracted net may come in pieces (VBIAS__3), so every piece counts as the net. Returns the text
    and the piece that drives the probe.
    """
    lines, start, end = ngspice.subcircuit(text, cell, BiasError)
    piece = re.compile(rf"{re.escape(net)}(__\S+)?$", re.I)
    driven = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() != model.lower():
            continue
        if piece.match(fields[2]):
            driven.append(fields[2])
            fields[2] = SENSE
            lines[index] = " ".join(fields)
    if not driven:
        raise BiasError(f"no {model} of {cell} has its gate on {net}")
    if len({name.lower() for name in driven}) > 1:
        raise BiasError(f"the gates on {net} sit on several pieces ({', '.join(sorted(set(driven)))})")
    lines[end:end] = [f"{PROBE} {SENSE} {driven[0]} DC 0 AC {{loop_va}}", f"iloopinj 0 {SENSE} DC 0 AC {{loop_ia}}"]
    return "\n".join(lines), driven[0]


def loop_gain(sense_v, driven_v, branch_i):
    """Loop gain from the two injections, by Middlebrook's double-injection formula.

    sense_v and driven_v are the gate side and the driven side in the voltage run (1 V in series).
    branch_i is the current from the gate side through the series source in the current run
    (1 A into the gate side). Tv = -v_driven/v_sense, Ti = i_branch/(1 - i_branch), and
    T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the loading on either side.
    """
    sense_v, driven_v, branch_i = (numpy.asarray(values, dtype=complex) for values in (sense_v, driven_v, branch_i))
    if not (sense_v.shape == driven_v.shape == branch_i.shape) or sense_v.ndim != 1 or not sense_v.size:
        raise BiasError("the two injection runs give different or empty frequency lists")
    if numpy.any(sense_v == 0) or numpy.any(branch_i == 1):
        raise BiasError("an injection run gives a zero denominator")
    voltage_ratio = -driven_v / sense_v
    current_ratio = branch_i / (1 - branch_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def injection(run, driven_node, sweep):
    """Frequencies and loop gain from the two AC runs of a broken loop.

    run(name, analysis, va, ia) runs the bench deck with the probe magnitudes and returns its folder.
    The cell is instance xdut, and driven_node is the driven side as the bench names it.
    """
    voltage_folder = run("voltage", f"ac {sweep}\nwrdata voltage.txt v(xdut.{SENSE}) v({driven_node})", 1, 0)
    current_folder = run("current", f"ac {sweep}\nwrdata current.txt v.xdut.{PROBE}#branch", 0, 1)
    voltage = ngspice.table(voltage_folder / "voltage.txt", 5, header=True)
    current = ngspice.table(current_folder / "current.txt", 3, header=True)
    if voltage.shape[0] != current.shape[0] or (voltage[:, 0] != current[:, 0]).any():
        raise BiasError("the two injection runs have different frequencies")
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4], current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], gain


# BODE FIGURES

def margins(frequency, gain):
    """Low-frequency gain in dB, the unity-gain frequency and the least phase margin, from T(f).

    T is the loop gain with the loop's own inversion taken out, so a stable loop starts near 0
    degrees. Every downward and upward crossing of unity is judged and the least margin is taken,
    with the frequency where it falls.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise BiasError("the Bode data is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain))):
        raise BiasError("the Bode data holds a value that is not finite")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise BiasError("the frequencies are not positive and rising")
    if numpy.any(gain == 0):
        raise BiasError("the loop gain is exactly zero at some frequency")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if abs(phase[0]) > 90:
        raise BiasError(f"the loop gain starts at {phase[0]:.1f} degrees, so the loop is not negative feedback")
    level = 20 * numpy.log10(numpy.abs(gain))
    if level[0] <= 0:
        raise BiasError(f"the loop gain starts at {level[0]:.2f} dB, below unity")
    crossings = numpy.nonzero(numpy.sign(level[:-1]) != numpy.sign(level[1:]))[0]
    if not crossings.size:
        raise BiasError(f"the loop gain never falls to unity up to {frequency[-1]:.4g} Hz")
    found = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        where = numpy.exp(numpy.log(frequency[index]) + share * numpy.log(frequency[index + 1] / frequency[index]))
        found.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), where))
    margin, unity = min(found)
    return level[0], unity, margin


def least(figures):
    """Name and value of the least of several named figures, such as the margins at each load."""
    if not figures:
        raise BiasError("there is no figure to pick from")
    if not all(numpy.isfinite(value) for value in figures.values()):
        raise BiasError("a figure to pick from is not finite")
    name = min(figures, key=figures.get)
    return name, figures[name]


# SOURCE CAPABILITY

def source_capability(load, voltage, current, drop=0.01):
    """Port current at which the port voltage has fallen by `drop` from its value at no added load.

    load, voltage and current are the swept sink current, the port voltage and the current out of
    the port (bases and sink together), in sweep order from zero added load.
    """
    load, voltage, current = (numpy.asarray(values, dtype=float) for values in (load, voltage, current))
    if load.ndim != 1 or not (load.shape == voltage.shape == current.shape) or load.size < 2:
        raise BiasError("the load sweep is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(load)) and numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise BiasError("the load sweep holds a value that is not finite")
    if load[0] != 0 or numpy.any(numpy.diff(load) <= 0):
        raise BiasError("the load sweep must start at zero added load and rise")
    target = voltage[0] - drop
    below = numpy.nonzero(voltage <= target)[0]
    if not below.size:
        raise BiasError(f"the port held within {drop * 1e3:g} mV up to {current[-1] * 1e3:.3g} mA; the sweep must reach further")
    index = below[0]
    share = (voltage[index - 1] - target) / (voltage[index - 1] - voltage[index])
    return current[index - 1] + share * (current[index] - current[index - 1])


# CLASS-C TARGET

HALF_FIGURES = ("iq_p", "iq_n", "vb_p", "vb_n")


def core_targets(main, auxiliary):
    """Bias target of the class-C cell against the main cell, from one operating point of the core.

    main and auxiliary map iq_p and iq_n (collector currents, A) and vb_p and vb_n (lower bases, V)
    of each cell. Returns the auxiliary over the main quiescent current of both halves in percent, and
    the main less the auxiliary lower-base voltage of the P and the N half in mV.
    """
    for name, figures in (("main", main), ("auxiliary", auxiliary)):
        if missing := [figure for figure in HALF_FIGURES if figure not in figures]:
            raise BiasError(f"the {name} cell's operating point gives no {', '.join(missing)}")
        if not all(numpy.isfinite(figures[figure]) for figure in HALF_FIGURES):
            raise BiasError(f"a figure of the {name} cell's operating point is not finite")
        if min(figures["iq_p"], figures["iq_n"]) < 0:
            raise BiasError(f"a collector current of the {name} cell flows backwards")
    if min(main["iq_p"], main["iq_n"]) == 0:
        raise BiasError("a half of the main cell carries no current at rest")
    ratio = 100 * (auxiliary["iq_p"] + auxiliary["iq_n"]) / (main["iq_p"] + main["iq_n"])
    return ratio, 1e3 * (main["vb_p"] - auxiliary["vb_p"]), 1e3 * (main["vb_n"] - auxiliary["vb_n"])
