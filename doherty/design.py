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
class PaCell:
    stack: int
    vdd: float
    nx: int
    devices: int
    columns: str
    dummy_nx: int
    reference_nx: int
    reference_resistor: Plate
    cascode_cap: Plate
    cascode_feed: Plate
    pass_device: Mos
    pair: Mos
    mirror: Mos
    tail: Plate
    bleed: Plate
    bypass: Plate
    supply_bypass: Plate
    compensation: Plate


@dataclass(frozen=True)
class Design:
    path: Path
    study_run: str
    pa_cell: PaCell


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

    devices = _number(hbt, "devices", f"{where}.hbt", *DEVICES, integer=True)

    return Design(
        path=Path(path),
        study_run=study["run"],
        pa_cell=PaCell(
            stack=_number(cell, "stack", where, *STACK, integer=True),
            vdd=_number(cell, "vdd", where, 0.1, LV_MOS_MAX_V),
            nx=_number(hbt, "nx", f"{where}.hbt", *NPN_NX, integer=True),
            devices=devices,
            columns=_columns(hbt, f"{where}.hbt", devices),
            dummy_nx=_number(hbt, "dummy_nx", f"{where}.hbt", *NPN_NX, integer=True),
            reference_nx=_number(reference, "nx", f"{where}.reference", *NPN_NX, integer=True),
            reference_resistor=_plate(reference, "resistor", f"{where}.reference", RPPD_UM),
            cascode_cap=_capacitor(cascode, "cap", f"{where}.cascode"),
            cascode_feed=_plate(cascode, "feed", f"{where}.cascode", RPPD_UM),
            pass_device=_mos(loop, "pass", f"{where}.loop"),
            pair=_mos(loop, "pair", f"{where}.loop"),
            mirror=_mos(loop, "mirror", f"{where}.loop"),
            tail=_plate(loop, "tail", f"{where}.loop", RPPD_UM),
            bleed=_plate(loop, "bleed", f"{where}.loop", RPPD_UM),
            bypass=_capacitor(loop, "bypass", f"{where}.loop"),
            supply_bypass=_capacitor(loop, "supply_bypass", f"{where}.loop"),
            compensation=_capacitor(loop, "compensation", f"{where}.loop"),
        ),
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
