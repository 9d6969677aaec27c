import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from test_layout import finish, start

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "rules"))

import centroid  # noqa: E402
import guard_ring  # noqa: E402
import npn_array  # noqa: E402

DEVICES = 2 * 4 * 2 + 4 + 1     # levels x devices x halves, dummies, reference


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


# LAYOUTS
# Both generator runs are started together because each KLayout start-up costs seconds.

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("rules")
    designs = {"good": ROOT / "design" / "doherty28.toml", "mirrored": CASES / "design_mirrored.toml"}
    runs = {name: start(design, directory / f"{name}.gds") for name, design in designs.items()}
    for name, process in runs.items():
        code, _, stderr = finish(process)
        assert code == 0, f"{name}: {stderr}"
    return {name: directory / f"{name}.gds" for name in designs}


@pytest.fixture(scope="module")
def good(built):
    return built["good"]


@pytest.fixture(scope="module")
def mirrored(built):
    return built["mirrored"]


def derive(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


# LAYOUT CHANGES

def move_reference(source, dx):
    _, _, found = npn_array.load(str(source))
    [reference] = [device for device in found if device.role == "reference"]

    def change(layout, top):
        for instance in top.each_inst():
            if instance.cell.basic_name() == npn_array.DEVICE and instance.dbbox() == reference.box:
                instance.transform(db.DTrans(dx, 0))
    return change


def delete_devices(layout, top):
    for instance in [instance for instance in top.each_inst() if instance.cell.basic_name() == npn_array.DEVICE]:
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


def ring_sides(layout, top):
    """Outer and inner box of the ptap ring, taken as the outermost Activ of the top cell."""
    merged = db.Region(top.shapes(layout.layer(*guard_ring.ACTIV))).merged()
    ring = max(merged.each(), key=lambda polygon: polygon.bbox().area())
    assert ring.holes() == 1
    return ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()


def cut_ring(layout, top):
    outer, inner = ring_sides(layout, top)
    half = round(1.0 / layout.dbu)
    cut = db.Region(db.Box(outer.center().x - half, inner.top, outer.center().x + half, outer.top))
    for layer in (guard_ring.ACTIV, guard_ring.METAL1, guard_ring.CONT):
        shapes = top.shapes(layout.layer(*layer))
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

def test_centroid_committed(good):
    result = run("centroid", good)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["centroid_dx_um"] <= goal("centroid_dx")
    assert values["centroid_dy_um"] <= goal("centroid_dy")


def test_guard_ring_committed(good):
    result = run("guard_ring", "--check", good)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ring_unguarded_devices"] <= goal("ring_unguarded")
    assert values["ring_guarded_devices"] == DEVICES


def test_rules_accept_agreeing_netlist(good):
    for rule in ("centroid", "guard_ring"):
        result = run(rule, good, "--netlist", CASES / "pa_cell_roles.spice")
        assert result.returncode == 0, result.stderr


def test_centroid_mirrored(mirrored):
    result = run("centroid", mirrored)
    assert result.returncode == 0, result.stderr
    dx = figures(result.stdout)["centroid_dx_um"]

    # centre slot half width, gap, half a device, then 1.5 device pitches to the P centroid
    assert dx == pytest.approx(4.85 + 0.5 + 11.675 + 1.5 * 23.85, abs=0.01)
    assert dx > goal("centroid_dx")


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


# BAD INPUT
# Each case gives the command-line arguments and a piece of the message expected.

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
    if case == "no_arguments":
        return [], "usage:"
    if case == "netlist_without_file":
        return [good, "--netlist"], "--netlist needs a file"
    raise ValueError(case)


BAD_INPUTS = ["gds_missing", "gds_garbage", "no_devices", "no_labels", "no_n_half", "netlist_one_short",
              "netlist_empty", "netlist_garbled", "netlist_missing", "no_arguments", "netlist_without_file"]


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

def test_netlist_roles():
    counts = npn_array.netlist_roles(CASES / "pa_cell_roles.spice")
    assert counts == {"P": 8, "N": 8, "reference": 1, "dummy": 4}
