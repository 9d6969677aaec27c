import re
from collections import defaultdict

import numpy

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
DIFFUSION = ("as", "ad", "ps", "pd")
MIN_FINGERS = 2
SPREAD_OHM = 50.0           # largest wiring resistance between the pieces that a merge shorts

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)

# Magic names the pieces of a net NAME__label5xt12 or NAME__a_25019_n5586t14. Bare underscores belong to
# the name itself (emitter__ is a net of its own), so the suffix is matched whole.
PIECE = re.compile(r"^(.+?)__(?:label\d+x[tn]\d+|[a-z]_n?\d+_n?\d+t\d+)$")


class ReduceError(ValueError):
    """An extracted netlist that cannot be read."""


def net_name(node):
    """A net's name without the piece suffix of a Magic RC extraction."""
    match = PIECE.match(node)
    return match[1] if match else node


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SUFFIXES[(match[2] or "").lower()]


# PARSING

class Element:
    def __init__(self, fields, line_number):
        self.line = line_number
        self.name = fields[0]
        self.kind = fields[0][0].upper()
        where = f"line {line_number}"
        if self.kind in "RC":
            if len(fields) < 4 or "=" in "".join(fields[1:4]):
                raise ReduceError(f"{where}: {self.name} needs two nodes and a value")
            self.nodes, self.model, self.value = fields[1:3], None, fields[3]
            self.params = fields[4:]
            self.magnitude = number(self.value, where)
        elif self.kind == "X":
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise ReduceError(f"{where}: {self.name} needs nodes and a subcircuit")
            self.nodes, self.model = positional[:-1], positional[-1]
            self.params = [field for field in fields[1:] if "=" in field]
        else:
            raise ReduceError(f"{where}: {self.name} is not an X, R or C element")
        self.settings = {}
        for param in self.params:
            key, _, value = param.partition("=")
            if not key or not value:
                raise ReduceError(f"{where}: '{param}' is not a parameter")
            self.settings[key.lower()] = value

    def is_mos(self):
        return self.kind == "X" and self.model.lower() in MOS_MODELS

    def text(self, nodes):
        value = [self.value] if self.kind in "RC" else [self.model]
        return " ".join([self.name, *(nodes[node] for node in self.nodes), *value, *self.params])


def statements(text):
    """Logical lines with continuations joined, each with the number of its first physical line."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([line_number, line])
    return joined


def blocks(text):
    """The netlist as lines outside subcircuits and, for each subcircuit, (ports, lines and elements)."""
    layout, block = [], None
    for line_number, line in statements(text):
        fields = re.sub(r"\s*=\s*", "=", line).split()
        word = fields[0].lower() if fields else ""
        if word == ".subckt":
            if block is not None:
                raise ReduceError(f"line {line_number}: .subckt inside another subcircuit")
            if len(fields) < 2:
                raise ReduceError(f"line {line_number}: .subckt without a name")
            layout.append(line)
            block = ({field.lower() for field in fields[2:] if "=" not in field}, [])
        elif word == ".ends":
            if block is None:
                raise ReduceError(f"line {line_number}: .ends without .subckt")
            layout.extend([block, line])
            block = None
        elif block is not None and word and word[0] not in "*.":
            block[1].append(Element(fields, line_number))
        elif block is not None:
            block[1].append(line)
        else:
            layout.append(line)
    if block is not None:
        raise ReduceError("the last subcircuit has no .ends")
    if not any(isinstance(item, tuple) for item in layout):
        raise ReduceError("no .subckt in the netlist")
    return layout


# WIRING

class Nets:
    """Nodes by lower-case name, as ngspice sees them, joined into sets that will become one node."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        node = node.lower()
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spread(elements, pieces, wiring):
    """Largest resistance in ohms between any two of the pieces through the resistors alone."""
    pieces = sorted({piece.lower() for piece in pieces})
    if len(pieces) < 2:
        return 0.0
    if len({wiring.find(piece) for piece in pieces}) > 1:
        return float("inf")
    root = wiring.find(pieces[0])
    nodes = sorted(node for node in list(wiring.parent) if wiring.find(node) == root)
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for element in elements:
        first, second = (index.get(node.lower()) for node in element.nodes[:2])
        if element.kind != "R" or first is None or first == second:
            continue
        conductance = 1.0 / element.magnitude
        laplacian[first, first] += conductance
        laplacian[second, second] += conductance
        laplacian[first, second] -= conductance
        laplacian[second, first] -= conductance

    # Ground the first piece and drive a unit current into each of the others in turn.
    reference = index[pieces[0]]
    keep = [position for position in range(len(nodes)) if position != reference]
    others = [keep.index(index[piece]) for piece in pieces[1:]]
    drive = numpy.zeros((len(keep), len(others)))
    drive[others, range(len(others))] = 1.0
    response = numpy.linalg.solve(laplacian[numpy.ix_(keep, keep)], drive)[others]
    diagonal = numpy.diag(response)
    between = diagonal[:, None] + diagonal[None, :] - response - response.T
    return float(max(diagonal.max(), between.max()))


def resistor_wiring(elements):
    wiring = Nets()
    for element in elements:
        if element.kind == "R":
            if not element.magnitude > 0:
                raise ReduceError(f"line {element.line}: {element.name} is not a positive resistance")
            wiring.join(*element.nodes)
    return wiring


# FINGERS

def finger_groups(elements):
    """MOS instances that differ only in their diffusion and in which piece of each net they touch."""
    groups = defaultdict(list)
    for element in elements:
        if not element.is_mos():
            continue
        if len(element.nodes) != 4:
            raise ReduceError(f"line {element.line}: {element.name} has {len(element.nodes)} nodes, 4 expected")
        for key in ("w", "l"):
            if key not in element.settings:
                raise ReduceError(f"line {element.line}: {element.name} has no {key}")
        drain, gate, source, bulk = (net_name(node).lower() for node in element.nodes)
        if drain == source:
            continue
        others = tuple(sorted((key, value.lower()) for key, value in element.settings.items()
                              if key not in DIFFUSION and key != "m"))
        groups[element.model.lower(), gate, bulk, frozenset((drain, source)), others].append(element)
    return [members for members in groups.values() if len(members) >= MIN_FINGERS]


def terminals(members):
    """The pieces that the fingers touch, as lists for the drain, gate, source and bulk of the first finger."""
    drain, source = (net_name(members[0].nodes[position]).lower() for position in (0, 2))
    pieces = ([], [], [], [])
    for element in members:
        pieces[1].append(element.nodes[1])
        pieces[3].append(element.nodes[3])
        for node in (element.nodes[0], element.nodes[2]):
            pieces[0 if net_name(node).lower() == drain else 2].append(node)
    return pieces


def parameters(members):
    """The first finger's parameters with m set to the total and the mean diffusion of a finger on each net."""
    drain = net_name(members[0].nodes[0]).lower()
    count, totals = 0.0, defaultdict(float)
    for element in members:
        where = f"line {element.line}"
        multiplier = number(element.settings.get("m", "1"), where)
        count += multiplier
        for position, area, perimeter in ((0, "ad", "pd"), (2, "as", "ps")):
            side = "d" if net_name(element.nodes[position]).lower() == drain else "s"
            for key in (area, perimeter):
                if key in element.settings:
                    totals[side + key[0]] += multiplier * number(element.settings[key], where)
    present = {key for element in members for key in element.settings}
    params = []
    for key, total in (("ad", "da"), ("pd", "dp"), ("as", "sa"), ("ps", "sp")):
        if key in present:
            params.append(f"{key}={totals[total] / count:.6g}")
    params += [param for param in members[0].params if param.partition("=")[0].lower() not in (*DIFFUSION, "m")]
    return params + [f"m={count:g}"]


# REDUCTION

def reduce_block(ports, items, spread_ohm):
    elements = [item for item in items if isinstance(item, Element)]
    wiring = resistor_wiring(elements)
    shorts = Nets()
    merged = {}
    for members in finger_groups(elements):
        pieces = terminals(members)
        if any(spread(elements, nodes, wiring) > spread_ohm for nodes in pieces):
            continue
        for nodes in pieces:
            for node in nodes[1:]:
                shorts.join(nodes[0], node)
        merged[members[0].name] = (members, parameters(members))

    # Each set of shorted pieces takes the name of a port, then of the bare net, then of its first piece.
    spelling = {}
    for element in elements:
        for node in element.nodes:
            root = shorts.find(node)
            rank = 0 if node.lower() in ports else 1 if node == net_name(node) else 2
            if root not in spelling or rank < spelling[root][0]:
                spelling[root] = (rank, node)

    def name(node):
        return spelling[shorts.find(node)][1]

    fingers = {element.name for members, _ in merged.values() for element in members[1:]}
    lines = []
    for item in items:
        if not isinstance(item, Element):
            lines.append(item)
        elif item.name in merged:
            members, params = merged[item.name]
            nodes = [name(nodes[0]) for nodes in terminals(members)]
            lines.append(" ".join([item.name, *nodes, item.model, *params]))
        elif item.name not in fingers:
            nodes = {node: name(node) for node in item.nodes}
            if item.kind in "RC" and nodes[item.nodes[0]].lower() == nodes[item.nodes[1]].lower():
                continue
            lines.append(item.text(nodes))
    return lines


def reduce(text, spread_ohm=SPREAD_OHM):
    """The extracted netlist with the fingers of each MOS merged into one instance with m=.

    The pieces of a net that the fingers touch are shorted, so resistors and capacitors between them go.
    Wiring to the rest of the net is kept. Fingers are left apart when the resistance between the pieces
    to be shorted exceeds spread_ohm, because that wiring would then drop real voltage.
    """
    if not isinstance(text, str) or not text.strip():
        raise ReduceError("empty netlist")
    output = []
    for item in blocks(text):
        if isinstance(item, tuple):
            output.extend(reduce_block(*item, spread_ohm))
        else:
            output.append(item)
    return "\n".join(output) + "\n"
