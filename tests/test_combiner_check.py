import math

import pytest

from doherty import combiner_check, ngspice, relations
from doherty.__main__ import main

UNEQUAL = next(case for case in combiner_check.CASES if case.name == "alpha1.25_unequal")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return combiner_check.run(tmp_path_factory.mktemp("combiner_check"))


def worst(rows):
    return max(row[-1] for row in rows)


# FIXED CASES

def test_fixed_cases_cover_unequal_turns_and_both_sides_of_alpha_1():
    cases = combiner_check.CASES
    assert {case.alpha for case in cases} >= {0.8, 1.0, 1.25}
    for alpha in (0.8, 1.0, 1.25):
        assert any(case.alpha == alpha and case.n1 != case.n2 for case in cases), alpha
    assert any(case.c_out_main and case.c_out_aux for case in cases)
    assert {case.alpha for case in combiner_check.LINE_CASES} == {0.8, 1.0, 1.25}


def test_every_figure_meets_its_target(rows):
    text, misses = combiner_check.report(rows)
    assert misses == 0, text
    assert worst(rows) < 1e-8
    figures = {(row[0], row[1], row[3]) for row in rows}
    for case in combiner_check.CASES:
        for figure in ("z_main", "z_aux", "v_aux/v_main", "p_load"):
            assert (case.name, "transformer", figure) in figures


def test_lines_give_the_network_ratio_of_the_prototype(rows):
    # R_opt/(2 R_L)/i_main^2 or its inverse: 2.421 at peak, 1.215 at 0.583, 1.652 at 0.5
    measured = {row[2]: row[4] for row in rows if row[0] == "prototype" and row[3] == "itr_tl1"}
    assert measured[1.0] == pytest.approx(100 / 41.3, rel=1e-6)
    assert measured[0.583] == pytest.approx(41.3 / 100 / 0.583 ** 2, rel=1e-6)
    assert measured[0.5] == pytest.approx(41.3 / 100 / 0.25, rel=1e-6)


# REACH OF THE TOLERANCE
# Each slip below must move some figure of the case by at least 100 times the tolerance.

def perturbed_rows(folder, values_change=None, swap=False, conjugate=False):
    values = combiner_check.network_values(UNEQUAL, "transformer")
    if values_change:
        values_change(values)
    rows = []
    for i_main in (relations.break_point(UNEQUAL.alpha), relations.full_drive(UNEQUAL.alpha)):
        main_current, aux_current = combiner_check.drive_currents(UNEQUAL, "transformer", i_main)
        driven = aux_current.conjugate() if conjugate else aux_current
        voltages = combiner_check.simulate(UNEQUAL, "transformer", values, main_current, driven, folder,
                                           f"i{i_main:.4f}", ports=("aux", "main") if swap else ("main", "aux"))
        for figure, measured, expected in combiner_check.figures(UNEQUAL, "transformer", i_main, main_current,
                                                                 aux_current, voltages):
            rows.append((figure, measured, expected, combiner_check.error(measured, expected)))
    return rows


@pytest.mark.parametrize("label, change", [
    ("C5 doubled", lambda values: values.update(c5=2 * values["c5"])),
    ("Lp1 doubled", lambda values: values.update(lp1=2 * values["lp1"])),
    ("k2 halved", lambda values: values.update(k2=values["k2"] / 2)),
])
def test_a_factor_of_2_is_caught(tmp_path, label, change):
    assert worst(perturbed_rows(tmp_path, values_change=change)) > 100 * combiner_check.TOLERANCE, label


def test_swapped_ports_are_caught(tmp_path):
    assert worst(perturbed_rows(tmp_path, swap=True)) > 100 * combiner_check.TOLERANCE


def test_conjugate_offset_is_caught(tmp_path):
    assert worst(perturbed_rows(tmp_path, conjugate=True)) > 100 * combiner_check.TOLERANCE


def test_conjugate_of_the_expected_voltage_ratio_is_caught(rows):
    ratios = [row for row in rows if row[3] == "v_aux/v_main"]
    assert ratios
    for row in ratios:
        assert combiner_check.error(row[4], row[5].conjugate()) > 1.9


# FIGURES FROM PRINTED VOLTAGES

def test_transformation_ratio_is_taken_above_1_in_both_orders():
    case = combiner_check.Case("hand", 1.0)
    # node impedance 100 ohm against 41.3 at the main port, then 20 ohm against 41.3
    for node, expected in ((100.0, 100 / 41.3), (20.0, 41.3 / 20)):
        voltages = {"main": 0.413, "aux": 0.413j, "load": node * 0.01j, "sense": 0.01j}
        rows = combiner_check.figures(case, "lines", 1.0, 0.01, 0.01j, voltages)
        assert dict((row[0], row[1]) for row in rows)["itr_tl1"] == pytest.approx(expected)


def test_report_counts_a_figure_just_past_the_tolerance():
    tolerance = combiner_check.TOLERANCE
    rows = [("a", "transformer", 1.0, "z_main", 41.3, 41.3, tolerance),
            ("b", "transformer", 1.0, "z_aux", 41.3, 41.3, tolerance * 1.001),
            ("c", "transformer", 1.0, "p_load", 1.0, 1.0, math.nan)]
    text, misses = combiner_check.report(rows)
    assert misses == 2
    assert "2 of 3 figures outside the tolerance" in text
    lines = text.splitlines()
    assert not lines[1].endswith("MISS") and lines[2].endswith("MISS") and lines[3].endswith("MISS")


def test_missing_printed_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "main_re = 1.0\nmain_im = 0.0\n")
    with pytest.raises(combiner_check.CheckError, match="printed no aux"):
        combiner_check.check_case(UNEQUAL, "transformer", tmp_path)


def test_deck_without_a_value_fails(tmp_path):
    values = combiner_check.network_values(UNEQUAL, "transformer")
    del values["c5"]
    with pytest.raises(ngspice.SpiceError):
        combiner_check.check_case(UNEQUAL, "transformer", tmp_path, values=values)


# COMMANDS

ARGUMENTS = ["--r-opt", "41.3", "--r-load", "50", "--n1", "1", "--k1", "0.7", "--n2", "1", "--alpha", "1",
             "--frequency", "28e9"]


def test_combiner_command_prints_the_table(capsys):
    assert main(["combiner", *ARGUMENTS]) == 0
    out = capsys.readouterr().out
    assert "Lp1" in out and "501.4 pH" in out and "k2" in out


@pytest.mark.parametrize("option, value", [
    ("--alpha", "0"), ("--alpha", "-1"), ("--k1", "1"), ("--k1", "0"), ("--n1", "0"), ("--n2", "-1"),
    ("--r-opt", "0"), ("--r-load", "-50"), ("--frequency", "0"), ("--c-out-main", "500"),
])
def test_combiner_command_refuses_bad_values(capsys, option, value):
    arguments = list(ARGUMENTS)
    if option in arguments:
        arguments[arguments.index(option) + 1] = value
    else:
        arguments += [option, value]
    assert main(["combiner", *arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("doherty: ")


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1,5", ""])
def test_combiner_command_refuses_a_non_number(capsys, value):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("--k1") + 1] = value
    with pytest.raises(SystemExit) as stop:
        main(["combiner", *arguments])
    assert stop.value.code == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "--k1" in captured.err


def test_combiner_command_refuses_a_missing_argument(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["combiner", *ARGUMENTS[2:]])
    assert stop.value.code == 2
    assert "--r-opt" in capsys.readouterr().err


@pytest.mark.parametrize("i_main", ["-0.1", "1.01"])
def test_relations_command_refuses_a_main_current_out_of_range(capsys, i_main):
    assert main(["relations", "--r-opt", "41.3", "--r-load", "50", "--alpha", "1", "--i-main", i_main]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "i_main must lie in" in captured.err


def test_relations_command_prints_the_prototype_ratio(capsys):
    assert main(["relations", "--r-opt", "41.3", "--r-load", "50", "--alpha", "1", "--i-main", "0.5"]) == 0
    out = capsys.readouterr().out
    assert "1.652" in out and "82.6" in out


def test_check_command_passes_and_says_so(tmp_path, capsys):
    assert main(["combiner-check", "--out", str(tmp_path)]) == 0
    assert "within the tolerance" in capsys.readouterr().out
