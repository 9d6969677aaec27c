import copy
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from doherty import ngspice, transformer
from doherty.design import DEFAULT_PATH

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 28e9
MU0 = 4e-7 * math.pi

# TF1 as drawn before the model's repair: stacked, 245.78 um, 10.5 um, TopMetal2 over TopMetal1, the
# geometry of the failing cases T1 to T5 (Design review of the first plan, Findings at the third review).
# The review's figures come from its own filament sum (12 by 4 filaments), its own cross-section
# solution at 28 GHz and ngspice runs of the model before the repair.
DRAWN_TF1 = transformer.Geometry("tf1", "stacked", 1, 245.78, 10.5, 2.0, 10.0, 15.0, True, False)
REVIEW = {"closed_loop": 575e-12, "drawn_mutual": 444e-12, "drawn_k": 0.776, "alone_ohm": 2.49, "operation_ohm": 2.89,
          "old_ohm": 4.55, "old_substrate": 27.7e-15}


@pytest.fixture(scope="module")
def entries():
    return transformer.load(DEFAULT_PATH)


@pytest.fixture(scope="module")
def drawn():
    return transformer.Model(DRAWN_TF1)


def spread(first, second):
    """Largest difference of two matrices over the largest element of the second."""
    return numpy.abs(first - second).max() / numpy.abs(second).max()


# T1: THE ONE-TURN INDUCTANCE
# Hand calculation of the loop form for TF1 as drawn:
#   centre line 245.78 - 10.5 = 235.28 um flat to flat; octagon area 0.828427 x 235.28^2 = 45,859 um2,
#   so a = sqrt(45,859/pi) = 120.82 um; g = 0.2235 x (10.5 + 3) = 3.0173 um;
#   L = 4 pi e-7 x 120.82 um x (ln(8 x 120.82/3.0173) - 2) = 151.83 pH x 3.7692 = 572.3 pH.

def test_loop_form_against_hand_calculation():
    assert transformer.ring_radius(235.28e-6 + 10.5e-6, 10.5e-6) == pytest.approx(120.82e-6, rel=1e-4)
    assert transformer.loop_inductance(245.78e-6, 10.5e-6, 3e-6) == pytest.approx(572.3e-12, rel=1e-3)


def test_closed_loop_of_tf1_is_575_ph_by_form_and_filament_sum():
    form = transformer.loop_inductance(245.78e-6, 10.5e-6, 3e-6)
    summed = transformer.filament_sum(DRAWN_TF1, 2, closed=True)[:4, :4].sum()
    assert form == pytest.approx(REVIEW["closed_loop"], rel=0.03)
    assert summed == pytest.approx(REVIEW["closed_loop"], rel=0.03)
    # the current-sheet form that the model took before gave 623 pH, 8 % over
    assert not 623e-12 == pytest.approx(REVIEW["closed_loop"], rel=0.03)


def test_form_agrees_with_filament_sum_on_every_coil(entries):
    for name, entry in entries.items():
        summed = transformer.filament_sum(entry.geometry, 2, closed=True)
        for side, block in (("primary", summed[:4, :4]), ("secondary", summed[4:, 4:])):
            metal, diameter, _ = entry.geometry.winding(side)
            form = transformer.loop_inductance(diameter * 1e-6, entry.geometry.width * 1e-6,
                                               transformer.METALS[metal].thickness)
            assert form == pytest.approx(block.sum(), rel=0.03), (name, side)


@pytest.mark.parametrize("geometry", [DRAWN_TF1, transformer.Geometry("balun", "interleaved", 1, 173.34, 9.0, 2.0, 10.0,
                                                                      15.0, False, True)], ids=["tf1", "balun"])
def test_filament_sum_converges(geometry):
    """Doubling the filaments, and apart from that the quadrature points, moves L and M under 0.5 %."""
    def figures(matrix):
        return numpy.array([matrix[:4, :4].sum(), matrix[4:, 4:].sum(), matrix[:4, 4:].sum()])

    base = figures(transformer.filament_sum(geometry, 2))
    finer = figures(transformer.filament_sum(geometry, 2, filaments=(24, 8)))
    denser = figures(transformer.filament_sum(geometry, 2, points=16))
    assert numpy.abs(finer / base - 1).max() < 0.005
    assert numpy.abs(denser / base - 1).max() < 0.005


def test_inductance_falls_with_frequency(drawn):
    """At 28 GHz the current crowds to the faces and edges, and L falls some 4 to 6 % from DC."""
    for side in ("primary", "secondary"):
        ratio = drawn.inductance(side) / drawn.dc_inductance(side)
        assert 0.93 < ratio < 0.98, side


# T2: THE LOSS
# A second method of our own: the two strips as straight conductors of infinite length, their
# cross-sections cut into cells, coupled by the logarithmic kernel of parallel lines, with the total
# current fixed (one strip alone) or equal and opposite (transformer operation). The model's solution
# is on coaxial rings with the kernel of coaxial circles.

def straight_loss(strips, frequency, currents, cells=(40, 12)):
    """Resistance per length in ohm/m of the first strip, with the strips' currents in the given ratio.
    strips: (metal, width, centre x) each."""
    parts = []
    for number, (metal, width, offset) in enumerate(strips):
        rho = transformer.resistivity(metal, TEMPERATURE[0])
        across = width * (1 - numpy.cos(numpy.pi * numpy.arange(cells[0] + 1) / cells[0])) / 2 - width / 2 + offset
        through = metal.thickness * (1 - numpy.cos(numpy.pi * numpy.arange(cells[1] + 1) / cells[1])) / 2 + metal.bottom
        x, y = numpy.meshgrid((across[:-1] + across[1:]) / 2, (through[:-1] + through[1:]) / 2, indexing="ij")
        dx, dy = numpy.meshgrid(numpy.diff(across), numpy.diff(through), indexing="ij")
        parts.append((x.ravel(), y.ravel(), dx.ravel(), dy.ravel(), numpy.full(x.size, rho), numpy.full(x.size, number)))
    x, y, dx, dy, rho, owner = (numpy.concatenate(values) for values in zip(*parts))
    distance = numpy.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    numpy.fill_diagonal(distance, 0.2235 * (dx + dy))
    impedance = numpy.diag(rho / (dx * dy)) - 1j * 2 * math.pi * frequency * MU0 / (2 * math.pi) * numpy.log(distance)
    incidence = numpy.zeros((x.size, len(strips)))
    incidence[numpy.arange(x.size), owner] = 1
    matrix = numpy.linalg.inv(incidence.T @ numpy.linalg.solve(impedance, incidence))
    drop = matrix @ numpy.array(currents, dtype=complex)
    return (drop[0] / currents[0]).real


TEMPERATURE = [27.0]


@pytest.mark.parametrize("temperature", [27.0, 125.0])
def test_loss_against_a_straight_cross_section(drawn, temperature):
    TEMPERATURE[0] = temperature
    top, bottom = transformer.METALS["TopMetal2"], transformer.METALS["TopMetal1"]
    width = 10.5e-6
    alone = straight_loss([(top, width, 0.0)], FREQUENCY, [1.0])
    operation = straight_loss([(top, width, 0.0), (bottom, width, 0.0)], FREQUENCY, [1.0, -1.0])
    model_alone = drawn.loss_per_length("primary", FREQUENCY, temperature, alone=True)
    model_operation = drawn.loss_per_length("primary", FREQUENCY, temperature)
    assert model_alone == pytest.approx(alone, rel=0.03)
    assert model_operation == pytest.approx(operation, rel=0.03)
    assert model_operation > model_alone
    # the one-face skin form that the model used before lies 1.6 to 1.8 times higher, far outside
    rho = transformer.resistivity(top, temperature)
    depth = math.sqrt(rho / (math.pi * FREQUENCY * MU0))
    one_face = rho / (width * depth * (1 - math.exp(-top.thickness / depth)))
    assert one_face / operation > 1.4


def test_loss_of_tf1_primary_against_the_review(drawn):
    assert drawn.resistance("primary", FREQUENCY, 27, alone=True) == pytest.approx(REVIEW["alone_ohm"], rel=0.15)
    assert drawn.resistance("primary", FREQUENCY, 27) == pytest.approx(REVIEW["operation_ohm"], rel=0.15)
    assert drawn.resistance("primary", FREQUENCY, 27) < REVIEW["old_ohm"] / 1.4
    # at DC the model is rho l / (w t) over the drawn path with its leads
    primary = drawn.primary
    expected = 3.3e-8 * primary.length / (10.5e-6 * 3e-6)
    assert drawn.resistance("primary", 0, 27) == pytest.approx(expected, rel=1e-9)


def test_loss_rises_with_temperature(drawn):
    ratio = drawn.resistance("primary", FREQUENCY, 125) / drawn.resistance("primary", FREQUENCY, 27)
    # rho rises 37 %; with the current held to the faces the loss rises by about its square root
    assert math.sqrt(1 + 3800e-6 * 98) * 0.98 < ratio < 1 + 3800e-6 * 98
    assert drawn.resistance("primary", 0, 125) / drawn.resistance("primary", 0, 27) == pytest.approx(1 + 3800e-6 * 98)


# T3: THE COUPLING

def test_coupling_of_the_drawn_paths(drawn):
    matrix = transformer.filament_sum(DRAWN_TF1, 2)
    lp, ls, mutual = matrix[:4, :4].sum(), matrix[4:, 4:].sum(), matrix[:4, 4:].sum()
    assert mutual == pytest.approx(REVIEW["drawn_mutual"], rel=0.01)
    assert mutual / math.sqrt(lp * ls) == pytest.approx(REVIEW["drawn_k"], abs=0.005)
    # at 28 GHz the currents crowd toward the facing faces, and k rises toward 0.80
    assert 0.78 < drawn.k < 0.81
    assert drawn.k - 0.75 > 0.025


def test_coupling_offset_takes_k_down(drawn):
    lower = transformer.Model(DRAWN_TF1, coupling_offset=-0.05)
    assert lower.k == pytest.approx(drawn.k - 0.05)
    assert lower.inductance("primary") == drawn.inductance("primary")
    assert lower.mutual == pytest.approx(lower.k * math.sqrt(drawn.inductance("primary") * drawn.inductance("secondary")))


# T4: THE CAPACITANCE BETWEEN THE WINDINGS, SPREAD OVER A LADDER

@pytest.mark.parametrize("frequency", [28e9, 56e9])
def test_two_port_converges_in_the_section_count(entries, frequency):
    for geometry in (DRAWN_TF1, entries["tf1"].geometry, entries["balun"].geometry):
        coarse = transformer.two_port(transformer.Model(geometry, sections=8), frequency).z[0]
        fine = transformer.two_port(transformer.Model(geometry, sections=16), frequency).z[0]
        assert spread(coarse, fine) < 0.01, geometry.name


def test_lumping_at_few_points_is_far_from_the_ladder():
    """The review's case: the secondary open (s2 grounded), TF1's primary read 635 + j714 ohm at 28 GHz
    with the capacitance at four points. Two sections a winding stand far from the converged ladder."""
    lumped = transformer.two_port(transformer.Model(DRAWN_TF1, sections=2), 28e9).z[0]
    ladder = transformer.two_port(transformer.Model(DRAWN_TF1, sections=16), 28e9).z[0]
    assert spread(lumped, ladder) > 0.05
    assert abs(ladder[0, 0] - (635 + 714j)) > 500


# T5: THE SUBSTRATE CAPACITANCE
# Hand calculation for TF1 as drawn. Sakurai and Tamaru's line: TopMetal2 at 10.83 um, 3 um thick,
# 10.5 um wide: 1.15 x 10.5/10.83 + 2.80 x (3/10.83)^0.222 = 1.1150 + 2.1060 = 3.2210, times
# 4.1 x 8.8542 pF/m = 116.93 pF/m. The primary lies over the secondary but for the secondary's opening
# (2 um); its leads run 2 x (10 + 5.25) = 30.5 um beyond. 32.5 um x 116.93 pF/m = 3.80 fF.

def test_substrate_capacitance_only_where_nothing_lies_below(drawn):
    assert drawn.substrate_capacitance("primary") == pytest.approx(3.80e-15, rel=5e-3)
    assert drawn.substrate_capacitance("primary") < REVIEW["old_substrate"] / 5
    # the secondary has nothing below it: the whole loop and its leads, with the fringe
    secondary = drawn.secondary
    expected = transformer.line_capacitance(secondary.loop_length + secondary.lead_length, secondary.width,
                                            transformer.METALS["TopMetal1"])
    assert drawn.substrate_capacitance("secondary") == pytest.approx(expected)


def test_capacitance_between_windings_keeps_the_plate_value(drawn):
    # 13 aF/um2 over the overlap of 10.5 um by the loop
    assert drawn.winding_capacitance == pytest.approx(104.4e-15, rel=0.01)


# SPICE AGAINST SCIKIT-RF

@pytest.mark.parametrize("name", ["balun", "interstage", "tf1"])
def test_ngspice_two_port_matches_scikit_rf(entries, name, tmp_path):
    this = transformer.Model(entries[name].geometry)
    for temperature in (27, 125):
        spice = transformer.spice_two_port(this, FREQUENCY, tmp_path / str(temperature), temperature)
        network = transformer.two_port(this, FREQUENCY, temperature).z[0]
        assert spread(spice, network) < 1e-4, temperature
        # a factor of 2 in a winding's sheet resistance, or the two ports taken the other way round, are far
        # outside that
        assert spread(spice, spice[::-1, ::-1]) > 1e-2
        doubled = transformer.two_port(transformer.Model(entries[name].geometry, sheet_factor=2), FREQUENCY, temperature)
        assert spread(spice, doubled.z[0]) > 1e-2


def test_written_loss_follows_the_cross_section_with_temperature(entries, tmp_path):
    """One section of TF1's primary as written, at DC, f and 2f, against the cross-section at the fit's
    temperatures and at 80 C, which is not one of them."""
    model = transformer.Model(entries["tf1"].geometry)
    elements, _ = transformer.network(model)
    strip = [element for element in elements if element.name in ("Rps3dc", "ps3ac")]
    assert len(strip) == 2
    length = transformer.section_lengths(model.geometry, "primary", model.sections)[3]
    omega = 2 * math.pi * FREQUENCY
    lines = []
    for element in strip:
        renamed = transformer.Element(element.kind, element.name, "a" if element.kind == "D" else "m",
                                      "m" if element.kind == "D" else "b", element.value)
        lines += transformer._element_lines(renamed, omega, {})
    for temperature in (-40, 27, 80, 125):
        deck = "\n".join(["* one section", *transformer.functions(), *lines, "I1 0 a dc 1 ac 1", "Vb b 0 dc 0",
                          f".temp {temperature}", ".control",
                          f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}", "let r1 = real(v(a))", "print r1",
                          f"ac lin 1 {2 * FREQUENCY:.6e} {2 * FREQUENCY:.6e}", "let r2 = real(v(a))", "print r2",
                          "op", "let r0 = v(a)", "print r0", ".endc", ".end", ""])
        found = ngspice.values(ngspice.run(deck, tmp_path, f"strip{temperature}"))
        for key, frequency in (("r0", 0), ("r1", FREQUENCY), ("r2", 2 * FREQUENCY)):
            expected = model.loss_per_length("primary", frequency, temperature) * length
            assert found[key] == pytest.approx(expected, rel=2e-3), (temperature, key)


# ROBUSTNESS KNOBS

def test_sheet_factor_and_coupling_offset(entries):
    nominal = transformer.Model(entries["tf1"].geometry)
    worst = transformer.Model(entries["tf1"].geometry, sheet_factor=14.5 / 11, coupling_offset=-0.05)
    dc = worst.resistance("primary", 0, 27) / nominal.resistance("primary", 0, 27)
    ac = worst.resistance("primary", FREQUENCY, 27) / nominal.resistance("primary", FREQUENCY, 27)
    assert dc == pytest.approx(14.5 / 11)
    assert math.sqrt(14.5 / 11) * 0.99 < ac < 14.5 / 11
    # the sheet resistance moves the crowding a little, so k and L at 28 GHz move with it
    rougher = transformer.Model(entries["tf1"].geometry, sheet_factor=14.5 / 11)
    assert worst.k == pytest.approx(rougher.k - 0.05)
    assert rougher.k == pytest.approx(nominal.k, abs=0.005)
    assert worst.inductance("primary") == pytest.approx(nominal.inductance("primary"), rel=0.005)
    assert worst.substrate_capacitance("primary") == nominal.substrate_capacitance("primary")


@pytest.mark.parametrize("knobs", [{"coupling_offset": -0.79}, {"coupling_offset": 0.25}, {"sheet_factor": 0},
                                   {"sheet_factor": -1}, {"sheet_factor": math.nan}, {"frequency": 0},
                                   {"coupling_offset": "abc"}])
def test_knobs_out_of_range_fail(entries, knobs):
    with pytest.raises(transformer.TransformerError):
        transformer.Model(entries["tf1"].geometry, **knobs)


def test_coupling_offset_just_inside_and_past_one(drawn):
    room = 1 - drawn.k
    transformer.Model(DRAWN_TF1, coupling_offset=room - 1e-6)
    with pytest.raises(transformer.TransformerError, match="outside"):
        transformer.Model(DRAWN_TF1, coupling_offset=room + 1e-6)


@pytest.mark.parametrize("sections", [0, 1, 3, 6, 64, -8, 8.0, "8", True, None])
def test_section_count_refused(sections):
    with pytest.raises(transformer.TransformerError, match="sections"):
        transformer.Model(DRAWN_TF1, sections=sections)


@pytest.mark.parametrize("sections", [2, 32])
def test_section_count_at_its_bounds(sections):
    assert transformer.Model(DRAWN_TF1, sections=sections).sections == sections


@pytest.mark.parametrize("g1, g2, good", [(1.0, 1.0001, True), (1.0, 1.0, False), (1.0, 3.9999, True),
                                          (1.0, 4.0, False), (0.0, 1.0, False), (-1.0, -2.0, False),
                                          (1.0, math.nan, False), (math.inf, 2.0, False)])
def test_pair_range(g1, g2, good):
    if good:
        transformer.check_pair(g1, g2, "case")
    else:
        with pytest.raises(transformer.TransformerError, match="pair"):
            transformer.check_pair(g1, g2, "case")


# SIZING

def test_size_meets_targets():
    sized = transformer.size("x", 626.2e-12, 626.2e-12, 0.75, primary_tap=True)
    assert sized.geometry.arrangement == "stacked"
    assert sized.lp == pytest.approx(626.2e-12, rel=0.005)
    assert sized.ls == pytest.approx(626.2e-12, rel=transformer.SIZE_MISS)
    looser = transformer.size("y", 350e-12, 300e-12, 0.58)
    assert looser.geometry.arrangement == "interleaved"
    assert looser.lp == pytest.approx(350e-12, rel=0.005)


def test_design_geometry_meets_its_targets(entries):
    for name, entry in entries.items():
        this = transformer.Model(entry.geometry)
        assert this.inductance("primary") == pytest.approx(entry.target.lp, rel=0.005), name
        assert this.inductance("secondary") == pytest.approx(entry.target.ls, rel=transformer.SIZE_MISS), name


@pytest.mark.parametrize("lp, ls, k", [(0, 300e-12, 0.75), (-1e-12, 300e-12, 0.75), (300e-12, 0, 0.75),
                                       (300e-12, 300e-12, 0), (300e-12, 300e-12, 1.0), (300e-12, 300e-12, -0.2),
                                       (5e-9, 5e-9, 0.75), (10e-12, 10e-12, 0.75), (300e-12, 200e-12, 0.75)])
def test_size_refuses(lp, ls, k):
    with pytest.raises(transformer.TransformerError):
        transformer.size("x", lp, ls, k)


# BAD DESIGN ENTRIES
# Each must give an error from the command and leave no model behind.

BAD = [
    ("target.k", 0), ("target.k", 1.0), ("target.k", 1.3), ("target.lp", 0), ("target.ls", -300.0),
    ("width", 0), ("width", -9.0), ("spacing", 0), ("spacing", -2.0), ("turns", 0), ("turns", -1),
    ("turns", 2), ("turns", 1.5), ("diameter", 0), ("lead", 0),
    ("spacing", 1.995), ("width", 8.0), ("width", 11.0), ("diameter", 119.0), ("diameter", 263.921),
    ("diameter", 263.925), ("width", "abc"), ("target.lp", "abc"),
    ("arrangement", "side by side"), ("primary_tap", "yes"),
]


def run(design, out, *options):
    return subprocess.run([sys.executable, "-m", "doherty", "transformers", "--design", str(design), "--out",
                           str(out), *options], cwd=ROOT, capture_output=True, text=True, timeout=300)


def write_design(data, path):
    lines = []

    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + " }"
        return repr(item)

    for name, entry in data["transformer"].items():
        lines.append(f"[transformer.{name}]")
        lines += [f"{key} = {value(item)}" for key, item in entry.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def data():
    import tomllib
    return tomllib.loads(DEFAULT_PATH.read_text())


@pytest.mark.parametrize("entry, value", BAD)
def test_bad_entry_writes_no_model(data, entry, value, tmp_path):
    changed = copy.deepcopy(data)
    table = changed["transformer"]["tf1"]
    *outer, key = entry.split(".")
    for name in outer:
        table = table[name]
    table[key] = value
    out = tmp_path / "models.spice"
    done = run(write_design(changed, tmp_path / "design.toml"), out)
    assert done.returncode == 1, done.stdout
    assert "doherty:" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("entry", ["diameter", "target", "use", "secondary_tap"])
def test_missing_entry_writes_no_model(data, entry, tmp_path):
    changed = copy.deepcopy(data)
    del changed["transformer"]["interstage"][entry]
    out = tmp_path / "models.spice"
    done = run(write_design(changed, tmp_path / "design.toml"), out)
    assert done.returncode == 1
    assert entry in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("sections, code", [("0", 1), ("3", 1), ("abc", 2), ("", 2)])
def test_bad_section_count_writes_no_model(sections, code, tmp_path):
    out = tmp_path / "models.spice"
    done = run(DEFAULT_PATH, out, "--sections", sections)
    assert done.returncode == code, done.stderr
    assert "sections" in done.stderr
    assert not out.exists()


def test_missing_table_and_garbled_file_fail(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text("[study]\nrun = \"none\"\n")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[transformer.tf1\nwidth = \n")
    for design in (empty, garbled, tmp_path / "absent.toml"):
        out = tmp_path / "models.spice"
        done = run(design, out)
        assert done.returncode == 1, design
        assert not out.exists()


def test_command_writes_every_subcircuit(tmp_path):
    out = tmp_path / "models.spice"
    done = run(DEFAULT_PATH, out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    for name in ("tf1", "tf2", "interstage", "splitter", "balun"):
        assert f".subckt {name} " in text
    assert ".subckt interstage p1 p2 pt s1 s2 st sub" in text
    assert ".subckt tf1_primary p1 p2 pt sub" in text
    assert "temper" in text


# THE K-FREE PRIMARY

@pytest.mark.parametrize("frequency", [28e9, 56e9])
def test_k_free_primary_matches_the_coupled_halves(entries, frequency, tmp_path):
    """The T form of the primary alone against the same halves with their K element, in differential
    mode (p1 to p2) and common mode (p1 and p2 together to the tap), at 125 C."""
    model = transformer.Model(entries["tf1"].geometry)
    alone = transformer.spice_winding(model, "primary")
    assert "\nK" not in alone and "Lpx px pm" in alone
    elements, inductance = transformer.network(model, ladder=False, sides=("primary",))
    coupled = transformer._lines(model, "tf1_k", ["p1", "p2", "pt", "sub"], elements, inductance, [])
    assert "\nK1 Lpa Lpb" in coupled
    deck = "\n".join(["* primary alone, T form and K form", *transformer.functions(), alone.rstrip(), coupled.rstrip(),
                      "XT dt1 dt2 0 0 tf1_primary", "XK dk1 dk2 0 0 tf1_k", "IT dt2 dt1 dc 0 ac 1",
                      "IK dk2 dk1 dc 0 ac 1",
                      "XTC ct ct 0 0 tf1_primary", "XKC ck ck 0 0 tf1_k", "ITC 0 ct dc 0 ac 1", "IKC 0 ck dc 0 ac 1",
                      ".temp 125", ".control", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                      "let a = v(dt1) - v(dt2)", "let b = v(dk1) - v(dk2)",
                      "let ar = real(a)", "let ai = imag(a)", "let br = real(b)", "let bi = imag(b)",
                      "let cr = real(v(ct))", "let ci = imag(v(ct))", "let kr = real(v(ck))", "let ki = imag(v(ck))",
                      "print ar ai br bi cr ci kr ki", ".endc", ".end", ""])
    found = ngspice.values(ngspice.run(deck, tmp_path, "primary"))
    differential = (found["ar"] + 1j * found["ai"], found["br"] + 1j * found["bi"])
    common = (found["cr"] + 1j * found["ci"], found["kr"] + 1j * found["ki"])
    assert abs(differential[0] - differential[1]) < 1e-6 * abs(differential[1])
    assert abs(common[0] - common[1]) < 1e-6 * abs(common[1])
    # a factor of 2 or a lost coupling would show: the halves aid in differential mode
    if frequency == 28e9:
        omega = 2 * math.pi * frequency
        assert differential[0].imag / omega == pytest.approx(model.inductance("primary"), rel=0.1)
    assert common[0].imag < differential[0].imag / 2


def test_k_free_winding_refuses_a_third_side(entries):
    with pytest.raises(transformer.TransformerError, match="primary or the secondary"):
        transformer.spice_winding(transformer.Model(entries["tf1"].geometry), "tertiary")
