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


@pytest.fixture(scope="module")
def entries():
    return transformer.load(DEFAULT_PATH)


def model(entries, name, **knobs):
    return transformer.Model(entries[name].geometry, **knobs)


# HAND CALCULATION
# TF1's primary (245.78 um outer, 10.5 um wide, leads 10 um at a 12.5 um pitch) worked by hand:
#   current sheet: 4 pi e-7 x 235.28 um x 1.07/2 x (ln(2.29/0.044628) + 0.19 x 0.044628^2) = 622.96 pH
#   lead pair: 2 x (2.3895 - 0.7638) pH = 3.25 pH, so L = 626.2 pH
#   path: 3.31371 x 235.28 um - 12.5 um + 20 um = 787.15 um, 74.967 squares
#   27 C: rho = 11 mohm x 3 um = 3.3e-8 ohm m, delta = 0.54638 um, R = 3.3e-8 x 74.967 / (0.54638 um x 0.99588) = 4.547 ohm
#   125 C: rho x 1.3724, delta = 0.64009 um, R = 4.5289e-8 x 74.967 / (0.64009 um x 0.99079) = 5.354 ohm
#   Q = 2 pi 28 GHz x 626.2 pH / R = 24.23 and 20.58

def test_tf1_primary_against_hand_calculation(entries):
    primary = model(entries, "tf1").primary
    assert primary.loop_inductance == pytest.approx(622.96e-12, rel=2e-3)
    assert primary.inductance == pytest.approx(626.2e-12, rel=2e-3)
    assert primary.resistance(FREQUENCY, 27) == pytest.approx(4.547, rel=2e-3)
    assert primary.resistance(FREQUENCY, 125) == pytest.approx(5.354, rel=2e-3)
    assert primary.quality(FREQUENCY, 27) == pytest.approx(24.23, rel=2e-3)
    assert primary.quality(FREQUENCY, 125) == pytest.approx(20.58, rel=2e-3)


def test_loss_rises_about_17_percent_at_125_c(entries):
    primary = model(entries, "tf1").primary
    ratio = primary.resistance(FREQUENCY, 125) / primary.resistance(FREQUENCY, 27)
    assert 1.15 < ratio < 1.20
    assert primary.resistance(0, 125) / primary.resistance(0, 27) == pytest.approx(1 + 3800e-6 * 98)


def test_plate_capacitance_gives_the_process_figures():
    # CATOPMET1 (TopMetal1 over Metal5, 850 nm) and CATOPMET2 (TopMetal2 over TopMetal1)
    assert transformer.plate_capacitance(1e-12, 0.85e-6) == pytest.approx(42.5e-18, rel=0.02)
    assert transformer.plate_capacitance(1e-12, transformer.TOP_GAP) == pytest.approx(13e-18, rel=0.02)


# SECOND CALCULATIONS

def test_current_sheet_against_filament_sum(entries):
    for name, entry in entries.items():
        sheet = transformer.octagon_inductance(entry.geometry.diameter * 1e-6, entry.geometry.width * 1e-6)
        filament = transformer.filament_inductances(entry.geometry)[:2, :2].sum()
        assert sheet == pytest.approx(filament, rel=0.08), name


@pytest.mark.parametrize("arrangement", sorted(transformer.ARRANGEMENTS))
def test_coupling_constants_hold_over_their_widths(arrangement):
    kind = transformer.ARRANGEMENTS[arrangement]
    for diameter in transformer.DIAMETER_UM:
        for width in kind.widths:
            geometry = transformer.Geometry("x", arrangement, 1, diameter, width, 2.0, 10.0, 15.0, False, False)
            matrix = transformer.filament_inductances(geometry)
            lp, ls, mutual = matrix[:2, :2].sum(), matrix[2:, 2:].sum(), matrix[:2, 2:].sum()
            assert abs(mutual / math.sqrt(lp * ls) - kind.coupling) <= 0.05, (diameter, width)
            assert matrix[0, 1] / matrix[0, 0] == pytest.approx(transformer.HALF_COUPLING, abs=0.02)
            assert matrix[0, 3] / mutual == pytest.approx(kind.same_side_share, abs=0.025)
            assert matrix[0, 2] / mutual == pytest.approx(0.5 - kind.same_side_share, abs=0.025)


def test_halves_matrix_is_positive_and_sums_to_the_windings(entries):
    for name in entries:
        for offset in (0.0, -0.05):
            this = model(entries, name, coupling_offset=offset)
            matrix = this.matrix()
            assert numpy.all(numpy.linalg.eigvalsh(matrix) > 0), name
            assert matrix[:2, :2].sum() == pytest.approx(this.primary.inductance)
            assert matrix[2:, 2:].sum() == pytest.approx(this.secondary.inductance)
            assert matrix[:2, 2:].sum() == pytest.approx(this.mutual)


# SPICE AGAINST SCIKIT-RF

def spread(first, second):
    return numpy.abs(first - second).max() / numpy.abs(first).max()


@pytest.mark.parametrize("name", ["balun", "interstage"])
def test_ngspice_two_port_matches_scikit_rf(entries, name, tmp_path):
    this = model(entries, name)
    for temperature in (27, 125):
        spice = transformer.spice_two_port(this, FREQUENCY, tmp_path / str(temperature), temperature)
        network = transformer.two_port(this, FREQUENCY, temperature).z[0]
        assert spread(spice, network) < 1e-4, temperature
        # a factor of 2 in a winding, or the two ports taken the other way round, are far outside that
        assert spread(spice, spice[::-1, ::-1]) > 1e-2
        assert spread(spice, transformer.two_port(model(entries, name, sheet_factor=2), FREQUENCY, temperature).z[0]) > 1e-2
    warm = transformer.spice_two_port(this, FREQUENCY, tmp_path / "again", 125)
    cold = transformer.spice_two_port(this, FREQUENCY, tmp_path / "cold", 27)
    assert warm[0, 0].real > cold[0, 0].real


def test_strip_network_follows_closed_form_with_temperature(entries, tmp_path):
    this = model(entries, "tf1").primary
    length = this.length / 2
    lines = transformer._series("x", "a", "b", this, "half", FREQUENCY)
    for temperature in (-40, 27, 125):
        deck = "\n".join(["* strip", *transformer.functions(FREQUENCY), *lines, "I1 0 a dc 1 ac 1", "Vb b 0 dc 0",
                          f".temp {temperature}", ".control",
                          f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}", "let r1 = real(v(a))", "print r1",
                          f"ac lin 1 {2 * FREQUENCY:.6e} {2 * FREQUENCY:.6e}", "let r2 = real(v(a))", "print r2",
                          "op", "let r0 = v(a)", "print r0", ".endc", ".end", ""])
        found = ngspice.values(ngspice.run(deck, tmp_path, f"strip{temperature}"))
        for key, frequency in (("r1", FREQUENCY), ("r2", 2 * FREQUENCY)):
            expected = transformer.strip_resistance(this.metal, length, this.width, frequency, temperature)
            assert found[key] == pytest.approx(expected, rel=1e-4), (temperature, key)
        assert found["r0"] == pytest.approx(transformer.strip_resistance(this.metal, length, this.width, 0,
                                                                          temperature), rel=1e-4)


# ROBUSTNESS KNOBS

def test_sheet_factor_and_coupling_offset(entries):
    nominal = model(entries, "tf1")
    worst = model(entries, "tf1", sheet_factor=14.5 / 11, coupling_offset=-0.05)
    dc = worst.primary.resistance(0, 27) / nominal.primary.resistance(0, 27)
    assert worst.primary.substrate_capacitance == nominal.primary.substrate_capacitance
    ac = worst.primary.resistance(FREQUENCY, 27) / nominal.primary.resistance(FREQUENCY, 27)
    assert dc == pytest.approx(14.5 / 11)
    assert math.sqrt(14.5 / 11) * 0.99 < ac < 14.5 / 11
    assert worst.k == pytest.approx(0.70)
    assert worst.primary.inductance == nominal.primary.inductance
    text = transformer.spice(worst)
    assert "K3 Lpa Lsb" in text
    rho = transformer.functions(FREQUENCY, 14.5 / 11)[0]
    assert f"{11e-3 * 14.5 / 11 * 3e-6:.6e}" in rho


@pytest.mark.parametrize("knobs", [{"coupling_offset": -0.75}, {"coupling_offset": 0.25}, {"sheet_factor": 0},
                                   {"sheet_factor": -1}])
def test_knobs_out_of_range_fail(entries, knobs):
    with pytest.raises(transformer.TransformerError):
        model(entries, "tf1", **knobs)


# SIZING

def test_size_meets_targets():
    sized = transformer.size("x", 626.2e-12, 626.2e-12, 0.75, primary_tap=True)
    assert sized.geometry.arrangement == "stacked"
    assert sized.error < 0.005
    assert sized.lp == pytest.approx(626.2e-12, rel=0.005)
    looser = transformer.size("y", 350e-12, 300e-12, 0.58)
    assert looser.geometry.arrangement == "interleaved"
    assert looser.error < 0.005


def test_design_geometry_meets_its_targets(entries):
    for name, entry in entries.items():
        this = model(entries, name)
        assert this.primary.inductance == pytest.approx(entry.target.lp, rel=0.005), name
        assert this.secondary.inductance == pytest.approx(entry.target.ls, rel=0.005), name
        assert this.k == pytest.approx(entry.target.k, abs=0.025), name


@pytest.mark.parametrize("lp, ls, k", [(0, 300e-12, 0.75), (-1e-12, 300e-12, 0.75), (300e-12, 0, 0.75),
                                       (300e-12, 300e-12, 0), (300e-12, 300e-12, 1.0), (300e-12, 300e-12, -0.2),
                                       (5e-9, 5e-9, 0.75), (10e-12, 10e-12, 0.75)])
def test_size_refuses(lp, ls, k):
    with pytest.raises(transformer.TransformerError):
        transformer.size("x", lp, ls, k)


# BAD DESIGN ENTRIES
# Each must give an error from the command and leave no model behind.

BAD = [
    ("target.k", 0), ("target.k", 1.0), ("target.k", 1.3), ("target.lp", 0), ("target.ls", -300.0),
    ("width", 0), ("width", -9.0), ("spacing", 0), ("spacing", -2.0), ("turns", 0), ("turns", -1),
    ("turns", 2), ("turns", 1.5), ("diameter", 0), ("lead", 0),
    ("spacing", 1.995), ("width", 8.0), ("width", 11.0), ("diameter", 119.0), ("diameter", 245.781),
    ("diameter", 245.785),
    ("arrangement", "side by side"), ("primary_tap", "yes"),
]


def run(design, out):
    return subprocess.run([sys.executable, "-m", "doherty", "transformers", "--design", str(design), "--out",
                           str(out)], cwd=ROOT, capture_output=True, text=True, timeout=120)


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
    assert "temper" in text


def _primary_with_k(text, name):
    """The primary of a spice() subcircuit alone, K elements kept: the secondary's elements, the
    capacitance between the windings and every K but the primary halves' own dropped."""
    kept = []
    for line in text.split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower().startswith(".subckt"):
            kept.append(f".subckt {name}_k p1 p2 pt sub")
        elif fields[0].lower().startswith(".ends"):
            kept.append(f".ends {name}_k")
        elif fields[0][0] in "RLC" and fields[0][1] == "s" or fields[0].startswith("Cw"):
            continue
        elif fields[0].startswith("K") and {fields[1], fields[2]} != {"Lpa", "Lpb"}:
            continue
        else:
            kept.append(line)
    return "\n".join(kept)


@pytest.mark.parametrize("frequency", [28e9, 56e9])
def test_k_free_primary_matches_the_coupled_halves(entries, frequency, tmp_path):
    """The T form of the primary alone against the same halves with their K element, in differential
    mode (p1 to p2) and common mode (p1 and p2 together to the tap), at 125 C."""
    model = transformer.Model(entries["tf1"].geometry)
    full = transformer.spice(model)
    alone = transformer.spice_winding(model, "primary")
    assert "\nK" not in alone and "Lpx px pm" in alone
    deck = "\n".join(["* primary alone, T form and K form", *transformer.functions(), full.rstrip(),
                      alone.rstrip(), _primary_with_k(full, "tf1"),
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
    # a factor of 2 or a lost coupling would show: the halves aid in differential mode (at 28 GHz,
    # below the resonance with the substrate capacitance that lifts the apparent inductance at 56 GHz)
    if frequency == 28e9:
        omega = 2 * math.pi * frequency
        assert differential[0].imag / omega == pytest.approx(model.primary.inductance, rel=0.1)
    assert common[0].imag < differential[0].imag / 2


def test_k_free_winding_refuses_a_third_side(entries):
    with pytest.raises(transformer.TransformerError, match="primary or the secondary"):
        transformer.spice_winding(transformer.Model(entries["tf1"].geometry), "tertiary")
