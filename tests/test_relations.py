import math

import pytest
from hypothesis import given
from hypothesis import strategies as st

from doherty import relations

ALPHA = st.floats(min_value=0.05, max_value=20)
RESISTANCE = st.floats(min_value=0.1, max_value=1e4)


# CURRENT LAW

@pytest.mark.parametrize("alpha, i_main, i_aux", [
    (1.0, 0.25, 0.0),
    (1.0, 0.5, 0.0),
    (1.0, 0.75, 0.5),
    (1.0, 1.0, 1.0),
    (0.8, 2 / 1.8, 1.6 / 1.8),
    (1.25, 0.6, 2.25 * 0.6 - 2 / 2.25),
])
def test_current_law_at_chosen_points(alpha, i_main, i_aux):
    assert relations.aux_current(i_main, alpha) == pytest.approx(i_aux, abs=1e-12)


@given(ALPHA)
def test_current_law_is_continuous_at_the_break_point(alpha):
    knee = relations.break_point(alpha)
    assert relations.aux_current(knee, alpha) == pytest.approx(0, abs=1e-12)
    step = 1e-9 * knee
    assert relations.aux_current(knee + step, alpha) == pytest.approx(0, abs=1e-8)
    assert relations.aux_current(knee - step, alpha) == 0


@given(ALPHA)
def test_currents_sum_to_two_at_full_drive(alpha):
    peak = relations.full_drive(alpha)
    assert peak + relations.aux_current(peak, alpha) == pytest.approx(2)
    assert relations.aux_current(peak, alpha) == pytest.approx(alpha * peak)


@given(ALPHA)
def test_backoff_at_the_break_point_is_20_log_one_plus_alpha(alpha):
    assert relations.backoff_db(relations.break_point(alpha), alpha) == pytest.approx(20 * math.log10(1 + alpha))


def test_backoff_by_hand():
    # symmetric: half the main current is 6.02 dB down, full drive is 0 dB
    assert relations.backoff_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert relations.backoff_db(1.0, 1.0) == 0
    assert relations.backoff_db(0, 1.0) == math.inf


# LOAD-PULL TARGETS

def test_targets_by_hand():
    assert relations.main_target(41.3, 1.0) == pytest.approx(41.3)
    assert relations.aux_target(41.3, 1.0) == pytest.approx(41.3)
    assert relations.main_target(40.0, 0.8) == pytest.approx(36.0)
    assert relations.aux_target(40.0, 0.8) == pytest.approx(45.0)
    assert relations.aux_target(40.0, 1.25) == pytest.approx(36.0)


@given(ALPHA, RESISTANCE)
def test_impedances_meet_the_targets_at_peak_and_the_knee(alpha, r_opt):
    peak = relations.full_drive(alpha)
    assert relations.main_impedance(peak, r_opt, alpha) == pytest.approx(relations.main_target(r_opt, alpha))
    assert relations.aux_impedance(peak, r_opt, alpha) == pytest.approx(relations.aux_target(r_opt, alpha))
    backoff = (1 + alpha) ** 2 * r_opt / 2
    assert relations.main_impedance(relations.break_point(alpha), r_opt, alpha) == pytest.approx(backoff)
    assert relations.main_impedance(0, r_opt, alpha) == pytest.approx(backoff)
    assert relations.aux_impedance(relations.break_point(alpha) / 2, r_opt, alpha) == math.inf


@given(ALPHA, RESISTANCE, st.floats(min_value=0, max_value=1))
def test_main_voltage_is_held_above_the_knee(alpha, r_opt, fraction):
    knee, peak = relations.break_point(alpha), relations.full_drive(alpha)
    i_main = knee + fraction * (peak - knee)
    assert relations.main_impedance(i_main, r_opt, alpha) * i_main == pytest.approx(r_opt)


@given(ALPHA, RESISTANCE)
def test_output_power_ratio_is_the_backoff(alpha, r_opt):
    peak = relations.output_power(relations.full_drive(alpha), r_opt, alpha)
    knee = relations.output_power(relations.break_point(alpha), r_opt, alpha)
    assert peak == pytest.approx(r_opt)
    assert 10 * math.log10(peak / knee) == pytest.approx(relations.backoff_db(relations.break_point(alpha), alpha))


# QUARTER-WAVE COMBINER

def test_quarter_wave_conditions_by_hand():
    # Section II.B.1: Z02 = Z01 = (1+alpha) sqrt(R_opt R_L / 2) gives Z03 = (1+alpha) R_L
    z01 = relations.z01(41.3, 50.0, 1.0)
    assert z01 == pytest.approx(2 * math.sqrt(41.3 * 25))
    assert z01 * relations.z03_over_z02(41.3, 50.0) == pytest.approx(2 * 50.0)
    assert relations.z01(25.0, 50.0, 0.8) == pytest.approx(1.8 * 25.0)


# IMPEDANCE TRANSFORMATION RATIOS

def test_prototype_ratios_of_section_ii_b_1():
    # R_opt = 41.3 ohm, R_L = 50 ohm, alpha = 1: 2.42 at peak, unity at 0.583, 1.65 at 0.5
    assert relations.itr_three_line(1.0, 41.3, 50.0, 1.0) == pytest.approx(2.42, abs=0.005)
    assert relations.itr_three_line(0.583, 41.3, 50.0, 1.0) == pytest.approx(1.00, abs=0.005)
    assert relations.itr_three_line(0.5, 41.3, 50.0, 1.0) == pytest.approx(1.65, abs=0.005)


def test_conventional_ratio_of_section_ii_a():
    # unity at peak, 4 at 6 dB back-off in the symmetric case, (1+alpha)^2 at the knee
    assert relations.itr_conventional(1.0, 1.0) == pytest.approx(1.0)
    assert relations.itr_conventional(0.5, 1.0) == pytest.approx(4.0)
    assert relations.itr_conventional(relations.break_point(0.8), 0.8) == pytest.approx(1.8 ** 2)
    assert relations.itr_conventional(relations.break_point(0.8) / 3, 0.8) == pytest.approx(1.8 ** 2)


@given(ALPHA, RESISTANCE, RESISTANCE)
def test_three_line_ratio_agrees_with_the_network_at_peak_and_knee(alpha, r_opt, r_load):
    for i_main in (relations.break_point(alpha), relations.full_drive(alpha)):
        assert relations.itr_three_line(i_main, r_opt, r_load, alpha) == pytest.approx(
            relations.itr_three_line_network(i_main, r_opt, r_load, alpha))
    # equation (10) at the knee
    b = relations.beta(relations.break_point(alpha), r_opt, r_load, alpha)
    assert b == pytest.approx((1 + alpha) ** 2 * r_opt / (2 * r_load))


def test_three_line_ratio_leaves_the_network_between_knee_and_peak():
    # The printed closed form reaches unity at i_main = 0.583; the network's ratio there is
    # R_opt/(2 R_L)/i_main^2 = 1.215 and reaches unity at 0.643. The .ac comparison holds the latter.
    assert relations.itr_three_line_network(0.583, 41.3, 50.0, 1.0) == pytest.approx(1.2151, abs=1e-4)
    assert relations.itr_three_line_network(math.sqrt(41.3 / 100), 41.3, 50.0, 1.0) == pytest.approx(1.0)


# BAD INPUT

@pytest.mark.parametrize("alpha", [0, -1, math.nan, math.inf, "1", None, True])
def test_bad_alpha_is_refused(alpha):
    with pytest.raises(relations.RelationError, match="alpha"):
        relations.aux_current(0.5, alpha)
    with pytest.raises(relations.RelationError, match="alpha"):
        relations.main_target(40.0, alpha)


@pytest.mark.parametrize("i_main", [-1e-9, 1.0 + 1e-9, math.nan, "0.5", None])
def test_main_current_outside_its_range_is_refused(i_main):
    with pytest.raises(relations.RelationError, match="i_main"):
        relations.aux_current(i_main, 1.0)
    with pytest.raises(relations.RelationError, match="i_main"):
        relations.itr_three_line(i_main, 41.3, 50.0, 1.0)


def test_range_of_main_current_follows_alpha():
    assert relations.aux_current(2 / 1.8, 0.8) == pytest.approx(1.6 / 1.8)
    with pytest.raises(relations.RelationError, match="i_main"):
        relations.aux_current(2 / 1.8 + 1e-9, 0.8)


@pytest.mark.parametrize("name, call", [
    ("r_opt", lambda: relations.main_target(0, 1.0)),
    ("r_opt", lambda: relations.aux_target(-40.0, 1.0)),
    ("r_opt", lambda: relations.main_impedance(0.5, 0, 1.0)),
    ("r_opt", lambda: relations.aux_impedance(0.2, -1, 1.0)),
    ("r_load", lambda: relations.z01(40.0, 0, 1.0)),
    ("r_load", lambda: relations.z03_over_z02(40.0, math.inf)),
    ("r_opt", lambda: relations.itr_three_line(1.0, "41.3", 50.0, 1.0)),
])
def test_bad_resistance_is_refused(name, call):
    with pytest.raises(relations.RelationError, match=name):
        call()
