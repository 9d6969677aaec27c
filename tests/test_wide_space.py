import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "rules"))

import wide_space  # noqa: E402

STEP = 0.005                # one grid step past a limit
M3F = next(rule for rule in wide_space.RULES if rule.name == "M3.f")


def two_lines(rule, gap, left_width, right_width, left_height, right_height, layer=None):
    """Two lines side by side, their bottoms level, so the run is the shorter height."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    index = layout.layer(*(layer or rule.layer))
    top.shapes(index).insert(db.DBox(-left_width, 0, 0, left_height))
    top.shapes(layout.layer(*rule.layer)).insert(db.DBox(gap, 0, gap + right_width, right_height))
    return layout, top


def faults(rule, *arguments, **keywords):
    layout, top = two_lines(rule, *arguments, **keywords)
    return wide_space.check(layout, top, [rule])


def run(*arguments):
    return subprocess.run([sys.executable, "rules/wide_space.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# LIMITS OF EACH RULE

@pytest.mark.parametrize("rule", wide_space.RULES, ids=lambda rule: rule.name)
def test_space_just_under_the_least_fails(rule):
    wide, run_length = rule.width_um + STEP, rule.run_um + 2.0
    assert len(faults(rule, rule.space_um - STEP, wide, wide, run_length, run_length)) == 1
    assert faults(rule, rule.space_um, wide, wide, run_length, run_length) == []


@pytest.mark.parametrize("rule", wide_space.RULES, ids=lambda rule: rule.name)
def test_line_just_wider_than_the_width(rule):
    gap, run_length = rule.space_um - STEP, rule.run_um + 2.0
    assert faults(rule, gap, rule.width_um, rule.width_um, run_length, run_length) == []
    assert len(faults(rule, gap, rule.width_um + STEP, rule.width_um, run_length, run_length)) == 1


@pytest.mark.parametrize("rule", wide_space.RULES, ids=lambda rule: rule.name)
def test_run_just_longer_than_the_run(rule):
    gap, wide = rule.space_um - STEP, rule.width_um + 1.0
    assert faults(rule, gap, wide, wide, rule.run_um, rule.run_um + 5.0) == []
    assert len(faults(rule, gap, wide, wide, rule.run_um + STEP, rule.run_um + 5.0)) == 1


# EITHER LINE THE WIDE ONE

@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_wide_line_on_either_side(order):
    widths = (12.0, 0.5) if order == "wide left" else (0.5, 12.0)
    heights = (20.0, 14.0) if order == "wide left" else (14.0, 20.0)
    [fault] = faults(M3F, 0.3, *widths, *heights)
    assert fault.rule.name == "M3.f"
    assert fault.run_um == pytest.approx(14.0)


def test_other_metal_is_no_neighbour():
    assert faults(M3F, 0.3, 12.0, 12.0, 14.0, 14.0, layer=(50, 0)) == []


# HAND FIGURES
# The pass device's two lines as first drawn: 16.315 and 15.805 um wide, 0.3 um apart, their sides
# beside each other from -27.43 to -14.73 um, so a space of 0.3 um over a run of 12.7 um.

def test_pass_device_lines_give_the_hand_figures():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pass")
    metal = layout.layer(30, 0)
    top.shapes(metal).insert(db.DBox(206.425, -27.43, 222.74, -12.93))
    top.shapes(metal).insert(db.DBox(223.04, -33.63, 238.845, -14.73))
    [fault] = wide_space.check(layout, top)
    assert fault.rule.name == "M3.f"
    assert fault.space_um == pytest.approx(0.3, abs=1e-6)
    assert fault.run_um == pytest.approx(12.7, abs=1e-6)
    assert (fault.x, fault.y) == pytest.approx((222.89, -21.08), abs=1e-6)


# COMMAND LINE

def test_clean_file_passes(tmp_path):
    layout, _ = two_lines(M3F, 0.6, 12.0, 12.0, 14.0, 14.0)
    layout.write(str(tmp_path / "clean.gds"))
    result = run(tmp_path / "clean.gds")
    assert result.returncode == 0, result.stderr
    assert "lines: 0 faults in 10 rules" in result.stdout


def test_fault_fails_and_names_the_rule(tmp_path):
    layout, _ = two_lines(M3F, 0.3, 12.0, 12.0, 14.0, 14.0)
    layout.write(str(tmp_path / "tight.gds"))
    result = run(tmp_path / "tight.gds")
    assert result.returncode == 1
    assert "lines: M3.f: 0.300 um beside a line wider than 10 um, over a run of 14.000 um" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "can't be read" in result.stderr


def test_garbled_file_fails():
    result = run(CASES / "wide_space_garbled.txt")
    assert result.returncode == 2
    assert "can't be read" in result.stderr


def test_two_top_cells_need_a_cell(tmp_path):
    layout, _ = two_lines(M3F, 0.6, 12.0, 12.0, 14.0, 14.0)
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    result = run(tmp_path / "two.gds")
    assert result.returncode == 2
    assert "2 top cells" in result.stderr
    assert run(tmp_path / "two.gds", "--cell", "lines").returncode == 0
    absent = run(tmp_path / "two.gds", "--cell", "nocell")
    assert absent.returncode == 2
    assert "no cell nocell" in absent.stderr
