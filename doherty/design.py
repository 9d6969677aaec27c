import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "design" / "doherty28.toml"

# PCell and model ranges of SG13G2 (SG13_dev library)
NPN_NX = (1, 10)
MOS_L_UM = (0.13, 10.0)
MOS_FINGER_W_UM = (0.15, 10.0)
MOS_FINGERS = (1, 64)
RPPD_UM = (0.5, 100.0)
CMIM_UM = (1.14, 100.0)
CMIM_F_PER_UM2 = 1.5e-15
CMIM_MAX_F = 8e-12
STACK = (2, 3)
DEVICES = (1, 16)
LV_MOS_MAX_V = 1.2
VCC_V = (1.0, 2.4)
ALPHA = (0.5, 2.0)
GRID_UM = 0.005


class DesignError(ValueError):
    """A design file that is missing, unreadable or out of range."""


@dataclass(frozen=True)
class Mos:
    w: float
    l: float
    ng: int

    @property
    def finger_w(self):
        return self.w / self.ng


@dataclass(frozen=True)
class Plate:
    """A resistor body or a capacitor plate, w by l in um."""
    w: float
    l: float


@dataclass(frozen=True)
class Offset:
    """The class-C offset of a loop: VDD through top into the feedback gate, and down through resistor to VBIAS."""
    top: Plate
    resistor: Plate


@dataclass(frozen=True)
class RailSource:
    """The source of the upper-base rails from the VCAS port: a shared reference divider, and a loop for each
    upper level that holds the mean of its two bases at the level's target."""
    supply: float               # the VCAS port, in V
    reference_top: Plate        # rppd from VCAS to REF
    reference_bottom: Plate     # rppd from REF to GND
    reference_cap: Plate        # cap_cmim from REF to GND
    sense: Plate                # rppd from each base of a level to the level's sense node
    sense_ground: tuple         # one Plate or None a level, level 2 first: rppd from the sense node to GND
    pair_nx: int                # npn13G2 pair that compares the sense node with REF
    mirror: Mos                 # sg13_lv_pmos load of the pair, on VCAS
    passes: tuple               # one Mos a level, level 2 first: sg13_lv_pmos from VCAS to the rail
    tail: Plate                 # rppd tail of the pair
    bleeds: tuple               # one Plate a level, level 2 first: rppd from the rail to GND
    compensation: Plate         # cap_cmim from the pass device's gate to the rail
    bypass: Plate               # cap_cmim from the rail to GND
    sense_cap: Plate            # cap_cmim from the sense node to GND
    supply_bypass: Plate        # cap_cmim from VCAS to GND

    def ground(self, level):
        return self.sense_ground[level - 2]

    def bleed(self, level):
        return self.bleeds[level - 2]

    def pass_device(self, level):
        return self.passes[level - 2]


@dataclass(frozen=True)
class PaCell:
    name: str
    stack: int
    vdd: float
    vcc: float
    alpha: float
    nx: int
    devices: int
    columns: str
    dummy_nx: int
    reference_nx: int
    reference_resistor: Plate
    cascode_caps: tuple         # one Plate a level, level 2 first
    cascode_feed: Plate
    rails: tuple                # the upper bases' targets at rest, level 2 first, in V at VCC
    pass_device: Mos
    pair: Mos
    mirror: Mos
    tail: Plate
    bleed: Plate
    bypass: Plate
    supply_bypass: Plate
    compensation: Plate
    rail_source: RailSource
    offset: Offset | None = None

    def rail(self, level):
        return self.rails[level - 2]

    def cascode_cap(self, level):
        return self.cascode_caps[level - 2]


@dataclass(frozen=True)
class Design:
    path: Path
    study_run: str
    pa_cell: PaCell
    aux_cell: PaCell

    @property
    def cells(self):
        return (self.pa_cell, self.aux_cell)


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _table(data, key, where):
    if key not in data:
        raise DesignError(f"{where}: missing table [{key}]")
    value = data[key]
    if not isinstance(value, dict):
        raise DesignError(f"{where}: [{key}] must be a table")
    return value


def _number(data, key, where, low, high, integer=False):
    if key not in data:
        raise DesignError(f"{where}: missing entry '{key}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key}: {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise DesignError(f"{where}.{key}: {value!r} must be a whole number")
    if not math.isfinite(value) or not low <= value <= high:
        raise DesignError(f"{where}.{key} = {value} lies outside {low} to {high}")
    return value


def _plate(data, key, where, limits):
    table = _table(data, key, where)
    here = f"{where}.{key}"
    plate = Plate(_number(table, "w", here, *limits), _number(table, "l", here, *limits))
    for name in ("w", "l"):
        if not _on_grid(getattr(plate, name)):
            raise DesignError(f"{here}.{name} = {getattr(plate, name)} is off the {GRID_UM} um grid")
    return plate


def _capacitor(data, key, where):
    plate = _plate(data, key, where, CMIM_UM)
    farad = plate.w * plate.l * CMIM_F_PER_UM2
    if farad > CMIM_MAX_F:
        raise DesignError(f"{where}.{key}: {farad * 1e12:.2f} pF exceeds the cap_cmim limit of 8 pF")
    return plate


def _mos(data, key, where):
    table = _table(data, key, where)
    here = f"{where}.{key}"
    ng = _number(table, "ng", here, *MOS_FINGERS, integer=True)
    mos = Mos(_number(table, "w", here, MOS_FINGER_W_UM[0], MOS_FINGER_W_UM[1] * ng),
              _number(table, "l", here, *MOS_L_UM), ng)
    if not MOS_FINGER_W_UM[0] <= mos.finger_w <= MOS_FINGER_W_UM[1]:
        raise DesignError(f"{here}: finger width {mos.finger_w:.3f} um lies outside "
                          f"{MOS_FINGER_W_UM[0]} to {MOS_FINGER_W_UM[1]}")
    # The PCell draws fingers off the 10 nm grid without contacts.
    if any(abs(value * 100 - round(value * 100)) > 1e-6 for value in (mos.finger_w, mos.l)):
        raise DesignError(f"{here}: finger width {mos.finger_w} um and length {mos.l} um must lie on the 10 nm grid")
    return mos


def _columns(data, where, devices):
    """Column order of the array: P and N for the halves, R for the reference column."""
    if "columns" not in data:
        raise DesignError(f"{where}: missing entry 'columns'")
    columns = data["columns"]
    if not isinstance(columns, str) or set(columns) - set("PNR"):
        raise DesignError(f"{where}.columns = {columns!r}: use only P, N and R")
    if columns.count("R") != 1:
        raise DesignError(f"{where}.columns = {columns!r}: needs exactly one R")
    for half in "PN":
        if columns.count(half) != devices:
            raise DesignError(f"{where}.columns = {columns!r}: {columns.count(half)} {half} columns "
                              f"for devices = {devices}")
    return columns


def _levels(data, key, where, stack, read):
    """One entry a stacked level above the first, level 2 first."""
    if key not in data:
        raise DesignError(f"{where}: missing entry '{key}'")
    entries = data[key]
    if not isinstance(entries, list) or len(entries) != stack - 1:
        raise DesignError(f"{where}.{key}: give one entry for each of the {stack - 1} upper levels")
    return tuple(read({f"{key}[{index}]": entry}, f"{key}[{index}]", where) for index, entry in enumerate(entries))


def _loop(loop, where):
    return dict(
        pass_device=_mos(loop, "pass", where),
        pair=_mos(loop, "pair", where),
        mirror=_mos(loop, "mirror", where),
        tail=_plate(loop, "tail", where, RPPD_UM),
        bleed=_plate(loop, "bleed", where, RPPD_UM),
        bypass=_capacitor(loop, "bypass", where),
        supply_bypass=_capacitor(loop, "supply_bypass", where),
        compensation=_capacitor(loop, "compensation", where),
    )


def _rail(entries, key, where):
    return _number(entries, key, where, 0.1, VCC_V[1] + 1.0)


def _optional_plate(entries, key, where):
    """An rppd, or None for an empty table."""
    if entries[key] == {}:
        return None
    return _plate(entries, key, where, RPPD_UM)


SOURCE_HEADROOM_V = 0.3     # least drop across the pass device, from VCAS to the top rail


def _rail_source(source, where, rails):
    supply = _number(source, "supply", where, 0.1, VCC_V[1] + 1.5)
    reference = _table(source, "reference", where)
    found = RailSource(
        supply=supply,
        reference_top=_plate(reference, "top", f"{where}.reference", RPPD_UM),
        reference_bottom=_plate(reference, "bottom", f"{where}.reference", RPPD_UM),
        reference_cap=_capacitor(source, "reference_cap", where),
        sense=_plate(source, "sense", where, RPPD_UM),
        sense_ground=_levels(source, "sense_ground", where, len(rails) + 1, _optional_plate),
        pair_nx=_number(source, "pair_nx", where, *NPN_NX, integer=True),
        mirror=_mos(source, "mirror", where),
        passes=_levels(source, "passes", where, len(rails) + 1, _mos),
        tail=_plate(source, "tail", where, RPPD_UM),
        bleeds=_levels(source, "bleeds", where, len(rails) + 1, lambda entries, key, here: _plate(entries, key, here, RPPD_UM)),
        compensation=_capacitor(source, "compensation", where),
        bypass=_capacitor(source, "bypass", where),
        sense_cap=_capacitor(source, "sense_cap", where),
        supply_bypass=_capacitor(source, "supply_bypass", where),
    )
    # every lv MOS of the source sits between VCAS and a rail, the pass device across the widest gap
    if supply - min(rails) > LV_MOS_MAX_V:
        raise DesignError(f"{where}.supply = {supply} V lies {supply - min(rails):.3f} V over the lowest rail "
                          f"({min(rails)} V), more than the {LV_MOS_MAX_V} V an lv MOS device may hold")
    if supply - max(rails) < SOURCE_HEADROOM_V:
        raise DesignError(f"{where}.supply = {supply} V lies {supply - max(rails):.3f} V over the highest rail "
                          f"({max(rails)} V), less than the {SOURCE_HEADROOM_V} V its pass device needs")
    return found


def parse(data, path=Path("<memory>")):
    """Check a design already read into a dict and return its sizes."""
    if not isinstance(data, dict):
        raise DesignError(f"{path}: not a table")
    study = _table(data, "study", str(path))
    if not isinstance(study.get("run"), str) or not study["run"].strip():
        raise DesignError(f"{path}: [study] must name the run that chose the sizes (run = \"...\")")

    where = "pa_cell"
    cell = _table(data, where, str(path))
    hbt = _table(cell, "hbt", where)
    reference = _table(cell, "reference", where)
    cascode = _table(cell, "cascode", where)
    loop = _table(cell, "loop", where)

    stack = _number(cell, "stack", where, *STACK, integer=True)
    devices = _number(hbt, "devices", f"{where}.hbt", *DEVICES, integer=True)
    main = PaCell(
        name="pa_cell",
        stack=stack,
        vdd=_number(cell, "vdd", where, 0.1, LV_MOS_MAX_V),
        vcc=_number(cell, "vcc", where, *VCC_V),
        alpha=1.0,
        nx=_number(hbt, "nx", f"{where}.hbt", *NPN_NX, integer=True),
        devices=devices,
        columns=_columns(hbt, f"{where}.hbt", devices),
        dummy_nx=_number(hbt, "dummy_nx", f"{where}.hbt", *NPN_NX, integer=True),
        reference_nx=_number(reference, "nx", f"{where}.reference", *NPN_NX, integer=True),
        reference_resistor=_plate(reference, "resistor", f"{where}.reference", RPPD_UM),
        cascode_caps=_levels(cascode, "caps", f"{where}.cascode", stack, _capacitor),
        cascode_feed=_plate(cascode, "feed", f"{where}.cascode", RPPD_UM),
        rails=(rails := _levels(cascode, "rails", f"{where}.cascode", stack, _rail)),
        rail_source=_rail_source(_table(cell, "rail_source", where), f"{where}.rail_source", rails),
        **_loop(loop, f"{where}.loop"),
    )
    return Design(path=Path(path), study_run=study["run"], pa_cell=main, aux_cell=_aux(data, path, main))


def _aux(data, path, main):
    """The auxiliary cell: the main cell's stack, supplies and upper bases, alpha times its devices, and a loop of its own."""
    where = "aux_cell"
    cell = _table(data, where, str(path))
    hbt = _table(cell, "hbt", where)
    reference = _table(cell, "reference", where)
    offset = _table(cell, "offset", where)
    loop = _table(cell, "loop", where)

    alpha = _number(cell, "alpha", where, *ALPHA)
    devices = alpha * main.devices
    if abs(devices - round(devices)) > 1e-9 or not DEVICES[0] <= round(devices) <= DEVICES[1]:
        raise DesignError(f"{where}.alpha = {alpha}: alpha times the main cell's {main.devices} devices "
                          f"must be a whole number from {DEVICES[0]} to {DEVICES[1]}")
    devices = round(devices)
    return dataclasses.replace(
        main,
        name=where,
        alpha=alpha,
        devices=devices,
        columns=_columns(hbt, f"{where}.hbt", devices),
        reference_nx=_number(reference, "nx", f"{where}.reference", *NPN_NX, integer=True),
        reference_resistor=_plate(reference, "resistor", f"{where}.reference", RPPD_UM),
        offset=Offset(top=_plate(offset, "top", f"{where}.offset", RPPD_UM),
                      resistor=_plate(offset, "resistor", f"{where}.offset", RPPD_UM)),
        **_loop(loop, f"{where}.loop"),
    )


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise DesignError(f"{path}: design file not found") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DesignError(f"{path}: not UTF-8 text") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    return parse(data, path)
