import argparse
import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from doherty import bias, design, droop, ngspice, schematic, settle
from doherty.droop import DroopError

ROOT = Path(__file__).resolve().parent.parent
PER_CYCLE = 40
DRIVES = [0.1, 0.2, 0.3, 0.4, 0.5]


def cycles(count):
    return numpy.arange(count * PER_CYCLE) * 2 * numpy.pi / PER_CYCLE


# FUNDAMENTAL AND POWER

def test_fundamental_of_a_sine_with_offset_and_second_harmonic():
    phase = cycles(5)
    samples = 0.3 + 1.2 * numpy.sin(phase + 0.4) + 0.25 * numpy.cos(2 * phase)
    assert droop.fundamental(samples, PER_CYCLE) == pytest.approx(1.2, rel=1e-9)
    # 1.2^2 / (2 * 40 ohm) = 18 mW
    power = droop.output_power(samples, PER_CYCLE, 40.0)
    assert power == pytest.approx(0.018, rel=1e-9)
    assert droop.dbm(power) == pytest.approx(12.5527, abs=1e-4)
    assert droop.efficiency(power, [(1.5, 0.04)]) == pytest.approx(0.3)


def test_part_cycle_is_refused():
    with pytest.raises(DroopError, match="not whole cycles"):
        droop.fundamental(numpy.ones(PER_CYCLE * 3 + 7), PER_CYCLE)


def test_drop_is_positive_for_a_fall():
    assert droop.drop_mv(0.810, 0.8075) == pytest.approx(2.5)


# PSAT

def test_peak_efficiency_first_among_candidates():
    # 0.1 V lies more than 3 dB below the largest output and is no candidate
    assert droop.psat(DRIVES, [5.0, 14.0, 15.0, 15.8, 16.0], [0.10, 0.40, 0.35, 0.30, 0.25]) == 1


def test_peak_efficiency_last_among_candidates():
    # 0.5 V has collapsed more than 3 dB below the largest output, so 0.4 V is the last candidate
    assert droop.psat(DRIVES, [5.0, 14.0, 16.0, 15.5, 12.5], [0.10, 0.20, 0.30, 0.40, 0.45]) == 3


def test_order_of_the_drives_does_not_matter():
    pout = [5.0, 14.0, 15.0, 15.8, 16.0]
    efficiency = [0.10, 0.30, 0.40, 0.35, 0.25]
    assert droop.psat(DRIVES[::-1], pout[::-1], efficiency[::-1]) == 2


@pytest.mark.parametrize("pout, picked", [(12.999, 0.3), (13.001, 0.2)])
def test_three_db_window_edge(pout, picked):
    index = droop.psat(DRIVES, [5.0, pout, 15.0, 16.0, 15.9], [0.10, 0.60, 0.40, 0.35, 0.30])
    assert DRIVES[index] == picked


def test_peak_at_the_last_drive_fails():
    with pytest.raises(DroopError, match="does not pass the peak"):
        droop.psat(DRIVES, [10.0, 13.0, 14.5, 15.5, 16.0], [0.10, 0.20, 0.30, 0.35, 0.36])


def test_peak_at_the_first_drive_fails():
    with pytest.raises(DroopError, match="start below the peak"):
        droop.psat(DRIVES, [14.0, 15.0, 15.5, 15.8, 16.0], [0.40, 0.35, 0.30, 0.25, 0.20])


# DATA

@pytest.mark.parametrize("name, message", [("droop_empty.txt", "no data"), ("droop_garbled.txt", "line 3: not a row")])
def test_bad_table_fails(cases, name, message):
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.table(cases / name, 12)


# DRIVE LADDER

LADDER = (0.15, 0.25, 0.35, 0.5, 0.6)


@pytest.mark.parametrize("drives, efficiencies, wanted", [
    ([0.25, 0.35], [0.30, 0.35], 0.5),           # still rising: go up
    ([0.25, 0.35], [0.40, 0.35], 0.15),          # falling from the first: go down
    ([0.25, 0.35, 0.5], [0.30, 0.35, 0.30], None),
    ([0.25, 0.35, 0.15], [0.40, 0.35, 0.36], None),
    ([0.5, 0.6], [0.30, 0.35], None),             # top of the ladder: psat refuses it
])
def test_next_drive_brackets_the_peak_in_either_direction(drives, efficiencies, wanted):
    pout = [15.0] * len(drives)
    assert droop.next_drive(LADDER, drives, pout, efficiencies) == wanted


def test_next_drive_ignores_a_peak_outside_the_window():
    # the small drive is efficient but more than 3 dB below the largest output
    assert droop.next_drive(LADDER, [0.15, 0.25, 0.35], [10.0, 14.0, 15.0], [0.5, 0.3, 0.35]) == 0.5


def test_next_drive_refuses_drives_off_the_ladder():
    with pytest.raises(DroopError, match="rung of the ladder"):
        droop.next_drive(LADDER, [0.2, 0.35], [15.0, 15.0], [0.3, 0.35])


# EFFICIENCY AND LINES

def test_efficiency_sums_the_supplies_it_is_given():
    # 20 mW out of 1.8 V x 50 mA and two supplies of 0.2 mA
    supplies = [(1.8, 0.05), (1.45, 0.2e-3), (2.05, 0.2e-3)]
    assert droop.efficiency(0.02, supplies) == pytest.approx(0.02 / (0.09 + 0.29e-3 + 0.41e-3))


@pytest.mark.parametrize("supplies, message", [
    ([], "no supply"),
    ([(1.8, math.nan)], "not finite"),
    ([(1.8, 0.0)], "no power"),
    ([(1.8, 1e-3), (1.45, -1.3e-3)], "no power"),
])
def test_efficiency_without_supply_power_fails(supplies, message):
    with pytest.raises(DroopError, match=message):
        droop.efficiency(0.01, supplies)


def test_efficiency_just_above_no_power():
    assert droop.efficiency(1e-6, [(1.8, 1e-3), (1.45, -1.2e-3)]) == pytest.approx(1e-6 / (1.8e-3 - 1.74e-3))


@pytest.mark.parametrize("amplitudes, order", [({1: 0.01, 2: 0.08, 3: 0.02}, 2), ({1: 0.08, 2: 0.01, 3: 0.02}, 1),
                                               ({3: 0.02, 2: 0.01, 1: 0.08}, 1)])
def test_largest_line_in_either_order(amplitudes, order):
    assert droop.largest_line(amplitudes) == (order, amplitudes[order])


@pytest.mark.parametrize("amplitudes, message", [({}, "no harmonic"), ({1: 0.01, 2: math.nan}, "order 2"),
                                                 ({1: 0.03, 2: 0.03}, "share")])
def test_largest_line_refuses(amplitudes, message):
    with pytest.raises(DroopError, match=message):
        droop.largest_line(amplitudes)


# BENCH SETTINGS

def test_the_supply_and_nodes_come_from_the_design(design_data):
    cell = design.parse(design_data).pa_cell
    rails = droop.rails(cell)
    assert rails == {"VCAS": design_data["pa_cell"]["rail_source"]["supply"]} == {"VCAS": 2.5}
    assert droop.bench_nodes(schematic.pa_cell_ports(cell), rails) == [
        "inp", "inn", "outp", "outn", "vcas", "vbias", "vdd", "0"]


def test_a_changed_supply_reaches_the_bench_and_the_targets_do_not(variant):
    variant("pa_cell.cascode.rails", [1.5, 2.1])
    cell = design.parse(variant("pa_cell.rail_source.supply", 2.6)).pa_cell
    assert droop.rails(cell) == {"VCAS": 2.6}


@pytest.mark.parametrize("ports, message", [
    (["INP", "INN", "OUTP", "OUTN", "VCAS", "VSPARE", "VBIAS", "VDD", "GND"], "port VSPARE has no node"),
    (["INP", "INN", "OUTP", "OUTN", "VCAS2", "VCAS3", "VBIAS", "VDD", "GND"], "port VCAS2 has no node"),
    (["INP", "INN", "OUTP", "OUTN", "VBIAS", "VDD", "GND"], "no port VCAS"),
    (["INP", "INN", "OUTP", "OUTN", "VCAS", "VDD", "GND"], "no port VBIAS"),
])
def test_ports_that_do_not_fit_the_bench_fail(ports, message):
    with pytest.raises(DroopError, match=message):
        droop.bench_nodes(ports, {"VCAS": 2.5})


def test_an_unknown_cell_fails(design_data):
    with pytest.raises(DroopError, match="no power cell 'nocell'"):
        droop.cell_of(design.parse(design_data), "nocell")


def test_the_loads_are_the_load_pull_targets(design_data, variant):
    parsed = design.parse(design_data)
    assert droop.target_load(parsed, parsed.pa_cell, 35.0) == pytest.approx(35.0)
    assert droop.target_load(parsed, parsed.aux_cell, 35.0) == pytest.approx(35.0)
    # alpha 2: (1 + 2) 35 / 2 for the main cell, (1 + 2) 35 / 4 for the auxiliary
    variant("aux_cell.alpha", 2)
    parsed = design.parse(variant("aux_cell.hbt.columns", "PNNPPNNPRPNNPPNNP"))
    assert droop.target_load(parsed, parsed.pa_cell, 35.0) == pytest.approx(52.5)
    assert droop.target_load(parsed, parsed.aux_cell, 35.0) == pytest.approx(26.25)


def test_the_loop_is_broken_where_the_writer_puts_the_feedback_gate(design_data):
    parsed = design.parse(design_data)
    for cell, net in ((parsed.pa_cell, "VBIAS"), (parsed.aux_cell, "FB")):
        assert bias.feedback_net(cell) == net
        line = next(line for line in schematic.pa_cell(parsed, cell).split("\n") if line.startswith("XMFB "))
        assert line.split()[2] == net


def test_winding_of_95_ff_by_hand():
    # 1 / ((2 pi 28 GHz)^2 95 fF) = 340.1 pH across the winding, 2 (1 + 0.99) halves of 85.45 pH
    assert droop.winding_henry(95e-15, 0.99, 28e9) == pytest.approx(85.45e-12, rel=1e-3)


@pytest.mark.parametrize("tuned, coupling, frequency, message", [
    (0.0, 0.99, 28e9, "tuned capacitance"),
    (95e-15, 1.0, 28e9, "coupling"),
    (95e-15, -1e-3, 28e9, "coupling"),
    (95e-15, 0.99, math.inf, "frequency"),
])
def test_a_winding_past_its_range_fails(tuned, coupling, frequency, message):
    with pytest.raises(DroopError, match=message):
        droop.winding_henry(tuned, coupling, frequency)


# BENCH

def bench():
    spec = importlib.util.spec_from_file_location("pa_cell_droop", ROOT / "benches" / "pa_cell_droop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["pa_cell", "aux_cell"])
def test_the_bench_takes_each_cell_from_the_design(design_data, name):
    module = bench()
    parsed = design.parse(design_data)
    setup = module.Setup(parsed, name, schematic.pa_cell(parsed, getattr(parsed, name)))
    supplies = setup.supplies().split("\n")
    assert supplies[0].startswith(f".param vcc={design_data['pa_cell']['vcc']:g} load=35 winding=8.5")
    assert supplies[1:] == ["VCAS vcas 0 2.5", ""]
    assert "base3n" in setup.bias_nodes and ("fb" in setup.bias_nodes) == (name == "aux_cell")
    # the rails are held, so they come out of the cell beside the holds
    assert {"i(vcas)", "i(vvdd)", "v(vdd)", "v(vcas2)", "v(vcas3)"} <= set(setup.saved)
    assert setup.upper_rails == {2: "v(vcas2)", 3: "v(vcas3)"}


def test_every_node_the_bench_reads_inside_the_cell_is_a_net_of_the_committed_schematic():
    module = bench()
    parsed = design.load()
    for name in droop.CELLS:
        text = (ROOT / "schematic" / f"{name}.spice").read_text()
        setup = module.Setup(parsed, name, text)
        nets = {field.lower() for line in text.split("\n") if line.startswith("X") for field in line.split()[1:]}
        inside = [vector[len("v(xdut."):-1] for vector in setup.saved if vector.startswith("v(xdut.")]
        brought = [vector[2:-1] for vector in setup.upper_rails.values()]
        assert "base2p" in inside and brought == ["vcas2", "vcas3"]
        assert [net for net in inside + brought if net not in nets] == []


def window(levels, swing=1.0, count=3, per_cycle=400):
    """A window of whole cycles at 28 GHz: each vector of levels held at its value, and the outputs swinging
    `swing` V peak in opposite phase about VCC."""
    period = 1 / 28e9
    times = numpy.linspace(0, count * period, count * per_cycle + 1)
    sine = swing * numpy.sin(2 * numpy.pi * times / period)
    vectors = {name: numpy.full(times.size, value) for name, value in levels.items()}
    vectors.update({"v(outp)": 1.8 + sine, "v(outn)": 1.8 - sine})
    return settle.Window(times, vectors, period, 0.0, count)


# 1 V peak on each side into 35 ohm is 2^2 / 70 = 57.14 mW; VCC 1.8 V x 50 mA is 90 mW, VCAS 2.5 V x
# 2 mA is 5 mW, VDD 1.2 V x 3 mA is 3.6 mW
PSAT_LEVELS = {"i(vcc)": -0.05, "i(vcas)": -2e-3, "i(vvdd)": -3e-3, "v(vdd)": 1.2}


def test_efficiency_takes_vcc_power_alone(design_data):
    setup = bench().Setup(design.parse(design_data), "pa_cell", schematic.pa_cell(design.parse(design_data)))
    figures = setup.figures(window(PSAT_LEVELS))
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(57.142857), abs=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 57.142857 / 90.0, rel=1e-6)       # 63.49 %
    assert figures["efficiency_pct"] != pytest.approx(100 * 57.142857 / 95.0, rel=1e-3)       # 60.15 % with VCAS


def test_the_supplies_drawn_by_hand(design_data):
    setup = bench().Setup(design.parse(design_data), "pa_cell", schematic.pa_cell(design.parse(design_data)))
    psat = window(PSAT_LEVELS)
    drawn = setup.drawn(psat.mean, psat.mean("v(vdd)"))
    assert drawn == {"vcc": pytest.approx((0.05, 0.09)), "vcas": pytest.approx((2e-3, 5e-3)),
                     "vdd": pytest.approx((3e-3, 3.6e-3))}


def test_a_supply_current_the_run_did_not_save_fails(design_data):
    setup = bench().Setup(design.parse(design_data), "pa_cell", schematic.pa_cell(design.parse(design_data)))
    levels = {name: value for name, value in PSAT_LEVELS.items() if name != "i(vcas)"}
    with pytest.raises(settle.SettleError, match=r"did not save i\(vcas\)"):
        setup.drawn(window(levels).mean, 1.2)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit aux_cell"),
    (".subckt aux_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND\n.ends aux_cell\n", "has the ports"),
    (".subckt aux_cell INP INN OUTP OUTN VCAS2 VCAS3 VBIAS VDD GND\n.ends aux_cell\n",
     "the bench expects INP INN OUTP OUTN VCAS VBIAS VDD GND"),
])
def test_a_netlist_that_is_not_the_cell_fails(design_data, text, message):
    with pytest.raises(bias.BiasError, match=message):
        bench().Setup(design.parse(design_data), "aux_cell", text)


def test_the_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench().main(argparse.Namespace(cell="pa_cell", reference=False)) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_bench_fails_on_a_stack_of_2_netlist(tmp_path, monkeypatch, capsys, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "droop_stack2.spice"))
    assert bench().main(argparse.Namespace(cell="pa_cell", reference=False)) == 1
    assert "has the ports INP INN OUTP OUTN VCAS2 VBIAS VDD GND" in capsys.readouterr().err


def test_each_cell_has_its_ladder_and_window():
    module = bench()
    for name in droop.CELLS:
        assert set(module.FIRST_DRIVES[name]) <= set(module.LADDERS[name])
        assert module.SETTLE_CYCLES[name] >= 8


def test_the_bench_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    assert bench().main(argparse.Namespace(cell="aux_cell", reference=False)) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
