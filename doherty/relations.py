"""Doherty relations of Hu, Wang and Wang, A 28/37/39GHz Multiband Linear Doherty Power Amplifier
in Silicon for 5G Applications, Sections II and II.B.1.

Currents are normalised as in that paper: the main cell peaks at 2/(1+alpha) and the auxiliary cell
at 2 alpha/(1+alpha), so the main cell's voltage is R_opt at every level where it is saturated.
"""
import math


class RelationError(ValueError):
    """An argument outside the range where a relation holds."""


def number(name, value):
    """A finite number, or RelationError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RelationError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(name, value):
    """A finite number above zero, or RelationError."""
    if number(name, value) <= 0:
        raise RelationError(f"{name} must be a finite number above 0, not {value}")
    return float(value)


def _drive(i_main, alpha):
    alpha = positive("alpha", alpha)
    i_main = number("i_main", i_main)
    if not 0 <= i_main <= full_drive(alpha):
        raise RelationError(f"i_main must lie in [0, 2/(1+alpha)] = [0, {full_drive(alpha):.6g}], not {i_main}")
    return i_main, alpha


# CURRENT LAW

def full_drive(alpha):
    """Main current at peak output."""
    return 2 / (1 + positive("alpha", alpha))


def break_point(alpha):
    """Main current at which the auxiliary cell turns on, the second efficiency peak."""
    return 2 / (1 + positive("alpha", alpha)) ** 2


def aux_current(i_main, alpha):
    """Equation (1)."""
    i_main, alpha = _drive(i_main, alpha)
    if i_main < break_point(alpha):
        return 0.0
    return (1 + alpha) * i_main - 2 / (1 + alpha)


def backoff_db(i_main, alpha):
    """Output back-off from peak, 20 log10(2/((1+alpha) i_main)); infinite at i_main = 0."""
    i_main, alpha = _drive(i_main, alpha)
    if i_main == 0:
        return math.inf
    return 20 * math.log10(2 / ((1 + alpha) * i_main))


# LOAD-PULL TARGETS

def main_target(r_opt, alpha):
    """Main cell's load at peak output."""
    return (1 + positive("alpha", alpha)) * positive("r_opt", r_opt) / 2


def aux_target(r_opt, alpha):
    """Auxiliary cell's load at peak output."""
    return (1 + positive("alpha", alpha)) * positive("r_opt", r_opt) / (2 * alpha)


def main_impedance(i_main, r_opt, alpha):
    """Main cell's load at any drive: (1+alpha)^2 R_opt/2 while the auxiliary cell is off, R_opt/i_main above."""
    i_main, alpha = _drive(i_main, alpha)
    return main_target(r_opt, alpha) * full_drive(alpha) / max(i_main, break_point(alpha))


def aux_impedance(i_main, r_opt, alpha):
    """Auxiliary cell's load at any drive; infinite while it is off."""
    i_aux = aux_current(i_main, alpha)
    if i_aux == 0:
        positive("r_opt", r_opt)
        return math.inf
    return aux_target(r_opt, alpha) * alpha * i_main / i_aux


def aux_voltage_ratio(i_main, alpha):
    """Magnitude of the auxiliary cell's voltage over the main cell's, which follows the load voltage."""
    i_main, alpha = _drive(i_main, alpha)
    return (1 + alpha) / 2 * max(i_main, break_point(alpha))


def output_power(i_main, r_opt, alpha):
    """Power into the load of a lossless combiner, in units of the normalising current squared.
    The load voltage follows i_main, and the peak is R_opt."""
    i_main, alpha = _drive(i_main, alpha)
    return positive("r_opt", r_opt) * ((1 + alpha) * i_main / 2) ** 2


# QUARTER-WAVE COMBINER

def z01(r_opt, r_load, alpha):
    """Inverter at the main cell of the three quarter-wave combiner, equation (5)."""
    return (1 + positive("alpha", alpha)) * math.sqrt(positive("r_opt", r_opt) * positive("r_load", r_load) / 2)


def z03_over_z02(r_opt, r_load):
    """Ratio of the two auxiliary lines, equation (6); TL3 is the one at the load."""
    return math.sqrt(2 * positive("r_load", r_load) / positive("r_opt", r_opt))


# IMPEDANCE TRANSFORMATION RATIOS
# The printed equations (4) and (8) read 'i_main' where their own special cases, equations (9)
# and (10), and the figures quoted for the prototype need 1/i_main. They are coded in that reading.
# Below the break point both ratios keep their value at the break point, because neither end of
# the inverter moves while the auxiliary cell is off.

def itr_conventional(i_main, alpha):
    """Equation (4): ratio of the inverter of the two quarter-wave combiner."""
    i_main, alpha = _drive(i_main, alpha)
    i_main = max(i_main, break_point(alpha))
    return ((1 + alpha) / ((2 + alpha) - 2 / ((1 + alpha) * i_main))) ** 2


def beta(i_main, r_opt, r_load, alpha):
    """Equation (8)."""
    return positive("r_opt", r_opt) / (2 * positive("r_load", r_load)) * itr_conventional(i_main, alpha)


def itr_three_line(i_main, r_opt, r_load, alpha):
    """Equation (7): ratio of the inverter TL1 of the three quarter-wave combiner, at least 1."""
    b = beta(i_main, r_opt, r_load, alpha)
    return b if b >= 1 else 1 / b


def itr_three_line_network(i_main, r_opt, r_load, alpha):
    """The same ratio from the network: a quarter-wave line has Z_in Z_out = Z01^2, so the ratio is
    (Z_main/Z01)^2 or its inverse. It equals equation (7) at the break point and at peak only."""
    ratio = (main_impedance(i_main, r_opt, alpha) / z01(r_opt, r_load, alpha)) ** 2
    return ratio if ratio >= 1 else 1 / ratio
