import os
from dataclasses import dataclass

import klayout.db as db

DEVICE = "npn13G2"

# SG13G2 GDS numbers of the metal and cut layers, lowest first
METALS = [8, 10, 30, 50, 67, 126, 134]
CUTS = [19, 29, 49, 66, 125, 133]
TEXT_DATATYPES = (0, 25)

HALF_PORTS = {"lower": {"INP": "P", "INN": "N"}, "upper": {"OUTP": "P", "OUTN": "N"}}
GROUND = "GND"


class RuleError(RuntimeError):
    """A layout that a rule cannot judge: missing, unreadable, or without the devices or ports it needs."""


@dataclass
class Device:
    cell: str
    box: db.DBox            # outline in the top cell, um
    collector: str = ""     # net names traced from the bars
    base: str = ""
    role: str = ""          # "P", "N", "reference" or "dummy"
    points: tuple = ()      # centres of the collector and base bars

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y

    def where(self):
        return f"{self.cell} at ({self.x:.3f}, {self.y:.3f})"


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


def _bars(cell, metal1):
    """Collector (highest) and base (lowest) Metal1 bar of an npn13G2, in the device's own coordinates."""
    boxes = [shape.dbbox() for shape in cell.each_shape(metal1)]
    if len(boxes) < 2:
        raise RuleError(f"{cell.name} has no collector and base bars on Metal1")
    return max(boxes, key=lambda box: box.center().y), min(boxes, key=lambda box: box.center().y)


def devices(layout, top):
    """Every npn13G2 placed anywhere below the top cell, with the centres of its bars in top coordinates."""
    metal1 = layout.layer(METALS[0], 0)
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if cell.basic_name() == DEVICE:
            trans = iterator.dtrans() * iterator.inst_dtrans()
            collector, base = _bars(cell, metal1)
            found.append(Device(cell.name, cell.dbbox().transformed(trans),
                                points=(trans * collector.center(), trans * base.center())))
        iterator.next()
    if not found:
        raise RuleError(f"{top.name} holds no {DEVICE}")
    return found


def trace(layout, top, found):
    """Name the collector and base net of each device after the labels on their metal."""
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
        for datatype in TEXT_DATATYPES:
            text = extractor.make_text_layer(flat.layer(number, datatype), f"text{number}_{datatype}")
            extractor.connect(metal, text)
        metals.append(metal)
    for index, number in enumerate(CUTS):
        cut = extractor.make_layer(flat.layer(number, 0), f"cut{number}")
        extractor.connect(cut)
        extractor.connect(metals[index], cut)
        extractor.connect(cut, metals[index + 1])
    extractor.extract_netlist()

    for device in found:
        names = []
        for point in device.points:
            net = extractor.probe_net(metals[0], point)
            if net is None:
                raise RuleError(f"{device.where()}: no Metal1 under its bar at ({point.x:.3f}, {point.y:.3f})")
            names.append(net.name or "")
        device.collector, device.base = names
    return found


def _role(device):
    if device.base in HALF_PORTS["lower"]:
        return HALF_PORTS["lower"][device.base]
    if device.collector in HALF_PORTS["upper"]:
        return HALF_PORTS["upper"][device.collector]
    if device.collector == GROUND and device.base == GROUND:
        return "dummy"
    return "reference"


def classify(found):
    """Sort devices into the P and N half, the reference and the dummies.

    A lower device belongs to the half whose input port its base reaches, an upper device to the
    half whose output port its collector reaches. A dummy has collector and base on GND. Exactly
    one device may be left over, and it is the reference.
    """
    for device in found:
        device.role = _role(device)
    others = [device for device in found if device.role == "reference"]

    for half in ("P", "N"):
        if not any(device.role == half for device in found):
            ports = " or ".join(name for level in HALF_PORTS.values() for name, role in level.items() if role == half)
            raise RuleError(f"no {DEVICE} reaches {ports}: the {half} half has no device, or the ports are not labelled")
    if len(others) != 1:
        listed = "; ".join(device.where() for device in others) or "none"
        raise RuleError(f"{len(others)} {DEVICE} reach neither a half's port nor GND, one reference expected: {listed}")
    return found


def netlist_roles(path):
    """Count the npn13G2 of an extracted SPICE netlist by role, with the same rules as classify."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RuleError(f"{path}: the extracted netlist is not text") from None
    counts = {}
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0][:1] in "xX" or fields[5].lower() != DEVICE.lower():
            continue
        collector, base = (name.split("__")[0] for name in fields[1:3])
        device = Device(fields[0], db.DBox(), collector=collector, base=base)
        role = _role(device)
        counts[role] = counts.get(role, 0) + 1
    if not counts:
        raise RuleError(f"{path}: no {DEVICE} in the extracted netlist")
    return counts


def agree(found, path):
    """Fail unless the GDS and the extracted netlist hold the same number of devices in each role."""
    drawn = {}
    for device in found:
        drawn[device.role] = drawn.get(device.role, 0) + 1
    extracted = netlist_roles(path)
    if drawn != extracted:
        raise RuleError(f"the GDS holds {drawn} by role, the extracted netlist {path} holds {extracted}")


def rows(found):
    """The half devices grouped into rows, lowest first.

    A device whose outline overlaps the first device of a row in y belongs to that row, so a half
    shifted within its row stays in it.
    """
    grouped = []
    for device in sorted((device for device in found if device.role in ("P", "N")), key=lambda device: device.y):
        first = grouped[-1][0].box if grouped else None
        if first and device.box.bottom < first.top and device.box.top > first.bottom:
            grouped[-1].append(device)
        else:
            grouped.append([device])
    return grouped


def load(path, netlist=None):
    """Read, trace and classify the npn13G2 of one GDS, and hold them against its extracted netlist if given."""
    layout, top = read(path)
    found = classify(trace(layout, top, devices(layout, top)))
    if netlist:
        agree(found, netlist)
    return layout, top, found


def arguments(argv, program, flags=()):
    """GDS path, netlist path or None, and the flags given, from a command line LAYOUT.gds [--netlist FILE] [FLAG]."""
    given = {flag for flag in flags if flag in argv}
    rest = [argument for argument in argv if argument not in given]
    netlist = None
    if "--netlist" in rest:
        index = rest.index("--netlist")
        if index + 1 >= len(rest):
            raise RuleError("--netlist needs a file")
        netlist = rest[index + 1]
        del rest[index:index + 2]
    if len(rest) != 1 or rest[0].startswith("--"):
        usage = " ".join(f"[{flag}]" for flag in flags)
        raise RuleError(f"usage: {program} LAYOUT.gds [--netlist FILE] {usage}".rstrip())
    return rest[0], netlist, given
