import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from doherty import transformer
from test_layout import finish, start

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


# BUILT CORE

@pytest.fixture(scope="module")
def core():
    return read(built(f"{CORE}.gds"))


def test_one_top_cell(core):
    assert [cell.name for cell in core.top_cells()] == [CORE]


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
    "blocked": "for VDD would short to other metal in pa_cell",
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
