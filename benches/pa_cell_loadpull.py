"""Load-pull of the extracted pa_cell at 28 GHz: a drive sweep into each load of a fixed list, past Psat.

Run by signoff as a command bench, it runs the reduced form that CI holds: the loads of CI_LOADS at
the design's VCC and bias supply, at the corner signoff names. With --study it runs the closure study's
grid at that corner. Each load and VCC is one sweep in a process of its own (the ngspice library keeps
one circuit a process), in its own folder, with one ngspice thread; the sweeps share the cores.

    python3 benches/pa_cell_loadpull.py                       the reduced form (signoff bench)
    python3 benches/pa_cell_loadpull.py --study OPTION        the study grid of one option
    python3 benches/pa_cell_loadpull.py --job FILE            one sweep (a worker)
"""
import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from doherty import droop, loadpull, ngspice, reduce, schematic, settle  # noqa: E402
from doherty import rails as rail_source  # noqa: E402
from doherty import design as design_file  # noqa: E402

import numpy  # noqa: E402

CELL = "pa_cell"
FREQUENCY = 28e9
PER_CYCLE = 40
# A sweep that ngspice stops with 'timestep too small' runs once more from rest with steps of at most
# a RETRY_PER_CYCLE-th of a cycle, in a process and folder of its own, and says so in its result.
RETRY_PER_CYCLE = 50
LOOP_NETS = ("mirror",)

# DRIVE
# Amplitude of the sine on each side, V. The small-signal point runs first, from rest; the ladder is
# then walked up or down from FIRST_DRIVES until the efficiency peak has a run drive on each side.
SMALL_SIGNAL = 0.01
LADDER = (0.15, 0.25, 0.35, 0.5, 0.65, 0.8)
FIRST_DRIVES = (0.25, 0.35)

# SETTLING
# Between the last two windows of a drive point each figure may move by at most its bound, and each
# bias node's cycle mean by at most BIAS_BOUND_V (review case review:bias_settling).
FIGURE_BOUNDS = {"pout_dbm": 0.05, "efficiency_pct": 0.2, "icc_db": 0.05}
BIAS_BOUND_V = 0.5e-3
# The next Newton step on the bias node's hold must be under HOLD_BOUND_V. The settling module's 50 uV
# lies under the window-to-window scatter of the hold current at Psat drive, where VBIAS carries about
# 150 mV of ripple, and points 0.1 mV from it never counted; 0.2 mV is under half the bias-node bound.
HOLD_BOUND_V = 0.2e-3
SETTLE_CYCLES = 8
MEASURE_CYCLES = 3

# NETWORK
# The collectors are fed through the centre-tapped primary of TF1 alone (the transformer model's
# K-free winding WINDING, its secondary left out, because the combiner is not built yet); the supply reaches the tap through SUPPLY_OHM and SUPPLY_HENRY, and the tap is bypassed
# by two cap_cmim of BYPASS_UM square (about 3.8 pF each). DAMP_OHM across the supply inductance takes
# the Q out of its resonance with the bypass (near 4 GHz, Q about 26 without it), which rang for
# nanoseconds after every drive step and kept the points from settling.
WINDING = "tf1_primary"
SUPPLY_OHM = 0.2
SUPPLY_HENRY = 0.2e-9
DAMP_OHM = 5.0
BYPASS_UM = 50.0
SOURCE_OHM = 5.0
TAP_OHM = 2.0
CHOKE_HENRY = 0.5e-9

# REDUCED FORM (CI): the drawn cell at the design's VCC, VCAS at the design's supply, into three loads
# at the tuning of R_opt in the closure study
CI_LOADS = ((30.0, 95.0), (40.0, 95.0), (50.0, 95.0))
HAND_LOAD = (40.0, 95.0)     # the load of the hand comparison of output power and efficiency

# STUDY
# The loads of the study: R at 95 fF of tuning, each at twice its resistance too; two more tunings of the
# drawn cell at the corners where R_opt and the output capacitance are read.
STUDY_LOADS = ((30.0, 95.0), (40.0, 95.0), (50.0, 95.0))
OPTION_LOADS = ((30.0, 95.0), (40.0, 95.0))
TUNING_LOADS = ((40.0, 75.0), (40.0, 115.0))
TUNING_CORNERS = ("typical", "wcs_ss_hot")
# the finer grid around R_opt of the stack of 3, for R_opt and the output capacitance
GRID_LOADS = ((25.0, 75.0), (25.0, 95.0), (25.0, 115.0), (30.0, 75.0), (30.0, 95.0), (30.0, 115.0), (35.0, 95.0))

# OPTIONS
# Each option is a change to the cell or its upper-base supplies. 'vcas' gives each upper-base port's
# voltage as (fraction of VCC, volts added), or None where the port is tied to VCC; 'cap' the side in um
# of the square upper-base capacitors of each stacked level (None: as drawn). In the stack of 3 each upper
# base sits one Vbe (0.85 V) above a third and two thirds of VCC, so that each device holds about a third
# of VCC at rest, and the top base's capacitor is the smaller, so that it follows more of the output swing.
#
# The drawn cell holds its own upper-base source, whose one port VCAS is the bias supply. as_drawn,
# source_a and source_grid run the extracted cell of the sign-off run at the design's VCC with VCAS at
# the design's supply.
#
# The other options set the rails VCAS2 and VCAS3 by hand, and the drawn cell has no such ports. They
# run the schematic writer's cell in its ports form ('schematic'): the cell without its upper-base
# source, VCAS2 and VCAS3 brought out as ports (option_schematic). Their figures are schematic figures.
# The tables of stack3_a, stack3_b and stack3_grid in doc/power_cell.md came from the commits named
# there, the later ones on the extracted cell when it still had these ports, and division_a and
# division_b were written for that extracted cell too. A rerun now gives schematic figures, which need
# not match those tables. stack2 (the cell that was drawn, upper-base cap_cmim of 11.5 um) and its
# variants cap_8, cap_16 and rail_015 are the stack of 2, which is no longer drawn.
OPTIONS = {
    "as_drawn": {"design": True, "cap": None, "schematic": False, "loads": STUDY_LOADS, "tunings": True},
    "source_a": {"design": True, "cap": None, "schematic": False, "loads": ((35.0, 95.0),)},
    "source_grid": {"design": True, "cap": None, "schematic": False, "loads": GRID_LOADS},
    "stack3_a": {"stack": 3, "vcc": (1.8, 2.0), "vcas": {"VCAS2": (1 / 3, 0.85), "VCAS3": (2 / 3, 0.85)},
                 "cap": {2: 11.5, 3: 6.0}, "schematic": True},
    "stack3_b": {"stack": 3, "vcc": (1.8,), "vcas": {"VCAS2": (1 / 3, 0.85), "VCAS3": (2 / 3, 0.85)},
                 "cap": {2: 9.5, 3: 6.0}, "schematic": True},
    # the stack of 3 that passed the first screen, on the finer grid
    "stack3_grid": {"stack": 3, "vcc": (1.8,), "vcas": {"VCAS2": (1 / 3, 0.85), "VCAS3": (2 / 3, 0.85)},
                    "cap": {2: 11.5, 3: 6.0}, "schematic": True, "loads": GRID_LOADS},
    # the rail-source study: the DC division of the stack from VCC alone, its level-3 bases on VCC and its
    # level-2 bases at an even share of the rest (division_a) or where the stack of 3 puts them (division_b)
    "division_a": {"stack": 3, "vcc": (1.8,), "vcas": {"VCAS2": (0.5, 0.425), "VCAS3": (1.0, 0.0)},
                   "cap": {2: 11.5, 3: 6.0}, "schematic": True, "loads": ((35.0, 95.0),)},
    "division_b": {"stack": 3, "vcc": (1.8,), "vcas": {"VCAS2": (1 / 3, 0.85), "VCAS3": (1.0, 0.0)},
                   "cap": {2: 11.5, 3: 6.0}, "schematic": True, "loads": ((35.0, 95.0),)},
    "stack2": {"stack": 2, "vcc": (1.3, 1.4, 1.5), "vcas": {"VCAS2": None}, "cap": {2: 11.5}, "schematic": True,
               "loads": STUDY_LOADS},
    "cap_8": {"stack": 2, "vcc": (1.3, 1.4), "vcas": {"VCAS2": None}, "cap": {2: 8.0}, "schematic": True},
    "cap_16": {"stack": 2, "vcc": (1.4,), "vcas": {"VCAS2": None}, "cap": {2: 16.0}, "schematic": True},
    "rail_015": {"stack": 2, "vcc": (1.4,), "vcas": {"VCAS2": (1.0, 0.15)}, "cap": {2: 11.5}, "schematic": True},
}

# the supply to the winding's tap, in both decks
FEED = f"""RSUP vcc sup {SUPPLY_OHM:g}
LSUP sup otap {SUPPLY_HENRY:g}
RDAMP sup otap {DAMP_OHM:g}
XCBY1 otap 0 cap_cmim w={BYPASS_UM:g}u l={BYPASS_UM:g}u
XCBY2 otap 0 cap_cmim w={BYPASS_UM:g}u l={BYPASS_UM:g}u
"""

DECK = """* pa_cell load-pull sweep: {label}
.include "header.spice"
.include "held.spice"
.param vcc={vcc} frequency={frequency:g}

* SUPPLIES; each H source reads its source's current as a voltage
VVDD vdd 0 {{vdd}}
HIDD idd 0 VVDD 1
VCC vcc 0 {{vcc}}
HICC icc 0 VCC 1
{rails}
* OUTPUT: the winding from OUTP to OUTN, VCC at its tap
XTF outp outn otap 0 {winding}
{feed}VRS outp outr 0
HIR ir 0 VRS 1
RLOAD outr outn {r_ohm:.6g}
{tune}

* INPUT: VBIAS to each lower base through the secondary's resistance, a sine of opposite phase on each
* side behind the source resistance, bypassed at DC by a choke
VFEED vbias itap 0
HFEED ifeed 0 VFEED 1
RTAPP itap ap {tap_ohm:g}
RTAPN itap an {tap_ohm:g}
VAMP amp 0 DC 0
BDRVP ap bp V = v(amp) * sin(2 * pi * {frequency:g} * time)
BDRVN an bn V = -v(amp) * sin(2 * pi * {frequency:g} * time)
VBASEP bp sp 0
HIBP ibp 0 VBASEP 1
VBASEN bn sn 0
HIBN ibn 0 VBASEN 1
RSRCP sp inp {source_ohm:g}
RSRCN sn inn {source_ohm:g}
LDCP sp inp {choke_henry:g}
LDCN sn inn {choke_henry:g}

* CELL AND ITS HOLDS
* rshunt puts 1 pS from every node to ground: at wcs_ss_hot into 80 ohm, with the holds engaged, the
* operating point found a singular matrix and failed; with rshunt it converged, and the sweep into
* 40 ohm gave the same Psat to 0.0001 dB.
.include "holds.spice"
.option klu reltol=1e-4 rshunt=1e12
.end
"""

WINDING_DECK = """* winding of the load-pull network alone: differential admittance at the drive frequency
.include "header.spice"
VCC vcc 0 {vcc:g}
XTF p n otap 0 {winding}
{feed}RP p 0 1g
RN n 0 1g
IPROBE n p DC 0 AC 1
.control
ac lin 1 {frequency:g} {frequency:g}
let z = v(p) - v(n)
let y = 1 / z
print real(y) imag(y)
.endc
.end
"""


# PREPARATION

def ports_of(text):
    lines, start, _ = ngspice.subcircuit(text, CELL, loadpull.LoadPullError)
    return lines[start].split()[2:]


def outer_nodes(ports, vcas):
    """The bench's node for each port of the cell."""
    fixed = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VBIAS": "vbias", "VDD": "vdd", "GND": "0"}
    nodes = []
    for port in ports:
        upper = port.upper()
        if upper in fixed:
            nodes.append(fixed[upper])
        elif upper in vcas:
            nodes.append("vcc" if vcas[upper] is None else upper.lower())
        else:
            raise loadpull.LoadPullError(f"the cell's port {port} has no node in the load-pull bench")
    if missing := [port for port in vcas if port not in [p.upper() for p in ports]]:
        raise loadpull.LoadPullError(f"the option sets {', '.join(missing)}, which the cell has no port for")
    return nodes


def resize_caps(text, sides):
    """The netlist with the cap_cmim from each upper base of level k to its VCAS port drawn sides[k] um square."""
    changed = {level: 0 for level in sides}
    out = []
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and fields[3].lower() == "cap_cmim":
            nets = [reduce.net_name(field.lower()) for field in fields[1:3]]
            level = next((int(found[1]) for net in nets if (found := re.fullmatch(r"base(\d+)[pn]", net))), None)
            if level in sides and any(net == f"vcas{level}" for net in nets):
                side = sides[level]
                line = re.sub(r"\bw=\S+", f"w={side:g}u", re.sub(r"\bl=\S+", f"l={side:g}u", line))
                changed[level] += 1
        out.append(line)
    if missing := [level for level, count in changed.items() if count == 0]:
        raise loadpull.LoadPullError(f"no upper-base cap_cmim of level {', '.join(map(str, missing))} to resize")
    return "\n".join(out)


def fixed_header(header, folder):
    """The run's header with the transformer models at the run's temperature.

    The models give each skin pair's inductance as a function of temper, and ngspice turns such an
    inductor into a behavioural source with a node of its own. With the stack of 3 every transient of
    the load-pull stopped at its first picoseconds on 'timestep too small' at that node, and with the
    value fixed it ran. A run has one temperature, the header's .temp, so the fixed copy is the same
    model at the temperature that the simulator would give it.
    """
    text = Path(header).read_text()
    found = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    if not found:
        raise loadpull.LoadPullError(f"{header}: no .temp line")
    temperature = float(found[1])
    replaced = 0
    folder.mkdir(parents=True, exist_ok=True)

    def fix(match):
        nonlocal replaced
        path = Path(match[1])
        model = path.read_text()
        if "temper" not in model or not path.name.startswith("transformers"):
            return match[0]
        replaced += 1
        copy = folder / f"fixed_{path.name}"
        copy.write_text(f"* {path} at {temperature:g} C, written by the load-pull bench\n"
                        + re.sub(r"\btemper\b", f"({temperature:g})", model))
        return f'.include "{copy}"'
    fixed = re.sub(r'^\.include\s+"([^"]+)"\s*$', fix, text, flags=re.M | re.I)
    if replaced != 1:
        raise loadpull.LoadPullError(f"{header}: {replaced} transformer model includes, 1 expected")
    (folder / "header.spice").write_text(fixed)


def winding_admittance(folder, header, vcc):
    deck = WINDING_DECK.format(winding=WINDING, feed=FEED, frequency=FREQUENCY, vcc=vcc)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    text = ngspice.run(deck, folder, "winding")
    found = re.search(r"real\(y\)\s*=\s*(\S+)\s*\n\s*imag\(y\)\s*=\s*(\S+)", text)
    if not found:
        raise loadpull.LoadPullError(f"{folder}: the winding run printed no admittance")
    return complex(float(found[1]), float(found[2]))


def instrumented(text, stack_devices):
    """The held netlist with a zero-volt source in the collector of the first P-half device of each level,
    read by a current-controlled source whose node (inside XDUT) gives the current in volts."""
    lines = text.split("\n")
    senses = {}
    for device in stack_devices:
        if device.level == "reference" or device.level in senses:
            continue
        if not re.search(r"(inp|base\d+p)$", reduce.net_name(device.base.lower())):
            continue
        for index, line in enumerate(lines):
            fields = line.split()
            if fields and fields[0] == device.name:
                tag = f"ic_{device.level}"
                fields[1] = f"{tag}_c"
                # the source's current runs from the collector net into the device: the collector current
                lines[index] = " ".join(fields) + f"\nv{tag} {device.collector} {tag}_c 0\nh{tag} {tag} 0 v{tag} 1"
                senses[device.level] = (f"v(xdut.{tag})", device)
                break
    return "\n".join(lines), senses


def prepare(folder, header, netlist_text, option, settings, loads, corner):
    """Held netlist, hold lines and the job files of one corner and option."""
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist_text
    # the schematic writer draws a schematic option's capacitors itself
    if settings["cap"] is not None and not settings["schematic"]:
        text = resize_caps(text, settings["cap"])
    ports = ports_of(text)
    stack_devices = loadpull.devices(text, CELL)
    levels = {device.level for device in stack_devices if device.level != "reference"}
    if len(levels) != settings["stack"]:
        raise loadpull.LoadPullError(f"option {option} is a stack of {settings['stack']}, and the cell's netlist "
                                     f"holds {len(levels)} levels ({', '.join(sorted(levels))})")
    outer = outer_nodes(ports, settings["vcas"])
    reduced = reduce.reduce(text)
    rail_nets = settle.rail_holds(reduced, CELL)
    gates = tuple(f"gate{net[4:]}" for net in rail_nets)
    stiff = (*LOOP_NETS, *rail_nets)
    held = settle.held_netlist(reduced, CELL, "VBIAS", (*stiff, *gates))
    held_text, senses = instrumented(held.text, stack_devices)
    # ngspice keeps vector names in lower case, and the committed schematic's nets are in capitals
    nodes = [*(net.lower() for net in held.nets if net.lower() not in gates), "vbias"]
    instance = " ".join(["XDUT", *outer, *held.nets, *held.ammeters, *held.thermals, CELL])
    (folder / "held.spice").write_text(held_text)
    (folder / "holds.spice").write_text("\n".join(settle.hold_lines(nodes, held.thermals, stiff=stiff)
                                                 + settle.clamp_lines(gates) + [instance]) + "\n")
    pieces = rail_source.pieces(reduced, CELL) if rail_nets else {}
    cell = design_file.load().pa_cell
    rail_errors = {net: [[f"v(xdut.{pieces[f'BASE{net[4:]}{half}'].lower()})" for half in "PN"],
                         f"v(xdut.{pieces['REF'].lower()})", cell.rail(2) / cell.rail(int(net[4:]))]
                   for net in rail_nets}
    fixed_header(header, folder)
    winding = winding_admittance(folder / "winding", folder / "header.spice", settings["vcc"][0])

    # every device terminal that is not ground, by its saved vector
    terminals = []
    for device in stack_devices:
        vectors = [loadpull.node_vector(node, ports, outer) for node in (device.collector, device.base, device.emitter)]
        terminals.append({"name": device.name, "level": device.level, "c": vectors[0], "b": vectors[1], "e": vectors[2]})
    bias_nodes = {"vbias": "v(vbias)", "inp": "v(inp)", "inn": "v(inn)"}
    for device in stack_devices:
        base = reduce.net_name(device.base.lower())
        if re.fullmatch(r"base\d+[pn]", base):
            bias_nodes.setdefault(base, loadpull.node_vector(base, ports, outer))
    nx = {device.name: None for device in stack_devices}
    for line in held_text.split("\n"):
        fields = line.split()
        if fields and fields[0] in nx:
            found = re.search(r"\bnx\s*=\s*(\d+)", line, re.I)
            nx[fields[0]] = int(found[1]) if found else None
    jobs = []
    for vcc in settings["vcc"]:
        loadpull.check_vcc(vcc, settings["stack"])
        rails = {port: rail_volts(rail, vcc) for port, rail in settings["vcas"].items()}
        for load in loads:
            part = loadpull.element(load, winding, FREQUENCY)
            label = f"{option}_{corner}_{vcc:g}V_{load.label}"
            job = {"label": label, "folder": str(folder / label), "corner": corner, "option": option,
                   "vcc": vcc, "rails": rails, "load": [load.r_ohm, load.c_ff], "element": [part.r_ohm, part.kind, part.value],
                   "winding_siemens": [winding.real, winding.imag], "nodes": nodes, "held": {
                       "nets": list(held.nets), "thermals": held.thermals, "ammeters": list(held.ammeters)},
                   "terminals": terminals, "bias_nodes": bias_nodes, "stiff": list(stiff),
                   "rail_errors": rail_errors, "clamps": list(gates),
                   "senses": {level: [vector, device.name, nx[device.name]] for level, (vector, device) in senses.items()},
                   "common": str(folder)}
            jobs.append(job)
    return jobs


def rail_volts(rail, vcc):
    """A VCAS port's voltage at this VCC, or None where it is tied to VCC."""
    return None if rail is None else rail[0] * vcc + rail[1]


def settings_of(option, design):
    """An option's settings; the drawn cell's options take its stack, VCC and bias supply from the design."""
    if option not in OPTIONS:
        raise loadpull.LoadPullError(f"no option {option} (options: {', '.join(OPTIONS)})")
    settings = dict(OPTIONS[option])
    if settings.pop("design", False):
        cell = design.pa_cell
        settings.update(stack=cell.stack, vcc=(cell.vcc,), vcas={"VCAS": (0.0, cell.rail_source.supply)})
    return settings


SOURCE_BLOCK = "* UPPER-BASE SOURCE"


def ports_form(lines, stack):
    """A cell's lines from the schematic writer without its upper-base source: the block under
    SOURCE_BLOCK, up to the next blank line, goes, and the rails VCAS2 ... take the place of the
    supply port VCAS."""
    heads = [index for index, line in enumerate(lines) if line.strip() == SOURCE_BLOCK]
    if len(heads) != 1:
        raise loadpull.LoadPullError(f"the cell holds {len(heads)} '{SOURCE_BLOCK}' blocks, 1 expected")
    end = next((index for index in range(heads[0], len(lines)) if not lines[index].strip()), len(lines))
    kept = lines[:heads[0]] + lines[end + 1:]

    ports = kept[0].split()
    if ports[:1] != [".subckt"] or "VCAS" not in ports[2:]:
        raise loadpull.LoadPullError(f"the cell's first line is not a .subckt with the port VCAS: {kept[0]!r}")
    at = ports.index("VCAS")
    kept[0] = " ".join(ports[:at] + [f"VCAS{level}" for level in range(2, stack + 1)] + ports[at + 1:])

    # the supply port must have gone with the block, or it would float
    if left := [line for line in kept[1:] if "VCAS" in line.split()]:
        raise loadpull.LoadPullError(f"the cell still uses VCAS outside its source: {left[0]}")
    return kept


def option_schematic(design, settings):
    """The schematic writer's pa_cell in its ports form, at the option's stack height and upper-base
    capacitors, in lower case as ngspice names its vectors."""
    levels = range(2, settings["stack"] + 1)
    sides = settings["cap"] or {}
    if missing := [level for level in levels if level not in sides]:
        raise loadpull.LoadPullError(f"a schematic option needs the upper-base capacitor of level "
                                     f"{', '.join(map(str, missing))}")
    cell = dataclasses.replace(design.pa_cell, stack=settings["stack"],
                               cascode_caps=tuple(design_file.Plate(sides[level], sides[level]) for level in levels))
    lines = ports_form(schematic.cell_lines(design, cell), settings["stack"])
    title = f"* pa_cell at stack {settings['stack']} without its upper-base source, the rails as ports"
    return "\n".join([title, *lines, ""]).lower()


# ONE SWEEP

class Held:
    """What the settling module needs of the held netlist, read back from a job."""

    def __init__(self, data):
        self.nets = tuple(data["nets"])
        self.thermals = dict(data["thermals"])
        self.ammeters = tuple(data["ammeters"])


def deck(job):
    r_ohm, kind, value = job["element"]
    tune = {"l": f"LTUNE outp outn {value:.6e}", "c": f"CTUNE outp outn {value:.6e}", "": "* no tuning element"}[kind]
    rails = "\n".join(f"V{port} {port.lower()} 0 {voltage:.6g}\nHI{port} i{port.lower()} 0 V{port} 1"
                      for port, voltage in job["rails"].items() if voltage is not None)
    return DECK.format(label=job["label"], vcc=job["vcc"], frequency=FREQUENCY,
                       rails=rails or "* upper-base ports tied to VCC", winding=WINDING, feed=FEED, r_ohm=r_ohm,
                       tune=tune, tap_ohm=TAP_OHM, source_ohm=SOURCE_OHM, choke_henry=CHOKE_HENRY)


# DC POWER
# Collector efficiency takes VCC power alone. The upper-base supplies (VCAS, or VCAS2 and VCAS3 in the
# ports form) and VDD feed bias, not the collectors, so their power is recorded beside it.

def supply_power(window, vcc, rails, held=0.0):
    """Mean power in W over a window: VCC's (pdc_w), that of the upper-base sources of rails, by port and
    volts (vcas_w), and VDD's (vdd_w). A port tied to VCC draws through VCC and has no source of its own.
    held is the current that the holds of the cell's own rails give, which its pass devices carry from
    VCAS when free."""
    vcas = sum(volts * -window.mean(f"v(i{port.lower()})") for port, volts in rails.items())
    if held:
        vcas += held * rails["VCAS"]
    return {"pdc_w": vcc * -window.mean("v(icc)"), "vcas_w": vcas,
            "vdd_w": window.mean("v(vdd)") * -window.mean("v(idd)")}


def sweep_figures(window, r_ohm, vcc, bias_nodes):
    """Output power, collector efficiency, collector current in dB and the mean of each bias node over a window."""
    differential = window.harmonic("v(outp)") - window.harmonic("v(outn)")
    pout = loadpull.power_from_fundamental(differential, r_ohm)
    supply = -window.mean("v(icc)")
    shown = {"pout_dbm": droop.dbm(pout), "efficiency_pct": 100 * droop.efficiency(pout, [(vcc, supply)]),
             "icc_db": 20 * math.log10(supply) if supply > 0 else -math.inf}
    for name, vector in bias_nodes.items():
        shown[f"{name}_v"] = window.mean(vector)
    return shown


def run_job(path):
    from doherty.session import Session
    job = json.loads(Path(path).read_text())
    folder = Path(job["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "held.spice", "holds.spice"):
        shutil.copy(Path(job["common"]) / name, folder / name)
    r_ohm = job["element"][0]
    rails = {port: voltage for port, voltage in job["rails"].items() if voltage is not None}
    bias_nodes = job["bias_nodes"]
    terminals = job["terminals"]
    stress_vectors = sorted({vector for terminal in terminals for vector in (terminal["c"], terminal["b"], terminal["e"])
                             if vector is not None})
    senses = job["senses"]
    saved = ["v(outp)", "v(outn)", "v(icc)", "v(idd)", "v(vdd)", "v(ir)", "v(ifeed)", "v(ibp)", "v(ibn)",
             *[f"v(i{port.lower()})" for port in rails], *bias_nodes.values(), *stress_vectors,
             *[vector for vector, _, _ in senses.values()]]
    saved = list(dict.fromkeys(saved))
    period = 1 / FREQUENCY

    def figures(window):
        return sweep_figures(window, r_ohm, job["vcc"], bias_nodes)

    bounds = dict(FIGURE_BOUNDS, **{f"{name}_v": BIAS_BOUND_V for name in bias_nodes})
    session = Session(folder, "loadpull")
    session.load(deck(job))
    sweep = settle.Sweep(session, Held(job["held"]), job["nodes"], period, job.get("per_cycle", PER_CYCLE), saved,
                         stiff=job["stiff"], rails={net: (tuple(bases), reference, ratio)
                                                    for net, (bases, reference, ratio) in job["rail_errors"].items()},
                         clamps=job["clamps"],
                         settle_cycles=SETTLE_CYCLES, measure_cycles=MEASURE_CYCLES)
    levels = []
    try:
        _, rest_holds, rest_rises = sweep.rest()
        sweep.begin(rest_holds, rest_rises)

        def level(drive):
            point = sweep.point(drive, f"{job['label']}, {drive:g} V drive", figures, bounds, hold_bound_v=HOLD_BOUND_V)
            # the whole last window, for lines that are not harmonics of the drive
            count = SETTLE_CYCLES + MEASURE_CYCLES
            times = session.vector("time")
            first = int(numpy.searchsorted(times, sweep.time - (count + 1) * period))
            outp, outn = session.vector("v(outp)", first), session.vector("v(outn)", first)
            times = times[first:]
            start = sweep.time - count * period
            reference = abs(point.window.harmonic("v(outp)") - point.window.harmonic("v(outn)"))
            lines = {mode: loadpull.spur(times, values, reference, period, start, count)
                     for mode, values in (("differential", outp - outn), ("common", (outp + outn) / 2))}
            mode = max(lines, key=lambda key: lines[key][1])
            window = point.window
            vin = {side: window.harmonic(f"v(in{side})") for side in "pn"}
            iin = {side: window.harmonic(f"v(ib{side})") for side in "pn"}
            pin = sum(0.5 * (vin[side] * iin[side].conjugate()).real for side in "pn")
            record = {"drive": drive, "pout_dbm": point.figures["pout_dbm"],
                      "efficiency_pct": point.figures["efficiency_pct"],
                      "gain_db": 10 * math.log10(10 ** (point.figures["pout_dbm"] / 10) * 1e-3 / pin) if pin > 0 else None,
                      "pin_w": pin, "spur_dbc": lines[mode][1], "spur_ghz": lines[mode][0] / 1e9, "spur_mode": mode,
                      "windows": point.windows, "ns": point.nanoseconds, "cpu_s": point.seconds}
            levels.append(record)
            if lines[mode][1] > loadpull.SPUR_LIMIT_DBC:
                raise loadpull.LoadPullError(
                    f"{job['label']}: oscillating at {drive:g} V drive, a {mode}-mode line at {lines[mode][0] / 1e9:.2f} GHz "
                    f"{lines[mode][1]:.1f} dBc")
            return point

        small = level(SMALL_SIGNAL)
        points = []
        queue = list(FIRST_DRIVES)
        while queue or (drive := droop.next_drive(LADDER, [p.drive for p in points], [p.figures["pout_dbm"] for p in points],
                                                   [p.figures["efficiency_pct"] for p in points])) is not None:
            drive = queue.pop(0) if queue else drive
            points.append(level(drive))
        ordered = sorted(points, key=lambda point: point.drive)
        best = ordered[droop.psat([p.drive for p in ordered], [p.figures["pout_dbm"] for p in ordered],
                                  [p.figures["efficiency_pct"] for p in ordered])]

        # stress at Psat drive, over the last window of that drive
        window = best.window
        inside = (window.times >= window.start - period) & (window.times <= window.start + window.count * period)

        def samples(vector):
            return numpy.zeros(int(inside.sum())) if vector is None else window.vector(vector)[inside]
        per_device = []
        for terminal in terminals:
            c, b, e = samples(terminal["c"]), samples(terminal["b"]), samples(terminal["e"])
            per_device.append((terminal["level"], c - e, c - b))
        peaks = loadpull.peaks(per_device)
        stripes = {}
        for level_name, (vector, _, nx) in senses.items():
            current = window.vector(vector)[inside]
            stripes[level_name] = {"peak_ma": float(current.max()) * 1e3, "mean_ma": float(current.mean()) * 1e3,
                                   "per_stripe_ma": float(current.max()) * 1e3 / nx}
        # hand check of the output power and efficiency: the resistor's own mean power over whole cycles
        differential = window.vector("v(outp)") - window.vector("v(outn)")
        product = settle.cycle_means(window.times, differential * window.vector("v(ir)"), period, window.start, window.count)
        resistor_w = float(numpy.mean(product))
        result = {"label": job["label"], "corner": job["corner"], "option": job["option"], "vcc": job["vcc"],
                  "rails": job["rails"], "load": job["load"], "element": job["element"],
                  "winding_siemens": job["winding_siemens"], "psat_dbm": best.figures["pout_dbm"],
                  "efficiency_pct": best.figures["efficiency_pct"], "drive_v": best.drive,
                  "gain_db": levels[0]["gain_db"], "small_signal_dbm": small.figures["pout_dbm"],
                  "peaks": {level_name: list(values) for level_name, values in peaks.items()}, "stripes": stripes,
                  "resistor_w": resistor_w, **supply_power(window, job["vcc"], rails, sweep.rail_supply(window)),
                  "fundamental_w": 10 ** (best.figures["pout_dbm"] / 10) * 1e-3,
                  "levels": levels, "oscillating": False, "error": None, "cpu_s": settle.cpu_seconds()}
    except (loadpull.LoadPullError, settle.SettleError, droop.DroopError, ngspice.SpiceError, OSError) as error:
        result = {"label": job["label"], "corner": job["corner"], "option": job["option"], "vcc": job["vcc"],
                  "rails": job["rails"], "load": job["load"], "levels": levels,
                  "oscillating": "oscillating" in str(error), "error": str(error), "cpu_s": settle.cpu_seconds()}
    finally:
        (folder / "trace.txt").write_text("\n".join(sweep.trace) + "\n")
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return 0


def input_impedance(job):
    """The P input's impedance at the drive frequency at rest, holds released, both inputs driven in
    opposite phase: an .ac run of the sweep's own deck."""
    text = deck(job).replace("VBASEP bp sp 0", "VBASEP bp sp 0 AC 1").replace("VBASEN bn sn 0", "VBASEN bn sn 0 AC 1 180")
    text = text.replace(".end\n", f".control\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\nlet zin = v(inp) / i(vbasep)\n"
                                    "let zr = real(zin)\nlet zi = imag(zin)\nprint zr zi\n.endc\n.end\n")
    folder = Path(job["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "held.spice", "holds.spice"):
        shutil.copy(Path(job["common"]) / name, folder / name)
    found = ngspice.values(ngspice.run(text, folder, "input"))
    if "zr" not in found or "zi" not in found:
        raise loadpull.LoadPullError(f"{job['label']}: the .ac run printed no input impedance")
    return complex(found["zr"], found["zi"])


def run_all(jobs, workers):
    """Each job in a process of its own, workers at a time; the results in the order of the jobs."""
    paths = []
    for job in jobs:
        folder = Path(job["folder"])
        path = folder.parent / f"{folder.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(job))
        paths.append(path)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    def attempt(path):
        done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--job", str(path)], env=environment,
                              capture_output=True, text=True)
        folder = path.parent / path.name[:-len(".json")]
        (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
        result = folder / "result.json"
        if done.returncode != 0 or not result.exists():
            tail = "\n".join((done.stdout + done.stderr).strip().split("\n")[-4:])
            return {"label": folder.name, "error": f"the sweep process exited with {done.returncode}: {tail}",
                    "oscillating": False, "levels": []}
        return json.loads(result.read_text())

    def one(path):
        result = attempt(path)
        if not (result.get("error") and "timestep too small" in result["error"].lower()):
            return result
        job = json.loads(path.read_text())
        job.update(per_cycle=RETRY_PER_CYCLE, folder=job["folder"] + "_retry")
        again = path.parent / f"{Path(job['folder']).name}.json"
        again.write_text(json.dumps(job))
        second = attempt(again)
        second["label"] = result["label"]
        second["retried"] = f"{PER_CYCLE} steps a cycle: {result['error']}"
        return second
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, paths))


def workers():
    count = os.environ.get("LOADPULL_WORKERS")
    if count is not None:
        if not count.isdigit() or int(count) < 1:
            raise loadpull.LoadPullError(f"LOADPULL_WORKERS must be a whole number, 1 or more, not '{count}'")
        return int(count)
    return len(os.sched_getaffinity(0))


# REPORT

def report(results, prefix=""):
    print("* option corner VCC load: Psat dBm, efficiency % on VCC power, drive V, small-signal gain dB, peak Vce and "
          "Vcb by level, largest non-harmonic line, and the power of VCC, the upper-base sources and VDD at Psat drive")
    for result in results:
        load = result.get("load")
        head = f"* {result['label']}"
        if result.get("error"):
            print(f"{head}: {'OSCILLATING' if result.get('oscillating') else 'FAILED'}: {result['error']}")
            continue
        stress = " ".join(f"{level} {vce:.3f}/{vcb:.3f}" for level, (vce, vcb) in sorted(result["peaks"].items()))
        spur = max(result["levels"], key=lambda level: level["spur_dbc"])
        gain = "input resistance negative" if result["gain_db"] is None else f"gain {result['gain_db']:.2f} dB"
        retried = f" (retried at {RETRY_PER_CYCLE} steps a cycle)" if result.get("retried") else ""
        print(f"{head}{retried}: {result['psat_dbm']:.2f} dBm {result['efficiency_pct']:.1f} % at {result['drive_v']:.2f} V, "
              f"{gain}, {stress}, line {spur['spur_dbc']:.1f} dBc at {spur['spur_ghz']:.1f} GHz "
              f"({spur['spur_mode']}); VCC {result['pdc_w'] * 1e3:.2f} mW, VCAS {result['vcas_w'] * 1e3:.3f} mW, "
              f"VDD {result['vdd_w'] * 1e3:.3f} mW; {len(result['levels'])} levels, {result['cpu_s']:.0f} CPU s")


def main(arguments):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(arguments.netlist or os.environ["SIGNOFF_NETLIST"]).read_text()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        sys.stderr.write(f"loadpull: {error.args[0]} is not set; signoff runs this bench\n")
        return 1
    try:
        loadpull.check_corner(corner)
        design = design_file.load()
        if arguments.study:
            jobs = []
            for option in arguments.study.split(","):
                settings = settings_of(option, design)
                chosen = settings.get("loads", OPTION_LOADS)
                if settings.get("tunings") and corner in TUNING_CORNERS:
                    chosen = chosen + TUNING_LOADS
                loads = loadpull.loads(chosen)
                loads = loads + tuple(load.doubled() for load in loads if load.doubled() not in loads)
                text = option_schematic(design, settings) if settings["schematic"] else netlist
                jobs += prepare(folder / option, header, text, option, settings, loads, corner)
        else:
            jobs = prepare(folder / "as_drawn", header, netlist, "as_drawn", settings_of("as_drawn", design),
                           loadpull.loads(CI_LOADS), corner)
            impedances = {job["load"][0]: input_impedance(dict(job, folder=job["folder"] + "_input")) for job in jobs}
        began = time.monotonic()
        count = workers()
        results = run_all(jobs, count)
        wall = time.monotonic() - began
    except (loadpull.LoadPullError, settle.SettleError, reduce.ReduceError, ngspice.SpiceError, design_file.DesignError,
            OSError) as error:
        sys.stderr.write(f"loadpull: {error}\n")
        return 1
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    if arguments.copy:
        target = Path(arguments.copy)
        target.mkdir(parents=True, exist_ok=True)
        (target / f"{corner}.json").write_text(json.dumps(results, indent=1))
    report(results)
    points = sum(len(result.get("levels", [])) for result in results)
    cpu = sum(level["cpu_s"] for result in results for level in result.get("levels", []))
    print(f"* {len(results)} sweeps, {points} settled drive points, {cpu / max(points, 1):.1f} CPU s a point on average, "
          f"{sum(result.get('cpu_s', 0) for result in results):.0f} CPU s in all, {wall:.0f} s of wall time on {count} workers")
    print(f"cpu_per_point_s = {cpu / max(points, 1):.2f}")
    if arguments.study:
        return 0

    # REDUCED FORM: every sweep must give its figures
    if failed := [result for result in results if result.get("error")]:
        for result in failed:
            sys.stderr.write(f"loadpull: {result['label']}: {result['error']}\n")
        return 1
    for result in results:
        name = f"{result['load'][0]:g}".replace(".", "p")
        impedance = impedances[result["load"][0]]
        print(f"zin_{name}ohm_re = {impedance.real:.4f}")
        print(f"zin_{name}ohm_im = {impedance.imag:.4f}")
        print(f"psat_{name}ohm_dbm = {result['psat_dbm']:.3f}")
        print(f"efficiency_{name}ohm_pct = {result['efficiency_pct']:.2f}")
        for level, (vce, vcb) in result["peaks"].items():
            print(f"vce_{level}_{name}ohm_v = {vce:.4f}")
            print(f"vcb_{level}_{name}ohm_v = {vcb:.4f}")
    counted = [dict(result, load=loadpull.Load(*result["load"]), counts=True) for result in results]
    best = loadpull.optimum(counted)
    print(f"ropt_ohm = {best['load'].r_ohm:.1f}")
    gain = next(result for result in results if result["load"] == list(HAND_LOAD))["gain_db"]
    if gain is None:
        sys.stderr.write(f"loadpull: the input draws no power at small signal into {HAND_LOAD[0]:g} ohm "
                         "(negative input resistance), so there is no gain figure\n")
        return 1
    print(f"gain_db = {gain:.3f}")

    # HAND CHECK at HAND_LOAD: the fundamental's V^2/(2R) against the resistor's mean power, and the
    # efficiency against that power over VCC's DC power
    hand = next(result for result in results if result["load"] == list(HAND_LOAD))
    efficiency = 100 * hand["resistor_w"] / hand["pdc_w"]
    print(f"* hand check at {HAND_LOAD[0]:g} ohm: V^2/(2R) {hand['fundamental_w'] * 1e3:.3f} mW, mean power in the "
          f"resistor {hand['resistor_w'] * 1e3:.3f} mW, VCC power {hand['pdc_w'] * 1e3:.3f} mW; efficiency "
          f"{hand['efficiency_pct']:.2f} % against {efficiency:.2f} % from the resistor's power")
    print(f"hand_efficiency_points = {hand['efficiency_pct'] - efficiency:.3f}")
    try:
        ratio = loadpull.hand_ratio(hand["fundamental_w"], hand["resistor_w"])
    except loadpull.LoadPullError as error:
        sys.stderr.write(f"loadpull: {error}\n")
        return 1
    print(f"hand_power_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--job", help="run one sweep from its job file")
    parser.add_argument("--study", help="run the study grid of this option")
    parser.add_argument("--netlist", help="the cell's netlist, in place of $SIGNOFF_NETLIST (study only)")
    parser.add_argument("--copy", help="folder to copy the results into")
    parsed = parser.parse_args()
    if parsed.job:
        sys.exit(run_job(parsed.job))
    sys.exit(main(parsed))
