import numpy
import pytest
from scipy.optimize import brentq

from doherty import bias, design, ngspice, schematic


def two_poles(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_margin(dc, first, second):
    unity = brentq(lambda f: abs(two_poles(f, dc, first, second)) - 1, first, 1e3 * second)
    return 180 + numpy.degrees(numpy.angle(two_poles(unity, dc, first, second))), unity


def second_pole_for(margin, dc=1000.0, first=1e3):
    """The second pole that gives a two-pole loop the wanted phase margin."""
    return brentq(lambda second: exact_margin(dc, first, second)[0] - margin, 1e3, 1e9)


FREQUENCY = numpy.logspace(3, 11, 161)     # 20 points a decade, as the bench sweeps


# CELL NETS

def test_feedback_net_of_each_cell():
    plan = design.load()
    assert bias.feedback_net(plan.pa_cell) == "VBIAS"
    assert bias.feedback_net(plan.aux_cell) == "FB"


def test_ports_in_the_bench_order_pass_in_either_case(cases):
    ports = schematic.pa_cell_ports(design.load().aux_cell)
    bias.check_ports((cases / "bias_aux_loop.spice").read_text(), "aux_cell", ports)
    bias.check_ports((cases / "bias_aux_loop.spice").read_text().lower(), "aux_cell", ports)


@pytest.mark.parametrize("case, cell, message", [
    ("bias_loop.spice", "pa_cell", "has the ports INP INN OUTP OUTN VCAS2 VBIAS VDD GND, the bench expects"),
    ("core_ports_swapped.spice", "doherty28_core", "AVBIAS AVCAS3 VDD GND, the bench expects"),
    ("bias_aux_loop.spice", "doherty28_core", "no subcircuit doherty28_core"),
])
def test_ports_refuse_a_missing_or_swapped_port(cases, case, cell, message):
    plan = design.load()
    ports = schematic.core_ports(plan) if cell == "doherty28_core" else schematic.pa_cell_ports(plan.pa_cell)
    with pytest.raises(bias.BiasError, match=message):
        bias.check_ports((cases / case).read_text(), cell, ports)


# LOOP BREAK

def test_break_moves_every_feedback_gate_onto_the_probe(cases):
    probed, driven = bias.break_loop((cases / "bias_loop.spice").read_text(), "pa_cell", "VBIAS", "sg13_lv_nmos")
    assert driven == "VBIAS__3"
    lines = probed.split("\n")
    assert "X1 mirror loop_x tail GND sg13_lv_nmos w=2u l=2u" in lines
    assert "X2 tail loop_x mirror GND sg13_lv_nmos w=2u l=2u" in lines
    assert "X3 gate vref tail GND sg13_lv_nmos w=2u l=2u" in lines
    assert "X5 VBIAS__3 GND GND rppd l=6u w=1u" in lines
    probe = lines.index("vloopinj loop_x VBIAS__3 DC 0 AC {loop_va}")
    assert lines[probe + 1] == "iloopinj 0 loop_x DC 0 AC {loop_ia}"
    assert lines[probe + 2] == ".ends pa_cell"


@pytest.mark.parametrize("cell, net, model, message", [
    ("nocell", "VBIAS", "sg13_lv_nmos", "no subcircuit nocell"),
    ("pa_cell", "VREFX", "sg13_lv_nmos", "has its gate on VREFX"),
    ("pa_cell", "VBIAS", "sg13_hv_nmos", "has its gate on VBIAS"),
])
def test_break_refuses_what_it_cannot_find(cases, cell, net, model, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.break_loop((cases / "bias_loop.spice").read_text(), cell, net, model)


def test_break_refuses_gates_on_several_pieces(cases):
    with pytest.raises(bias.BiasError, match="several pieces"):
        bias.break_loop((cases / "bias_loop_split.spice").read_text(), "pa_cell", "VBIAS", "sg13_lv_nmos")


def test_break_of_a_class_c_loop_moves_the_gate_on_the_offset_node(cases):
    probed, driven = bias.break_loop((cases / "bias_aux_loop.spice").read_text(), "aux_cell", "FB", "sg13_lv_nmos")
    assert driven == "FB__2"
    lines = probed.split("\n")
    assert "X1 gate VREF tail GND sg13_lv_nmos w=4u l=2u" in lines
    assert "X2 mirror loop_x tail GND sg13_lv_nmos w=4u l=2u" in lines
    assert "X4 VDD FB__2 GND rppd w=0.5u l=36u" in lines
    assert "vloopinj loop_x FB__2 DC 0 AC {loop_va}" in lines


def test_break_of_a_class_c_loop_at_vbias_finds_no_gate(cases):
    with pytest.raises(bias.BiasError, match="has its gate on VBIAS"):
        bias.break_loop((cases / "bias_aux_loop.spice").read_text(), "aux_cell", "VBIAS", "sg13_lv_nmos")


def test_break_refuses_a_cell_without_its_end():
    with pytest.raises(bias.BiasError, match="no .ends"):
        bias.break_loop(".subckt pa_cell A B\nX1 a VBIAS b c sg13_lv_nmos\n", "pa_cell", "VBIAS", "sg13_lv_nmos")


# DOUBLE INJECTION

def injected(gain, driver, load):
    """The two injection runs of a driver -gain v_x behind `driver` ohm into a gate of `load` ohm."""
    sense = 1 / (1 + gain + driver / load)
    branch = (1 + gain) / driver / (1 / load + (1 + gain) / driver)
    return sense, sense - 1, branch


@pytest.mark.parametrize("driver, load", [(1e3, 1e6), (1e3, 2e3), (5e3, 1e3), (50.0 - 40j, 1e2 - 3e3j)])
def test_double_injection_gives_the_loaded_loop_gain(driver, load):
    gain = numpy.array([1000.0, 30 - 20j, 0.5 + 0.1j])
    found = bias.loop_gain(*injected(gain, driver, load))
    assert numpy.allclose(found, gain * load / (load + driver), rtol=1e-9)


def test_voltage_injection_alone_would_be_wrong_where_the_gate_loads_the_driver():
    sense, driven, _ = injected(numpy.array([100.0]), 1e3, 1e3)
    assert abs(-driven[0] / sense[0] / 50.0 - 1) > 1     # Tv = 101 against T = 50


def test_double_injection_refuses_mismatched_runs():
    with pytest.raises(bias.BiasError, match="different or empty"):
        bias.loop_gain([1, 2], [1, 2], [0.5])
    with pytest.raises(bias.BiasError, match="different or empty"):
        bias.loop_gain([], [], [])
    with pytest.raises(bias.BiasError, match="zero denominator"):
        bias.loop_gain([0.1], [-0.9], [1.0])


# BODE FIGURES

def test_margin_of_a_two_pole_loop_matches_the_exact_one():
    dc, first, second = 1000.0, 1e4, 2e7
    margin, unity = exact_margin(dc, first, second)
    level, found_unity, found_margin = bias.margins(FREQUENCY, two_poles(FREQUENCY, dc, first, second))
    assert level == pytest.approx(20 * numpy.log10(abs(two_poles(1e3, dc, first, second))), abs=1e-9)
    assert found_margin == pytest.approx(margin, abs=0.3)
    assert found_unity == pytest.approx(unity, rel=0.02)


@pytest.mark.parametrize("wanted", [44.8, 45.2])
def test_margin_just_either_side_of_the_goal(wanted):
    gain = two_poles(FREQUENCY, 1000.0, 1e3, second_pole_for(wanted))
    _, _, margin = bias.margins(FREQUENCY, gain)
    assert (margin >= 45) == (wanted >= 45)
    assert margin == pytest.approx(wanted, abs=0.15)


def crossing_three_times(margins):
    """Unity crossed down, up and down again, with the phase flat across the first and last crossing."""
    frequency = numpy.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    level = numpy.array([40.0, 10.0, -10.0, 10.0, -10.0, -10.0, -20.0])
    first, last = margins[0] - 180, margins[1] - 180
    phase = numpy.array([0.0, first, first, last, last, last, -200.0])
    return frequency, 10 ** (level / 20) * numpy.exp(1j * numpy.radians(phase))


@pytest.mark.parametrize("margins", [(30.0, 60.0), (60.0, 30.0)])
def test_least_margin_over_crossings_in_either_order(margins):
    frequency, gain = crossing_three_times(margins)
    _, unity, margin = bias.margins(frequency, gain)
    assert margin == pytest.approx(min(margins[0], margins[1]), abs=1e-6)


@pytest.mark.parametrize("frequency, gain, message", [
    ([], [], "empty"),
    ([1e3, 1e4], [10.0], "differ in length"),
    ([1e3, 1e4, 1e5], [10.0, numpy.nan, 0.1], "not finite"),
    ([1e3, 1e3, 1e5], [10.0, 5.0, 0.1], "positive and rising"),
    ([1e3, 1e4, 1e5], [0.5, 0.2, 0.1], "below unity"),
    ([1e3, 1e4, 1e5], [100.0, 50.0, 10.0], "never falls to unity"),
    ([1e3, 1e4, 1e5], [-100.0, -5.0, -0.1], "not negative feedback"),
    ([1e3, 1e4, 1e5], [100.0, 0.0, 0.1], "exactly zero"),
])
def test_margins_refuse_bad_bode_data(frequency, gain, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.margins(numpy.array(frequency, dtype=float), numpy.array(gain, dtype=complex))


@pytest.mark.parametrize("figures, expected", [({"rest": 60.0, "loaded": 50.0}, ("loaded", 50.0)),
                                               ({"rest": 50.0, "loaded": 60.0}, ("rest", 50.0))])
def test_least_of_named_figures_in_either_order(figures, expected):
    assert bias.least(figures) == expected


def test_least_refuses_nothing_or_nan():
    with pytest.raises(bias.BiasError, match="no figure"):
        bias.least({})
    with pytest.raises(bias.BiasError, match="not finite"):
        bias.least({"rest": float("nan"), "loaded": 50.0})


# SOURCE CAPABILITY

def sweep(ohms, rest_feed=20e-6):
    """A port that droops as a plain resistance, swept as the bench sweeps."""
    load = numpy.arange(0, 40.1e-3, 0.1e-3)
    return load, 0.8 - ohms * load, load + rest_feed


def test_capability_of_a_resistive_droop_matches_the_hand_figure():
    assert bias.source_capability(*sweep(2.0)) == pytest.approx(5e-3 + 20e-6, rel=1e-9)


@pytest.mark.parametrize("capability", [2.45e-3, 2.55e-3])
def test_capability_just_either_side_of_a_base_current(capability):
    found = bias.source_capability(*sweep(0.01 / capability, rest_feed=0.0))
    assert found == pytest.approx(capability, rel=1e-9)
    assert (found > 2.5e-3) == (capability > 2.5e-3)


@pytest.mark.parametrize("change, message", [
    (lambda load, voltage, current: (load[:1], voltage[:1], current[:1]), "empty"),
    (lambda load, voltage, current: (load, voltage[:-1], current), "differ in length"),
    (lambda load, voltage, current: (load[1:], voltage[1:], current[1:]), "start at zero"),
    (lambda load, voltage, current: (load, numpy.where(load > 1e-3, numpy.nan, voltage), current), "not finite"),
    (lambda load, voltage, current: (load, 0.8 - 0.1 * load, current), "reach further"),
])
def test_capability_refuses_bad_sweeps(change, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.source_capability(*change(*sweep(2.0)))


# WRDATA TABLES

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency v(a) \n 1.0e3 2.0 \n 1.0e4 3.0 \n")
    assert ngspice.table(path, 2, header=True).tolist() == [[1e3, 2.0], [1e4, 3.0]]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" frequency v(a)\n", "no data"),
    (" frequency v(a)\n 1.0e3 2.0 5.0\n", "3 columns"),
    (" frequency v(a)\n 1.0e3 two\n", "not a row of numbers"),
    (" frequency v(a)\n 1.0e3 nan\n", "not finite"),
])
def test_table_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.table(path, 2, header=True)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="cannot read"):
        ngspice.table(tmp_path / "none.txt", 2)


# CLASS-C TARGET

def cell_at(iq_p, iq_n, vb_p, vb_n):
    return {"iq_p": iq_p, "iq_n": iq_n, "vb_p": vb_p, "vb_n": vb_n}


@pytest.mark.parametrize("main, auxiliary, expected", [
    (cell_at(8e-3, 7e-3, 0.81, 0.80), cell_at(0.2e-3, 0.1e-3, 0.70, 0.72), (2.0, 110.0, 80.0)),
    (cell_at(7e-3, 8e-3, 0.80, 0.81), cell_at(0.1e-3, 0.2e-3, 0.72, 0.70), (2.0, 80.0, 110.0)),
])
def test_core_target_keeps_the_halves_apart_in_either_order(main, auxiliary, expected):
    assert bias.core_targets(main, auxiliary) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("main_n, auxiliary_n, message", [
    (0.0, 0.1e-3, "carries no current"),
    (-1e-12, 0.1e-3, "flows backwards"),
    (8e-3, -1e-12, "flows backwards"),
])
def test_core_target_just_past_each_current_limit(main_n, auxiliary_n, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.core_targets(cell_at(8e-3, main_n, 0.81, 0.81), cell_at(0.1e-3, auxiliary_n, 0.7, 0.7))


def test_core_target_just_inside_each_current_limit():
    ratio, _, _ = bias.core_targets(cell_at(8e-3, 1e-12, 0.81, 0.81), cell_at(0.0, 0.0, 0.7, 0.7))
    assert ratio == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("vb_n"), "gives no vb_n"),
    (lambda figures: figures.update(iq_p=float("nan")), "not finite"),
    (lambda figures: figures.update(vb_p=float("inf")), "not finite"),
])
@pytest.mark.parametrize("which", ["main", "auxiliary"])
def test_core_target_refuses_a_missing_or_garbled_figure(change, message, which):
    cells = {"main": cell_at(8e-3, 8e-3, 0.81, 0.81), "auxiliary": cell_at(0.1e-3, 0.1e-3, 0.7, 0.7)}
    change(cells[which])
    with pytest.raises(bias.BiasError, match=f"{which} cell.*{message}|{message}.*{which} cell"):
        bias.core_targets(cells["main"], cells["auxiliary"])
