import importlib.util
import math
import re
from pathlib import Path

import numpy
import pytest

from doherty import design, loadpull, schematic, settle
from doherty.droop import DroopError
from doherty.loadpull import Load, LoadPullError

ROOT = Path(__file__).resolve().parent.parent
F0 = 28e9
PERIOD = 1 / F0


def bench():
    spec = importlib.util.spec_from_file_location("pa_cell_loadpull", ROOT / "benches" / "pa_cell_loadpull.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# INPUTS

def test_loads_are_checked_and_kept_in_order():
    assert loadpull.loads([(40, 95), (30, 0)]) == (Load(40.0, 95.0), Load(30.0, 0.0))


@pytest.mark.parametrize("pairs, message", [
    ([], "empty"),
    ([(0.0, 95)], "positive"),
    ([(-40.0, 95)], "positive"),
    ([(math.nan, 95)], "positive"),
    ([(40.0, -1.0)], "zero or more"),
    ([(40.0,)], "resistance and a tuned capacitance"),
    (["40 ohm"], "resistance and a tuned capacitance"),
    ([(40, 95), (40.0, 95.0)], "twice"),
])
def test_bad_load_lists_fail(pairs, message):
    with pytest.raises(LoadPullError, match=message):
        loadpull.loads(pairs)


def test_corners_come_from_the_limits():
    assert loadpull.check_corner("wcs_ss_hot") == "wcs_ss_hot"
    extremes = loadpull.extreme_corners()
    assert len(extremes) == 8 and "typical" not in extremes
    with pytest.raises(LoadPullError, match="no corner 'nocorner'"):
        loadpull.check_corner("nocorner")


def test_a_garbled_limits_file_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]\nname = ")
    with pytest.raises(LoadPullError, match="not TOML"):
        loadpull.corners(tmp_path / "limits.toml")
    with pytest.raises(LoadPullError, match="cannot read"):
        loadpull.corners(tmp_path / "missing.toml")
    (tmp_path / "empty.toml").write_text("kind = 'analog'\n")
    with pytest.raises(LoadPullError, match="no named corners"):
        loadpull.corners(tmp_path / "empty.toml")


def test_vcc_range_follows_the_stack():
    assert loadpull.check_vcc(1.2, 2) == 1.2 and loadpull.check_vcc(1.6, 2) == 1.6
    assert loadpull.check_vcc(2.4, 3) == 2.4
    for vcc, stack in ((1.19, 2), (1.61, 2), (1.79, 3), (2.41, 3)):
        with pytest.raises(LoadPullError, match="outside the range"):
            loadpull.check_vcc(vcc, stack)
    with pytest.raises(LoadPullError, match="stack"):
        loadpull.check_vcc(1.5, 1)
    with pytest.raises(LoadPullError, match="finite"):
        loadpull.check_vcc(math.inf, 2)


# NETWORK

def test_the_element_and_winding_give_the_load():
    winding = 1 / 2600 - 1j / (2 * math.pi * F0 * 626e-12)       # TF1's primary: 51.6 fF tuned
    for load in (Load(40, 95), Load(40, 20), Load(25, 51.6)):
        part = loadpull.element(load, winding, F0)
        omega = 2 * math.pi * F0
        added = {"l": -1j / (omega * part.value) if part.kind == "l" else 0,
                 "c": 1j * omega * part.value if part.kind == "c" else 0, "": 0}[part.kind]
        total = 1 / part.r_ohm + added + winding.imag * 1j
        assert total == pytest.approx(load.admittance(F0), rel=1e-6, abs=1e-8)
    # more tuning than the winding gives needs an inductor, less a capacitor
    assert loadpull.element(Load(40, 95), winding, F0).kind == "l"
    assert loadpull.element(Load(40, 20), winding, F0).kind == "c"


def test_a_load_of_95_ff_by_hand():
    # 1 / (omega^2 * 95 fF) at 28 GHz is 340.1 pH; with no winding the element is that inductor
    part = loadpull.element(Load(40, 95), 0j, F0)
    assert part.kind == "l" and part.value == pytest.approx(340.07e-12, rel=1e-3)


def test_an_active_winding_is_refused():
    with pytest.raises(LoadPullError, match="negative"):
        loadpull.element(Load(40, 95), -1e-3 + 0j, F0)


def test_twice_the_load_keeps_its_tuning():
    assert Load(40, 95).doubled() == Load(80, 95)


# STRESS

def source_pair(name):
    """Whether an instance is a device of the pair of a loop of the upper-base source."""
    return re.fullmatch(r"xq[sr]\d+", name, re.I) is not None


NETLIST = """* two levels, a reference and a dummy
.subckt pa_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND
X1 mid1 INP GND GND npn13g2 nx=10
X2 OUTP base2p mid1 GND npn13g2 nx=10
X3 mid2__a_1_2t3 INN GND GND npn13g2 nx=10
X4 OUTN base2n__w_7047_1746t1 mid2__a_1_2t3 GND npn13g2 nx=10
XQREF vref vref GND GND npn13g2 nx=1
X6 GND GND GND GND npn13g2 nx=2
R1 a b 10
.ends pa_cell
"""


def test_devices_take_their_level_from_the_base():
    found = {device.name: device.level for device in loadpull.devices(NETLIST, "pa_cell")}
    assert found == {"X1": "lower", "X2": "upper", "X3": "lower", "X4": "upper", "XQREF": "reference"}


def test_a_middle_level_is_named():
    text = NETLIST.replace("X2 OUTP base2p mid1", "X2 mid3 base2p mid1").replace(
        "R1 a b 10", "X7 OUTP base3p mid3 GND npn13g2 nx=10")
    found = {device.name: device.level for device in loadpull.devices(text, "pa_cell")}
    assert found["X2"] == "middle2" and found["X7"] == "upper"


def test_the_committed_cell_gives_its_stack_and_not_the_pair_of_its_upper_base_source():
    text = (ROOT / "schematic" / "pa_cell.spice").read_text()
    found = loadpull.devices(text, "pa_cell")
    levels = [device.level for device in found]
    assert {level: levels.count(level) for level in set(levels)} == {"lower": 8, "middle2": 8, "upper": 8, "reference": 1}
    assert not [device.name for device in found if source_pair(device.name)]


def test_a_device_on_an_unknown_base_fails():
    with pytest.raises(LoadPullError, match="no input and no stacked base"):
        loadpull.devices(NETLIST.replace("X2 OUTP base2p", "X2 OUTP biasnode"), "pa_cell")
    with pytest.raises(LoadPullError, match="no subcircuit"):
        loadpull.devices(NETLIST, "nocell")
    with pytest.raises(LoadPullError, match="not 1 to"):
        loadpull.devices(NETLIST.replace("base2p", "base3p").replace("base2n", "base3n"), "pa_cell")


def test_node_vectors_map_ports_and_ground():
    ports, outer = ["INP", "OUTP", "GND"], ["inp", "outp", "0"]
    assert loadpull.node_vector("OUTP", ports, outer) == "v(outp)"
    assert loadpull.node_vector("GND", ports, outer) is None
    assert loadpull.node_vector("mid1", ports, outer) == "v(xdut.mid1)"


@pytest.mark.parametrize("order", [1, -1])
def test_peaks_take_the_largest_of_each_level_in_either_order(order):
    rows = [("lower", [0.2, 1.31], [0.1, 0.9]), ("lower", [0.5, 1.25], [0.2, 1.02]), ("upper", [1.41, 0.3], [0.5, 0.7])]
    peaks = loadpull.peaks(rows[::order])
    assert peaks == {"lower": (1.31, 1.02), "upper": (1.41, 0.7)}


def test_peaks_of_garbled_samples_fail():
    with pytest.raises(LoadPullError, match="no samples"):
        loadpull.peaks([("lower", [], [1.0])])
    with pytest.raises(LoadPullError, match="not finite"):
        loadpull.peaks([("lower", [1.0, math.nan], [1.0, 1.0])])
    with pytest.raises(LoadPullError, match="no device"):
        loadpull.peaks([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_devices_and_corners_in_either_order(order):
    figures = dict(list({("wcs_ss_hot", "lower"): 1.38, ("bcs_ff_cold", "upper"): 1.43,
                         ("typical", "upper"): 1.29}.items())[::order])
    assert loadpull.worst(figures) == (("bcs_ff_cold", "upper"), 1.43)
    with pytest.raises(LoadPullError, match="not a finite"):
        loadpull.worst({"a": 1.0, "b": math.nan})
    with pytest.raises(LoadPullError, match="no figures"):
        loadpull.worst({})


def test_stress_rows_just_past_each_limit():
    assert loadpull.stress_ok(1.4, 3.8)
    assert not loadpull.stress_ok(1.4001, 1.0)
    assert not loadpull.stress_ok(1.0, 3.8001)


# STABILITY

def record(lines, count=11, per_cycle=40):
    times = numpy.linspace(0, count * PERIOD, count * per_cycle + 1)
    values = sum(amplitude * numpy.sin(2 * math.pi * frequency * times + 0.3) for frequency, amplitude in lines)
    return times, values + 1.5


def test_harmonics_alone_give_no_line():
    times, values = record([(F0, 1.0), (2 * F0, 0.2), (3 * F0, 0.1)])
    _, level = loadpull.spur(times, values, 1.0, PERIOD, 0.0, 11)
    assert level < -80


@pytest.mark.parametrize("frequency", [5e9, 45e9])
def test_a_line_between_harmonics_is_found_at_its_level(frequency):
    times, values = record([(F0, 1.0), (2 * F0, 0.2), (frequency, 0.02)])
    found, level = loadpull.spur(times, values, 1.0, PERIOD, 0.0, 11)
    assert level == pytest.approx(-34.0, abs=3.0)     # 0.02 of the fundamental is -34 dBc
    assert abs(found - frequency) < 2 * F0 / 11
    assert level > loadpull.SPUR_LIMIT_DBC


def test_a_line_just_under_the_limit_passes_and_just_over_fails():
    quiet = loadpull.spur(*record([(F0, 1.0), (12e9, 0.006)]), 1.0, PERIOD, 0.0, 11)[1]
    loud = loadpull.spur(*record([(F0, 1.0), (12e9, 0.02)]), 1.0, PERIOD, 0.0, 11)[1]
    assert quiet < loadpull.SPUR_LIMIT_DBC < loud


def test_a_drift_is_not_a_line():
    times, values = record([(F0, 1.0)])
    _, level = loadpull.spur(times, values + 1e-3 * times / times[-1], 1.0, PERIOD, 0.0, 11)
    assert level < -60


def test_bad_stability_records_fail():
    times, values = record([(F0, 1.0)])
    with pytest.raises(LoadPullError, match="no fundamental"):
        loadpull.spur(times, values, 0.0, PERIOD, 0.0, 11)
    with pytest.raises(LoadPullError, match="at least 4"):
        loadpull.spur(times, values, 1.0, PERIOD, 0.0, 3)
    with pytest.raises(settle.SettleError, match="does not cover"):
        loadpull.spur(times, values, 1.0, PERIOD, 0.0, 12)


# OPTIMUM

def result(r, psat, counts=True):
    return {"load": Load(r, 95), "psat_dbm": psat, "counts": counts}


@pytest.mark.parametrize("order", [1, -1])
def test_the_optimum_is_the_largest_psat_that_counts(order):
    results = [result(30, 16.9), result(40, 17.3), result(50, 17.6, counts=False)][::order]
    assert loadpull.optimum(results)["load"] == Load(40, 95)


def test_no_optimum_without_a_counting_load():
    with pytest.raises(LoadPullError, match="no R_opt"):
        loadpull.optimum([result(30, 16.9, counts=False)])
    with pytest.raises(LoadPullError, match="no load-pull results"):
        loadpull.optimum([])
    with pytest.raises(LoadPullError, match="share"):
        loadpull.optimum([result(30, 17.0), result(40, 17.0)])
    with pytest.raises(LoadPullError, match="not finite"):
        loadpull.optimum([result(30, math.nan)])


# HAND CHECKS

def test_power_of_a_sine_by_hand():
    # 2 V peak in 40 ohm: 4 / 80 = 50 mW
    assert loadpull.power_from_fundamental(2.0, 40.0) == pytest.approx(0.05)
    assert loadpull.power_from_fundamental(2.0j, 40.0) == pytest.approx(0.05)
    with pytest.raises(LoadPullError, match="positive"):
        loadpull.power_from_fundamental(2.0, 0.0)


def test_the_fundamental_of_a_record_against_its_mean_power():
    # the bench's hand check: V^2/(2R) of the fundamental against the mean of v^2/R over whole cycles
    times, values = record([(F0, 2.0), (3 * F0, 0.2)], count=3, per_cycle=400)
    values = values - 1.5
    amplitude = settle.fundamental(times, values, PERIOD, 0.0, 3)
    mean = numpy.mean(settle.cycle_means(times, values ** 2 / 40.0, PERIOD, 0.0, 3))
    assert abs(amplitude) == pytest.approx(2.0, rel=1e-3)
    assert loadpull.power_from_fundamental(amplitude, 40.0) / mean == pytest.approx(1 / 1.01, rel=2e-3)


# BENCH PIECES

def test_the_fixed_header_sets_the_run_temperature(tmp_path):
    module = bench()
    model = tmp_path / "transformers.spice"
    model.write_text(".func rho_topmetal2() {3.3e-08*(1+3.8e-03*(temper-27))}\n")
    header = tmp_path / "header.spice"
    header.write_text(f'* wcs_ss_hot\n.temp 125\n.include "{model}"\n')
    module.fixed_header(header, tmp_path / "run")
    fixed = (tmp_path / "run" / "header.spice").read_text()
    copy = Path(fixed.split('"')[1])
    assert "temper" not in copy.read_text() and "(125)" in copy.read_text()
    header.write_text(f'.include "{model}"\n')
    with pytest.raises(LoadPullError, match="no .temp"):
        module.fixed_header(header, tmp_path / "run2")
    header.write_text(".temp 27\n")
    with pytest.raises(LoadPullError, match="0 transformer model includes"):
        module.fixed_header(header, tmp_path / "run3")


def test_the_upper_base_capacitors_are_resized():
    module = bench()
    text = ("X46 base2n__w_7047_1746t1 VCAS2__label0xt1 cap_cmim l=11.5u w=11.5u\n"
            "X80 VDD__label5xt91 GND__label7xt9 cap_cmim l=20u w=20u\n")
    resized = module.resize_caps(text, {2: 8.0}).split("\n")
    assert resized[0].endswith("cap_cmim l=8u w=8u") and resized[1].endswith("l=20u w=20u")
    with pytest.raises(LoadPullError, match="no upper-base cap_cmim of level 2"):
        module.resize_caps(text.split("\n")[1], {2: 8.0})
    with pytest.raises(LoadPullError, match="of level 3"):
        module.resize_caps(text, {2: 8.0, 3: 6.0})


def test_the_drawn_cell_takes_vcas_on_a_node_of_its_own():
    module = bench()
    ports = ["INP", "INN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "GND"]
    assert module.outer_nodes(ports, {"VCAS": (0.0, 2.5)}) == ["inp", "inn", "outp", "outn", "vcas", "vbias", "vdd", "0"]
    with pytest.raises(LoadPullError, match="port VCAS has no node"):
        module.outer_nodes(ports, {})


@pytest.mark.parametrize("vcas, message", [
    ({"VCAS": (0.0, 2.5), "VCAS2": (1 / 3, 0.85)}, "the option sets VCAS2, which the cell has no port for"),
    ({"VCAS2": (1 / 3, 0.85), "VCAS3": (2 / 3, 0.85)}, "port VCAS has no node"),
])
def test_an_option_that_sets_a_port_the_cell_lacks_is_refused(vcas, message):
    ports = ["INP", "INN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "GND"]
    with pytest.raises(LoadPullError, match=message):
        bench().outer_nodes(ports, vcas)


def test_a_hand_set_rail_option_on_the_drawn_cell_is_refused(design_data, tmp_path):
    module = bench()
    parsed = design.parse(design_data)
    drawn = (ROOT / "schematic" / "pa_cell.spice").read_text()
    settings = dict(module.settings_of("stack3_a", parsed), schematic=False)
    with pytest.raises(LoadPullError, match="port VCAS has no node"):
        module.prepare(tmp_path, tmp_path / "header.spice", drawn, "stack3_a", settings, loadpull.loads([(30, 95)]),
                       "typical")


def test_the_bench_nodes_of_each_option():
    module = bench()
    ports = ["INP", "INN", "OUTP", "OUTN", "VCAS2", "VBIAS", "VDD", "GND"]
    assert module.outer_nodes(ports, {"VCAS2": None}) == ["inp", "inn", "outp", "outn", "vcc", "vbias", "vdd", "0"]
    assert module.outer_nodes(ports, {"VCAS2": 1.7})[4] == "vcas2"
    with pytest.raises(LoadPullError, match="no port"):
        module.outer_nodes(ports, {"VCAS2": None, "VCAS3": None})
    with pytest.raises(LoadPullError, match="no node"):
        module.outer_nodes(ports + ["VSPARE"], {"VCAS2": None})


def test_the_stack_of_3_takes_a_rail_of_its_own_on_each_port():
    module = bench()
    ports = ["INP", "INN", "OUTP", "OUTN", "VCAS2", "VCAS3", "VBIAS", "VDD", "GND"]
    assert module.outer_nodes(ports, {"VCAS2": (0.0, 1.45), "VCAS3": (0.0, 2.05)})[4:6] == ["vcas2", "vcas3"]
    with pytest.raises(LoadPullError, match="VCAS3 has no node"):
        module.outer_nodes(ports, {"VCAS2": (0.0, 1.45)})


# OPTIONS

def test_the_drawn_cell_takes_the_design_supplies(design_data):
    module = bench()
    settings = module.settings_of("as_drawn", design.parse(design_data))
    cell = design_data["pa_cell"]
    assert settings["stack"] == cell["stack"] and settings["vcc"] == (cell["vcc"],)
    assert settings["vcas"] == {"VCAS": (0.0, cell["rail_source"]["supply"])}
    assert module.rail_volts(settings["vcas"]["VCAS"], cell["vcc"]) == 2.5
    assert not settings["schematic"] and settings["cap"] is None


def test_a_changed_design_reaches_the_drawn_option(variant):
    module = bench()
    variant("pa_cell.vcc", 2.0)
    variant("pa_cell.cascode.rails", [1.52, 2.19])
    settings = module.settings_of("as_drawn", design.parse(variant("pa_cell.rail_source.supply", 2.6)))
    assert settings["vcc"] == (2.0,)
    assert {port: module.rail_volts(rail, 2.0) for port, rail in settings["vcas"].items()} == {"VCAS": 2.6}


def test_the_rails_set_by_hand_run_the_ports_form_and_the_source_options_the_drawn_cell(design_data):
    module = bench()
    parsed = design.parse(design_data)
    drawn = {"as_drawn", "source_a", "source_grid"}
    for option in module.OPTIONS:
        settings = module.settings_of(option, parsed)
        by_hand = any(port != "VCAS" for port in settings["vcas"])
        assert settings["schematic"] == by_hand == (option not in drawn), option
        assert settings["stack"] in (2, parsed.pa_cell.stack)
        if option in drawn:
            assert settings["vcas"] == {"VCAS": (0.0, 2.5)} and settings["vcc"] == (parsed.pa_cell.vcc,)
    assert drawn | {"stack2", "cap_8", "cap_16", "rail_015", "stack3_a", "stack3_b", "stack3_grid", "division_a",
                    "division_b"} == set(module.OPTIONS)


def test_the_source_options_take_their_loads(design_data):
    module = bench()
    parsed = design.parse(design_data)
    assert module.settings_of("source_a", parsed)["loads"] == ((35.0, 95.0),)
    assert module.settings_of("source_grid", parsed)["loads"] == module.settings_of("stack3_grid", parsed)["loads"]
    assert len(module.settings_of("source_grid", parsed)["loads"]) == 7


# PORTS FORM

def test_the_ports_form_has_the_rails_as_ports_and_no_source(design_data):
    module = bench()
    parsed = design.parse(design_data)
    lines = module.ports_form(schematic.cell_lines(parsed, parsed.pa_cell), 3)
    assert lines[0] == ".subckt pa_cell INP INN OUTP OUTN VCAS2 VCAS3 VBIAS VDD GND"
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert not [name for name in names if source_pair(name) or re.fullmatch(r"XMP\d|XRREF[TB]", name)]
    assert "XQREF" in names
    assert not any("VCAS" in line.split() or "SENSE2" in line for line in lines)
    assert len([name for name in names if re.fullmatch(r"XCB[23][PN]", name)]) == 4 and lines[-1] == ".ends pa_cell"
    # the source's block is all that goes
    source = schematic.rail_source_lines(parsed.pa_cell)
    assert len(lines) == len(schematic.cell_lines(parsed, parsed.pa_cell)) - len(source) - 1


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if line != "* UPPER-BASE SOURCE"], "0 '\\* UPPER-BASE SOURCE' blocks"),
    (lambda lines: lines + ["* UPPER-BASE SOURCE"], "2 '\\* UPPER-BASE SOURCE' blocks"),
    (lambda lines: [lines[0].replace(" VCAS ", " VTOP ")] + lines[1:], "not a .subckt with the port VCAS"),
    (lambda lines: lines[:-1] + ["XCX VCAS GND cap_cmim w=1u l=1u m=1", lines[-1]], "still uses VCAS outside its source"),
])
def test_a_cell_the_ports_form_cannot_be_taken_from_fails(design_data, change, message):
    parsed = design.parse(design_data)
    with pytest.raises(LoadPullError, match=message):
        bench().ports_form(change(schematic.cell_lines(parsed, parsed.pa_cell)), 3)


@pytest.mark.parametrize("option, side", [("stack2", 11.5), ("cap_8", 8.0), ("cap_16", 16.0), ("rail_015", 11.5)])
def test_the_writer_draws_each_stack_of_2_option(design_data, option, side):
    module = bench()
    parsed = design.parse(design_data)
    text = module.option_schematic(parsed, module.settings_of(option, parsed))
    assert module.ports_of(text) == ["inp", "inn", "outp", "outn", "vcas2", "vbias", "vdd", "gnd"]
    assert {device.level for device in loadpull.devices(text, "pa_cell")} == {"lower", "upper", "reference"}
    caps = [line for line in text.split("\n") if line.startswith("xcb2")]
    assert len(caps) == 2 and all(f"w={side:g}u l={side:g}u" in line for line in caps)
    assert not [line for line in text.split("\n") if source_pair(line.split()[0] if line else "")]


@pytest.mark.parametrize("option, sides", [("stack3_a", (11.5, 6.0)), ("stack3_b", (9.5, 6.0)),
                                           ("stack3_grid", (11.5, 6.0)), ("division_a", (11.5, 6.0)),
                                           ("division_b", (11.5, 6.0))])
def test_the_writer_draws_each_stack_of_3_option_in_its_ports_form(design_data, option, sides):
    module = bench()
    parsed = design.parse(design_data)
    text = module.option_schematic(parsed, module.settings_of(option, parsed))
    assert module.ports_of(text) == ["inp", "inn", "outp", "outn", "vcas2", "vcas3", "vbias", "vdd", "gnd"]
    assert {device.level for device in loadpull.devices(text, "pa_cell")} == {"lower", "middle2", "upper", "reference"}
    assert not [line for line in text.split("\n") if source_pair(line.split()[0] if line else "")]
    for level, side in zip((2, 3), sides):
        caps = [line for line in text.split("\n") if line.startswith(f"xcb{level}")]
        assert len(caps) == 2 and all(f"w={side:g}u l={side:g}u" in line for line in caps)


@pytest.mark.parametrize("cap", [None, {3: 6.0}])
def test_a_schematic_option_without_its_capacitor_fails(design_data, cap):
    module = bench()
    parsed = design.parse(design_data)
    settings = dict(module.settings_of("cap_8", parsed), cap=cap)
    with pytest.raises(LoadPullError, match="capacitor of level 2"):
        module.option_schematic(parsed, settings)


def test_an_unknown_option_fails(design_data):
    with pytest.raises(LoadPullError, match="no option nooption"):
        bench().settings_of("nooption", design.parse(design_data))


def test_a_stack_of_2_option_on_the_drawn_stack_of_3_fails(design_data, tmp_path):
    module = bench()
    parsed = design.parse(design_data)
    settings = dict(module.settings_of("stack2", parsed), schematic=False)
    drawn = module.option_schematic(parsed, module.settings_of("stack3_a", parsed) | {"schematic": True})
    with pytest.raises(LoadPullError, match="is a stack of 2, and the cell's netlist holds 3 levels"):
        module.prepare(tmp_path, tmp_path / "header.spice", drawn, "stack2", settings, loadpull.loads([(40, 95)]), "typical")


class Arguments:
    study = None
    netlist = None
    copy = None


def signoff_run(tmp_path, monkeypatch, corner):
    """The bench module, with the environment that signoff gives a command bench."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    (tmp_path / "cells.spice").write_text(NETLIST)
    return bench()


@pytest.mark.parametrize("error", [
    "x, 0.5 V drive: not settled after 12 windows",
    "x: oscillating at 0.25 V drive, a common-mode line at 5.10 GHz -31.0 dBc",
    "the efficiency peaks at the largest drive, 0.8 V; the sweep does not pass the peak",
    "loadpull: ngspice printed 'Timestep too small' at 'resume'; see loadpull.out",
])
def test_a_failed_sweep_leaves_no_ropt(tmp_path, monkeypatch, capsys, error):
    """The reduced form must fail, and print no R_opt, when a sweep gives no figure."""
    module = signoff_run(tmp_path, monkeypatch, "typical")
    monkeypatch.setattr(module, "prepare", lambda *args: [{"label": "x", "load": [40.0, 95.0], "folder": str(tmp_path / "x")}])
    monkeypatch.setattr(module, "input_impedance", lambda job: 0.9 - 11j)
    monkeypatch.setattr(module, "run_all", lambda jobs, workers: [
        {"label": "x", "error": error, "oscillating": "oscillating" in error, "levels": []}])
    assert module.main(Arguments()) == 1
    assert "ropt_ohm" not in capsys.readouterr().out


def test_the_reduced_form_runs_the_drawn_cell_at_the_design_supplies(tmp_path, monkeypatch, design_data):
    module = signoff_run(tmp_path, monkeypatch, "typical")
    asked = {}

    def prepare(folder, header, text, option, settings, loads, corner):
        asked.update(option=option, settings=settings, loads=loads)
        return []
    monkeypatch.setattr(module, "prepare", prepare)
    monkeypatch.setattr(module, "run_all", lambda jobs, workers: [{"label": "x", "error": "stopped", "levels": []}])
    assert module.main(Arguments()) == 1
    cell = design_data["pa_cell"]
    assert asked["option"] == "as_drawn" and asked["settings"]["vcc"] == (cell["vcc"],)
    assert {port: module.rail_volts(rail, cell["vcc"]) for port, rail in asked["settings"]["vcas"].items()} == {
        "VCAS": cell["rail_source"]["supply"]}
    assert asked["loads"] == loadpull.loads(module.CI_LOADS) and len(asked["loads"]) == 3


def test_an_unknown_corner_fails_the_bench(tmp_path, monkeypatch, capsys):
    module = signoff_run(tmp_path, monkeypatch, "nocorner")
    assert module.main(Arguments()) == 1
    assert "no corner 'nocorner'" in capsys.readouterr().err


# HAND CHECK

@pytest.mark.parametrize("fundamental, resistor", [(0.9499, 1.0), (1.0011, 1.0), (0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_the_hand_check_fails_just_past_its_limits(fundamental, resistor):
    with pytest.raises(LoadPullError, match="times the resistor's mean power|positive and finite"):
        loadpull.hand_ratio(fundamental, resistor)


@pytest.mark.parametrize("fundamental", [0.9501, 1.0009])
def test_the_hand_check_passes_just_inside_its_limits(fundamental):
    assert loadpull.hand_ratio(fundamental * 1e-3, 1e-3) == pytest.approx(fundamental)


# DC POWER

def window(levels, swing=1.0, count=3, per_cycle=400):
    """A window of whole cycles: each vector of levels held at its value, the outputs swinging `swing` V peak
    in opposite phase about VCC."""
    times = numpy.linspace(0, count * PERIOD, count * per_cycle + 1)
    sine = swing * numpy.sin(2 * math.pi * times / PERIOD)
    vectors = {name: numpy.full(times.size, value) for name, value in levels.items()}
    vectors.update({"v(outp)": 1.8 + sine, "v(outn)": 1.8 - sine})
    return settle.Window(times, vectors, PERIOD, 0.0, count)


# each H source gives its source's current as a voltage, negative where the source delivers power
PSAT_LEVELS = {"v(icc)": -0.05, "v(ivcas)": -2e-3, "v(idd)": -3e-3, "v(vdd)": 1.2, "v(vbias)": 0.83}


def test_the_efficiency_takes_vcc_power_alone():
    # 2 V peak across 40 ohm is 50 mW; VCC 1.8 V x 50 mA is 90 mW, VCAS 2.5 V x 2 mA 5 mW
    figures = bench().sweep_figures(window(PSAT_LEVELS), 40.0, 1.8, {"vbias": "v(vbias)"})
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(50.0), abs=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 50 / 90, rel=1e-6)          # 55.56 %
    assert figures["efficiency_pct"] != pytest.approx(100 * 50 / 95, rel=1e-3)          # 52.63 % with VCAS
    assert figures["vbias_v"] == pytest.approx(0.83)


def test_the_supplies_are_recorded_beside_vcc():
    module = bench()
    powers = module.supply_power(window(PSAT_LEVELS), 1.8, {"VCAS": 2.5})
    assert powers == {"pdc_w": pytest.approx(0.09), "vcas_w": pytest.approx(5e-3), "vdd_w": pytest.approx(3.6e-3)}
    # the ports form: the two rails' sources together, 1.45 V x 1 mA and 2.05 V x 2 mA
    levels = dict(PSAT_LEVELS, **{"v(ivcas2)": -1e-3, "v(ivcas3)": -2e-3})
    assert module.supply_power(window(levels), 1.8, {"VCAS2": 1.45, "VCAS3": 2.05})["vcas_w"] == pytest.approx(5.55e-3)
    with pytest.raises(settle.SettleError, match=r"did not save v\(ivcas2\)"):
        module.supply_power(window(PSAT_LEVELS), 1.8, {"VCAS2": 1.45})


def test_no_vcc_power_gives_no_efficiency():
    with pytest.raises(DroopError, match="no power"):
        bench().sweep_figures(window(dict(PSAT_LEVELS, **{"v(icc)": 0.0})), 40.0, 1.8, {})


def test_the_deck_reads_the_vcas_and_vdd_currents():
    text = bench().deck({"label": "x", "vcc": 1.8, "rails": {"VCAS": 2.5}, "element": [40.0, "", 0.0]})
    assert "VVCAS vcas 0 2.5\nHIVCAS ivcas 0 VVCAS 1" in text and "HIDD idd 0 VVDD 1" in text


def test_the_report_line_gives_the_power_of_each_supply(capsys):
    result = {"label": "as_drawn_typical_1.8V_40ohm_95fF", "psat_dbm": 14.5, "efficiency_pct": 55.6, "drive_v": 0.5,
              "gain_db": 12.0, "peaks": {"lower": [1.2, 0.9]}, "cpu_s": 10.0, "pdc_w": 0.09, "vcas_w": 5e-3,
              "vdd_w": 3.6e-3, "levels": [{"spur_dbc": -80.0, "spur_ghz": 5.0, "spur_mode": "common"}]}
    bench().report([result])
    assert "VCC 90.00 mW, VCAS 5.000 mW, VDD 3.600 mW" in capsys.readouterr().out
    del result["vcas_w"]
    with pytest.raises(KeyError, match="vcas_w"):
        bench().report([result])


# STUDY TABLES

def sweep(corner, r, vce_upper, psat=17.0, error=None, option="as_drawn", vcc=1.5):
    result = {"label": f"{option}_{corner}_{vcc:g}V_{r:g}ohm_95fF", "corner": corner, "option": option, "vcc": vcc,
              "load": [r, 95.0], "levels": []}
    if error:
        return dict(result, error=error, oscillating="oscillating" in error)
    return dict(result, error=None, psat_dbm=psat, efficiency_pct=30.0, gain_db=20.0, drive_v=0.5,
                peaks={"lower": [1.2, 0.8], "upper": [vce_upper, 0.9], "reference": [0.83, 0.0]},
                stripes={"upper": {"per_stripe_ma": 2.5}})


def study(upper_at_80=1.35, error_at=None):
    results = []
    for corner in loadpull.corners():
        results.append(sweep(corner, 40, 1.30, psat=17.0 if corner == "typical" else 16.0))
        results.append(sweep(corner, 80, upper_at_80, psat=15.0))
    if error_at:
        results = [result if not (result["corner"] == error_at and result["load"][0] == 80)
                   else sweep(error_at, 80, 0, error="oscillating at 0.5 V drive") for result in results]
    return results


def test_the_screen_passes_a_load_that_holds_everywhere():
    assert loadpull.screen(study()) == {("as_drawn", 1.5, Load(40, 95)): []}


def test_the_screen_fails_just_past_the_vce_row_at_twice_the_load():
    reasons = loadpull.screen(study(upper_at_80=1.4001))[("as_drawn", 1.5, Load(40, 95))]
    assert len(reasons) == 8 and "upper Vce 1.400" in reasons[0] and "80 ohm" in reasons[0]


def test_the_screen_fails_an_oscillating_corner():
    reasons = loadpull.screen(study(error_at="bcs_ff_cold"))[("as_drawn", 1.5, Load(40, 95))]
    assert reasons == ["bcs_ff_cold at 80 ohm: oscillating"]


def test_optimum_rows_name_a_load_that_passes_or_say_none_does():
    rows = loadpull.optimum_rows(study(), "as_drawn")
    assert rows[0][:6] == ("as_drawn", "1.5", "typical", "40", "95", "17.00") and rows[0][6] == "passes the screen"
    failing = loadpull.optimum_rows(study(upper_at_80=1.5), "as_drawn")
    assert failing[0][6].startswith("no load passes")


def test_study_tables_and_result_files(tmp_path):
    import json
    (tmp_path / "typical.json").write_text(json.dumps(study()))
    text = loadpull.study_tables(loadpull.read_results(tmp_path))
    assert "| as_drawn | 1.5 | 40 ohm, 95 fF |" in text and "passes" in text
    with pytest.raises(LoadPullError, match="two results"):
        loadpull.study_tables(study() + study())
    (tmp_path / "wcs_ss_hot.json").write_text("[{")
    with pytest.raises(LoadPullError, match="not a result file"):
        loadpull.read_results(tmp_path)
    (tmp_path / "wcs_ss_hot.json").write_text(json.dumps([{"label": "x"}]))
    with pytest.raises(LoadPullError, match="has no corner"):
        loadpull.read_results(tmp_path)
    with pytest.raises(LoadPullError, match="no result files"):
        loadpull.read_results(tmp_path / "none")


def test_block_budget_by_hand():
    # 16.0 dBm a cell: + 3.01 dB for two cells - 2.5 dB = 16.51 dBm; 20 dB a stage: 40 - 5 - 2.5 = 32.5 dB
    psat, gain, psat_margin, gain_margin = loadpull.block_budget(16.0, 20.0)
    assert psat == pytest.approx(16.5103, abs=1e-3) and gain == pytest.approx(32.5)
    assert psat_margin == pytest.approx(2.5103, abs=1e-3) and gain_margin == pytest.approx(18.5)
    with pytest.raises(LoadPullError, match="not a finite"):
        loadpull.block_budget(math.nan, 20.0)


def test_budget_rows_say_a_thin_margin_plainly():
    results = study()
    results = [dict(result, psat_dbm=14.4) if result["corner"] == "wcs_ss_hot" and result["load"][0] == 40 else result
               for result in results]
    rows = {row[0]: row for row in loadpull.budget_rows(results, "as_drawn", 1.5, Load(40, 95))}
    assert rows["wcs_ss_hot"][7] == "Psat margin under 1 dB"      # 14.4 + 3.01 - 2.5 = 14.91 dBm
    assert rows["typical"][7] == "-"
