import numpy
import pytest

from doherty import droop, ngspice
from doherty.droop import DroopError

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
    assert droop.efficiency(power, 1.5, 0.04) == pytest.approx(0.3)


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
