import re

import pytest

from doherty import design
from doherty.design import DesignError


def rejects(data, entry):
    with pytest.raises(DesignError, match=re.escape(entry)):
        design.parse(data)


# FILE LEVEL

def test_committed_design_loads():
    loaded = design.load()
    assert loaded.path == design.DEFAULT_PATH
    assert loaded.study_run


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(DesignError, match=re.escape(str(path)) + ".*not found"):
        design.load(path)


def test_garbled_toml(cases):
    with pytest.raises(DesignError, match=r"design_garbled\.toml: not valid TOML .*line 22"):
        design.load(cases / "design_garbled.toml")


def test_file_not_utf8(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(design.DEFAULT_PATH.read_bytes().replace(b"start values", b"start values \xb5"))
    with pytest.raises(DesignError, match=re.escape(str(path))):
        design.load(path)


# STRUCTURE

def test_missing_table(design_data):
    del design_data["pa_cell"]["loop"]
    rejects(design_data, "pa_cell: missing table [loop]")


def test_missing_entry(design_data):
    del design_data["pa_cell"]["hbt"]["devices"]
    rejects(design_data, "pa_cell.hbt: missing entry 'devices'")


def test_string_for_number(variant):
    rejects(variant("pa_cell.vdd", "1.2"), "pa_cell.vdd: '1.2' is not a number")


def test_boolean_for_number(variant):
    rejects(variant("pa_cell.hbt.devices", True), "pa_cell.hbt.devices: True is not a number")


# RANGES

# entry, value just past the limit, value at the limit
LIMITS = [
    ("pa_cell.hbt.nx", 0, 1),
    ("pa_cell.hbt.nx", 11, 10),
    ("pa_cell.vdd", 1.25, 1.2),
    ("pa_cell.stack", 1, 2),
    ("pa_cell.stack", 4, 3),
]


@pytest.mark.parametrize("entry, past, edge", LIMITS)
def test_past_limit_rejected(variant, entry, past, edge):
    rejects(variant(entry, past), f"{entry} = {past}")


@pytest.mark.parametrize("entry, past, edge", LIMITS)
def test_limit_accepted(variant, entry, past, edge):
    design.parse(variant(entry, edge))


def test_cmim_over_8_pf(variant):
    # 74 um square is 8.21 pF
    rejects(variant("pa_cell.loop.bypass", {"w": 74.0, "l": 74.0}), "exceeds the cap_cmim limit")


def test_cmim_under_8_pf(variant):
    # 73 um square is 7.99 pF
    design.parse(variant("pa_cell.loop.bypass", {"w": 73.0, "l": 73.0}))


# COLUMN ORDER

@pytest.mark.parametrize("columns, message", [
    ("PNNPRPNNPN", "5 N columns for devices = 4"),
    ("PNNPRPNN", "3 P columns for devices = 4"),
    ("PNNPPNNP", "needs exactly one R"),
    ("PNNPRRPNNP", "needs exactly one R"),
    ("PNNPRPNNX", "use only P, N and R"),
    (4, "use only P, N and R"),
])
def test_bad_columns(variant, columns, message):
    rejects(variant("pa_cell.hbt.columns", columns), message)


def test_missing_columns(design_data):
    del design_data["pa_cell"]["hbt"]["columns"]
    rejects(design_data, "pa_cell.hbt: missing entry 'columns'")


@pytest.mark.parametrize("columns", ["PNNPRPNNP", "PPPPRNNNN", "RPNNPPNNP"])
def test_any_order_of_the_halves(variant, columns):
    assert design.parse(variant("pa_cell.hbt.columns", columns)).pa_cell.columns == columns


def test_mos_finger_off_grid(variant):
    # 4.01 um over 2 fingers puts each finger at 2.005 um
    rejects(variant("pa_cell.loop.pair", {"w": 4.01, "l": 1.0, "ng": 2}), "pa_cell.loop.pair: finger width")
