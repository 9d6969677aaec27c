import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetcapError(ValueError):
    """An extracted netlist that cannot be read, or a net that it does not hold."""


def net_name(node):
    """A net's name without the piece suffix that an RC extraction adds (OUTP__3 is OUTP)."""
    return node.split("__")[0]


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise NetcapError(f"{where}: '{text}' is not a capacitance")
    unit = match[2].lower()
    if unit.startswith("meg") or unit[:1] not in SUFFIXES:
        raise NetcapError(f"{where}: '{text}' is not a capacitance")
    return float(match[1]) * SUFFIXES[unit[:1]]


def coupling(path):
    """Total capacitance between each pair of nets of an extracted SPICE netlist, in farads.

    Keys are sorted pairs of net names. Every net named on any element line is listed in the
    second value, so that a net with no capacitor can be told from one that is absent.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetcapError(f"{path}: cannot read ({error.strerror})") from None
    totals, nets = {}, set()
    lines = text.replace("\n+", " ").splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][0] in "*.+" or fields[0][0].lower() not in "cxrmqd":
            continue
        if fields[0][0].lower() != "c":
            # the last field before the parameters is the model, subcircuit or value
            nets.update(net_name(field) for field in [field for field in fields[1:] if "=" not in field][:-1])
            continue
        if len(fields) < 4:
            raise NetcapError(f"{path}, line {number}: capacitor without two nodes and a value")
        first, second = sorted((net_name(fields[1]), net_name(fields[2])))
        nets.update((first, second))
        if first != second:
            totals[first, second] = totals.get((first, second), 0.0) + farads(fields[3], f"{path}, line {number}")
    if not nets:
        raise NetcapError(f"{path}: no element lines")
    return totals, nets


def between(path, first, second):
    """Capacitance in farads between two nets, in either order."""
    totals, nets = coupling(path)
    for net in (first, second):
        if net not in nets:
            raise NetcapError(f"{path}: no net {net}")
    return totals.get(tuple(sorted((first, second))), 0.0)
