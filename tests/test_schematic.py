import copy
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from hypothesis import given, settings, strategies as st

from doherty import design, schematic

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "schematic" / "pa_cell.spice"
DESIGN_DATA = tomllib.loads(design.DEFAULT_PATH.read_text())
LV_DOMAIN = {"VDD", "GND", "VBIAS", "VREF", "GATE", "MIRROR", "TAIL"}


def instances(text, model):
    return [line.split() for line in text.splitlines()
            if line.startswith("X") and model in line.split()]


def subckt_ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


@pytest.fixture(scope="module")
def committed():
    return design.load()


# COMMITTED VIEW

def test_hbt_counts(committed):
    cell = committed.pa_cell
    npn = instances(COMMITTED.read_text(), "npn13G2")
    stacked = [fields for fields in npn if fields[0].startswith("XQ") and fields[0][2].isdigit()]
    reference = [fields for fields in npn if fields[0] == "XQREF"]
    dummies = [fields for fields in npn if fields[0].startswith("XQD")]

    assert len(stacked) == 2 * cell.stack * cell.devices
    assert all(fields[-1] == f"Nx={cell.nx}" for fields in stacked)
    assert len(reference) == 1
    assert len(dummies) == 2 * cell.stack
    assert len(npn) == len(stacked) + len(reference) + len(dummies)


def test_port_order():
    assert subckt_ports(COMMITTED.read_text()) == ["INP", "INN", "OUTP", "OUTN", "VCAS2", "VBIAS", "VDD", "GND"]


def test_each_column_is_its_own_stack(committed):
    npn = instances(COMMITTED.read_text(), "npn13G2")
    lower = {fields[0][3:]: fields[1] for fields in npn if fields[0].startswith("XQ1")}
    upper = {fields[0][3:]: fields[3] for fields in npn if fields[0].startswith("XQ2")}
    assert lower == upper
    assert len(set(lower.values())) == 2 * committed.pa_cell.devices


# STACK OF THREE

def test_stack3_ports(variant):
    text = schematic.pa_cell(design.parse(variant("pa_cell.stack", 3)))
    assert subckt_ports(text) == ["INP", "INN", "OUTP", "OUTN", "VCAS2", "VCAS3", "VBIAS", "VDD", "GND"]


def test_stack3_levels(variant):
    text = schematic.pa_cell(design.parse(variant("pa_cell.stack", 3)))
    levels = {fields[0][2] for fields in instances(text, "npn13G2") if fields[0][2].isdigit()}
    assert levels == {"1", "2", "3"}
    top = [fields for fields in instances(text, "npn13G2") if fields[0].startswith("XQ3")]
    assert {fields[1] for fields in top} == {"OUTP", "OUTN"}


@settings(max_examples=30, deadline=None)
@given(stack=st.integers(2, 3), devices=st.integers(1, 16), nx=st.integers(1, 10))
def test_hbt_count_follows_design(stack, devices, nx):
    data = copy.deepcopy(DESIGN_DATA)
    data["pa_cell"]["stack"] = stack
    data["pa_cell"]["hbt"].update(nx=nx, devices=devices, columns="P" * devices + "R" + "N" * devices)
    text = schematic.pa_cell(design.parse(data))
    stacked = [fields for fields in instances(text, "npn13G2") if fields[0][2].isdigit()]
    assert len(stacked) == 2 * stack * devices
    assert all(fields[-1] == f"Nx={nx}" for fields in stacked)


# LV MOS DOMAIN

@pytest.mark.parametrize("stack", [2, 3])
def test_lv_mos_stays_in_domain(variant, stack):
    text = schematic.pa_cell(design.parse(variant("pa_cell.stack", stack)))
    mos = [line for line in text.splitlines() if "sg13_lv_" in line]
    assert len(mos) == 5
    for line in mos:
        terminals = line.split()[1:5]
        assert set(terminals) <= LV_DOMAIN, line


# CLI WITH A BAD DESIGN

BAD = {
    "design_nx0.toml": "pa_cell.hbt.nx = 0",
    "design_nx11.toml": "pa_cell.hbt.nx = 11",
    "design_garbled.toml": "not valid TOML",
    "absent.toml": "design file not found",
}


def run_cli(design_path, out):
    return subprocess.run([sys.executable, "-m", "doherty", "schematic", "--design", str(design_path),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name", BAD)
def test_cli_reports_bad_design(cases, tmp_path, name):
    result = run_cli(cases / name, tmp_path / "pa_cell.spice")
    assert result.returncode != 0
    assert result.stderr.startswith("doherty: ")
    assert BAD[name] in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("name", BAD)
def test_cli_keeps_existing_view(cases, tmp_path, name):
    out = tmp_path / "pa_cell.spice"
    out.write_text("* previous view\n")
    run_cli(cases / name, out)
    assert out.read_text() == "* previous view\n"
    assert sorted(tmp_path.iterdir()) == [out]


@pytest.mark.parametrize("name", BAD)
def test_cli_creates_no_view(cases, tmp_path, name):
    run_cli(cases / name, tmp_path / "views" / "pa_cell.spice")
    assert list(tmp_path.iterdir()) == []
