import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from doherty import design as design_file

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rules"))
import wide_space  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design" / "doherty28.toml"
LABEL_DATATYPE = 25
GRID_NM = 5
PARALLEL = 4                # KLayout runs at a time

# metal of each port label (GDS layer number)
PORT_METALS = {"INP": 50, "INN": 67, "OUTP": 50, "OUTN": 67, "VCAS": 50, "VBIAS": 50, "VDD": 50, "GND": 8}

BAD = {
    "nx0": (CASES / "design_nx0.toml", "pa_cell", "pa_cell.hbt.nx = 0"),
    "nx11": (CASES / "design_nx11.toml", "pa_cell", "pa_cell.hbt.nx = 11"),
    "garbled": (CASES / "design_garbled.toml", "pa_cell", "not valid TOML"),
    "missing": (CASES / "absent.toml", "pa_cell", "design file not found"),
    "nx1": (CASES / "design_nx1.toml", "pa_cell", "pa_cell.hbt.nx = 1: the layout generator needs two stripes"),
    "nx1_aux": (CASES / "design_nx1.toml", "aux_cell", "aux_cell.hbt.nx = 1"),
    "cell": (DESIGN, "driver_cell", "no power cell named 'driver_cell'"),
    "cap2": (CASES / "layout_cap2_narrow.toml", "pa_cell", "the level 2 capacitor, 2.35 um wide, is too narrow"),
    "cap3": (CASES / "layout_cap3_narrow.toml", "aux_cell", "the level 3 capacitor, 2.35 um wide, is too narrow"),
}

GOOD = {
    "pa_cell": (DESIGN, "pa_cell"),
    "aux_cell": (DESIGN, "aux_cell"),
    "stack2": (CASES / "layout_stack2.toml", "pa_cell"),
    "caps_swapped": (CASES / "layout_caps_swapped.toml", "pa_cell"),
    "caps_least": (CASES / "layout_caps_least.toml", "aux_cell"),
}


def tools():
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    technology = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not technology.is_dir():
        pytest.fail(f"{technology} does not exist")
    return klayout, {**os.environ, "KLAYOUT_PATH": str(technology)}


def start(design, output, script="layout/pa_cell.py", **variables):
    klayout, environment = tools()
    # The kit's PCell library writes and deletes a file of fixed name in TMPDIR at start-up, so
    # KLayout runs started together each need a TMPDIR of their own.
    scratch = tempfile.mkdtemp(prefix="klayout-")
    given = [word for name, value in variables.items() for word in ("-rd", f"{name}={value}")]
    process = subprocess.Popen([klayout, "-zz", "-r", script, "-rd", f"design={design}", *given,
                                "-rd", f"output={output}"], cwd=ROOT, env={**environment, "TMPDIR": scratch},
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    process.scratch = scratch
    return process


def finish(process):
    try:
        stdout, stderr = process.communicate(timeout=300)
    finally:
        shutil.rmtree(process.scratch, ignore_errors=True)
    return process.returncode, stdout, stderr


def run_all(runs, directory):
    """Each run's folder, exit code, stdout and stderr, a few KLayout runs at a time."""
    results = {}
    names = list(runs)
    for first in range(0, len(names), PARALLEL):
        started = {}
        for name in names[first:first + PARALLEL]:
            design, cell = runs[name]
            folder = directory / name
            folder.mkdir()
            started[name] = (folder, start(design, folder / f"{cell}.gds", cell=cell))
        for name, (folder, process) in started.items():
            results[name] = (folder, *finish(process))
    return results


# RUNS

@pytest.fixture(scope="module")
def bad_runs(tmp_path_factory):
    return run_all({name: (design, cell) for name, (design, cell, _) in BAD.items()}, tmp_path_factory.mktemp("bad"))


@pytest.fixture(scope="module")
def good_runs(tmp_path_factory):
    results = run_all(GOOD, tmp_path_factory.mktemp("good"))
    for name, (_, code, _, stderr) in results.items():
        assert code == 0, f"{name}: {stderr}"
    return results


@pytest.fixture(scope="module")
def layouts(good_runs):
    loaded = {}
    for name, (folder, *_) in good_runs.items():
        layout = db.Layout()
        layout.read(str(folder / f"{GOOD[name][1]}.gds"))
        loaded[name] = layout
    return loaded


def power_cell(name):
    design, cell = GOOD[name]
    return getattr(design_file.load(design), cell)


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == LABEL_DATATYPE:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text_string, []).append(info.layer)
    return found


def instances(layout):
    """How many times each PCell is placed in the top cell."""
    counts = {}
    for instance in layout.top_cell().each_inst():
        name = instance.cell.basic_name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def test_tools_present():
    klayout, environment = tools()
    assert Path(environment["KLAYOUT_PATH"], "tech").is_dir()


# BAD DESIGNS

@pytest.mark.parametrize("name", BAD)
def test_bad_design_exits_with_message(bad_runs, name):
    folder, code, stdout, stderr = bad_runs[name]
    _, cell, message = BAD[name]
    assert code != 0
    assert f"{cell} layout:" in stderr
    assert message in stderr


@pytest.mark.parametrize("name", BAD)
def test_bad_design_writes_no_gds(bad_runs, name):
    assert list(bad_runs[name][0].iterdir()) == []


# DRAWN CELLS

@pytest.mark.parametrize("name", GOOD)
def test_run_leaves_only_gds(good_runs, name):
    folder = good_runs[name][0]
    assert [path.name for path in folder.iterdir()] == [f"{GOOD[name][1]}.gds"]


@pytest.mark.parametrize("name", GOOD)
def test_top_cell_is_named_after_the_cell(layouts, name):
    assert [cell.name for cell in layouts[name].top_cells()] == [GOOD[name][1]]


@pytest.mark.parametrize("name", GOOD)
def test_port_labels_on_their_metals(layouts, name):
    cell = power_cell(name)
    expected = {port: [PORT_METALS[port]] for port in
                ["INP", "INN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "GND"]}
    assert labels(layouts[name]) == expected


@pytest.mark.parametrize("name", GOOD)
def test_device_counts(layouts, name):
    cell = power_cell(name)
    upper = cell.stack - 1
    offset = 2 if cell.offset else 0
    grounds = sum(cell.rail_source.ground(level) is not None for level in range(2, cell.stack + 1))
    # the rail source: a pair, two sense resistors, a tail, a bleed and three capacitors a level, the
    # reference divider and its two capacitors, and a sense ground where the level's target lies over REF
    assert instances(layouts[name]) == {
        "npn13G2": cell.stack * (2 * cell.devices + 2) + 1 + 2 * upper,
        "rppd": 2 * upper + 3 + offset + 2 + 4 * upper + grounds,
        "cmim": 2 * upper + 3 + 2 + 3 * upper,
        "nmos": 2,
        "pmos": 3 + 3 * upper,
    }


@pytest.mark.parametrize("name", GOOD)
def test_one_row_per_level(layouts, name):
    layout = layouts[name]
    rows = {}
    for instance in layout.top_cell().each_inst():
        if instance.cell.basic_name() == "npn13G2":
            y = round(instance.dcplx_trans.disp.y, 3)
            rows[y] = rows.get(y, 0) + 1
    cell = power_cell(name)
    # a row a level, and the rail source's pairs in a row of their own above them
    assert len(rows) == cell.stack + 1
    assert rows[max(rows)] == 2 * (cell.stack - 1)


@pytest.mark.parametrize("name", GOOD)
def test_contacts_on_grid(layouts, name):
    layout = layouts[name]
    contacts = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(6, 0)))
    assert not contacts.is_empty()
    for box in contacts.each():
        box = box.bbox()
        assert all(value % GRID_NM == 0 for value in (box.left, box.bottom, box.right, box.top)), box


@pytest.mark.parametrize("name", GOOD)
def test_ring_is_the_outline(layouts, name):
    # only the ring's own p implant reaches past its active area
    layout = layouts[name]
    top = layout.top_cell()
    ring = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox()
    implant = layout.layer(14, 0)
    for index in layout.layer_indexes():
        drawn = db.Region(top.begin_shapes_rec(index)).bbox()
        if index != implant and not drawn.empty():
            assert drawn.inside(ring), layout.get_info(index)
    assert top.bbox() == ring.enlarged(100, 100)


@pytest.mark.parametrize("name", GOOD)
def test_space_beside_wide_lines(layouts, name):
    layout = layouts[name]
    faults = wide_space.check(layout, layout.top_cell())
    assert faults == [], [fault.line(name) for fault in faults]


def text_at(layout, port):
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_DATATYPE:
            for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
                if shape.text_string == port:
                    return shape.dtext.x, shape.dtext.y
    return None


def test_both_cells_share_the_buses(layouts):
    # the buses span both halves, so their ports sit alike whatever the column order
    assert labels(layouts["pa_cell"]) == labels(layouts["aux_cell"])
    for port in ("INP", "INN", "OUTP", "OUTN", "VCAS2", "VCAS3", "VBIAS", "VDD"):
        assert text_at(layouts["pa_cell"], port) == text_at(layouts["aux_cell"], port)
