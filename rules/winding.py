import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import npn_array
from npn_array import RuleError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from doherty import transformer  # noqa: E402

LABEL_LAYERS = {126: "TopMetal1", 134: "TopMetal2"}   # text datatype 25 on the metal of the same number
LABEL_DATATYPE = 25
WINDINGS = {"primary": ("P1", "P2", "PT"), "secondary": ("S1", "S2", "ST")}
PORTS = ("P1", "P2", "S1", "S2")
TAPS = ("PT", "ST")

# The two halves from a tap's join to the port ends may differ by 1 um or by 1% of the opened ring,
# whichever is larger, so the join may lie half that from the middle. This passes grid snapping, and
# stays under half a lead width on every coil of the design, so a tap drawn from its edge fails.
TAP_SLACK_UM = 0.5
TAP_SLACK_SHARE = 0.005

# Leads are taken from this far outside the drawn octagon, so the slivers that snapping leaves along
# its diagonals are not taken for leads.
EDGE_UM = 0.05


@dataclass
class Tap:
    name: str
    offset: float           # um along the ring from the middle
    limit: float
    ring: float             # um, opened ring between the two port ends


@dataclass
class Coil:
    path: str
    windings: int = 0
    tap_labels: int = 0
    taps: list = field(default_factory=list)
    faults: list = field(default_factory=list)


# LABELS

def labels(layout, top):
    """Position in dbu and metal number of each port label of the top cell, flattened."""
    found = {}
    for number, metal in LABEL_LAYERS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        shapes = top.shapes(index)
        for shape in shapes.each(db.Shapes.STexts):
            name = shape.text_string
            if name not in PORTS + TAPS:
                raise RuleError(f"unknown label {name!r} on {metal}")
            if name in found:
                raise RuleError(f"label {name} is placed more than once")
            found[name] = (shape.text.trans.disp, number)
    missing = [name for name in PORTS if name not in found]
    if missing:
        raise RuleError(f"no label {', '.join(missing)} in {top.name}")
    return found


# CONNECTIVITY

def flatten(layout, top):
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    flat_top.flatten(True)
    return flat, flat_top


def extract(layout, top):
    """Every metal and cut of the stack, joined where a cut overlaps the metals above and below it."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {}
    for number in npn_array.METALS:
        metals[number] = extractor.make_layer(layout.layer(number, 0), f"metal{number}")
        extractor.connect(metals[number])
    for lower, cut, upper in zip(npn_array.METALS, npn_array.CUTS, npn_array.METALS[1:]):
        via = extractor.make_layer(layout.layer(cut, 0), f"cut{cut}")
        extractor.connect(via)
        extractor.connect(metals[lower], via)
        extractor.connect(via, metals[upper])
    extractor.extract_netlist()
    return extractor, metals


def outline(extractor, metals, net):
    """All metal of a net, seen from above."""
    shape = db.Region()
    for layer in metals.values():
        shape += extractor.shapes_of_net(net, layer, True)
    return shape.merged()


# RING GEOMETRY
# Every lead runs along x, so the y extent of a winding is its ring's outer flat-to-flat, and the top
# flat is centred on the ring.

def octagon(center, flat, dbu):
    radius = flat / 2 / math.cos(math.pi / 8)
    angles = [math.pi / 8 + index * math.pi / 4 for index in range(8)]
    points = [db.DPoint(center.x + radius * math.cos(angle), center.y + radius * math.sin(angle)) for angle in angles]
    return db.Region(db.DPolygon(points).to_itype(dbu))


def ring(shape, dbu, winding):
    """Centre, outer flat-to-flat and width in um of a winding's ring."""
    box = shape.bbox()
    flats = [edge for edge in shape.edges().each() if edge.p1.y == edge.p2.y == box.top]
    if not flats:
        raise RuleError(f"the {winding} has no flat at its top")
    left = min(min(edge.p1.x, edge.p2.x) for edge in flats)
    right = max(max(edge.p1.x, edge.p2.x) for edge in flats)
    center = db.DPoint((left + right) / 2 * dbu, (box.top + box.bottom) / 2 * dbu)
    column = db.Region(db.Box((left + right) // 2 - 1, (box.top + box.bottom) // 2, (left + right) // 2 + 1, box.top))
    pieces = [piece for piece in (column & shape).each() if piece.bbox().top == box.top]
    width = (box.top - pieces[0].bbox().bottom) * dbu if pieces else 0.0
    flat = box.height() * dbu
    if width <= 0 or 2 * width >= flat:
        raise RuleError(f"the {winding} has no ring at its top flat")
    return center, flat, width


def along(point, center, flat):
    """Position of a point's foot on a centred octagon, as a distance along it, and the octagon's length."""
    radius = flat / 2 / math.cos(math.pi / 8)
    corners = [(center.x + radius * math.cos(math.pi / 8 + index * math.pi / 4),
                center.y + radius * math.sin(math.pi / 8 + index * math.pi / 4)) for index in range(9)]
    best, position, travelled = None, 0.0, 0.0
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        share = min(1.0, max(0.0, ((point.x - x0) * (x1 - x0) + (point.y - y0) * (y1 - y0)) / length ** 2))
        distance = math.hypot(point.x - x0 - share * (x1 - x0), point.y - y0 - share * (y1 - y0))
        if best is None or distance < best:
            best, position = distance, travelled + share * length
        travelled += length
    return position, travelled


# WINDINGS

def joins(shape, winding, names, found, dbu):
    """Where each labelled lead of a winding meets its ring, in um, with the ring's centreline."""
    center, flat, width = ring(shape, dbu, winding)
    outer = octagon(center, flat, dbu)
    band = outer - octagon(center, flat - 2 * width, dbu)
    edge = round(EDGE_UM / dbu)
    if not ((shape & outer) - band.sized(edge)).is_empty():
        raise RuleError(f"the {winding} is not an octagonal ring of {width:.3f} um about "
                        f"({center.x:.3f}, {center.y:.3f})")
    faults, points = [], {}
    for lead in (shape - outer.sized(edge)).merged().each():
        near = lead.sized(edge)
        held = [name for name in names if name in found and near.inside(found[name][0])]
        where = lead.bbox().center().to_dtype(dbu)
        if not held:
            faults.append(f"a lead of the {winding} at ({where.x:.3f}, {where.y:.3f}) carries no label")
        elif len(held) > 1:
            faults.append(f"the leads of {' and '.join(held)} join outside the ring")
        else:
            root = (db.Region(lead.sized(2 * edge)) & outer).bbox()
            points[held[0]] = root.center().to_dtype(dbu)
    for name in names:
        if name in found and name not in points and not any(name in fault for fault in faults):
            faults.append(f"{name} is not at the end of a lead outside the {winding}")
    return points, (center, flat - width), faults


def tap_offset(points, names, centreline):
    """Distance along the ring from its middle to where the tap joins, or None for a join in the opening,
    and the length of the opened ring."""
    first, second, tap = names
    center, flat = centreline
    start, length = along(points[first], center, flat)
    end, _ = along(points[second], center, flat)
    if (end - start) % length < length / 2:
        start, end = end, start
    ring_length = (end - start) % length
    position, _ = along(points[tap], center, flat)
    to_start, to_end = (position - start) % length, (end - position) % length
    if to_start > ring_length:
        return None, ring_length
    return abs(to_start - to_end) / 2, ring_length


def check(path, design=None):
    """One coil. With the design's transformers, the taps drawn must be the ones its top cell's entry has."""
    layout, top = npn_array.read(path)
    try:
        expected = None
        if design is not None:
            if top.name not in design:
                raise RuleError(f"the design has no transformer {top.name}")
            geometry = design[top.name].geometry
            expected = {tap for tap, wanted in zip(TAPS, (geometry.primary_tap, geometry.secondary_tap)) if wanted}
        return trace(path, *flatten(layout, top), expected)
    except RuleError as error:
        raise RuleError(f"{path}: {error}") from None


def trace(path, layout, top, expected=None):
    found = labels(layout, top)
    extractor, metals = extract(layout, top)

    nets = {}
    for name, (point, number) in found.items():
        net = extractor.probe_net(metals[number], point)
        if net is None:
            where = point.to_dtype(layout.dbu)
            raise RuleError(f"label {name} at ({where.x:.3f}, {where.y:.3f}) is not on {LABEL_LAYERS[number]}")
        nets[name] = net
    coil = Coil(path, windings=len({nets[name].cluster_id for name in PORTS}),
                tap_labels=len(set(found) & set(TAPS)))

    primary = {nets[name].cluster_id for name in WINDINGS["primary"] if name in nets}
    secondary = {nets[name].cluster_id for name in WINDINGS["secondary"] if name in nets}
    if primary & secondary:
        shared = [name for name in PORTS + TAPS if name in nets and nets[name].cluster_id in primary & secondary]
        coil.faults.append(f"the windings are joined ({', '.join(shared)} on one net)")
        return coil
    if expected is not None:
        for tap in sorted(expected - set(found)):
            coil.faults.append(f"the design has a tap {tap}, which is not drawn")
        for tap in sorted(set(found) & set(TAPS) - expected):
            coil.faults.append(f"{tap} is drawn, but the design has no such tap")

    for winding, names in WINDINGS.items():
        first, second, tap = names
        if nets[first].cluster_id != nets[second].cluster_id:
            coil.faults.append(f"{first} and {second} are not joined, the {winding} is open")
            continue
        if tap in nets and nets[tap].cluster_id != nets[first].cluster_id:
            coil.faults.append(f"{tap} is not joined to the {winding}")
            continue
        points, centreline, faults = joins(outline(extractor, metals, nets[first]), winding, names, found, layout.dbu)
        coil.faults += faults
        if faults or tap not in nets:
            continue
        offset, ring_length = tap_offset(points, names, centreline)
        if offset is None:
            coil.faults.append(f"{tap} joins the {winding} in its opening")
            continue
        limit = max(TAP_SLACK_UM, TAP_SLACK_SHARE * ring_length)
        coil.taps.append(Tap(tap, offset, limit, ring_length))
        if offset > limit:
            coil.faults.append(f"{tap} joins the {winding} {offset:.3f} um from its middle, over the "
                               f"{limit:.3f} um allowed")
    return coil


def main(argv):
    strict = "--check" in argv
    paths = [argument for argument in argv if argument != "--check"]
    design = None
    try:
        if "--design" in paths:
            index = paths.index("--design")
            if index + 1 >= len(paths):
                raise RuleError("--design needs a design file")
            try:
                design = transformer.load(paths[index + 1])
            except transformer.TransformerError as error:
                raise RuleError(str(error)) from None
            del paths[index:index + 2]
        if not paths or any(path.startswith("--") for path in paths):
            raise RuleError("usage: winding.py [--check] [--design DESIGN.toml] LAYOUT.gds [LAYOUT.gds ...]")
        coils = [check(path, design) for path in paths]
    except RuleError as error:
        sys.stderr.write(f"winding: {error}\n")
        return 1

    faults = miswired = 0
    for coil in coils:
        name = Path(coil.path).name
        for tap in coil.taps:
            print(f"* {name}: {tap.name} joins {tap.offset:.3f} um from the middle of a {tap.ring:.1f} um ring "
                  f"(limit {tap.limit:.3f} um)")
        for fault in coil.faults:
            print(f"* {name}: {fault}")
        faults += len(coil.faults)
        miswired += bool(coil.faults)
    taps = [tap for coil in coils for tap in coil.taps]
    print(f"coils = {len(coils)}")
    print(f"windings = {sum(coil.windings for coil in coils)}")
    print(f"taps = {sum(coil.tap_labels for coil in coils)}")
    print(f"tap_offset_um = {max((tap.offset for tap in taps), default=0.0):.4f}")
    print(f"winding_faults = {faults}")
    if strict and faults:
        sys.stderr.write(f"winding: {miswired} of {len(coils)} coils miswired\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
