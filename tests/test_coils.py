from pathlib import Path

import klayout.db as db
import pytest

from doherty import coil_schematic, transformer
from test_layout import finish, start as layout_run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design" / "doherty28.toml"
ENTRIES = transformer.load(DESIGN)
LAYER = {"TopMetal1": 126, "TopMetal2": 134, "TopVia2": 133, "IND": 27}
TEXT_DATATYPE = 25

# design file, transformer, words the error must hold
BAD = {
    "width": (CASES / "coil_width1.toml", "tf1", "width = 1.0"),
    "missing": (CASES / "coil_no_diameter.toml", "tf1", "missing entry 'diameter'"),
    "garbled": (CASES / "design_garbled.toml", "tf1", "cannot read"),
    "unknown": (DESIGN, "tf3", "no transformer 'tf3'"),
}


def start(design, name, output):
    return layout_run(design, output, "layout/transformer.py", name=name)


# RUNS
# Every run starts at once, because each KLayout start-up costs seconds.

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    started = {}
    for name in ENTRIES:
        directory = tmp_path_factory.mktemp(name)
        started[name] = (directory, start(DESIGN, name, directory / f"{name}.gds"))
    for case, (design, name, _) in BAD.items():
        directory = tmp_path_factory.mktemp(f"bad_{case}")
        started[f"bad_{case}"] = (directory, start(design, name, directory / f"{name}.gds"))
    return {key: (directory, *finish(process)) for key, (directory, process) in started.items()}


def read(runs, name):
    directory, code, stdout, stderr = runs[name]
    assert code == 0, stderr
    assert list(directory.iterdir()) == [directory / f"{name}.gds"]
    layout = db.Layout()
    layout.read(str(directory / f"{name}.gds"))
    return layout


def region(layout, layer):
    return db.Region(layout.top_cell().shapes(layout.layer(layer, 0)))


def labels(layout):
    """{text: (layer, x, y)} of the top cell's labels, in nm."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE:
            continue
        for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
            assert shape.text_string not in found, f"{shape.text_string} is labelled twice"
            found[shape.text_string] = (info.layer, shape.text.x, shape.text.y)
    return found


def expected_labels(geometry):
    """{port: (label layer, sign of x, sign of y)}. Primary ports leave on +x, secondary ports on -x,
    taps on the opposite side at y = 0. An interleaved secondary leaves on TopMetal1."""
    secondary = "TopMetal1" if geometry.arrangement == "interleaved" else geometry.winding("secondary")[0]
    primary = LAYER[geometry.winding("primary")[0]]
    wanted = {"P1": (primary, 1, 1), "P2": (primary, 1, -1),
              "S1": (LAYER[secondary], -1, -1), "S2": (LAYER[secondary], -1, 1)}
    if geometry.primary_tap:
        wanted["PT"] = (primary, -1, 0)
    if geometry.secondary_tap:
        wanted["ST"] = (LAYER[secondary], 1, 0)
    return wanted


def sign(value):
    return (value > 0) - (value < 0)


# DESIGN COILS

@pytest.mark.parametrize("name", ENTRIES)
def test_one_top_cell(runs, name):
    layout = read(runs, name)
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", ENTRIES)
def test_labels_on_their_metal(runs, name):
    layout = read(runs, name)
    found = labels(layout)
    wanted = expected_labels(ENTRIES[name].geometry)
    assert sorted(found) == sorted(wanted)
    for port, (layer, x_sign, y_sign) in wanted.items():
        number, x, y = found[port]
        assert number == layer, f"{port} is on layer {number}"
        assert (sign(x), sign(y)) == (x_sign, y_sign), f"{port} at ({x}, {y}) nm"
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        assert not region(layout, layer).interacting(spot).is_empty(), f"{port} is off its metal"


@pytest.mark.parametrize("name", ENTRIES)
def test_outline(runs, name):
    layout = read(runs, name)
    geometry = ENTRIES[name].geometry
    metal = region(layout, LAYER["TopMetal1"]) + region(layout, LAYER["TopMetal2"])
    assert (metal - region(layout, LAYER["IND"])).is_empty()
    assert region(layout, LAYER["TopMetal2"]).bbox().height() == round(geometry.diameter * 1000)
    for polygon in metal.each():
        assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


@pytest.mark.parametrize("name", ENTRIES)
def test_vias_only_where_a_winding_drops(runs, name):
    cuts = region(read(runs, name), LAYER["TopVia2"])
    assert cuts.is_empty() == (ENTRIES[name].geometry.arrangement == "stacked")

    # the model's cut count at each dropped lead and tap
    secondary = transformer.Model(ENTRIES[name].geometry).secondary
    drops = 2 + ENTRIES[name].geometry.secondary_tap if secondary.cuts else 0
    assert cuts.count() == drops * secondary.cuts


# REFUSED INPUTS

@pytest.mark.parametrize("case", BAD)
def test_refused_input_writes_nothing(runs, case):
    directory, code, stdout, stderr = runs[f"bad_{case}"]
    assert code != 0
    assert "transformer layout:" in stderr
    assert BAD[case][2] in stderr
    assert list(directory.iterdir()) == []


# SCHEMATIC

def test_schematic_ports_and_windings():
    text = coil_schematic.coil(ENTRIES["interstage"].geometry)
    lines = text.splitlines()
    assert lines[0] == ".subckt interstage P1 P2 PT S1 S2 ST"
    nodes = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("L")}
    assert nodes == {"Lpa": ["P1", "PT"], "Lpb": ["PT", "P2"], "Lsa": ["S1", "ST"], "Lsb": ["ST", "S2"]}


def test_schematic_untapped_middle_is_inner():
    text = coil_schematic.coil(ENTRIES["splitter"].geometry)
    assert text.splitlines()[0] == ".subckt splitter P1 P2 S1 S2"
    assert "Lpa P1 PM " in text and "Lsb SM S2 " in text


def test_schematic_refuses_bad_design(tmp_path, capsys):
    output = tmp_path / "coils.spice"
    assert coil_schematic.main(["--design", str(CASES / "coil_width1.toml"), "--out", str(output)]) == 1
    assert "width = 1.0" in capsys.readouterr().err
    assert not output.exists()
