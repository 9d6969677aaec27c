import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import pya  # noqa: E402

from doherty import design as design_file, schematic, transformer  # noqa: E402
from sg13g2 import GRID, LAYERS, METALS, MIN_AREA, MIN_WIDTH, Canvas, snap, via_stack  # noqa: E402

NAME = "doherty28_core"
COILS = {"pa_cell": "tf1", "aux_cell": "tf2"}     # each cell's outputs feed this coil's primary
ARGUMENTS = {"pa_cell": "main", "aux_cell": "aux"}
COIL_GAP = 20.0             # clear gap between the two coils' footprints
CELL_GAP = 5.0              # least gap between the two cells' outlines, for the joins
GROUND_BAR = 5.0            # height of the Metal1 bar between the two rings
RING_OVERLAP = 0.5          # of that bar onto each ring
SUPPLY_WIDTH = 1.0          # supply legs on the cells' own VDD track
SUPPLY_METALS = ("Metal4", "Metal5")    # legs and straps, and the join in the gap on both
STRAP_WIDTH = 4.6           # Metal5 over each leg, across the neighbouring tracks
JOIN_MARGIN = 1.0           # join to each cell's outline
JOIN_REACH = 10.0           # join below the lower strap
LABEL_DATATYPE = 25
DBU = 0.001


class LayoutError(RuntimeError):
    pass


def coil_footprint(geometry):
    """Width and height in um of a drawn coil. The primary's leads and the secondary's tap leave on one
    side of the outer octagon, and the secondary's leads and the primary's tap on the other."""
    tap = geometry.tap_lead
    one_side = max(geometry.lead, tap if geometry.secondary_tap else 0.0)
    other_side = max(geometry.lead, tap if geometry.primary_tap else 0.0)
    return geometry.diameter + one_side + other_side, geometry.diameter


def ceil_grid(value):
    return math.ceil(round(value / GRID, 6)) * GRID


# CHILD CELLS

class Child:
    """One power cell read from its own GDS and copied into the core's layout, with its port metal."""

    def __init__(self, canvas, name, path, ports):
        self.name = name
        self.path = path
        source = pya.Layout()
        if not os.path.isfile(path):
            raise LayoutError(f"{path}: no such GDS file")
        try:
            source.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path}: cannot read ({error})") from None
        tops = sorted(cell.name for cell in source.top_cells())
        if tops != [name]:
            raise LayoutError(f"{path}: top cells {tops or 'none'}, where {name} alone was expected")
        if abs(source.dbu - DBU) > 1e-12:
            raise LayoutError(f"{path}: database unit {source.dbu} um, where {DBU} um was expected")
        source_top = source.cell(name)
        if source_top.bbox().empty():
            raise LayoutError(f"{path}: {name} is empty")

        # Each child is copied as a tree of its own, so the two files' PCell variants, which share
        # names, come out as separate cells and never merge.
        self.cell = canvas.layout.create_cell(name)
        self.cell.copy_tree(source_top)
        if self.cell.name != name:
            raise LayoutError(f"the core already holds a cell {name}")
        self.box = self.cell.dbbox()
        self.metal = {metal: pya.Region(self.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[metal]))).merged()
                      for metal in METALS}
        self.labels = self.find_labels(canvas.layout, ports)
        self.trans = pya.DTrans()

    def find_labels(self, layout, ports):
        numbers = {LAYERS[metal][0]: metal for metal in METALS}
        found = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != LABEL_DATATYPE or info.layer not in numbers:
                continue
            for shape in self.cell.shapes(index).each(pya.Shapes.STexts):
                point = shape.dtext.position()
                found.setdefault(shape.text_string, []).append((numbers[info.layer], point.x, point.y))
        missing = [port for port in ports if port not in found]
        if missing:
            raise LayoutError(f"{self.path}: {self.name} has no label on metal for {', '.join(missing)}")
        return {port: sorted(found[port])[0] for port in ports}

    def port_polygon(self, port):
        """The child's merged metal under one port label, in its own coordinates."""
        metal, x, y = self.labels[port]
        point = pya.Point(round(x / DBU), round(y / DBU))
        for polygon in self.metal[metal].each():
            if polygon.inside(point):
                return metal, pya.Region(polygon)
        raise LayoutError(f"{self.path}: the label {port} of {self.name} lies on no {metal}")

    def placed(self, region):
        return region.transformed(self.trans.to_itype(DBU))

    def outline(self):
        return self.box.transformed(self.trans)

    def port_point(self, port):
        """Where a port's label lands in the core."""
        _, x, y = self.labels[port]
        point = self.trans * pya.DPoint(x, y)
        return snap(point.x), snap(point.y)


def to_region(box):
    x0, y0, x1, y1 = (round(snap(value) / DBU) for value in box)
    return pya.Region(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def lands_on(child, piece, port):
    """Raise unless the part of a core shape over a child lies wholly on that child's metal of one port,
    so that it adds nothing there but a connection."""
    metal, polygon = child.port_polygon(port)
    inside = piece & pya.Region(child.placed(child.metal[metal]).bbox())
    if inside.is_empty():
        raise LayoutError(f"the core's {metal} for {port} does not reach {child.name}")
    if not (inside - child.placed(polygon)).is_empty():
        raise LayoutError(f"the core's {metal} for {port} leaves the {port} metal of {child.name}")


def clear_of(child, piece, port, metal=None):
    """Raise if a core shape would touch another net's metal in a child. On a metal other than the
    port's own, every piece of the child's metal counts as another net."""
    port_metal, polygon = child.port_polygon(port)
    metal = metal or port_metal
    if metal == port_metal:
        others = child.metal[metal].not_interacting(polygon)
    else:
        others = child.metal[metal]
    if not (piece.sized(1) & child.placed(others)).is_empty():
        raise LayoutError(f"the core's {metal} for {port} would short to other metal in {child.name}")


# GENERATOR

def generate(design, paths, output):
    entries = transformer.load(design.path)
    missing = [coil for coil in COILS.values() if coil not in entries]
    if missing:
        raise LayoutError(f"{design.path} has no [transformer.{missing[0]}]")
    canvas = Canvas(NAME)
    children = []
    for prefix, name in schematic.CORE_CELLS:
        ports = schematic.pa_cell_ports(getattr(design, name))
        children.append((prefix, Child(canvas, name, paths[name], ports)))
    (_, main), (_, aux) = children

    # PLACEMENT
    # TF1 will sit over the main cell and TF2 over the auxiliary, each centred on its cell, so the
    # cells' centres stand the wider coil footprint plus COIL_GAP apart, or further where the cells
    # themselves need more room. Note that the two primaries still couple at about -0.025 across a
    # 20 um gap (filament sum of doherty/transformer.py), and the combiner model leaves that out.
    # The auxiliary cell is mirrored in x, so that both loop rows, and the supply they draw, end at
    # the gap.
    footprints = {coil: coil_footprint(entries[coil].geometry) for coil in COILS.values()}
    coil_pitch = max(width for width, _ in footprints.values()) + COIL_GAP
    cell_pitch = (main.box.right - main.box.center().x) + aux.box.width() / 2 + CELL_GAP
    pitch = max(coil_pitch, cell_pitch)
    main.trans = pya.DTrans(snap(-main.box.center().x), snap(-main.box.center().y))
    aux_x = ceil_grid(main.outline().center().x + pitch + aux.box.center().x)
    aux.trans = pya.DTrans(pya.DTrans.M90, pya.DVector(aux_x, snap(-aux.box.center().y)))
    for child in (main, aux):
        canvas.top.insert(pya.DCellInstArray(child.cell.cell_index(), child.trans))
    placed = aux.outline().center().x - main.outline().center().x
    if placed < coil_pitch - 1e-6:
        raise LayoutError(f"the cells' centres are {placed:.3f} um apart, under the {coil_pitch:.3f} um the coils need")
    widths = ", ".join(f"{coil} {width:.3f} um" for coil, (width, _) in footprints.items())
    limit = "the coils" if coil_pitch >= cell_pitch else "the cells"
    print(f"{NAME}: cell centres {placed:.3f} um apart, set by {limit}; coil footprints {widths}, "
          f"coil gap {COIL_GAP:g} um; cell widths {main.box.width():.3f} and {aux.box.width():.3f} um")

    # SHARED GROUND
    # Both cells are centred on y = 0, where one Metal1 bar across the gap joins their ptap rings.
    rings = [child.placed(child.port_polygon("GND")[1]).bbox() for child in (main, aux)]
    ground = to_region((rings[0].right * DBU - RING_OVERLAP, -GROUND_BAR / 2, rings[1].left * DBU + RING_OVERLAP,
                        GROUND_BAR / 2))
    for child in (main, aux):
        lands_on(child, ground, "GND")
    canvas.top.shapes(canvas.index["Metal1"]).insert(ground)

    # SHARED SUPPLY
    # Each cell's VDD leaves along its label's line on a Metal4 leg over the cell's own track, under a
    # wider Metal5 strap joined to it by a row of vias. In the gap one plate on each metal takes both
    # legs and carries the core's VDD label, so each loop draws from the near end of its own row.
    # Fed from the main cell, the auxiliary loop's current ran along both rows, and its reference and
    # class-C offset sat 12 mV below the port. The top metals are left to the coils. A route that
    # would short is refused here, but spacing is left to DRC, so that a cell with a planted spacing
    # fault still builds into the core.
    for child in (main, aux):
        if child.labels["VDD"][0] != SUPPLY_METALS[0]:
            raise LayoutError(f"VDD is labelled on {child.labels['VDD'][0]} in {child.name}, where "
                              f"{SUPPLY_METALS[0]} was expected")
    join_left = main.outline().right + JOIN_MARGIN
    join_right = aux.outline().left - JOIN_MARGIN
    ends = []
    for child, edge, towards in ((main, join_left, 1), (aux, join_right, -1)):
        x, y = child.port_point("VDD")
        x0, x1 = sorted((x, edge + towards * SUPPLY_WIDTH))
        leg = (x0, y - SUPPLY_WIDTH / 2, x1, y + SUPPLY_WIDTH / 2)
        strap = (x0, y - STRAP_WIDTH / 2, x1, y + STRAP_WIDTH / 2)
        clear_of(child, to_region(leg), "VDD")
        clear_of(child, to_region(strap), "VDD", SUPPLY_METALS[1])
        canvas.box(SUPPLY_METALS[0], *leg)
        canvas.box(SUPPLY_METALS[1], *strap)
        # The leg's vias stop at the join, whose own field would fall out of step with them.
        x0, x1 = sorted((x, edge))
        via_stack(canvas, *SUPPLY_METALS, x0, leg[1], x1, leg[3])
        ends.append(y)
    low, high = sorted(ends)
    join = (join_left, low - STRAP_WIDTH / 2 - JOIN_REACH, join_right, high + STRAP_WIDTH / 2)
    for metal in SUPPLY_METALS:
        canvas.box(metal, *join)
    via_stack(canvas, *SUPPLY_METALS, *join)
    supply_pin = (snap((join[0] + join[2]) / 2), snap((join[1] + join[3]) / 2))

    # PORT LABELS
    # A small piece of top-level metal inside each child's own port metal carries the core's name.
    # VDD goes on the supply plate instead.
    canvas.label(SUPPLY_METALS[0], "VDD", *supply_pin)
    for prefix, child in children:
        for port, (metal, _, _) in child.labels.items():
            if port == "VDD" or (port in schematic.SHARED and child is not main):
                continue
            name = port if port in schematic.SHARED else prefix + port
            side = max(MIN_WIDTH[metal], ceil_grid(math.sqrt(MIN_AREA)))
            x, y = child.port_point(port)
            box = (x - side / 2, y - side / 2, x + side / 2, y + side / 2)
            _, polygon = child.port_polygon(port)
            if not (to_region(box) - child.placed(polygon)).is_empty():
                raise LayoutError(f"the label {port} of {child.name} sits too near the edge of its {metal} "
                                  f"for a {side:g} um piece")
            canvas.box(metal, *box)
            canvas.label(metal, name, x, y)

    canvas.write(output)


# The Makefile passes the main cell's GDS as the variable 'main', so the entry point has another name.
def build():
    arguments = globals()
    design_path = arguments.get("design", str(design_file.DEFAULT_PATH))
    output = arguments.get("output", f"build/gds/{NAME}.gds")
    paths = {name: arguments.get(key, f"build/gds/{name}.gds") for name, key in ARGUMENTS.items()}
    partial = output + ".partial.gds"
    try:
        design = design_file.load(design_path)
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        generate(design, paths, partial)
        os.replace(partial, output)
    except Exception as error:  # noqa: BLE001, every failure must leave no partial GDS
        sys.stderr.write(f"{NAME} layout: {error}\n")
        if os.path.exists(partial):
            os.remove(partial)
        sys.exit(1)
    print(f"wrote {output}")


build()
