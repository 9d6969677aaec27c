"""The upper-base source of a power cell: its nets in an extracted netlist, the voltages of an operating
point, the stress of every device at rest, the break of its loops, and the phase margin from a step."""
import os
import re

import numpy

from . import bias, ngspice

CORNERS = ("typical", "wcs_ss_cold", "wcs_ss_hot", "wcs_ff_cold", "wcs_ff_hot",
           "bcs_ss_cold", "bcs_ss_hot", "bcs_ff_cold", "bcs_ff_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODEL = "npn13G2"
PASS_MODEL = "sg13_lv_pmos"
CAP_MODEL = "cap_cmim"


class RailError(ValueError):
    """A netlist, an operating point or a loop measurement of the rail source that gives no figure."""


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if name is None:
        raise RailError("SIGNOFF_CORNER is not set; signoff runs this bench")
    if name not in CORNERS:
        raise RailError(f"corner {name!r} is not a corner of the limits ({', '.join(CORNERS)})")
    return name


# NETS

def _instances(text, cell):
    lines, start, end = ngspice.subcircuit(text, cell, RailError)
    return [line.split() for line in lines[start + 1:end] if line.strip() and line.split()[0][:1].lower() == "x"]


def pieces(text, cell):
    """The node that stands for each net of the cell, by the net's name in capitals: the net itself where
    the netlist names it, else its shortest extracted piece (NET__...)."""
    found = {}
    for fields in _instances(text, cell):
        for node in fields[1:]:
            if "=" in node:
                break
            name = node.split("__")[0].upper()
            if name not in found or len(node) < len(found[name]) or (len(node) == len(found[name]) and node < found[name]):
                found[name] = node
    return found


def node_voltages(text):
    """Node voltages by lower-case name from ngspice's 'print all' of an operating point."""
    found = {}
    for line in text.split("\n"):
        if not line.strip() or line.lstrip().startswith(("*", "-")) or "=" not in line:
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise RailError(f"unreadable line in the operating point: {line.strip()!r}")
        found[match[1].lower()] = float(match[2])
    if not found:
        raise RailError("the operating point printed no node voltage")
    return found


def highest(voltages, net):
    """The highest voltage over the pieces of a net inside xdut: for a rail, its end at the pass device."""
    name = f"xdut.{net.lower()}"
    found = [value for key, value in voltages.items() if key == name or key.startswith(name + "__")]
    if not found:
        raise RailError(f"no voltage for the net {net} in the operating point")
    return max(found)


def _volts(voltages, node, where, ports):
    """A node's voltage: a port on the bench's node of the same name (GND on ground), any other node inside
    the instance xdut."""
    name = node.lower()
    if name in ("0", "gnd"):
        return 0.0
    key = name if name in ports else f"xdut.{name}"
    if key not in voltages:
        raise RailError(f"{where}: no voltage for the node {node} in the operating point")
    return voltages[key]


def device_stress(text, cell, voltages):
    """The largest voltage across any lv MOS (between any two of its terminals) and the largest Vce and
    Vcb of any npn13G2 of the cell, each with the device that holds it."""
    worst = {"mos": (-numpy.inf, ""), "vce": (-numpy.inf, ""), "vcb": (-numpy.inf, "")}
    counted = {"mos": 0, "npn": 0}
    lines, start, _ = ngspice.subcircuit(text, cell, RailError)
    ports = {port.lower() for port in lines[start].split()[2:]}
    for fields in _instances(text, cell):
        model = next((field for field in fields[1:] if "=" not in field and field.lower() in
                      (*MOS_MODELS, NPN_MODEL.lower())), None)
        if model is None:
            continue
        index = fields.index(model)
        nodes = fields[1:index]
        where = f"{fields[0]} ({model} {' '.join(nodes)})"
        if model.lower() == NPN_MODEL.lower():
            if len(nodes) < 3:
                raise RailError(f"{where}: an npn13G2 needs collector, base and emitter")
            c, b, e = (_volts(voltages, node, where, ports) for node in nodes[:3])
            counted["npn"] += 1
            for kind, value in (("vce", c - e), ("vcb", c - b)):
                if value > worst[kind][0]:
                    worst[kind] = (value, where)
        else:
            if len(nodes) != 4:
                raise RailError(f"{where}: an lv MOS needs drain, gate, source and bulk")
            volts = [_volts(voltages, node, where, ports) for node in nodes]
            counted["mos"] += 1
            value = max(volts) - min(volts)
            if value > worst["mos"][0]:
                worst["mos"] = (value, where)
    if not counted["mos"] or not counted["npn"]:
        raise RailError(f"{cell} holds {counted['mos']} lv MOS and {counted['npn']} npn13G2 devices; the stress "
                        "check needs both")
    return worst


# SECOND METHOD

def _move_load(lines, start, end, net, node):
    """Move the pass devices' gates and the capacitor terminals on `net` (the load of the loop's amplifier)
    onto `node`, and return the piece of the net that stays with the amplifier."""
    piece = re.compile(rf"{re.escape(net)}(__\S+)?$", re.I)
    moved, gates = [], 0
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 3 or not fields[0].lower().startswith("x"):
            continue
        model = next((field.lower() for field in fields[1:] if "=" not in field and field.lower() in
                      (PASS_MODEL, CAP_MODEL)), None)
        if model == PASS_MODEL and len(fields) >= 6 and piece.match(fields[2]):
            moved.append(fields[2])
            fields[2] = node
            gates += 1
        elif model == CAP_MODEL:
            for terminal in (1, 2):
                if piece.match(fields[terminal]):
                    moved.append(fields[terminal])
                    fields[terminal] = node
        lines[index] = " ".join(fields)
    if not gates:
        raise RailError(f"no {PASS_MODEL} has its gate on {net}")
    if len({name.lower() for name in moved}) > 1:
        raise RailError(f"the load of {net} sits on several pieces ({', '.join(sorted(set(moved)))})")
    return moved[0]


def break_loop(text, cell, net):
    """The netlist with the loop of one level broken at its amplifier's output: the pass device's gates and
    the compensation capacitor moved from `net` onto the probe of bias.injection (a series voltage source
    from the amplifier's side and a current source into the load's side). Every path of the loop, through
    the sense node, through REF and through the capacitor, passes this point. Returns the text and the
    amplifier's piece of the net."""
    lines, start, end = ngspice.subcircuit(text, cell, RailError)
    driven = _move_load(lines, start, end, net, bias.SENSE)
    lines[end:end] = [f"{bias.PROBE} {bias.SENSE} {driven} DC 0 AC {{loop_va}}", f"iloopinj 0 {bias.SENSE} DC 0 AC {{loop_ia}}"]
    return "\n".join(lines), driven


def margin_of_overshoot(overshoot):
    """Phase margin in degrees of a loop of two poles whose closed-loop step overshoots by `overshoot`
    (a fraction): the damping from the overshoot, then the margin from the damping."""
    if not (numpy.isfinite(overshoot) and 0 < overshoot < 1):
        raise RailError(f"an overshoot of {overshoot!r} gives no margin; it must lie between 0 and 1")
    log = numpy.log(overshoot)
    damping = -log / numpy.sqrt(numpy.pi ** 2 + log ** 2)
    return float(numpy.degrees(numpy.arctan(2 * damping / numpy.sqrt(numpy.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2))))


def step_margin(times, values, at):
    """Overshoot and phase margin from a step response: the level before the step, the last tenth of
    the record as the final level, and the largest excursion past it in the step's direction."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 20:
        raise RailError("the step record is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise RailError("the step record holds a value that is not finite")
    before = times < at
    if before.sum() < 2 or (~before).sum() < 20:
        raise RailError("the step record must hold points before and well after the step")
    initial = values[before][-1]
    tail = times >= times[-1] - 0.1 * (times[-1] - at)
    final = values[tail].mean()
    change = final - initial
    if abs(change) < 1e-6:
        raise RailError("the step moved the output by less than 1 uV")
    if numpy.ptp(values[tail]) > 0.05 * abs(change):
        raise RailError("the response has not settled in the last tenth of the record")
    overshoot = float(numpy.max((values[~before] - final) / change))
    return overshoot, margin_of_overshoot(overshoot)
