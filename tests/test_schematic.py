import copy
import re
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
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "GND"]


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
    pairs = [fields for fields in npn if re.fullmatch(r"XQ[SR]\d", fields[0])]

    assert len(stacked) == 2 * cell.stack * cell.devices
    assert all(fields[-1] == f"Nx={cell.nx}" for fields in stacked)
    assert len(reference) == 1
    assert len(dummies) == 2 * cell.stack
    assert len(pairs) == 2 * (cell.stack - 1)
    assert all(fields[-1] == f"Nx={cell.rail_source.pair_nx}" for fields in pairs)
    assert len(npn) == len(stacked) + len(reference) + len(dummies) + len(pairs)


def test_port_order():
    assert subckt_ports(COMMITTED.read_text()) == PORTS


def test_each_column_is_its_own_stack(committed):
    npn = instances(COMMITTED.read_text(), "npn13G2")
    for level in range(1, committed.pa_cell.stack):
        below = {fields[0][3:]: fields[1] for fields in npn if fields[0].startswith(f"XQ{level}")}
        above = {fields[0][3:]: fields[3] for fields in npn if fields[0].startswith(f"XQ{level + 1}")}
        assert below == above
        assert len(set(below.values())) == 2 * committed.pa_cell.devices


def test_each_level_has_its_own_rail_and_capacitor(committed):
    text = COMMITTED.read_text()
    cell = committed.pa_cell
    for level in (2, 3):
        caps = instances(text, "cap_cmim")
        mine = [fields for fields in caps if fields[0].startswith(f"XCB{level}")]
        assert {fields[2] for fields in mine} == {f"VCAS{level}"}
        assert {fields[4] for fields in mine} == {f"w={cell.cascode_cap(level).w:g}u"}
    top = [fields for fields in instances(text, "npn13G2") if fields[0].startswith("XQ3")]
    assert {fields[1] for fields in top} == {"OUTP", "OUTN"}


# UPPER-BASE SOURCE

def by_name(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("stack", [2, 3])
def test_each_level_has_its_own_pair(design_data, stack):
    data = stack2(design_data) if stack == 2 else design_data
    devices = by_name(schematic.pa_cell(design.parse(data)))
    for level in range(2, stack + 1):
        sense = devices[f"XQS{level}"]
        reference = devices[f"XQR{level}"]
        assert sense[1:5] == [f"MIRROR{level}", f"SENSE{level}", f"TAIL{level}", "GND"]
        assert reference[1:5] == [f"GATE{level}", "REF", f"TAIL{level}", "GND"]
        assert devices[f"XRT{level}"][1:3] == [f"TAIL{level}", "GND"]
    assert f"XQS{stack + 1}" not in devices and f"XQR{stack + 1}" not in devices


@pytest.mark.parametrize("grounds", [[None, (0.5, 48.0)], [(0.5, 30.0), None], [None, None],
                                     [(0.5, 30.0), (0.5, 48.0)]])
def test_sense_ground_only_where_given(design_data, grounds):
    design_data["pa_cell"]["rail_source"]["sense_ground"] = [
        {} if ground is None else {"w": ground[0], "l": ground[1]} for ground in grounds]
    devices = by_name(schematic.pa_cell(design.parse(design_data)))
    for level, ground in zip((2, 3), grounds):
        if ground is None:
            assert f"XRG{level}" not in devices
        else:
            assert devices[f"XRG{level}"][1:3] == [f"SENSE{level}", "GND"]
            assert f"l={ground[1]:g}u" in devices[f"XRG{level}"]


def test_pass_device_drives_its_level(committed):
    devices = by_name(COMMITTED.read_text())
    for level in (2, 3):
        assert devices[f"XMP{level}"][1:6] == [f"VCAS{level}", f"GATE{level}", "VCAS", "VCAS", "sg13_lv_pmos"]
        assert devices[f"XRL{level}"][1:3] == [f"VCAS{level}", "GND"]
        assert devices[f"XCC{level}"][1:3] == [f"GATE{level}", f"VCAS{level}"]
        assert devices[f"XCR{level}"][1:3] == [f"VCAS{level}", "GND"]


def test_bases_feed_their_level(committed):
    devices = by_name(COMMITTED.read_text())
    for level in (2, 3):
        for half in schematic.HALVES:
            assert devices[f"XCB{level}{half}"][1:3] == [f"BASE{level}{half}", f"VCAS{level}"]
            assert devices[f"XRB{level}{half}"][1:3] == [f"BASE{level}{half}", f"VCAS{level}"]
            assert devices[f"XRS{level}{half}"][1:3] == [f"BASE{level}{half}", f"SENSE{level}"]


# STACK OF TWO

def stack2(data):
    data["pa_cell"]["stack"] = 2
    data["pa_cell"]["cascode"]["caps"] = data["pa_cell"]["cascode"]["caps"][:1]
    data["pa_cell"]["cascode"]["rails"] = [data["pa_cell"]["vcc"]]
    source = data["pa_cell"]["rail_source"]
    source["sense_ground"] = source["sense_ground"][:1]
    source["bleeds"] = source["bleeds"][:1]
    source["passes"] = source["passes"][:1]
    return data


def test_stack2_ports(design_data):
    text = schematic.pa_cell(design.parse(stack2(design_data)))
    assert subckt_ports(text) == PORTS
    levels = {fields[0][2] for fields in instances(text, "npn13G2") if fields[0][2].isdigit()}
    assert levels == {"1", "2"}
    assert not {"VCAS3", "SENSE3", "GATE3", "MIRROR3", "BASE3P", "BASE3N"} & set(text.split())


@settings(max_examples=30, deadline=None)
@given(stack=st.integers(2, 3), devices=st.integers(1, 16), nx=st.integers(1, 10))
def test_hbt_count_follows_design(stack, devices, nx):
    data = copy.deepcopy(DESIGN_DATA)
    if stack == 2:
        stack2(data)
    data["pa_cell"]["hbt"].update(nx=nx, devices=devices, columns="P" * devices + "R" + "N" * devices)
    data["aux_cell"]["hbt"]["columns"] = "P" * devices + "R" + "N" * devices
    text = schematic.pa_cell(design.parse(data))
    stacked = [fields for fields in instances(text, "npn13G2") if fields[0][2].isdigit()]
    assert len(stacked) == 2 * stack * devices
    assert all(fields[-1] == f"Nx={nx}" for fields in stacked)


# LV MOS DOMAIN

def rail_source_level(terminals):
    """The level of an lv MOS of the rail source: source and bulk on VCAS, drain and gate on the rail,
    gate or mirror of one level. None for any other MOS."""
    drain, gate, source, bulk = terminals
    for level in range(2, 4):
        nets = {f"VCAS{level}", f"GATE{level}", f"MIRROR{level}"}
        if (source, bulk) == ("VCAS", "VCAS") and {drain, gate} <= nets:
            return level
    return None


@pytest.mark.parametrize("stack", [2, 3])
@pytest.mark.parametrize("view", ["pa_cell", "aux_cell"])
def test_lv_mos_stays_in_domain(design_data, stack, view):
    """Every lv MOS sits in the VDD domain of the VBIAS loop or in one level of the rail source."""
    data = stack2(design_data) if stack == 2 else design_data
    text = schematic.VIEWS[view](design.parse(data))
    mos = [line.split()[1:5] for line in text.splitlines() if "sg13_lv_" in line]
    supply = [terminals for terminals in mos if set(terminals) <= LV_DOMAIN | {"FB"}]
    source = [rail_source_level(terminals) for terminals in mos if terminals not in supply]

    assert len(supply) == 5
    assert None not in source, mos
    assert sorted(source) == [level for level in range(2, stack + 1) for _ in range(3)]


# AUXILIARY CELL AND CORE

def test_auxiliary_loop_senses_one_offset_above_vbias(committed):
    text = schematic.aux_cell(committed)
    feedback = next(line.split() for line in text.splitlines() if line.startswith("XMFB"))
    assert feedback[2] == "FB"
    resistors = {fields[0]: fields[1:3] for fields in instances(text, "rppd")}
    assert resistors["XRTOP"] == ["VDD", "FB"]
    assert resistors["XROFF"] == ["FB", "VBIAS"]
    main = schematic.pa_cell(committed)
    assert "FB" not in main.split() and "XRTOP" not in main


def test_auxiliary_devices_follow_alpha(committed):
    npn = instances(schematic.aux_cell(committed), "npn13G2")
    stacked = [fields for fields in npn if fields[0][2].isdigit()]
    aux = committed.aux_cell
    assert len(stacked) == 2 * aux.stack * round(aux.alpha * committed.pa_cell.devices)


def test_core_instantiates_both_cells(committed):
    text = schematic.doherty28_core(committed)
    ports = subckt_ports(text[text.index(".subckt doherty28_core"):])
    assert ports == schematic.core_ports(committed)
    assert ports[-2:] == ["VDD", "GND"]
    rows = {line.split()[-1]: line.split()[1:-1] for line in text.splitlines() if line.startswith("XPA_CELL")
            or line.startswith("XAUX_CELL")}
    assert rows["pa_cell"][:4] == ["MINP", "MINN", "MOUTP", "MOUTN"]
    assert rows["aux_cell"][:4] == ["AINP", "AINN", "AOUTP", "AOUTN"]
    assert rows["pa_cell"][-2:] == rows["aux_cell"][-2:] == ["VDD", "GND"]
    assert text.count(".subckt pa_cell ") == text.count(".subckt aux_cell ") == 1


@pytest.mark.parametrize("view", sorted(schematic.VIEWS))
def test_committed_views_are_fresh(committed, view):
    assert (ROOT / "schematic" / f"{view}.spice").read_text() == schematic.VIEWS[view](committed)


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
