import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from doherty import design as design_file
from test_layout import finish, start

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "rules"))

import centroid  # noqa: E402
import guard_ring  # noqa: E402
import npn_array  # noqa: E402

MAIN_PORTS = "MINP:P,MINN:N,MOUTP:P,MOUTN:N"
AUX_PORTS = "AINP:P,AINN:N,AOUTP:P,AOUTN:N"


def expected_roles(cell):
    """Devices of each role in a drawn cell: the halves' stacks, a dummy at each row end, one reference
    and the rail source's pair at each upper level."""
    half = cell.stack * cell.devices
    return {"P": half, "N": half, "dummy": 2 * cell.stack, "reference": 1, "loop": 2 * (cell.stack - 1)}


DESIGN = design_file.load(design_file.DEFAULT_PATH)
DEVICES = sum(expected_roles(DESIGN.pa_cell).values())


def goal(spec):
    config = tomllib.loads((ROOT / "signoff" / "doherty28.toml").read_text())
    [entry] = [entry for entry in config["goal"] if entry["figure"] == f"spec.{spec}"]
    return entry["max"]


def run(rule, *arguments):
    return subprocess.run([sys.executable, f"rules/{rule}.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def rows_printed(stdout):
    return [line.split(": ")[1] for line in stdout.splitlines() if line.startswith("* row at")]


# SMALL LAYOUTS
# A stand-in npn13G2 with the kit's terminals (collector and base bars on Metal1, emitter on Metal2),
# and pairs wired as the power cells: lower bases on the input lines, upper collectors on the output
# lines, each collector strapped on Metal3 to the emitter above it, and the upper bases on lines
# that carry no label. They build in milliseconds, so every case gets fresh files.

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0)}
LABELS = {"Metal2": (10, 25), "Metal4": (50, 25)}
SMALL_PITCH = 8.0
SMALL_ROW = 11.2
CORE_SHIFT = 70.0


class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

    def via(self, bottom, top, x, y):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        cuts = ["Via1", "Via2", "Via3"]
        for level in range(metals.index(bottom), metals.index(top)):
            self.box(cuts[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box(metals[level + 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def small_npn(layout):
    sketch = Sketch(layout, npn_array.DEVICE)
    sketch.box("pSD", -3.0, -3.0, 3.0, 3.0)
    sketch.box("Metal1", -1.5, 1.0, 1.5, 1.4)        # collector
    sketch.box("Metal1", -1.5, -1.4, 1.5, -1.0)      # base
    sketch.box("Metal1", -0.1, -0.5, 0.1, 0.5)       # emitter stripe
    sketch.box("Metal2", -1.5, -0.5, 1.5, 0.5)       # emitter
    sketch.box("Via1", -0.1, -0.1, 0.1, 0.1)
    return sketch.cell


def small_ring(sketch, left, bottom, right, top, gap=False):
    width = 1.0
    sides = [(left - width, bottom - width, right + width, bottom), (left - width, top, right + width, top + width),
             (left - width, bottom, left, top), (right, bottom, right + width, top)]
    if gap:
        middle = (left + right) / 2
        sides[1:2] = [(left - width, top, middle - 1.0, top + width), (middle + 1.0, top, right + width, top + width)]
    for x0, y0, x1, y1 in sides:
        for layer in ("Activ", "pSD", "Metal1"):
            sketch.box(layer, x0, y0, x1, y1)
        along_x = x1 - x0 > y1 - y0
        for step in range(int(((x1 - x0) if along_x else (y1 - y0)) / 0.4)):
            x = x0 + 0.2 + step * 0.4 if along_x else (x0 + x1) / 2
            y = (y0 + y1) / 2 if along_x else y0 + 0.2 + step * 0.4
            sketch.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def small_pair(layout, name, columns, device, labels=True, ring_gap=False, straps=True, stack=3):
    """Rows of npn13G2 in one column order, a dummy at each end and the reference at R in the lowest row.

    Returns the cell and the port lines, {(IN or OUT, half): (y, x of the line's left end)}.
    """
    sketch = Sketch(layout, name)
    letters = ["D", *columns, "D"]
    xs = [index * SMALL_PITCH for index in range(len(letters))]
    lines = {}
    for level in range(stack):
        y = level * SMALL_ROW
        for letter, x in zip(letters, xs):
            if letter == "R" and level > 0:
                continue
            sketch.place(device, x, y)

            # dummies tied on Metal2, and to those of the row below on Metal3
            if letter == "D":
                sketch.box("Metal2", x - 1.5, y - 1.4, x - 1.0, y + 1.4)
                sketch.via("Metal1", "Metal2", x - 1.25, y - 1.2)
                sketch.via("Metal1", "Metal2", x - 1.25, y + 1.2)
                sketch.via("Metal2", "Metal3", x - 1.25, y)
                if level:
                    sketch.box("Metal3", x - 1.45, y - SMALL_ROW, x - 1.05, y)
                continue

            # reference diode
            if letter == "R":
                sketch.via("Metal1", "Metal3", x - 0.8, y - 1.2)
                sketch.via("Metal1", "Metal3", x - 0.8, y + 1.2)
                sketch.box("Metal3", x - 1.0, y - 1.2, x - 0.6, y + 1.2)
                continue

            # collector to the emitter above, or up to the output line
            drop = 4.0 if letter == "P" else 5.0
            if level < stack - 1:
                if straps:
                    sketch.via("Metal1", "Metal3", x, y + 1.2)
                    sketch.via("Metal2", "Metal3", x, y + SMALL_ROW)
                    sketch.box("Metal3", x - 0.2, y + 1.2, x + 0.2, y + SMALL_ROW)
            else:
                sketch.box("Metal2", x - 1.0, y + 1.2, x - 0.6, y + drop)
                sketch.via("Metal1", "Metal2", x - 0.8, y + 1.2)
                sketch.via("Metal2", "Metal4", x - 0.8, y + drop)
                lines.setdefault(("OUT", letter, level), (y + drop, []))[1].append(x)

            # base down to its line
            sketch.box("Metal2", x - 1.0, y - drop, x - 0.6, y - 1.2)
            sketch.via("Metal1", "Metal2", x - 0.8, y - 1.2)
            sketch.via("Metal2", "Metal4", x - 0.8, y - drop)
            lines.setdefault(("IN" if level == 0 else "BASE", letter, level), (y - drop, []))[1].append(x)

    # lines and labels
    sketch.box("Metal2", xs[0] - 1.5, -0.5, xs[-1] + 1.5, 0.5)
    ports = {}
    for (kind, half, _), (y, members) in lines.items():
        sketch.box("Metal4", min(members) - 1.0, y - 0.2, max(members) - 0.6, y + 0.2)
        if kind != "BASE":
            ports[kind, half] = (y, min(members) - 0.8)
            if labels:
                sketch.label("Metal4", f"{kind}{half}", min(members) - 0.8, y)
    if labels:
        sketch.label("Metal2", "GND", xs[0], 0.0)
    small_ring(sketch, xs[0] - 5.0, -8.0, xs[-1] + 5.0, (stack - 1) * SMALL_ROW + 8.0, ring_gap)
    return sketch.cell, ports


def write_small_pair(path, columns="PNRNP", **options):
    layout = db.Layout()
    layout.dbu = 0.001
    small_pair(layout, "pa_cell", columns, small_npn(layout), **options)
    layout.write(str(path))
    return path


def write_small_core(path, child_labels=True, aux_gap=False, outer_ring=False):
    """doherty28_core: pa_cell and aux_cell side by side, each in its own ring, with the core's port labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    device = small_npn(layout)
    core = Sketch(layout, "doherty28_core")
    for prefix, name, columns, x, gap in (("M", "pa_cell", "PNRNP", 0.0, False),
                                         ("A", "aux_cell", "NPRPN", CORE_SHIFT, aux_gap)):
        cell, ports = small_pair(layout, name, columns, device, labels=child_labels, ring_gap=gap)
        core.place(cell, x, 0.0)
        for (kind, half), (y, left) in ports.items():
            core.label("Metal4", f"{prefix}{kind}{half}", x + left, y)
        core.label("Metal2", "GND", x, 0.0)
    if outer_ring:
        small_ring(core, -12.0, -12.0, CORE_SHIFT + 6 * SMALL_PITCH + 12.0, 2 * SMALL_ROW + 12.0)
    layout.write(str(path))
    return path


SMALL_ROLES = {"P": 6, "N": 6, "dummy": 6, "reference": 1}


# STACK OF 3

def test_small_pair_roles(tmp_path):
    array = npn_array.load(str(write_small_pair(tmp_path / "pair.gds")))
    assert npn_array.count(array.devices) == SMALL_ROLES
    assert array.others == []

    # every level of each column in its own half, the middle one by its emitter and collector alone
    for device in array.devices:
        column = round(device.x / SMALL_PITCH)
        assert device.role == {0: "dummy", 1: "P", 2: "N", 3: "reference", 4: "N", 5: "P", 6: "dummy"}[column]


def test_small_pair_rows(tmp_path):
    result = run("centroid", write_small_pair(tmp_path / "pair.gds"))
    assert result.returncode == 0, result.stderr
    assert rows_printed(result.stdout) == ["PNNP"] * 3
    assert figures(result.stdout) == {"centroid_dx_um": 0.0, "centroid_dy_um": 0.0}


def test_small_pair_netlist_agrees(tmp_path):
    path = write_small_pair(tmp_path / "pair.gds")
    for rule in ("centroid", "guard_ring"):
        result = run(rule, path, "--netlist", CASES / "stack3_pair_roles.spice")
        assert result.returncode == 0, result.stderr


def test_middle_level_without_straps(tmp_path):
    """Unstrapped middle devices join no half, so they are left over beside the reference."""
    result = run("centroid", write_small_pair(tmp_path / "loose.gds", straps=False))
    assert result.returncode == 1
    assert "5 npn13G2 reach neither a half nor GND" in result.stderr


def test_netlist_stack_joins_both_halves(tmp_path):
    result = run("centroid", write_small_pair(tmp_path / "pair.gds"), "--netlist", CASES / "stack3_pair_crossed.spice")
    assert result.returncode == 1
    assert "stacked with devices of both halves" in result.stderr


# CELL AND PORTS INSIDE THE CORE

@pytest.mark.parametrize("child_labels", [True, False], ids=["child_labels", "core_labels_only"])
@pytest.mark.parametrize("cell, ports, order", [("pa_cell", MAIN_PORTS, "PNNP"), ("aux_cell", AUX_PORTS, "NPPN")])
def test_core_pairs(tmp_path, child_labels, cell, ports, order):
    path = write_small_core(tmp_path / "core.gds", child_labels=child_labels)
    array = npn_array.load(str(path), cell=cell, ports=npn_array.parse_ports(ports))
    assert npn_array.count(array.devices) == SMALL_ROLES
    assert len(array.others) == sum(SMALL_ROLES.values())

    result = run("centroid", path, "--cell", cell, "--ports", ports)
    assert result.returncode == 0, result.stderr
    assert rows_printed(result.stdout) == [order] * 3
    result = run("guard_ring", "--check", path, "--cell", cell, "--ports", ports)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ring_unguarded_devices"] == 0


def test_core_whole_top_has_two_references(tmp_path):
    result = run("centroid", write_small_core(tmp_path / "core.gds"), "--ports", MAIN_PORTS)
    assert result.returncode == 1
    assert "reach neither a half nor GND" in result.stderr


def test_core_child_ports_by_default(tmp_path):
    """The children's own labels serve with the default ports when the core keeps them."""
    path = write_small_core(tmp_path / "core.gds")
    assert run("centroid", path, "--cell", "aux_cell").returncode == 0
    result = run("centroid", write_small_core(tmp_path / "bare.gds", child_labels=False), "--cell", "aux_cell")
    assert result.returncode == 1
    assert "reaches INP or OUTP" in result.stderr


@pytest.mark.parametrize("cell, ports", [("pa_cell", MAIN_PORTS), ("aux_cell", AUX_PORTS)])
def test_core_netlist_agrees(tmp_path, cell, ports):
    path = write_small_core(tmp_path / "core.gds")
    for rule in ("centroid", "guard_ring"):
        result = run(rule, path, "--cell", cell, "--ports", ports, "--netlist", CASES / "stack3_core_roles.spice")
        assert result.returncode == 0, result.stderr


def test_core_netlist_without_aux_reference(tmp_path):
    netlist = tmp_path / "core.spice"
    text = (CASES / "stack3_core_roles.spice").read_text()
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XAUX_CELL_XQREF")))
    path = write_small_core(tmp_path / "core.gds")
    aux = run("centroid", path, "--cell", "aux_cell", "--ports", AUX_PORTS, "--netlist", netlist)
    assert aux.returncode == 1
    assert "by role" in aux.stderr
    main = run("centroid", path, "--cell", "pa_cell", "--ports", MAIN_PORTS, "--netlist", netlist)
    assert main.returncode == 0, main.stderr


@pytest.mark.parametrize("cell, ports", [("pa_cell", MAIN_PORTS), ("aux_cell", AUX_PORTS)])
def test_core_netlist_roles(cell, ports):
    roles = npn_array.netlist_roles(CASES / "doherty28_core_rail_roles.spice", npn_array.parse_ports(ports), cell)
    design = getattr(DESIGN, cell)
    assert roles == {**expected_roles(design), "dummy": 2 * expected_roles(design)["dummy"]}


def test_core_netlist_unknown_instance():
    with pytest.raises(npn_array.RuleError, match="named after XNOCELL"):
        npn_array.netlist_roles(CASES / "doherty28_core_roles.spice", npn_array.parse_ports(MAIN_PORTS), "nocell")


@pytest.mark.parametrize("outer_ring", [False, True], ids=["pair_rings", "core_ring_too"])
def test_core_aux_ring_open(tmp_path, outer_ring):
    path = write_small_core(tmp_path / "open.gds", aux_gap=True, outer_ring=outer_ring)
    aux = run("guard_ring", "--check", path, "--cell", "aux_cell", "--ports", AUX_PORTS)
    assert aux.returncode == 1
    assert figures(aux.stdout)["ring_unguarded_devices"] == sum(SMALL_ROLES.values())
    assert "outside a closed ring" in aux.stdout

    main = run("guard_ring", "--check", path, "--cell", "pa_cell", "--ports", MAIN_PORTS)
    assert main.returncode == 0, main.stderr
    assert figures(main.stdout)["ring_unguarded_devices"] == 0


# REAL LAYOUTS
# The generator runs are started together because each KLayout start-up costs seconds.

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("rules")
    designs = {"good": (ROOT / "design" / "doherty28.toml", "pa_cell"),
               "aux": (ROOT / "design" / "doherty28.toml", "aux_cell"),
               "mirrored": (CASES / "design_mirrored.toml", "pa_cell")}
    runs = {name: start(design, directory / f"{name}.gds", cell=cell) for name, (design, cell) in designs.items()}
    for name, process in runs.items():
        code, _, stderr = finish(process)
        assert code == 0, f"{name}: {stderr}"
    return {name: directory / f"{name}.gds" for name in designs}


@pytest.fixture(scope="module")
def good(built):
    return built["good"]


@pytest.fixture(scope="module")
def aux(built):
    return built["aux"]


@pytest.fixture(scope="module")
def mirrored(built):
    return built["mirrored"]


@pytest.fixture(scope="module")
def core(built, tmp_path_factory):
    output = tmp_path_factory.mktemp("core") / "doherty28_core.gds"
    code, _, stderr = finish(start(ROOT / "design" / "doherty28.toml", output, script="layout/doherty28_core.py",
                                   main=built["good"], aux=built["aux"]))
    assert code == 0, stderr
    return output


def derive(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


# LAYOUT CHANGES

def move_reference(source, dx):
    [reference] = [device for device in npn_array.load(str(source)).devices if device.role == "reference"]

    def change(layout, top):
        for instance in top.each_inst():
            if npn_array.is_device(instance.cell) and instance.dbbox() == reference.box:
                instance.transform(db.DTrans(dx, 0))
    return change


def delete_devices(layout, top):
    for instance in [instance for instance in top.each_inst() if npn_array.is_device(instance.cell)]:
        instance.delete()


def delete_texts(names=None):
    def change(layout, top):
        for cell in layout.each_cell():
            for index in layout.layer_indexes():
                shapes = cell.shapes(index)
                for text in list(shapes.each(db.Shapes.STexts)):
                    if names is None or text.text_string in names:
                        shapes.erase(text)
    return change


def clear_activ(layout, top):
    top.shapes(layout.layer(*guard_ring.ACTIV)).clear()


def ring_sides(layout, cell):
    """Outer and inner box of a cell's ptap ring, taken as the outermost Activ of that cell."""
    merged = db.Region(cell.shapes(layout.layer(*guard_ring.ACTIV))).merged()
    ring = max(merged.each(), key=lambda polygon: polygon.bbox().area())
    assert ring.holes() == 1
    return ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()


def cut_ring(layout, top, cell_name=None):
    cell = layout.cell(cell_name) if cell_name else top
    outer, inner = ring_sides(layout, cell)
    half = round(1.0 / layout.dbu)
    cut = db.Region(db.Box(outer.center().x - half, inner.top, outer.center().x + half, outer.top))
    for layer in (guard_ring.ACTIV, guard_ring.METAL1, guard_ring.CONT):
        shapes = cell.shapes(layout.layer(*layer))
        touched = [shape for shape in shapes.each_touching(cut.bbox()) if not shape.is_text()]
        remainder = db.Region()
        for shape in touched:
            remainder.insert(shape.polygon)
            shapes.erase(shape)
        shapes.insert(remainder - cut)


def clear_contacts(columns, gaps):
    """Delete a run of contact columns in the middle of the ring's top side, and note the gap left."""
    def change(layout, top):
        outer, inner = ring_sides(layout, top)
        shapes = top.shapes(layout.layer(*guard_ring.CONT))
        side = list(shapes.each_touching(db.Box(outer.left, inner.top, outer.right, outer.top)))
        lefts = sorted({shape.bbox().left for shape in side})
        first = len(lefts) // 2
        doomed = set(lefts[first:first + columns])
        for shape in side:
            if shape.bbox().left in doomed:
                shapes.erase(shape)
        width = side[0].bbox().width()
        gaps.append((lefts[first + columns] - lefts[first - 1] - width) * layout.dbu)
    return change


# COMMITTED AND MIRRORED DESIGNS

@pytest.mark.parametrize("name", ["good", "aux"])
def test_centroid_committed(built, name):
    result = run("centroid", built[name])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["centroid_dx_um"] <= goal("centroid_dx")
    assert values["centroid_dy_um"] <= goal("centroid_dy")
    assert len(rows_printed(result.stdout)) == DESIGN.pa_cell.stack


@pytest.mark.parametrize("name, cell", [("good", DESIGN.pa_cell), ("aux", DESIGN.aux_cell)])
def test_roles_committed(built, name, cell):
    assert npn_array.count(npn_array.load(str(built[name])).devices) == expected_roles(cell)


@pytest.mark.parametrize("name", ["good", "aux"])
def test_guard_ring_committed(built, name):
    result = run("guard_ring", "--check", built[name])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ring_unguarded_devices"] <= goal("ring_unguarded")
    assert values["ring_guarded_devices"] == DEVICES


def test_rules_accept_agreeing_netlist(good):
    for rule in ("centroid", "guard_ring"):
        result = run(rule, good, "--netlist", CASES / "pa_cell_stack3_rail_roles.spice")
        assert result.returncode == 0, result.stderr


def test_rules_refuse_netlist_without_rail_source(good):
    for rule in ("centroid", "guard_ring"):
        result = run(rule, good, "--netlist", CASES / "pa_cell_stack3_roles.spice")
        assert result.returncode == 1
        assert "'loop': 4} by role" in result.stderr


def test_rail_source_pairs_committed(good):
    """The rail source's npn13G2 are taken for loop devices: a pair a level on its own tail, the pairs
    sharing REF, and all of them above the halves' rows."""
    found = npn_array.load(str(good)).devices
    loops = [device for device in found if device.role == "loop"]
    assert len(loops) == 2 * (DESIGN.pa_cell.stack - 1)

    tails = {}
    for device in loops:
        tails.setdefault(device.emitter, []).append(device)
    assert sorted(len(pair) for pair in tails.values()) == [2] * (DESIGN.pa_cell.stack - 1)
    shared = set.intersection(*({device.base for device in pair} for pair in tails.values()))
    assert len(shared) == 1

    top = max(device.box.top for device in found if device.role in npn_array.HALVES)
    assert all(device.box.bottom > top for device in loops)


def test_centroid_mirrored(mirrored):
    result = run("centroid", mirrored)
    assert result.returncode == 0, result.stderr
    dx = figures(result.stdout)["centroid_dx_um"]

    # centre slot half width, gap, half a device, then 1.5 device pitches to the P centroid
    assert dx == pytest.approx(4.85 + 0.5 + 11.675 + 1.5 * 23.85, abs=0.01)
    assert dx > goal("centroid_dx")


# CORE

@pytest.mark.parametrize("cell, ports", [("pa_cell", MAIN_PORTS), ("aux_cell", AUX_PORTS)])
def test_core_committed(core, cell, ports):
    devices = sum(expected_roles(getattr(DESIGN, cell)).values())
    result = run("centroid", core, "--cell", cell, "--ports", ports)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["centroid_dx_um"] <= goal("centroid_dx")
    assert values["centroid_dy_um"] <= goal("centroid_dy")

    result = run("guard_ring", "--check", core, "--cell", cell, "--ports", ports)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ring_guarded_devices"] == devices


def test_core_aux_ring_cut(core, tmp_path):
    path = derive(core, tmp_path / "open.gds", lambda layout, top: cut_ring(layout, top, "aux_cell"))
    aux = run("guard_ring", "--check", path, "--cell", "aux_cell", "--ports", AUX_PORTS)
    assert aux.returncode == 1
    assert figures(aux.stdout)["ring_unguarded_devices"] == sum(expected_roles(DESIGN.aux_cell).values())
    main = run("guard_ring", "--check", path, "--cell", "pa_cell", "--ports", MAIN_PORTS)
    assert main.returncode == 0, main.stderr


# BOUNDS

@pytest.mark.parametrize("margin", [0.01, -0.01], ids=["past", "inside"])
def test_reference_moved_in_x(good, tmp_path, margin):
    bound = goal("centroid_dx")
    path = derive(good, tmp_path / "moved.gds", move_reference(good, bound + margin))
    result = run("centroid", path)
    assert result.returncode == 0, result.stderr
    dx = figures(result.stdout)["centroid_dx_um"]
    assert dx == pytest.approx(bound + margin, abs=1e-3)
    assert (dx > bound) == (margin > 0)


# Moving instances in the GDS leaves their bars off the via stacks, so the y bound is checked on
# synthetic device lists instead.

def device(role, x, y=0.0):
    return npn_array.Device(npn_array.DEVICE, db.DBox(x - 1.0, y - 1.0, x + 1.0, y + 1.0), role=role)


def row(y, p_shift=(0.0, 0.0), n_shift=(0.0, 0.0)):
    """A PNNP row about x = 0 whose halves are shifted by (dx, dy)."""
    return ([device("P", x + p_shift[0], y + p_shift[1]) for x in (-30.0, 30.0)]
            + [device("N", x + n_shift[0], y + n_shift[1]) for x in (-10.0, 10.0)])


REFERENCE = device("reference", 0.0)


def test_offsets_inside_y_bound():
    bound = goal("centroid_dy")
    _, dy = centroid.offsets([REFERENCE, *row(0.0, n_shift=(0.0, 2 * (bound - 0.01)))])
    assert dy == pytest.approx(bound - 0.01)
    assert dy <= bound


def test_offsets_past_y_bound():
    bound = goal("centroid_dy")
    _, dy = centroid.offsets([REFERENCE, *row(0.0, n_shift=(0.0, 2 * (bound + 0.01)))])
    assert dy == pytest.approx(bound + 0.01)
    assert dy > bound


# UNEQUAL OFFSETS

@pytest.mark.parametrize("p_dx, n_dx", [(0.3, 0.7), (0.7, 0.3)])
def test_offsets_halves_in_either_order(p_dx, n_dx):
    dx, dy = centroid.offsets([REFERENCE, *row(0.0, (p_dx, 0.0), (n_dx, 0.0))])
    assert dx == pytest.approx(0.7)
    assert dy == pytest.approx(0.0)


@pytest.mark.parametrize("lower_first", [True, False])
def test_offsets_rows_in_either_order(lower_first):
    mild = row(0.0 if lower_first else 11.2, (0.3, 0.0), (0.1, 0.2))
    worse = row(11.2 if lower_first else 0.0, (0.1, 0.0), (0.7, 0.6))
    dx, dy = centroid.offsets([REFERENCE, *mild, *worse])
    assert dx == pytest.approx(0.7)
    assert dy == pytest.approx(0.3)


@pytest.mark.parametrize("worst", [0, 1, 2], ids=["lower", "middle", "upper"])
def test_offsets_worst_of_three_rows(worst):
    shifts = [((0.2, 0.0), (0.1, 0.1)), ((0.1, 0.0), (0.3, 0.2)), ((0.25, 0.0), (0.05, 0.0))]
    shifts[worst] = ((0.1, 0.0), (0.9, 0.8))
    rows_given = [row(level * 11.2, *shift) for level, shift in enumerate(shifts)]
    dx, dy = centroid.offsets([REFERENCE] + [member for given in rows_given for member in given])
    assert dx == pytest.approx(0.9)
    assert dy == pytest.approx(0.4)


# BAD INPUT
# Each case gives the command-line arguments and a piece of the message expected. The cases on the
# small pair run without KLayout.

def bad_small(case, tmp_path):
    pair = write_small_pair(tmp_path / "pair.gds")
    if case == "ports_without_list":
        return [pair, "--ports"], "--ports needs a list"
    if case == "ports_no_colon":
        return [pair, "--ports", "INP=P,INN:N"], "'INP=P' is not LABEL:P or LABEL:N"
    if case == "ports_bad_role":
        return [pair, "--ports", "INP:P,INN:Q"], "'INN:Q' is not LABEL:P or LABEL:N"
    if case == "ports_empty_item":
        return [pair, "--ports", "INP:P,,INN:N"], "'' is not LABEL:P or LABEL:N"
    if case == "ports_one_half":
        return [pair, "--ports", "INP:P,OUTP:P"], "names no label of the N half"
    if case == "ports_twice":
        return [pair, "--ports", "INP:P,INP:N"], "INP is given twice"
    if case == "ports_ground":
        return [pair, "--ports", "GND:P,INN:N"], "GND is the ground"
    if case == "ports_unlabelled":
        return [pair, "--ports", "MINP:P,MINN:N"], "reaches MINP"
    if case == "cell_unknown":
        return [write_small_core(tmp_path / "core.gds"), "--cell", "nocell"], "holds no instance of a cell named nocell"
    if case == "cell_without_name":
        return [pair, "--cell"], "--cell needs a cell name"
    if case == "cell_twice":
        return [pair, "--cell", "pa_cell", "--cell", "pa_cell"], "--cell is given twice"
    if case == "gds_missing":
        return [tmp_path / "absent.gds", "--cell", "pa_cell"], "no such GDS file"
    raise ValueError(case)


SMALL_BAD_INPUTS = ["ports_without_list", "ports_no_colon", "ports_bad_role", "ports_empty_item", "ports_one_half",
                    "ports_twice", "ports_ground", "ports_unlabelled", "cell_unknown", "cell_without_name",
                    "cell_twice", "gds_missing"]


@pytest.mark.parametrize("case", SMALL_BAD_INPUTS)
@pytest.mark.parametrize("rule", ["centroid", "guard_ring"])
def test_bad_small_input(tmp_path, rule, case):
    arguments, message = bad_small(case, tmp_path)
    result = run(rule, *arguments)
    assert result.returncode != 0
    assert result.stderr.startswith(f"{rule}: "), result.stderr
    assert message in result.stderr
    assert figures(result.stdout) == {}


def bad_input(case, good, tmp_path):
    if case == "gds_missing":
        return [tmp_path / "absent.gds"], "no such GDS file"
    if case == "gds_garbage":
        path = tmp_path / "garbage.gds"
        path.write_bytes(bytes(range(256)) * 8)
        return [path], "cannot read the GDS"
    if case == "no_devices":
        return [derive(good, tmp_path / "bare.gds", delete_devices)], "holds no npn13G2"
    if case == "no_labels":
        return [derive(good, tmp_path / "unlabelled.gds", delete_texts())], "reaches INP or OUTP"
    if case == "no_n_half":
        return [derive(good, tmp_path / "half.gds", delete_texts({"INN", "OUTN"}))], "reaches INN or OUTN"
    if case == "netlist_one_short":
        return [good, "--netlist", CASES / "pa_cell_one_short.spice"], "by role"
    if case == "netlist_empty":
        return [good, "--netlist", CASES / "pa_cell_empty.spice"], "no npn13G2 in the extracted netlist"
    if case == "netlist_garbled":
        return [good, "--netlist", CASES / "pa_cell_garbled.spice"], "the extracted netlist is not text"
    if case == "netlist_missing":
        return [good, "--netlist", tmp_path / "absent.spice"], "cannot read the extracted netlist"
    if case == "netlist_short_line":
        return [good, "--netlist", CASES / "pa_cell_npn_short.spice"], "cannot read the npn13G2 line 'X101"
    if case == "no_arguments":
        return [], "usage:"
    if case == "netlist_without_file":
        return [good, "--netlist"], "--netlist needs a file"
    raise ValueError(case)


BAD_INPUTS = ["gds_missing", "gds_garbage", "no_devices", "no_labels", "no_n_half", "netlist_one_short",
              "netlist_empty", "netlist_garbled", "netlist_missing", "netlist_short_line", "no_arguments",
              "netlist_without_file"]


@pytest.mark.parametrize("case", BAD_INPUTS)
@pytest.mark.parametrize("rule", ["centroid", "guard_ring"])
def test_bad_input(good, tmp_path, rule, case):
    arguments, message = bad_input(case, good, tmp_path)
    result = run(rule, *arguments)
    assert result.returncode != 0
    assert result.stderr.startswith(f"{rule}: "), result.stderr
    assert message in result.stderr
    assert figures(result.stdout) == {}


# GUARD RING

def test_ring_absent(good, tmp_path):
    path = derive(good, tmp_path / "no_ring.gds", clear_activ)
    result = run("guard_ring", path)
    assert figures(result.stdout)["ring_unguarded_devices"] == DEVICES
    assert "no closed, contacted ptap ring" in result.stderr
    assert run("guard_ring", "--check", path).returncode == 1


def test_ring_gap(good, tmp_path):
    path = derive(good, tmp_path / "gap.gds", cut_ring)
    result = run("guard_ring", path)
    assert figures(result.stdout)["ring_unguarded_devices"] == DEVICES
    assert run("guard_ring", "--check", path).returncode == 1


@pytest.mark.parametrize("columns, closed", [(3, False), (2, True)], ids=["longer", "shorter"])
def test_contact_reach(good, tmp_path, columns, closed):
    gaps = []
    path = derive(good, tmp_path / "sparse.gds", clear_contacts(columns, gaps))
    reach = 2 * guard_ring.CONTACT_REACH_UM
    assert (gaps[0] < reach) == closed, f"uncontacted stretch of {gaps[0]:.2f} um"

    result = run("guard_ring", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ring_unguarded_devices"] == (0 if closed else DEVICES)


# NETLIST ROLES

@pytest.mark.parametrize("case, roles", [("pa_cell_roles.spice", {"P": 8, "N": 8, "reference": 1, "dummy": 4}),
                                         ("pa_cell_stack3_roles.spice", {"P": 12, "N": 12, "reference": 1, "dummy": 6}),
                                         ("pa_cell_stack3_rail_roles.spice", expected_roles(DESIGN.pa_cell)),
                                         ("stack3_pair_roles.spice", SMALL_ROLES)])
def test_netlist_roles(case, roles):
    assert npn_array.netlist_roles(CASES / case) == roles


@pytest.mark.parametrize("node, net", [("INP__label3xt12", "INP"), ("INP__3", "INP"), ("emitter", "EMITTER"),
                                       ("emitter__", "EMITTER__"), ("emitter____a_310_n45t1", "EMITTER__"),
                                       ("base2p__w_2277_1746t0", "BASE2P")])
def test_net_pieces(node, net):
    assert npn_array.net_name(node) == net


# LEFTOVER DEVICES

def listed(collector, base, emitter, name="subject"):
    return npn_array.Device(name, db.DBox(), collector=collector, base=base, emitter=emitter)


NET_LABELS = {"inp": {"INP"}, "inn": {"INN"}, "gnd": {"GND"}}


def halves():
    return [listed("midp", "inp", "gnd", "lower P"), listed("midn", "inn", "gnd", "lower N")]


@pytest.mark.parametrize("nets, role", [(("vref", "vref", "gnd"), "reference"),
                                        (("gate2", "ref", "tail2"), "reference"),
                                        (("mirror2", "sense2", "gnd"), "reference"),
                                        (("vref", "vref", "tail"), "reference")],
                         ids=["diode_to_ground", "pair_device_alone", "not_a_diode", "diode_off_ground"])
def test_leftover_role(nets, role):
    """A device left over alone counts toward the one reference, whatever it is, so that a stray fails."""
    found = npn_array.assign([*halves(), listed(*nets)], npn_array.PORTS, NET_LABELS)
    assert [device.role for device in found] == ["P", "N", role]


@pytest.mark.parametrize("pair, roles", [
    ((("gate2", "ref", "tail2"), ("mirror2", "sense2", "tail2")), ["loop", "loop"]),
    ((("gate2", "ref", "tail2"), ("mirror2", "ref", "tail2")), ["reference", "reference"]),
    ((("gate2", "ref", "tail2"), ("sense2", "sense2", "tail2")), ["reference", "reference"]),
    ((("gate2", "ref", "tail2"), ("mirror2", "sense2", "tail3")), ["reference", "reference"])],
    ids=["pair", "same_base", "one_diode", "tails_apart"])
def test_loop_pair(pair, roles):
    """Two devices on a tail of their own, with different bases and neither a diode, are a loop's pair."""
    found = npn_array.assign([*halves(), *(listed(*nets) for nets in pair)], npn_array.PORTS, NET_LABELS)
    assert [device.role for device in found] == ["P", "N", *roles]


def test_loop_devices_beside_the_reference():
    found = [*halves(), listed("vref", "vref", "gnd"), listed("gate2", "ref", "tail2"),
             listed("mirror2", "sense2", "tail2")]
    npn_array.classify(found, npn_array.PORTS, NET_LABELS)
    assert npn_array.count(found) == {"P": 1, "N": 1, "reference": 1, "loop": 2}


@pytest.mark.parametrize("diodes", [[("vref", "vref", "gnd"), ("ref", "ref", "gnd")], []], ids=["two", "none"])
def test_one_reference_expected(diodes):
    found = [*halves(), listed("gate2", "ref", "tail2"), listed("mirror2", "sense2", "tail2"),
             *(listed(*nets) for nets in diodes)]
    with pytest.raises(npn_array.RuleError, match=f"{len(diodes)} npn13G2 reach neither a half nor GND, "
                                                  "one reference expected"):
        npn_array.classify(found, npn_array.PORTS, NET_LABELS)
