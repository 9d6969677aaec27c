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
    with pytest.raises(DesignError, match=r"design_garbled\.toml: not valid TOML .*line 26"):
        design.load(cases / "design_garbled.toml")


def test_file_not_utf8(tmp_path):
    path = tmp_path / "latin1.toml"
    # a Latin-1 micro sign in a comment of its own, so that the case does not hang on the file's wording
    path.write_bytes(design.DEFAULT_PATH.read_bytes() + b"# 10 \xb5m\n")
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
    ("pa_cell.vcc", 0.95, 1.0),
    ("pa_cell.vcc", 2.45, 2.4),
    ("aux_cell.alpha", 0.45, 0.5),
    ("aux_cell.alpha", 2.05, 2.0),
]


def with_stack(data, stack):
    """The design at another stack height, with one capacitor, rail, sense divider and bleed a level above
    the first, and a supply that suits the rails."""
    cascode = data["pa_cell"]["cascode"]
    source = data["pa_cell"]["rail_source"]
    upper = max(stack - 1, 0)
    data["pa_cell"]["stack"] = stack
    cascode["caps"] = [{"w": 8.0, "l": 8.0}] * upper
    cascode["rails"] = [1.0 + 0.5 * level for level in range(upper)]
    source["sense_ground"] = [{}] + [{"w": 0.5, "l": 48.0}] * (upper - 1)
    source["bleeds"] = [{"w": 0.5, "l": 9.0}] * upper
    source["passes"] = [{"w": 32.0, "l": 0.5, "ng": 8}] * upper
    source["supply"] = 2.0      # 1.0 V over the lowest rail, 0.5 V over the highest at stack 3
    return data


def with_alpha(data, alpha):
    """The auxiliary cell at another alpha, its column order sized to match."""
    data["aux_cell"]["alpha"] = alpha
    devices = round(alpha * data["pa_cell"]["hbt"]["devices"])
    data["aux_cell"]["hbt"]["columns"] = "P" * devices + "R" + "N" * devices
    return data


@pytest.mark.parametrize("entry, past, edge", LIMITS)
def test_past_limit_rejected(variant, entry, past, edge):
    rejects(variant(entry, past), f"{entry} = {past}")


@pytest.mark.parametrize("entry, past, edge", LIMITS)
def test_limit_accepted(design_data, variant, entry, past, edge):
    data = variant(entry, edge)
    if entry == "aux_cell.alpha":
        data = with_alpha(data, edge)
    design.parse(data)


@pytest.mark.parametrize("past, edge", [(1, 2), (4, 3)])
def test_stack_limits(design_data, past, edge):
    rejects(with_stack(design_data, past), f"pa_cell.stack = {past}")
    assert design.parse(with_stack(design_data, edge)).pa_cell.stack == edge


# STACKED LEVELS

def test_one_capacitor_a_level(design_data):
    design_data["pa_cell"]["cascode"]["caps"].pop()
    rejects(design_data, "pa_cell.cascode.caps: give one entry for each of the 2 upper levels")


def test_one_rail_a_level(design_data):
    design_data["pa_cell"]["cascode"]["rails"].append(2.5)
    rejects(design_data, "pa_cell.cascode.rails: give one entry for each of the 2 upper levels")


def test_rail_not_a_number(design_data):
    design_data["pa_cell"]["cascode"]["rails"][1] = "2.05"
    rejects(design_data, "pa_cell.cascode.rails[1]: '2.05' is not a number")


def test_capacitor_of_each_level(design_data):
    design_data["pa_cell"]["cascode"]["caps"][1] = {"w": 74.0, "l": 74.0}
    rejects(design_data, "pa_cell.cascode.caps[1]: 8.21 pF exceeds")


def test_levels_in_order():
    cell = design.load().pa_cell
    assert cell.cascode_cap(2).w > cell.cascode_cap(3).w
    assert cell.rail(2) < cell.rail(3)


# AUXILIARY CELL

def test_auxiliary_takes_the_main_stack_and_supplies():
    loaded = design.load()
    main, aux = loaded.pa_cell, loaded.aux_cell
    for entry in ("stack", "vdd", "vcc", "nx", "dummy_nx", "cascode_caps", "cascode_feed", "rails"):
        assert getattr(aux, entry) == getattr(main, entry)
    assert aux.devices == round(aux.alpha * main.devices)
    assert main.offset is None and aux.offset is not None
    assert [cell.name for cell in loaded.cells] == ["pa_cell", "aux_cell"]


def test_auxiliary_takes_the_main_rail_source(variant):
    loaded = design.load()
    assert loaded.aux_cell.rail_source == loaded.pa_cell.rail_source

    changed = design.parse(variant("pa_cell.rail_source.supply", 2.4))
    assert changed.aux_cell.rail_source.supply == 2.4
    assert changed.aux_cell.rail_source == changed.pa_cell.rail_source


def test_alpha_that_leaves_part_of_a_device(variant):
    rejects(variant("aux_cell.alpha", 1.1), "aux_cell.alpha = 1.1: alpha times the main cell's 4 devices")


def test_auxiliary_columns_follow_alpha(design_data):
    data = with_alpha(design_data, 1.5)
    assert design.parse(data).aux_cell.devices == 6
    data["aux_cell"]["hbt"]["columns"] = "PNNPRPNNP"
    rejects(data, "aux_cell.hbt.columns = 'PNNPRPNNP': 4 P columns for devices = 6")


def test_missing_offset(design_data):
    del design_data["aux_cell"]["offset"]
    rejects(design_data, "aux_cell: missing table [offset]")


def test_missing_offset_resistor(design_data):
    del design_data["aux_cell"]["offset"]["resistor"]
    rejects(design_data, "aux_cell.offset: missing table [resistor]")


def test_missing_auxiliary_cell(design_data):
    del design_data["aux_cell"]
    rejects(design_data, "missing table [aux_cell]")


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


# RAIL SOURCE

def test_rail_source_of_committed_design():
    source = design.load().pa_cell.rail_source
    assert source.supply == 2.5
    assert source.reference_top == design.Plate(0.5, 32.6)
    assert source.reference_bottom == design.Plate(0.5, 40.2)
    assert source.pair_nx == 1
    assert source.pass_device(2) == design.Mos(32.0, 0.5, 8)
    assert source.pass_device(3) == design.Mos(64.0, 0.5, 16)
    assert source.mirror == design.Mos(2.0, 2.0, 1)
    assert source.ground(2) is None
    assert source.ground(3) == design.Plate(0.5, 21.3)
    assert [source.bleed(level) for level in (2, 3)] == [design.Plate(0.5, 9.0), design.Plate(0.5, 10.5)]
    assert source.supply_bypass == design.Plate(20.0, 20.0)


def supply_bound(data, bound, margin):
    """A supply `margin` V past (positive) or inside (negative) one bound set by the rails."""
    rails = data["pa_cell"]["cascode"]["rails"]
    if bound == "lowest":
        return round(min(rails) + design.LV_MOS_MAX_V + margin, 6)
    return round(max(rails) + design.SOURCE_HEADROOM_V - margin, 6)


@pytest.mark.parametrize("bound", ["lowest", "highest"])
def test_supply_past_bound(design_data, variant, bound):
    supply = supply_bound(design_data, bound, 0.01)
    message = rf"pa_cell\.rail_source\.supply = {re.escape(str(supply))} V lies .* over the {bound} rail"
    with pytest.raises(DesignError, match=message):
        design.parse(variant("pa_cell.rail_source.supply", supply))


@pytest.mark.parametrize("bound", ["lowest", "highest"])
def test_supply_inside_bound(design_data, variant, bound):
    supply = supply_bound(design_data, bound, -0.01)
    assert design.parse(variant("pa_cell.rail_source.supply", supply)).pa_cell.rail_source.supply == supply


def test_missing_rail_source(design_data):
    del design_data["pa_cell"]["rail_source"]
    rejects(design_data, "pa_cell: missing table [rail_source]")


@pytest.mark.parametrize("entry", ["sense_ground", "bleeds", "passes"])
@pytest.mark.parametrize("change", ["short", "long"])
def test_rail_source_entry_a_level(design_data, entry, change):
    entries = design_data["pa_cell"]["rail_source"][entry]
    if change == "short":
        entries.pop()
    else:
        entries.append({"w": 0.5, "l": 9.0})
    rejects(design_data, f"pa_cell.rail_source.{entry}: give one entry for each of the 2 upper levels")


@pytest.mark.parametrize("entry, value, message", [
    ("pa_cell.rail_source.supply", "2.5", "pa_cell.rail_source.supply: '2.5' is not a number"),
    ("pa_cell.rail_source.pair_nx", "1", "pa_cell.rail_source.pair_nx: '1' is not a number"),
    ("pa_cell.rail_source.tail", {"w": 0.5, "l": "66"}, "pa_cell.rail_source.tail.l: '66' is not a number"),
    ("pa_cell.rail_source.bleeds", [{"w": 0.5, "l": 9.0}, {"w": "0.5", "l": 25.0}],
     "pa_cell.rail_source.bleeds[1].w: '0.5' is not a number"),
    ("pa_cell.rail_source.sense_ground", [{}, "none"], "pa_cell.rail_source: [sense_ground[1]] must be a table"),
    ("pa_cell.rail_source.reference", {"top": {"w": 0.5, "l": 29.0}},
     "pa_cell.rail_source.reference: missing table [bottom]"),
])
def test_garbled_rail_source_entry(variant, entry, value, message):
    rejects(variant(entry, value), message)
