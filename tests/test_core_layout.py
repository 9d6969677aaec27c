import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from doherty import transformer
from test_layout import finish, start

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rules"))
import wide_space  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILT = ROOT / "build" / "gds"
DESIGN = ROOT / "design" / "doherty28.toml"
SCRIPT = "layout/doherty28_core.py"
CORE = "doherty28_core"
COILS = {"pa_cell": "tf1", "aux_cell": "tf2"}
COIL_GAP = 20.0             # um between the two coils' footprints
CELL_GAP = 5.0              # um between the two cells' outlines
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
SUPPLY_LAYERS = (50, 67)    # Metal4 and Metal5
STRAP_WIDTH = 4.6           # um of Metal5 over each VDD leg
LABEL_DATATYPE = 25


def built(name):
    path = BUILT / name
    if not path.is_file():
        pytest.fail(f"{path} is not built ('make layout' builds it)")
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def drawn_width(path):
    layout = read(path)
    return layout.top_cell().dbbox().width()


def placements(path):
    """{child name: [placed outline]} of the core's top cell."""
    layout = read(path)
    top = layout.cell(CORE)
    found = {}
    for instance in top.each_inst():
        found.setdefault(instance.cell.name, []).append(instance.cell.dbbox().transformed(instance.dcplx_trans))
    return found


def centre_distance(path):
    placed = placements(path)
    return placed["aux_cell"][0].center().x - placed["pa_cell"][0].center().x


def config_ports():
    config = tomllib.loads((ROOT / "signoff" / "doherty28.toml").read_text())
    for cell in config.get("cell", []):
        if cell.get("name") == CORE:
            return cell["ports"].split()
    pytest.fail(f"signoff/doherty28.toml has no [[cell]] {CORE}")


def design_with(text, **diameters):
    """The design text with the given coils' diameters changed."""
    for coil, diameter in diameters.items():
        head, tail = text.split(f"[transformer.{coil}]\n", 1)
        tail, count = re.subn(r"^diameter = \S+", f"diameter = {diameter}", tail, count=1, flags=re.M)
        assert count == 1
        text = f"{head}[transformer.{coil}]\n{tail}"
    return text


def coil_width(design, coil):
    geometry = transformer.load(design)[coil].geometry
    return geometry.diameter + geometry.lead + geometry.tap_lead


def label_points(cell, layout, text, layer=50):
    """Points of one label text on a metal layer, in the cell's own coordinates."""
    index = layout.layer(layer, LABEL_DATATYPE)
    return [shape.dtext.position() for shape in cell.shapes(index).each(db.Shapes.STexts)
            if shape.text_string == text]


def supply_ends(layout):
    """The core's VDD label and each child's own VDD label, as placed in the core."""
    top = layout.cell(CORE)
    [pin] = label_points(top, layout, "VDD")
    ends = {}
    for instance in top.each_inst():
        [point] = label_points(instance.cell, layout, "VDD")
        ends[instance.cell.name] = instance.dcplx_trans * point
    return pin, ends


def supply_piece(layout, layer, point):
    """The merged top-level metal of one layer under a point."""
    top = layout.cell(CORE)
    metal = db.Region(top.shapes(layout.layer(layer, 0))).merged()
    spot = db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))
    pieces = [polygon for polygon in metal.each() if polygon.inside(spot)]
    assert len(pieces) == 1, f"{len(pieces)} pieces of layer {layer} under ({point.x}, {point.y})"
    return pieces[0]


def assert_supply_joined(layout):
    pin, ends = supply_ends(layout)
    for layer in SUPPLY_LAYERS:
        piece = supply_piece(layout, layer, pin)
        for name, end in ends.items():
            spot = db.Point(round(end.x / layout.dbu), round(end.y / layout.dbu))
            assert piece.inside(spot), f"layer {layer} does not carry VDD from the pin to {name}"


# BUILT CORE

@pytest.fixture(scope="module")
def core():
    return read(built(f"{CORE}.gds"))


def test_one_top_cell(core):
    assert [cell.name for cell in core.top_cells()] == [CORE]


def test_space_beside_wide_lines(core):
    faults = wide_space.check(core, core.top_cell())
    assert faults == [], [fault.line(CORE) for fault in faults]


def test_children_placed_once(core):
    top = core.cell(CORE)
    assert Counter(instance.cell.name for instance in top.each_inst()) == {"pa_cell": 1, "aux_cell": 1}
    for name in COILS:
        assert [cell.name for cell in core.each_cell() if cell.name.split("$")[0] == name] == [name]


def test_coil_spacing():
    path = built(f"{CORE}.gds")
    widths = {coil: drawn_width(built(f"{coil}.gds")) for coil in COILS.values()}
    placed = placements(path)
    main, aux = placed["pa_cell"][0], placed["aux_cell"][0]
    assert aux.center().x - main.center().x >= max(widths.values()) + COIL_GAP - 1e-6
    assert aux.left - main.right >= CELL_GAP - 1e-6
    assert abs(aux.center().y - main.center().y) < 0.01


def test_loop_rows_face_the_gap(core):
    top = core.cell(CORE)
    _, ends = supply_ends(core)
    placed = placements(built(f"{CORE}.gds"))
    main, aux = placed["pa_cell"][0], placed["aux_cell"][0]
    mirrored = {instance.cell.name: instance.dcplx_trans.is_mirror() for instance in top.each_inst()}
    assert mirrored == {"pa_cell": False, "aux_cell": True}
    assert main.right - ends["pa_cell"].x < main.width() / 2
    assert ends["aux_cell"].x - aux.left < aux.width() / 2


def test_supply_pin_in_gap(core):
    pin, _ = supply_ends(core)
    placed = placements(built(f"{CORE}.gds"))
    assert placed["pa_cell"][0].right < pin.x < placed["aux_cell"][0].left


def test_ports_labelled_once_on_metal(core):
    top = core.cell(CORE)
    labels = Counter()
    for index in core.layer_indexes():
        info = core.get_info(index)
        if info.datatype != LABEL_DATATYPE or info.layer not in METAL_LAYERS:
            continue
        metal = db.Region(top.shapes(core.layer(info.layer, 0)))
        for text in top.shapes(index).each(db.Shapes.STexts):
            point = text.text_pos
            assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), \
                f"{text.text_string} lies on no metal of the top cell"
            labels[text.text_string] += 1
    assert labels == Counter(config_ports())


# GENERATOR RUNS
# Every run starts at once, because each KLayout start-up costs seconds.

def children(**given):
    paths = {"main": built("pa_cell.gds"), "aux": built("aux_cell.gds")}
    return {**paths, **given}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    scratch = tmp_path_factory.mktemp("inputs")
    truncated = scratch / "pa_cell_truncated.gds"
    whole = built("pa_cell.gds").read_bytes()
    truncated.write_bytes(whole[:len(whole) // 2])
    unlabelled = scratch / "aux_cell_unlabelled.gds"
    layout = read(built("aux_cell.gds"))
    top = layout.cell("aux_cell")
    for index in layout.layer_indexes():
        for text in list(top.shapes(index).each(db.Shapes.STexts)):
            if text.text_string == "VBIAS":
                top.shapes(index).erase(text)
    layout.write(str(unlabelled))

    # a Metal4 strip of no net across the main cell, just inside its ring, in the way of the VDD route
    blocked = scratch / "pa_cell_blocked.gds"
    layout = read(built("pa_cell.gds"))
    top = layout.cell("pa_cell")
    outline = top.dbbox()
    top.shapes(layout.layer(50, 0)).insert(db.DBox(outline.right - 2.0, outline.bottom, outline.right - 1.5, outline.top))
    layout.write(str(blocked))

    # Metal5 on the strap's upper edge, and one grid step above it
    for case, gap in (("strap_blocked", 0.0), ("strap_clear", 0.005)):
        layout = read(built("pa_cell.gds"))
        top = layout.cell("pa_cell")
        outline = top.dbbox()
        [vdd] = label_points(top, layout, "VDD")
        edge = vdd.y + STRAP_WIDTH / 2 + gap
        top.shapes(layout.layer(67, 0)).insert(db.DBox(outline.right - 6.0, edge, outline.right - 4.0, edge + 0.5))
        layout.write(str(scratch / f"pa_cell_{case}.gds"))

    # the auxiliary cell's VDD label moved onto Metal3
    relabelled = scratch / "aux_cell_vdd_metal3.gds"
    layout = read(built("aux_cell.gds"))
    top = layout.cell("aux_cell")
    [vdd] = label_points(top, layout, "VDD")
    for text in list(top.shapes(layout.layer(50, LABEL_DATATYPE)).each(db.Shapes.STexts)):
        if text.text_string == "VDD":
            top.shapes(layout.layer(50, LABEL_DATATYPE)).erase(text)
    top.shapes(layout.layer(30, LABEL_DATATYPE)).insert(db.DText("VDD", db.DTrans(vdd.x, vdd.y)))
    layout.write(str(relabelled))

    # the main cell's outline 10 um deeper, which lifts its VDD line above the auxiliary cell's
    raised = scratch / "pa_cell_raised.gds"
    layout = read(built("pa_cell.gds"))
    top = layout.cell("pa_cell")
    outline = top.dbbox()
    centre = outline.center().x
    top.shapes(layout.layer(8, 0)).insert(db.DBox(centre - 0.5, outline.bottom - 10.0, centre + 0.5, outline.bottom - 9.0))
    layout.write(str(raised))

    text = DESIGN.read_text()
    designs = {}
    for case, diameters in {"tf1_wider": {"tf1": 300.0}, "tf2_wider": {"tf2": 300.0},
                            "coils_narrow": {"tf1": 150.0, "tf2": 150.0}}.items():
        designs[case] = scratch / f"{case}.toml"
        designs[case].write_text(design_with(text, **diameters))

    cases = {
        "missing": (DESIGN, children(main=scratch / "none.gds")),
        "garbled": (DESIGN, children(main=CASES / "core_child_garbled.txt")),
        "truncated": (DESIGN, children(main=truncated)),
        "swapped": (DESIGN, children(main=built("aux_cell.gds"))),
        "unlabelled": (DESIGN, children(aux=unlabelled)),
        "blocked": (DESIGN, children(main=blocked)),
        "strap_blocked": (DESIGN, children(main=scratch / "pa_cell_strap_blocked.gds")),
        "strap_clear": (DESIGN, children(main=scratch / "pa_cell_strap_clear.gds")),
        "vdd_metal3": (DESIGN, children(aux=relabelled)),
        "raised": (DESIGN, children(main=raised)),
        **{case: (design, children()) for case, design in designs.items()},
    }
    started = {}
    for case, (design, paths) in cases.items():
        directory = tmp_path_factory.mktemp(case)
        started[case] = (directory, design, start(design, directory / f"{CORE}.gds", SCRIPT, **paths))
    return {case: (directory, design, *finish(process)) for case, (directory, design, process) in started.items()}


BAD = {
    "missing": "none.gds: no such GDS file",
    "garbled": "core_child_garbled.txt: cannot read",
    "truncated": "pa_cell_truncated.gds: cannot read",
    "swapped": "where pa_cell alone was expected",
    "unlabelled": "aux_cell has no label on metal for VBIAS",
    "blocked": "the core's Metal4 for VDD would short to other metal in pa_cell",
    "strap_blocked": "the core's Metal5 for VDD would short to other metal in pa_cell",
    "vdd_metal3": "VDD is labelled on Metal3 in aux_cell, where Metal4 was expected",
}


@pytest.mark.parametrize("case", BAD)
def test_bad_child_fails_and_writes_nothing(runs, case):
    directory, _, code, stdout, stderr = runs[case]
    assert code != 0
    assert f"{CORE} layout: " in stderr
    assert BAD[case] in stderr
    assert list(directory.iterdir()) == []


@pytest.mark.parametrize("case", ["tf1_wider", "tf2_wider"])
def test_wider_coil_sets_spacing(runs, case):
    directory, design, code, stdout, stderr = runs[case]
    assert code == 0, stderr
    wider = max(coil_width(design, coil) for coil in COILS.values())
    assert wider == pytest.approx(300.0 + 10.0 + 15.0)
    assert centre_distance(directory / f"{CORE}.gds") == pytest.approx(wider + COIL_GAP, abs=0.006)
    assert "set by the coils" in stdout


def test_cells_set_spacing_under_narrow_coils(runs):
    directory, design, code, stdout, stderr = runs["coils_narrow"]
    assert code == 0, stderr
    placed = placements(directory / f"{CORE}.gds")
    main, aux = placed["pa_cell"][0], placed["aux_cell"][0]
    assert aux.center().x - main.center().x > max(coil_width(design, coil) for coil in COILS.values()) + COIL_GAP
    assert aux.left - main.right == pytest.approx(CELL_GAP, abs=0.006)
    assert "set by the cells" in stdout


def test_strap_clear_of_metal_builds(runs):
    directory, _, code, stdout, stderr = runs["strap_clear"]
    assert code == 0, stderr
    assert_supply_joined(read(directory / f"{CORE}.gds"))


def test_supply_joined_with_main_line_higher(runs):
    directory, _, code, stdout, stderr = runs["raised"]
    assert code == 0, stderr
    layout = read(directory / f"{CORE}.gds")
    _, ends = supply_ends(layout)
    assert ends["pa_cell"].y > ends["aux_cell"].y
    assert_supply_joined(layout)


def test_supply_joined_with_main_line_lower(core):
    _, ends = supply_ends(core)
    assert ends["pa_cell"].y < ends["aux_cell"].y
    assert_supply_joined(core)
