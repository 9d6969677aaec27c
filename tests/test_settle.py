import math
import os
import re
from pathlib import Path

import numpy
import pytest
from hypothesis import given, settings
from hypothesis import strategies as st

from doherty import bias, ngspice, settle
from doherty.settle import Modes, SettleError

PERIOD = 1 / 28e9
TAU = math.prod(settle.thermal(10))
THERMAL = Modes(constants=(TAU,))
LOOP = settle.loop_pair(23.7e6, 63.8)
BOUND = 0.5e-3
FLOOR = 1e-6


def centres(window_ns, end_ns=24.0):
    """Centres of the whole cycles in the last window_ns of a run, where the cycle means belong."""
    count = round(window_ns * 1e-9 / PERIOD)
    return end_ns * 1e-9 - (count - numpy.arange(count) - 0.5) * PERIOD


def uneven(cycles, per_cycle, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.2, 1.8, cycles * per_cycle)
    times = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return times * cycles * PERIOD / times[-1]


# THERMAL

def card_expression(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    card = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
    text = card.read_text(errors="replace")
    block = re.search(r"^\.subckt npn13G2 .*?^\.ends npn13G2\s*$", text, re.M | re.S)
    assert block, "no subckt npn13G2 in the model card"
    expression = re.search(rf"^\+\s*{name}\s*=\s*'([^']*)'", block.group(0), re.M).group(1)
    assert re.fullmatch(r"[\w.+\-*/() ]+", expression), expression
    return expression


@pytest.mark.parametrize("nx", [1, 2, 10])
def test_thermal_follows_the_model_card(nx):
    names = {"__builtins__": {}, "selft": 1, "Nx": nx}
    rth, cth = (eval(card_expression(name), names) for name in ("rth", "cth"))
    assert settle.thermal(nx) == pytest.approx((rth, cth), rel=1e-9)


def test_thermal_time_constant_at_nx_10():
    assert TAU == pytest.approx(5.46e-9, rel=1e-3)


@pytest.mark.parametrize("nx", [0, -2, 2.5, math.nan, "4", None, True])
def test_thermal_refuses_a_bad_nx(nx):
    with pytest.raises(SettleError, match="Nx must be a whole number"):
        settle.thermal(nx)


def test_thermal_start():
    assert settle.thermal_start(20e-3, 10) == pytest.approx(20e-3 * settle.thermal(10)[0])
    assert settle.thermal_start(0, 4) == 0.0


@pytest.mark.parametrize("power", [None, math.nan, math.inf, -1e-6])
def test_thermal_start_needs_a_power(power):
    with pytest.raises(SettleError, match="no dissipated power"):
        settle.thermal_start(power, 10)


# LOOP PAIR

def loop_polynomial(unity_hz, margin_deg):
    unity = 2 * math.pi * unity_hz
    pole = unity * math.tan(math.radians(margin_deg))
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)
    return [1.0, pole, gain * pole]


def test_loop_pair_matches_the_roots():
    roots = numpy.roots(loop_polynomial(23.7e6, 63.8))
    (sigma, omega), = LOOP.pairs
    assert LOOP.constants == ()
    assert sorted(roots, key=lambda root: root.imag) == pytest.approx([-sigma - 1j * omega, -sigma + 1j * omega],
                                                                      rel=1e-9)


def test_loop_step_overshoots():
    # zeta = 0.675, so the overshoot is exp(-pi zeta / sqrt(1 - zeta^2)) = 5.6 %
    first, second = numpy.roots(loop_polynomial(23.7e6, 63.8))
    times = numpy.linspace(0, 100e-9, 4001)
    step = 1 + (second * numpy.exp(first * times) - first * numpy.exp(second * times)) / (first - second)
    assert numpy.abs(step.imag).max() < 1e-12
    assert step.real.max() - 1 == pytest.approx(0.0564, abs=2e-4)


def test_wide_margin_gives_two_constants():
    modes = settle.loop_pair(23.7e6, 85.0)
    roots = numpy.roots(loop_polynomial(23.7e6, 85.0))
    assert modes.pairs == ()
    assert sorted(modes.constants) == pytest.approx(sorted(-1 / roots.real), rel=1e-9)


@pytest.mark.parametrize("unity, margin, message", [
    (0.0, 60.0, "unity-gain"), (-1e6, 60.0, "unity-gain"), (math.inf, 60.0, "unity-gain"),
    (23.7e6, 0.0, "phase margin"), (23.7e6, 90.0, "phase margin"), (23.7e6, math.nan, "phase margin"),
])
def test_loop_pair_refuses(unity, margin, message):
    with pytest.raises(SettleError, match=message):
        settle.loop_pair(unity, margin)


# MODES AND FIT

def test_basis_columns():
    times = numpy.array([2.0, 3.0, 4.0])
    design = settle.basis(times, Modes(constants=(2.0,), pairs=((0.5, 1.0),)))
    t = times - 2.0
    wanted = [numpy.ones(3), numpy.exp(-t / 2), numpy.exp(-t / 2) * numpy.cos(t), numpy.exp(-t / 2) * numpy.sin(t)]
    assert design == pytest.approx(numpy.column_stack(wanted))


def test_joined_modes():
    joined = THERMAL.joined(LOOP)
    assert joined == Modes(constants=(TAU,), pairs=LOOP.pairs)
    assert joined.width == 4


@pytest.mark.parametrize("remaining", [0.51e-3, 0.49e-3, -0.51e-3, -0.49e-3])
def test_thermal_drift_at_the_bound(remaining):
    times = centres(3.0)
    since = times - times[0]
    values = 0.8 + remaining * numpy.exp((since[-1] - since) / TAU)
    fitted = settle.fit(times, values, THERMAL, floor=FLOOR)
    assert fitted.remaining == pytest.approx(remaining, rel=1e-6)
    assert fitted.final == pytest.approx(0.8, abs=1e-9)
    if abs(remaining) < BOUND:
        settle.settled("typical 0.35 V", {"vbias": fitted}, {"vbias": BOUND})
    else:
        message = r"typical 0.35 V: vbias has 0.51\d* mV left \(" + re.escape(f"{remaining * 1e3:+g} mV fitted")
        with pytest.raises(SettleError, match=message):
            settle.settled("typical 0.35 V", {"vbias": fitted}, {"vbias": BOUND})


def test_loop_ringing_read_at_its_peak_fails():
    (sigma, omega), = LOOP.pairs
    times = centres(20.0)
    since = times - times[0]
    end = math.atan2(-sigma, omega)           # phase of zero slope
    phase = end - omega * since[-1]
    amplitude = 3e-3 / (math.exp(-sigma * since[-1]) * math.cos(end))
    values = 0.8 + amplitude * numpy.exp(-sigma * since) * numpy.cos(omega * since + phase)
    fitted = settle.fit(times, values, LOOP, floor=FLOOR)
    assert fitted.remaining == pytest.approx(3e-3, rel=1e-6)
    with pytest.raises(SettleError, match="vbias has 3"):
        settle.settled("typical 0.35 V", {"vbias": fitted}, {"vbias": BOUND})


def thermal_part(since):
    return numpy.exp(-since / TAU), -math.exp(-since[-1] / TAU) / TAU


def fast_part(since):
    return numpy.exp(-3 * since / TAU), -3 * math.exp(-3 * since[-1] / TAU) / TAU


def ringing_part(since):
    (sigma, omega), = LOOP.pairs
    end = since[-1]
    slope = -math.exp(-sigma * end) * (sigma * math.cos(omega * end) + omega * math.sin(omega * end))
    return numpy.exp(-sigma * since) * numpy.cos(omega * since), slope


@pytest.mark.parametrize("parts, modes", [
    ((thermal_part, ringing_part), THERMAL.joined(LOOP)),
    ((thermal_part, fast_part), Modes(constants=(TAU, TAU / 3))),
])
def test_opposing_modes_with_a_flat_end_fail(parts, modes):
    times = centres(10.0)
    since = times - times[0]
    (first, first_slope), (second, second_slope) = (part(since) for part in parts)
    amplitudes = numpy.linalg.solve([[first[-1], second[-1]], [first_slope, second_slope]], [1e-3, 0.0])
    values = 0.8 + amplitudes[0] * first + amplitudes[1] * second
    earlier, later = values[-56:-28].mean(), values[-28:].mean()
    assert abs(later - earlier) < BOUND     # the two-window rule passes it
    fitted = settle.fit(times, values, modes, floor=FLOOR)
    assert fitted.remaining == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(SettleError, match="vbias has 1"):
        settle.settled("typical 0.35 V", {"vbias": fitted}, {"vbias": BOUND})


def test_flat_record_passes():
    times = centres(10.0)
    exact = settle.fit(times, numpy.full(times.size, 0.8), THERMAL.joined(LOOP))
    assert exact.remaining == pytest.approx(0.0, abs=1e-12)
    assert exact.uncertainty < 1e-12
    floored = settle.fit(times, numpy.full(times.size, 0.8), THERMAL.joined(LOOP), floor=FLOOR)
    assert 0 < floored.uncertainty < 20e-6
    settle.settled("typical 0.35 V", {"vbias": exact, "base2p": floored}, {"vbias": BOUND, "base2p": BOUND})


def test_numerical_noise_passes_with_the_floor():
    times = centres(10.0)
    noise = 1e-6 * numpy.random.default_rng(3).standard_normal(times.size)
    fitted = settle.fit(times, 0.8 + noise, THERMAL.joined(LOOP), floor=FLOOR)
    assert fitted.residual == pytest.approx(1e-6, rel=0.2)
    assert fitted.bound < 20e-6
    settle.settled("typical 0.35 V", {"vbias": fitted}, {"vbias": BOUND})


@settings(max_examples=50)
@given(st.floats(-5e-3, 5e-3), st.floats(-5e-3, 5e-3), st.floats(-5e-3, 5e-3))
def test_fit_recovers_any_mix_of_thermal_and_loop(thermal, cosine, sine):
    (sigma, omega), = LOOP.pairs
    times = centres(10.0)
    since = times - times[0]
    values = (0.8 + thermal * numpy.exp(-since / TAU)
              + numpy.exp(-sigma * since) * (cosine * numpy.cos(omega * since) + sine * numpy.sin(omega * since)))
    end = since[-1]
    truth = (thermal * math.exp(-end / TAU)
             + math.exp(-sigma * end) * (cosine * math.cos(omega * end) + sine * math.sin(omega * end)))
    fitted = settle.fit(times, values, THERMAL.joined(LOOP))
    assert fitted.remaining == pytest.approx(truth, abs=1e-10)
    assert fitted.last == pytest.approx(values[-1], abs=1e-10)


@pytest.mark.parametrize("change, message", [
    (lambda times, values: (times, values[:-1]), "differ in length"),
    (lambda times, values: (times[:11], values[:11]), "11 samples, at least 12 needed"),
    (lambda times, values: (times, numpy.where(numpy.arange(values.size) == 5, numpy.nan, values)), "not finite"),
    (lambda times, values: (numpy.where(numpy.arange(times.size) == 5, times[4], times), values), "rise strictly"),
])
def test_fit_refuses_a_bad_record(change, message):
    times = centres(3.0)
    with pytest.raises(SettleError, match=message):
        settle.fit(*change(times, numpy.full(times.size, 0.8)), THERMAL.joined(LOOP))


@pytest.mark.parametrize("modes", [Modes(constants=(TAU, TAU)), Modes(constants=(1e3,))])
def test_fit_refuses_modes_it_cannot_tell_apart(modes):
    times = centres(3.0)
    with pytest.raises(SettleError, match="nearly singular"):
        settle.fit(times, numpy.full(times.size, 0.8), modes)


# CYCLE MEANS

def test_means_and_fundamental_on_an_uneven_grid():
    times = uneven(6, 1000)
    phase = 2 * math.pi * times / PERIOD
    values = 0.8 + 0.3 * numpy.sin(phase + 0.4) + 0.05 * numpy.cos(2 * phase)
    assert settle.cycle_means(times, values, PERIOD, PERIOD, 5) == pytest.approx(numpy.full(5, 0.8), rel=1e-6)
    amplitude = settle.fundamental(times, values, PERIOD, PERIOD, 5)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-6)
    assert numpy.angle(amplitude) == pytest.approx(0.4 - math.pi / 2, abs=1e-5)


def test_one_sample_short_of_the_last_cycle_fails():
    times = uneven(6, 40)
    values = numpy.full(times.size, 0.8)
    assert settle.cycle_means(times, values, PERIOD, PERIOD, 5) == pytest.approx(numpy.full(5, 0.8))
    with pytest.raises(SettleError, match="does not cover the 5 cycles"):
        settle.cycle_means(times[:-1], values[:-1], PERIOD, PERIOD, 5)
    with pytest.raises(SettleError, match="does not cover the 5 cycles"):
        settle.fundamental(times[:-1], values[:-1], PERIOD, PERIOD, 5)


@settings(max_examples=50)
@given(st.lists(st.floats(0.05, 1.0), min_size=10, max_size=60), st.floats(-1.0, 1.0), st.floats(0.0, 0.5))
def test_means_of_a_straight_line_are_exact_on_any_grid(steps, slope, start):
    times = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    times *= 3 * PERIOD / times[-1]
    values = 0.8 + slope * times / PERIOD
    means = settle.cycle_means(times, values, PERIOD, start * PERIOD, 2)
    centres = start + numpy.array([0.5, 1.5])
    assert means == pytest.approx(0.8 + slope * centres, abs=1e-12)


def test_drift_under_the_drive_is_fitted_from_cycle_means():
    times = 21e-9 + uneven(84, 1000)
    drift = 2e-3 * numpy.exp(-(times - 21e-9) / TAU)
    values = 0.8 + drift + 0.3 * numpy.sin(2 * math.pi * times / PERIOD)
    means = settle.cycle_means(times, values, PERIOD, 21e-9, 84)
    fitted = settle.fit(centres(3.0), means, THERMAL, floor=FLOOR)
    assert fitted.remaining == pytest.approx(2e-3 * math.exp(-(3e-9 - PERIOD / 2) / TAU), rel=1e-4)


@pytest.mark.parametrize("period, count, change, message", [
    (PERIOD, 0, None, "cycle count"),
    (PERIOD, 2.5, None, "cycle count"),
    (0.0, 2, None, "period"),
    (-PERIOD, 2, None, "period"),
    (PERIOD, 2, lambda times, values: (times, values[:-1]), "differ in length"),
    (PERIOD, 2, lambda times, values: (times, values + numpy.inf), "not finite"),
    (PERIOD, 2, lambda times, values: (times[::-1], values), "rise strictly"),
])
def test_cycle_means_refuse(period, count, change, message):
    times = uneven(3, 40)
    values = numpy.full(times.size, 0.8)
    if change:
        times, values = change(times, values)
    with pytest.raises(SettleError, match=message):
        settle.cycle_means(times, values, period, 0.0, count)


# JUDGING

@pytest.mark.parametrize("figures", [
    {"vbias": -0.8e-3, "inp": 0.3e-3, "base2p": 0.1e-3},
    {"base2p": 0.1e-3, "inp": 0.3e-3, "vbias": -0.8e-3},
])
def test_worst_in_either_order(figures):
    assert settle.worst(figures) == ("vbias", -0.8e-3)


@pytest.mark.parametrize("figures, message", [({}, "no figures"), ({"vbias": 1e-3, "inp": math.nan}, "inp")])
def test_worst_refuses(figures, message):
    with pytest.raises(SettleError, match=message):
        settle.worst(figures)


def drifted(remaining):
    return settle.Fit(final=0.8, last=0.8 + remaining, remaining=remaining, uncertainty=0.02e-3, residual=1e-6)


@pytest.mark.parametrize("order", [("vbias", "base2p"), ("base2p", "vbias")])
def test_settled_names_the_worst_node(order):
    figures = {"vbias": drifted(0.6e-3), "base2p": drifted(-0.9e-3)}
    fits = {node: figures[node] for node in order}
    with pytest.raises(SettleError, match=r"base2p has 0.92 mV left \(-0.9 mV fitted and 0.02 mV uncertainty\), "
                                          r"more than 0.5 mV"):
        settle.settled("typical 0.35 V", fits, {"vbias": BOUND, "base2p": BOUND})


def test_settled_compares_each_node_with_its_own_bound():
    fits = {"vbias": drifted(0.6e-3), "feed": drifted(0.2e-3)}
    with pytest.raises(SettleError, match=r"feed has 0.22 mA left .* more than 0.1 mA"):
        settle.settled("typical 0.35 V", fits, {"vbias": 1e-3, "feed": 0.1e-3}, units={"feed": "A"})


@pytest.mark.parametrize("fits, bounds, message", [
    ({"vbias": drifted(0.1e-3), "inp": drifted(0.1e-3)}, {"vbias": BOUND}, "no bound for inp"),
    ({"vbias": drifted(0.1e-3)}, {"vbias": BOUND, "inp": BOUND}, "no fit for inp"),
    ({}, {}, "no node"),
])
def test_settled_needs_a_bound_for_every_fit(fits, bounds, message):
    with pytest.raises(SettleError, match=message):
        settle.settled("typical 0.35 V", fits, bounds)


# WAVEFORM TABLES

NAMES = ["v(vbias)", "v(xdut.base2p)"]


def test_load_reads_a_table(cases):
    times, columns = settle.load(cases / "settle_table.txt", NAMES)
    assert times == pytest.approx([21e-9, 21.0017857e-9, 21.0035714e-9])
    assert list(columns) == NAMES
    assert columns["v(xdut.base2p)"] == pytest.approx([0.850, 0.849, 0.848])


@pytest.mark.parametrize("name, error, message", [
    ("settle_none.txt", SettleError, "cannot read"),
    ("settle_empty.txt", SettleError, "empty"),
    ("settle_garbled.txt", ngspice.SpiceError, "line 3: not a row"),
    ("settle_missing.txt", SettleError, r"the run did not save v\(xdut.base2p\)"),
])
def test_bad_table_fails(cases, name, error, message):
    with pytest.raises(error, match=message):
        settle.load(cases / name, NAMES)


def test_columns_out_of_order_fail(cases):
    with pytest.raises(SettleError, match="not time v"):
        settle.load(cases / "settle_table.txt", NAMES[::-1])


# CLASS-C LOOP
# The auxiliary cell's loop senses FB, one rppd offset above VBIAS, and its pass device still drives
# VBIAS. The holds stay on the gate, the mirror and VBIAS, and FB follows VBIAS through the offset.

@pytest.fixture
def classc(cases):
    return (cases / "held_cell_classc.spice").read_text()


def test_the_class_c_loop_is_held_at_the_gate_and_mirror(classc):
    held = settle.held_netlist(classc, "cell", "VBIAS", ("mirror",))
    assert held.nets == ("gate", "mirror") and held.ammeters == ("held_sense1", "held_sense2")
    lines = held.text.split("\n")
    assert "X5 VDD mirror__a_1t1 ammeter1 VDD sg13_lv_pmos w=2u l=2u" in lines
    assert "X6 ammeter2 vref tail GND sg13_lv_nmos w=2u l=2u" in lines
    # the feedback device and the offset carry no ammeter
    assert "X7 mirror fb__a_3t1 tail GND sg13_lv_nmos w=2u l=2u" in lines
    assert "X10 fb VBIAS__label6xt3 GND rppd w=0.5u l=4u" in lines


def test_the_class_c_loop_breaks_at_fb_and_not_at_vbias(classc):
    probed, driven = bias.break_loop(classc, "cell", "FB", "sg13_lv_nmos")
    assert driven == "fb__a_3t1" and f"X7 mirror {bias.SENSE} tail GND" in probed
    with pytest.raises(bias.BiasError, match="has its gate on VBIAS"):
        bias.break_loop(classc, "cell", "VBIAS", "sg13_lv_nmos")


def test_a_class_c_loop_with_no_pass_device_on_vbias_fails(classc):
    with pytest.raises(SettleError, match="drives VBIAS"):
        settle.held_netlist(classc.replace("X3 VBIAS__label6xt1 gate", "X3 fb gate"), "cell", "VBIAS", ("mirror",))
