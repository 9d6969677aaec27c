import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))

import winding  # noqa: E402
from doherty import transformer  # noqa: E402
from test_layout import finish, start  # noqa: E402
from test_rules import figures  # noqa: E402

TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TOPVIA2 = (133, 0)
IND = (27, 0)
LABEL_DATATYPE = 25
DBU = 0.001
DESIGN = ROOT / "design" / "doherty28.toml"
VIA = 0.9

# shaped like the interstage (stacked, both taps) and the balun (interleaved, secondary tap)
STACKED = dict(arrangement="stacked", diameter=141.98, width=10.5, spacing=2.0, lead=10.0, tap_lead=15.0,
               primary_tap=True, secondary_tap=True)
INTERLEAVED = dict(arrangement="interleaved", diameter=140.21, width=6.5, spacing=2.0, lead=10.0, tap_lead=15.0,
                   primary_tap=False, secondary_tap=True)


def run(*arguments):
    return subprocess.run([sys.executable, "rules/winding.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# DRAWN COILS
# The drawing follows the coil generator: octagonal rings with flats on the axes about the origin,
# the primary open on +x and the secondary on -x, taps from the middle of the far flat.

def octagon(flat):
    radius = flat / 2 / math.cos(math.pi / 8)
    angles = [math.pi / 8 + index * math.pi / 4 for index in range(8)]
    return db.Region(db.DPolygon([db.DPoint(radius * math.cos(angle), radius * math.sin(angle))
                                  for angle in angles]).to_itype(DBU))


def box(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))


def vias(left, bottom, right, top):
    """A column of TopVia2 cuts down the middle of an overlap."""
    cuts = db.Region()
    x = (left + right) / 2
    count = int((top - bottom - 1.0) // (2 * VIA))
    for index in range(count):
        y = (bottom + top) / 2 + (index - (count - 1) / 2) * 2 * VIA
        cuts += box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    return cuts


class Coil:
    def __init__(self, arrangement, diameter, width, spacing, lead, tap_lead, primary_tap, secondary_tap,
                 primary_shift=0.0, secondary_shift=0.0):
        self.shapes = {layer: db.Region() for layer in (TOPMETAL1, TOPMETAL2, TOPVIA2, IND)}
        self.texts = []
        self.diameter, self.width, self.spacing = diameter, width, spacing
        inner = diameter if arrangement == "stacked" else diameter - 2 * (width + spacing)
        self.inner = inner
        outer_end = diameter / 2 + lead
        secondary = TOPMETAL1 if arrangement == "stacked" else TOPMETAL2

        # primary
        self.ring(TOPMETAL2, diameter, +1)
        for name, sign in (("P1", 1), ("P2", -1)):
            self.lead(TOPMETAL2, name, diameter / 2 - width, outer_end, sign * (spacing + width) / 2)
        if primary_tap:
            self.lead(TOPMETAL2, "PT", -diameter / 2 + width, -diameter / 2 - tap_lead, primary_shift)

        # secondary
        self.ring(secondary, inner, -1)
        for name, sign in (("S1", -1), ("S2", 1)):
            middle = sign * (spacing + width) / 2
            if secondary == TOPMETAL1:
                self.lead(TOPMETAL1, name, -inner / 2 + width, -outer_end, middle)
            else:
                self.under(name, -inner / 2 + width, -inner / 2, -outer_end, middle)
        if secondary_tap:
            end = diameter / 2 + tap_lead
            if secondary == TOPMETAL1:
                self.lead(TOPMETAL1, "ST", inner / 2 - width, end, secondary_shift)
            else:
                self.under("ST", inner / 2 - width, inner / 2, end, secondary_shift)

        reach = diameter / 2 + max(lead, tap_lead) + 5
        self.shapes[IND] += box(-reach, -diameter / 2 - 5, reach, diameter / 2 + 5)

    def ring(self, layer, flat, side):
        gap = box(flat / 2 - self.width - 1, -self.spacing / 2, flat / 2 + 1, self.spacing / 2)
        gap.transform(db.Trans(db.Trans.M90) if side < 0 else db.Trans())
        self.shapes[layer] += (octagon(flat) - octagon(flat - 2 * self.width)) - gap

    def lead(self, layer, name, start, end, middle):
        half = self.width / 2
        self.shapes[layer] += box(min(start, end), middle - half, max(start, end), middle + half)
        inward = 1.0 if end > start else -1.0
        self.texts.append((name, (layer[0], LABEL_DATATYPE), db.DPoint(end - inward, middle)))

    def under(self, name, start, flat_edge, end, middle):
        """An inner lead that drops to TopMetal1 on its own ring and runs out under the outer one."""
        half = self.width / 2
        self.lead(TOPMETAL1, name, start, end, middle)
        self.shapes[TOPVIA2] += vias(min(start, flat_edge), middle - half, max(start, flat_edge), middle + half)

    def write(self, path):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell("coil")
        for (number, datatype), region in self.shapes.items():
            top.shapes(layout.layer(number, datatype)).insert(region.merged())
        for name, (number, datatype), point in self.texts:
            top.shapes(layout.layer(number, datatype)).insert(db.DText(name, point.x, point.y))
        layout.write(str(path))
        return path


def ring_length(flat, width, spacing):
    """Opened ring between the two port leads, along its centreline."""
    return 8 * math.tan(math.pi / 8) * (flat - width) - (spacing + width)


def limit(flat, width, spacing):
    return max(winding.TAP_SLACK_UM, winding.TAP_SLACK_SHARE * ring_length(flat, width, spacing))


# DESIGN COILS
# Every coil of the design file is drawn by the generator, all at once because each KLayout start-up
# costs seconds.

def draw(name, output):
    return start(DESIGN, output, "layout/transformer.py", name=name)


@pytest.fixture(scope="module")
def design_coils(tmp_path_factory):
    directory = tmp_path_factory.mktemp("coils")
    runs = {name: draw(name, directory / f"{name}.gds") for name in transformer.load(DESIGN)}
    for name, process in runs.items():
        code, _, stderr = finish(process)
        assert code == 0, f"{name}: {stderr}"
    return {name: directory / f"{name}.gds" for name in runs}


def test_design_coils(design_coils):
    entries = transformer.load(DESIGN)
    for name, path in design_coils.items():
        result = run("--check", "--design", DESIGN, path)
        assert result.returncode == 0, f"{name}: {result.stdout}{result.stderr}"
        values = figures(result.stdout)
        geometry = entries[name].geometry
        assert values["windings"] == 2, name
        assert values["taps"] == geometry.primary_tap + geometry.secondary_tap, name
        assert values["tap_offset_um"] <= 0.01, name


def test_design_coils_together(design_coils):
    result = run(*design_coils.values())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["coils"] == len(design_coils)
    assert values["windings"] == 2 * len(design_coils)
    assert values["winding_faults"] == 0


def test_taps_held_against_the_design(design_coils, tmp_path):
    # the interstage drawn with both taps, against a design that has no primary tap, and the
    # splitter drawn without taps, against one that wants a secondary tap
    text = DESIGN.read_text()
    head, _, rest = text.partition("[transformer.interstage]")
    rest = rest.replace("primary_tap = true", "primary_tap = false", 1)
    middle, _, tail = rest.partition("[transformer.splitter]")
    tail = tail.replace("secondary_tap = false", "secondary_tap = true", 1)
    changed = tmp_path / "design.toml"
    changed.write_text(f"{head}[transformer.interstage]{middle}[transformer.splitter]{tail}")
    result = run("--check", "--design", changed, design_coils["interstage"], design_coils["splitter"])
    assert result.returncode == 1
    assert "interstage.gds: PT is drawn, but the design has no such tap" in result.stdout
    assert "splitter.gds: the design has a tap ST, which is not drawn" in result.stdout
    assert figures(result.stdout)["winding_faults"] == 2


def test_design_without_the_coil_fails(design_coils, tmp_path):
    text = DESIGN.read_text().replace("[transformer.balun]", "[transformer.other]")
    changed = tmp_path / "design.toml"
    changed.write_text(text)
    result = run("--check", "--design", changed, design_coils["balun"])
    assert result.returncode == 1
    assert "the design has no transformer balun" in result.stderr
    for arguments in (("--design",), ("--design", tmp_path / "absent.toml", design_coils["balun"])):
        assert run(*arguments).returncode == 1


# GOOD COILS

@pytest.mark.parametrize("geometry, taps", [(STACKED, 2), (INTERLEAVED, 1)], ids=["stacked", "interleaved"])
def test_good_coil(tmp_path, geometry, taps):
    path = Coil(**geometry).write(tmp_path / "coil.gds")
    result = run("--check", path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["windings"] == 2
    assert values["taps"] == taps
    assert values["tap_offset_um"] == pytest.approx(0.0, abs=0.002)
    assert values["winding_faults"] == 0


def test_ring_length_printed(tmp_path):
    path = Coil(**STACKED).write(tmp_path / "coil.gds")
    expected = ring_length(STACKED["diameter"], STACKED["width"], STACKED["spacing"])
    result = run(path)
    assert f"of a {expected:.1f} um ring" in result.stdout


# SHORTS AND OPENS

def strap(coil):
    """A short from the primary's top flat to the secondary's."""
    if coil.inner == coil.diameter:
        y = coil.diameter / 2 - coil.width / 2
        coil.shapes[TOPVIA2] += box(-VIA / 2, y - VIA / 2, VIA / 2, y + VIA / 2)
    else:
        coil.shapes[TOPMETAL2] += box(-1.0, coil.inner / 2 - coil.width / 2, 1.0, coil.diameter / 2 - coil.width / 2)


@pytest.mark.parametrize("geometry", [STACKED, INTERLEAVED], ids=["stacked", "interleaved"])
def test_short(tmp_path, geometry):
    coil = Coil(**geometry)
    strap(coil)
    result = run("--check", coil.write(tmp_path / "short.gds"))
    assert result.returncode == 1
    assert "the windings are joined" in result.stdout
    values = figures(result.stdout)
    assert values["windings"] == 1
    assert values["winding_faults"] == 1


@pytest.mark.parametrize("geometry", [STACKED, INTERLEAVED], ids=["stacked", "interleaved"])
@pytest.mark.parametrize("side", ["primary", "secondary"])
def test_open(tmp_path, geometry, side):
    coil = Coil(**geometry)
    flat = coil.diameter if side == "primary" else coil.inner
    layer = TOPMETAL2 if side == "primary" or geometry is INTERLEAVED else TOPMETAL1
    coil.shapes[layer] -= box(-1.0, -flat / 2 - 1, 1.0, -flat / 2 + coil.width + 1)
    result = run("--check", coil.write(tmp_path / "open.gds"))
    assert result.returncode == 1
    assert f"the {side} is open" in result.stdout
    assert figures(result.stdout)["windings"] == 3


def test_tap_detached(tmp_path):
    coil = Coil(**STACKED)
    flat_edge = -coil.diameter / 2
    coil.shapes[TOPMETAL2] -= box(flat_edge - 1.0, -coil.width, flat_edge - 0.5, coil.width)
    result = run("--check", coil.write(tmp_path / "detached.gds"))
    assert result.returncode == 1
    assert "PT is not joined to the primary" in result.stdout


def test_unlabelled_tap_lead(tmp_path):
    coil = Coil(**STACKED)
    coil.texts = [text for text in coil.texts if text[0] != "PT"]
    result = run("--check", coil.write(tmp_path / "unlabelled.gds"))
    assert result.returncode == 1
    assert "a lead of the primary at" in result.stdout
    assert "carries no label" in result.stdout


# TAP POSITION
# The tap lead is moved along its flat, towards either port end, just past and just inside the limit.

@pytest.mark.parametrize("margin", [0.02, -0.02], ids=["past", "inside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("geometry, side", [(STACKED, "primary"), (STACKED, "secondary"),
                                            (INTERLEAVED, "secondary")],
                         ids=["stacked_primary", "stacked_secondary", "interleaved_secondary"])
def test_tap_shifted(tmp_path, geometry, side, sign, margin):
    flat = geometry["diameter"]
    if side == "secondary" and geometry is INTERLEAVED:
        flat -= 2 * (geometry["width"] + geometry["spacing"])
    bound = limit(flat, geometry["width"], geometry["spacing"])
    shift = sign * round(bound + margin, 3)
    coil = Coil(**geometry, **{f"{side}_shift": shift})
    result = run("--check", coil.write(tmp_path / "shifted.gds"))
    values = figures(result.stdout)
    assert values["tap_offset_um"] == pytest.approx(abs(shift), abs=0.003)
    assert (result.returncode == 1) == (margin > 0), result.stdout
    assert ("from its middle, over the" in result.stdout) == (margin > 0)


@pytest.mark.parametrize("primary_shift, secondary_shift", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_tap_in_either_order(tmp_path, primary_shift, secondary_shift):
    coil = Coil(**STACKED, primary_shift=primary_shift, secondary_shift=secondary_shift)
    result = run("--check", coil.write(tmp_path / "taps.gds"))
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout)["tap_offset_um"] == pytest.approx(0.7, abs=0.003)


def test_tap_in_opening(tmp_path):
    coil = Coil(**{**INTERLEAVED, "secondary_tap": False})
    x, width, spacing = coil.diameter / 2, coil.width, coil.spacing
    coil.shapes[TOPMETAL1] += box(x - width, -spacing / 2 - width, x - 0.1, 0.5) + box(x - width, -0.5, x + 3.0, 0.5)
    coil.shapes[TOPVIA2] += vias(x - width, -spacing / 2 - width, x - 0.1, -spacing / 2)
    coil.texts.append(("PT", (126, LABEL_DATATYPE), db.DPoint(x + 2.5, 0.0)))
    result = run("--check", coil.write(tmp_path / "opening.gds"))
    assert result.returncode == 1
    assert "PT joins the primary in its opening" in result.stdout


# SEVERAL COILS

def test_several_coils(tmp_path):
    good = Coil(**STACKED).write(tmp_path / "good.gds")
    shorted = Coil(**INTERLEAVED)
    strap(shorted)
    bad = shorted.write(tmp_path / "short.gds")
    for order in ([good, bad], [bad, good]):
        result = run(*order)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["coils"] == 2
        assert values["windings"] == 3
        assert values["winding_faults"] == 1
        assert "* short.gds: the windings are joined" in result.stdout
        assert run("--check", *order).returncode == 1


# BAD INPUT

def relabel(coil, change):
    coil.texts = change(coil.texts)
    return coil


def bad_input(case, tmp_path):
    path = tmp_path / f"{case}.gds"
    if case == "missing_port":
        relabel(Coil(**STACKED), lambda texts: [text for text in texts if text[0] != "P2"]).write(path)
        return [path], "no label P2"
    if case == "doubled_label":
        coil = Coil(**STACKED)
        return [relabel(coil, lambda texts: texts + [texts[2]]).write(path)], "placed more than once"
    if case == "unknown_label":
        coil = Coil(**STACKED)
        coil.texts.append(("VCC", (134, LABEL_DATATYPE), coil.texts[0][2]))
        return [coil.write(path)], "unknown label 'VCC'"
    if case == "label_off_metal":
        coil = Coil(**STACKED)
        name, layer, point = coil.texts[0]
        coil.texts[0] = (name, layer, db.DPoint(point.x + 20.0, point.y))
        return [coil.write(path)], f"label {name} at"
    if case == "label_on_wrong_metal":
        coil = Coil(**STACKED)
        coil.texts = [(name, (126 if name == "P1" else layer[0], LABEL_DATATYPE), point)
                      for name, layer, point in coil.texts]
        return [coil.write(path)], "is not on TopMetal1"
    if case == "gds_missing":
        return [tmp_path / "absent.gds"], "no such GDS file"
    if case == "gds_empty":
        path.write_bytes(b"")
        return [path], "cannot read the GDS"
    if case == "gds_garbage":
        path.write_bytes(bytes(range(256)) * 8)
        return [path], "cannot read the GDS"
    if case == "no_top_cell":
        layout = db.Layout()
        layout.write(str(path))
        return [path], "0 top cells"
    if case == "two_top_cells":
        layout = db.Layout()
        layout.read(str(Coil(**STACKED).write(path)))
        layout.create_cell("stray")
        layout.write(str(path))
        return [path], "2 top cells"
    if case == "no_arguments":
        return [], "usage:"
    if case == "one_bad_of_two":
        good = Coil(**STACKED).write(tmp_path / "good.gds")
        return [good, tmp_path / "absent.gds"], "no such GDS file"
    raise ValueError(case)


BAD_INPUTS = ["missing_port", "doubled_label", "unknown_label", "label_off_metal", "label_on_wrong_metal",
              "gds_missing", "gds_empty", "gds_garbage", "no_top_cell", "two_top_cells", "no_arguments",
              "one_bad_of_two"]


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input(tmp_path, case):
    arguments, message = bad_input(case, tmp_path)
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stderr.startswith("winding: "), result.stderr
    assert message in result.stderr
    assert figures(result.stdout) == {}
