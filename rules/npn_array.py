import os
import re
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

DEVICE = "npn13G2"

# SG13G2 GDS numbers of the metal and cut layers, lowest first
METALS = [8, 10, 30, 50, 67, 126, 134]
CUTS = [19, 29, 49, 66, 125, 133]
TEXT_DATATYPES = (0, 25)

HALVES = ("P", "N")
PORTS = {"INP": "P", "INN": "N", "OUTP": "P", "OUTN": "N"}
GROUND = "GND"

# Extraction splits a wired net into pieces named NET__NODE, where NODE starts with a letter or digit.
# A net's own name may end in underscores (emitter, emitter_, emitter__), so only that form is cut.
PIECE = re.compile(r"(.*?)__[A-Za-z0-9]")


class RuleError(RuntimeError):
    """A layout that a rule cannot judge: missing, unreadable, or without the devices or ports it needs."""


@dataclass
class Device:
    cell: str
    box: db.DBox            # outline in the top cell, um; empty for a netlist device
    collector: object = None    # net keys: cluster id in the GDS, net name in a netlist
    base: object = None
    emitter: object = None
    role: str = ""          # "P", "N", "reference", "loop" or "dummy"
    points: tuple = ()      # centres of the collector, base and emitter bars

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y

    def where(self):
        if self.box.empty():
            return self.cell
        return f"{self.cell} at ({self.x:.3f}, {self.y:.3f})"


@dataclass
class Array:
    layout: db.Layout
    top: db.Cell
    devices: list               # the chosen cell's npn13G2, classified
    others: list = field(default_factory=list)  # every other npn13G2 below the top cell


@dataclass
class Command:
    path: str
    netlist: str = None
    cell: str = None
    ports: dict = field(default_factory=lambda: dict(PORTS))
    flags: set = field(default_factory=set)


# READING

def read(path):
    """The layout and its single top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def is_device(cell):
    return DEVICE in (cell.basic_name(), cell.name.split("$")[0])


def _terminals(cell, metal1, metal2):
    """Collector (highest) and base (lowest) Metal1 bar and emitter (widest Metal2) of an npn13G2, in its own frame."""
    bars = [shape.dbbox() for shape in cell.each_shape(metal1)]
    if len(bars) < 2:
        raise RuleError(f"{cell.name} has no collector and base bars on Metal1")
    emitters = [shape.dbbox() for shape in cell.each_shape(metal2)]
    if not emitters:
        raise RuleError(f"{cell.name} has no emitter on Metal2")
    return (max(bars, key=lambda box: box.center().y), min(bars, key=lambda box: box.center().y),
            max(emitters, key=lambda box: box.width()))


def devices(layout, top, cell_name=None):
    """Every npn13G2 below the top cell, split into those under an instance of cell_name and the rest.

    Without a cell name, or with the top cell's own, every device is chosen.
    """
    whole = cell_name in (None, top.name)
    if not whole and not _below(layout, top, cell_name):
        raise RuleError(f"{top.name} holds no instance of a cell named {cell_name}")

    metal1 = layout.layer(METALS[0], 0)
    metal2 = layout.layer(METALS[1], 0)
    chosen, others = [], []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if is_device(cell):
            trans = iterator.dtrans() * iterator.inst_dtrans()
            collector, base, emitter = _terminals(cell, metal1, metal2)
            device = Device(cell.name, cell.dbbox().transformed(trans),
                            points=tuple(trans * bar.center() for bar in (collector, base, emitter)))
            inside = whole or any(element.inst().cell.name == cell_name for element in iterator.path())
            (chosen if inside else others).append(device)
        iterator.next()
    if not chosen:
        where = top.name if whole else f"{cell_name} in {top.name}"
        raise RuleError(f"{where} holds no {DEVICE}")
    return chosen, others


def _below(layout, top, cell_name):
    cell = layout.cell(cell_name)
    return cell is not None and cell.cell_index() in set(top.called_cells())


# TRACING

def trace(layout, top, found):
    """Find the collector, base and emitter net of each device, and the port labels on every net.

    The nets are those of the whole flattened top cell, so labels drawn anywhere in it count.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    flat_top.flatten(True)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    metals = []
    for number in METALS:
        metal = extractor.make_layer(flat.layer(number, 0), f"metal{number}")
        extractor.connect(metal)
        metals.append(metal)
    for index, number in enumerate(CUTS):
        cut = extractor.make_layer(flat.layer(number, 0), f"cut{number}")
        extractor.connect(cut)
        extractor.connect(metals[index], cut)
        extractor.connect(cut, metals[index + 1])
    extractor.extract_netlist()

    # labels on each net
    labels = defaultdict(set)
    for metal, number in zip(metals, METALS):
        for datatype in TEXT_DATATYPES:
            index = flat.find_layer(number, datatype)
            if index is None:
                continue
            for shape in flat_top.shapes(index).each(db.Shapes.STexts):
                net = extractor.probe_net(metal, shape.text_dpos)
                if net is not None:
                    labels[net.cluster_id].add(shape.text_string)

    # device terminals, Metal1 bars and the Metal2 emitter
    for device in found:
        keys = []
        for point, metal in zip(device.points, (metals[0], metals[0], metals[1])):
            net = extractor.probe_net(metal, point)
            if net is None:
                raise RuleError(f"{device.where()}: no metal under its terminal at ({point.x:.3f}, {point.y:.3f})")
            keys.append(net.cluster_id)
        device.collector, device.base, device.emitter = keys
    return labels


# ROLES

def on_ground(net, labels):
    return GROUND in labels.get(net, ())


def is_dummy(device, labels):
    return on_ground(device.collector, labels) and on_ground(device.base, labels)


def assign(found, ports, labels):
    """Give each device its role from the nets it reaches.

    A device whose base or collector carries a port label of a half belongs to that half. A dummy has
    collector and base on GND. A device stacked on a half's device, emitter to collector, belongs to
    the same half, so the middle levels need no label of their own. The stacks are never followed
    through GND. Of what is left, two devices on a tail of their own are a bias loop's pair, and the rest
    is taken for the reference.
    """
    def halves(net):
        return {ports[name] for name in labels.get(net, ()) if name in ports}

    for device in found:
        reached = halves(device.base) | halves(device.collector)
        if len(reached) > 1:
            raise RuleError(f"{device.where()} reaches the ports of both halves")
        if reached:
            device.role = reached.pop()
        elif is_dummy(device, labels):
            device.role = "dummy"
        else:
            device.role = ""

    # along each stack
    by_collector, by_emitter = defaultdict(list), defaultdict(list)
    for device in found:
        by_collector[device.collector].append(device)
        by_emitter[device.emitter].append(device)
    queue = [device for device in found if device.role in HALVES]
    while queue:
        device = queue.pop(0)
        stacked = []
        if not on_ground(device.collector, labels):
            stacked += by_emitter[device.collector]
        if not on_ground(device.emitter, labels):
            stacked += by_collector[device.emitter]
        for other in stacked:
            if other.role == "":
                other.role = device.role
                queue.append(other)
            elif other.role in HALVES and other.role != device.role:
                raise RuleError(f"{other.where()} is stacked with devices of both halves")

    # The bias loops' own devices come in pairs on a tail of their own, with different bases. Anything
    # else left over counts as a reference, so that a stray device (a level cut off its stack) fails.
    left = [device for device in found if device.role == ""]
    tails = defaultdict(list)
    for device in left:
        if not on_ground(device.emitter, labels):
            tails[device.emitter].append(device)
    for pair in tails.values():
        if len(pair) == 2 and pair[0].base != pair[1].base and all(d.collector != d.base for d in pair):
            for device in pair:
                device.role = "loop"
    for device in left:
        if device.role == "":
            device.role = "reference"
    return found


def classify(found, ports, labels):
    """Assign the roles, and fail unless both halves have devices and exactly one reference is left."""
    assign(found, ports, labels)
    for half in HALVES:
        if not any(device.role == half for device in found):
            names = " or ".join(name for name, role in ports.items() if role == half)
            raise RuleError(f"no {DEVICE} reaches {names}: the {half} half has no device, or the ports are not labelled")
    others = [device for device in found if device.role == "reference"]
    if len(others) != 1:
        listed = "; ".join(device.where() for device in others) or "none"
        raise RuleError(f"{len(others)} {DEVICE} reach neither a half nor GND, one reference expected: {listed}")
    return found


def count(found):
    counts = {}
    for device in found:
        counts[device.role] = counts.get(device.role, 0) + 1
    return counts


# EXTRACTED NETLIST

def net_name(node):
    match = PIECE.match(node)
    return (match.group(1) if match else node).upper()


def netlist_devices(path):
    """The npn13G2 of an extracted SPICE netlist, each with its collector, base and emitter net."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RuleError(f"{path}: the extracted netlist is not text") from None
    found = []
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0][:1] not in "xX" or DEVICE.lower() not in (field.lower() for field in fields):
            continue
        if len(fields) < 6 or fields[5].lower() != DEVICE.lower():
            raise RuleError(f"{path}: cannot read the {DEVICE} line '{line.strip()}'")
        collector, base, emitter = (net_name(node) for node in fields[1:4])
        found.append(Device(fields[0], db.DBox(), collector=collector, base=base, emitter=emitter))
    if not found:
        raise RuleError(f"{path}: no {DEVICE} in the extracted netlist")
    return found


def instance_prefix(cell):
    """Start of the names that extraction gives the nets and lone devices of a cell's instance.

    The core schematic names each instance X and its cell's name, so pa_cell's are XPA_CELL_.
    """
    return f"X{cell}_".upper()


def netlist_roles(path, ports=PORTS, cell=None):
    """Count the npn13G2 of an extracted netlist by role, with the same rules as the GDS.

    With a cell, the count takes the devices of the given ports' halves, those named after the cell's
    instance or on a net so named (its reference and upper levels), and every dummy, since a dummy's
    nets are all GND and name no cell.
    """
    found = netlist_devices(path)
    labels = {net: {net} for device in found for net in (device.collector, device.base, device.emitter)}
    assign(found, {name.upper(): role for name, role in ports.items()}, labels)
    if cell:
        prefix = instance_prefix(cell)

        def named(device):
            words = (device.cell, device.collector, device.base, device.emitter)
            return any(word.upper().startswith(prefix) for word in words)

        if not any(named(device) for device in found):
            raise RuleError(f"{path}: no {DEVICE} or net of one is named after {prefix[:-1]}, the instance of {cell}")
        found = [device for device in found if device.role in (*HALVES, "dummy") or named(device)]
    return count(found)


def agree(array, labels, path, ports=PORTS, cell=None):
    """Fail unless the GDS and the extracted netlist hold the same number of devices in each role.

    With a cell, the dummies are counted over the whole top cell on both sides.
    """
    drawn = count(array.devices)
    if cell:
        drawn.pop("dummy", None)
        dummies = sum(is_dummy(device, labels) for device in array.devices + array.others)
        if dummies:
            drawn["dummy"] = dummies
    extracted = netlist_roles(path, ports, cell)
    if drawn != extracted:
        raise RuleError(f"the GDS holds {drawn} by role, the extracted netlist {path} holds {extracted}")


# ROWS

def rows(found):
    """The half devices grouped into rows, lowest first.

    A device whose outline overlaps the first device of a row in y belongs to that row, so a half
    shifted within its row stays in it.
    """
    grouped = []
    for device in sorted((device for device in found if device.role in HALVES), key=lambda device: device.y):
        first = grouped[-1][0].box if grouped else None
        if first and device.box.bottom < first.top and device.box.top > first.bottom:
            grouped[-1].append(device)
        else:
            grouped.append([device])
    return grouped


# COMMAND LINE

def load(path, netlist=None, cell=None, ports=PORTS):
    """Read the GDS, trace and classify the chosen cell's npn13G2, and hold them against the netlist if given."""
    layout, top = read(path)
    found, others = devices(layout, top, cell)
    labels = trace(layout, top, found + others)
    classify(found, ports, labels)
    array = Array(layout, top, found, others)
    if netlist:
        agree(array, labels, netlist, ports, None if cell in (None, top.name) else cell)
    return array


def parse_ports(text):
    """{label: half} from LABEL:P,LABEL:N,..."""
    ports = {}
    for item in text.split(","):
        label, colon, role = item.strip().partition(":")
        if not colon or not label or role not in HALVES:
            raise RuleError(f"--ports: '{item}' is not LABEL:P or LABEL:N")
        if label == GROUND:
            raise RuleError(f"--ports: {GROUND} is the ground, not a port of a half")
        if label in ports:
            raise RuleError(f"--ports: {label} is given twice")
        ports[label] = role
    for half in HALVES:
        if half not in ports.values():
            raise RuleError(f"--ports names no label of the {half} half")
    return ports


OPTIONS = {"--netlist": "a file", "--cell": "a cell name", "--ports": "a list LABEL:P,LABEL:N,..."}


def arguments(argv, program, flags=()):
    """The command line LAYOUT.gds [--netlist FILE] [--cell NAME] [--ports LIST] [FLAG ...]."""
    values, rest, given = {}, [], set()
    words = list(argv)
    while words:
        word = words.pop(0)
        if word in flags:
            given.add(word)
        elif word in OPTIONS:
            if not words or words[0].startswith("--"):
                raise RuleError(f"{word} needs {OPTIONS[word]}")
            if word in values:
                raise RuleError(f"{word} is given twice")
            values[word] = words.pop(0)
        else:
            rest.append(word)
    if len(rest) != 1 or rest[0].startswith("--"):
        usage = " ".join(f"[{flag}]" for flag in flags)
        options = "[--netlist FILE] [--cell NAME] [--ports LABEL:P,...]"
        raise RuleError(f"usage: {program} LAYOUT.gds {options} {usage}".rstrip())
    command = Command(rest[0], values.get("--netlist"), values.get("--cell"), flags=given)
    if "--ports" in values:
        command.ports = parse_ports(values["--ports"])
    return command
