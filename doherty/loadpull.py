"""Load-pull of the power cell: the loads, the network that presents them, and the figures of each run.

A load is a differential resistance across the collectors in parallel with the reactance that tunes a
stated capacitance at the drive frequency. The collectors are fed through the centre-tapped primary of
the transformer model, so the load-pull's network is that winding, a resistor and one reactive element
whose value makes the winding and the element together tune the stated capacitance. The cell's output
capacitance at the optimum is then the capacitance that the best load tunes.

The runs themselves are driven by benches/pa_cell_loadpull.py; this module holds what can be tested
without ngspice: the inputs, the element values, the stress and stability figures and the choice of
the optimum.
"""
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from doherty import settle

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "doherty28.limits.toml"

# STRESS ROWS (SG13G2 Process Specification, Bipolar Parameters: BVCEO and BVCBO minimum)
VCE_LIMIT_V = 1.4
VCB_LIMIT_V = 3.8

# STABILITY
# A line that is not a harmonic of the drive, on the differential or the common-mode output, counts
# as an oscillation above this level against the differential fundamental.
SPUR_LIMIT_DBC = -40.0

# VCC RANGE
# Each device of the stack holds VCC / stack of DC. Above 0.8 V a device keeps under 0.6 V of swing to
# the 1.4 V of BVCEO; below 0.6 V the trough of the swing saturates it before the peak nears BVCEO.
VCC_PER_DEVICE = (0.6, 0.8)


class LoadPullError(ValueError):
    """A load-pull input or run that gives no figure."""


def finite(value):
    return settle.real(value) and math.isfinite(value)


# INPUTS

@dataclass(frozen=True)
class Load:
    """A differential load: r_ohm across the collectors, and the capacitance c_ff that it tunes at f0."""
    r_ohm: float
    c_ff: float

    def admittance(self, frequency):
        """The load's admittance at the drive frequency: the resistor, less the susceptance that tunes c_ff."""
        return 1 / self.r_ohm - 1j * 2 * math.pi * frequency * self.c_ff * 1e-15

    def doubled(self):
        """The load at twice its resistance, with the same tuning: the main cell's load at back-off."""
        return Load(2 * self.r_ohm, self.c_ff)

    @property
    def label(self):
        return f"{self.r_ohm:g}ohm_{self.c_ff:g}fF"


def loads(pairs):
    """A checked list of loads from (resistance in ohm, tuned capacitance in fF) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise LoadPullError("the load list is empty")
    checked = []
    for pair in pairs:
        try:
            resistance, capacitance = pair
        except (TypeError, ValueError):
            raise LoadPullError(f"a load must be a resistance and a tuned capacitance, not {pair!r}") from None
        if not (finite(resistance) and resistance > 0):
            raise LoadPullError(f"a load resistance must be positive and finite, not {resistance!r}")
        if not (finite(capacitance) and capacitance >= 0):
            raise LoadPullError(f"a tuned capacitance must be zero or more and finite, not {capacitance!r}")
        checked.append(Load(float(resistance), float(capacitance)))
    if len(set(checked)) != len(checked):
        raise LoadPullError("a load appears twice")
    return tuple(checked)


def corners(path=LIMITS):
    """The corners of the limits file, by name, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LoadPullError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LoadPullError(f"{path}: not TOML ({error})") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise LoadPullError(f"{path}: no named corners")
    return names


def extreme_corners(path=LIMITS):
    """Every corner of the limits file but typical: the eight extremes."""
    return [name for name in corners(path) if name != "typical"]


def check_corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise LoadPullError(f"the limits define no corner '{name}' (they define {', '.join(known)})")
    return name


def check_vcc(vcc, stack):
    """VCC, if it lies in the cell's range for its stack height."""
    if not (isinstance(stack, int) and stack >= 2):
        raise LoadPullError(f"the stack must be 2 or more devices, not {stack!r}")
    if not finite(vcc):
        raise LoadPullError(f"VCC must be a finite number, not {vcc!r}")
    low, high = (stack * share for share in VCC_PER_DEVICE)
    if not low - 1e-9 <= vcc <= high + 1e-9:
        raise LoadPullError(f"VCC {vcc:g} V lies outside the range of a stack of {stack}, {low:g} to {high:g} V "
                            f"({VCC_PER_DEVICE[0]:g} to {VCC_PER_DEVICE[1]:g} V a device)")
    return float(vcc)


# NETWORK

@dataclass(frozen=True)
class Element:
    """The ideal element across the collectors that, with the winding, presents a load: a resistor and
    an inductor or a capacitor in parallel (kind 'l' or 'c', or '' where none is needed)."""
    r_ohm: float
    kind: str
    value: float            # H or F


def element(load, winding, frequency, least_siemens=1e-9):
    """The resistor and reactive element that, in parallel with a winding of admittance `winding`
    (siemens, at the drive frequency), present the load's tuning. The resistor is the load's own:
    the winding's loss is the network's and is not taken from it."""
    if not (finite(frequency) and frequency > 0):
        raise LoadPullError(f"the frequency must be positive, not {frequency!r}")
    winding = complex(winding)
    if not (math.isfinite(winding.real) and math.isfinite(winding.imag)):
        raise LoadPullError("the winding's admittance is not finite")
    if winding.real < 0:
        raise LoadPullError(f"the winding's conductance is negative ({winding.real:.4g} S); it can't be a passive winding")
    omega = 2 * math.pi * frequency
    wanted = load.admittance(frequency).imag
    susceptance = wanted - winding.imag
    if abs(susceptance) < least_siemens:
        return Element(load.r_ohm, "", 0.0)
    if susceptance < 0:
        return Element(load.r_ohm, "l", -1 / (omega * susceptance))
    return Element(load.r_ohm, "c", susceptance / omega)


# STRESS

@dataclass(frozen=True)
class Device:
    name: str
    level: str              # 'lower', 'middle2' ..., 'upper', or 'reference'
    collector: str
    base: str
    emitter: str


def devices(text, cell, hbt="npn13g2"):
    """The HBTs of a cell's netlist that carry signal, each with its level in the stack. A device with
    collector, base and emitter on one net is a dummy and is left out, as is the pair of each loop of the
    upper-base source (its bases on REF and SENSEk), which carries no signal; a device with collector and
    base joined is the reference diode."""
    from doherty import ngspice, reduce
    lines, start, end = ngspice.subcircuit(text, cell, LoadPullError)
    found = []
    levels = {}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = next((field.lower() for field in fields[1:] if "=" not in field and field.lower().startswith(hbt)), None)
        if model is None:
            continue
        collector, base, emitter = fields[1:4]
        if collector.lower() == base.lower() == emitter.lower():
            continue
        net = reduce.net_name(base.lower())
        if re.fullmatch(r"ref|sense\d+", net):
            continue
        if collector.lower() == base.lower():
            level = "reference"
        elif re.fullmatch(r"in[pn]", net):
            level = 1
        elif match := re.fullmatch(r"base(\d+)[pn]", net):
            level = int(match[1])
        else:
            raise LoadPullError(f"{fields[0]}: base on {base}, which is no input and no stacked base")
        levels[fields[0]] = level
        found.append((fields[0], level, collector, base, emitter))
    numbered = sorted({level for level in levels.values() if level != "reference"})
    if not numbered:
        raise LoadPullError(f"the subcircuit {cell} holds no stacked {hbt}")
    if numbered != list(range(1, len(numbered) + 1)):
        raise LoadPullError(f"the stack levels of {cell} are {numbered}, not 1 to {len(numbered)}")
    top = numbered[-1]

    def named(level):
        if level == "reference":
            return level
        return "lower" if level == 1 else "upper" if level == top else f"middle{level}"
    return tuple(Device(name, named(level), collector, base, emitter) for name, level, collector, base, emitter in found)


def node_vector(node, ports, outer):
    """The saved vector of a subcircuit node: a port's outer node, or the node inside XDUT. Ground is None."""
    lower = node.lower()
    mapping = {port.lower(): outside for port, outside in zip(ports, outer)}
    if lower in mapping:
        outside = mapping[lower]
        return None if outside == "0" else f"v({outside})"
    return f"v(xdut.{lower})"


def peaks(levels):
    """The largest Vce and Vcb of each level, from (level, vce samples, vcb samples) of every device."""
    table = {}
    for level, vce, vcb in levels:
        vce, vcb = numpy.asarray(vce, dtype=float), numpy.asarray(vcb, dtype=float)
        if vce.size == 0 or vcb.size == 0:
            raise LoadPullError(f"no samples of a device of level {level}")
        if not (numpy.all(numpy.isfinite(vce)) and numpy.all(numpy.isfinite(vcb))):
            raise LoadPullError(f"a sample of a device of level {level} is not finite")
        old = table.get(level, (-math.inf, -math.inf))
        table[level] = (max(old[0], float(vce.max())), max(old[1], float(vcb.max())))
    if not table:
        raise LoadPullError("no device to take the peak of")
    return table


def worst(figures):
    """The largest value and where it lies, from a mapping of (corner, level) or any key to a value."""
    if not figures:
        raise LoadPullError("no figures to pick the worst from")
    if bad := [key for key, value in figures.items() if not finite(value)]:
        raise LoadPullError(f"not a finite figure: {bad}")
    key = max(figures, key=lambda key: figures[key])
    return key, figures[key]


def stress_ok(vce, vcb):
    return vce <= VCE_LIMIT_V and vcb <= VCB_LIMIT_V


# STABILITY

def spur(times, values, reference, period, start, count, per_cycle=64):
    """Frequency and level in dBc (against the peak amplitude `reference`) of the largest line of a record
    that is not a harmonic of the drive, over count whole cycles from start.

    The record is put on an even grid, its periodic part (the mean cycle) and a quadratic drift are taken
    off, and what is left is searched with a Hann window. A line that is not a harmonic survives the
    averaging; the window spreads it over about two bins, and the largest bin, scaled for the window, is
    its amplitude.
    """
    if not (finite(reference) and reference > 0):
        raise LoadPullError(f"no fundamental to compare with ({reference!r})")
    edges = settle.cycle_edges(times, values, period, start, count)
    if count < 4:
        raise LoadPullError(f"{count} cycles; at least 4 are needed to tell a line from the harmonics")
    grid = numpy.linspace(edges[0], edges[-1], count * per_cycle, endpoint=False)
    even = numpy.interp(grid, numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float))
    cycles = even.reshape(count, per_cycle)
    rest = (cycles - cycles.mean(axis=0)).ravel()
    t = (grid - grid[0]) / (grid[-1] - grid[0])
    rest = rest - numpy.polyval(numpy.polyfit(t, rest, 2), t)
    window = numpy.hanning(rest.size)
    spectrum = numpy.abs(numpy.fft.rfft(rest * window)) * 2 / window.sum()
    frequencies = numpy.fft.rfftfreq(rest.size, grid[1] - grid[0])
    spectrum[0] = 0.0
    index = int(numpy.argmax(spectrum))
    level = spectrum[index]
    return float(frequencies[index]), (20 * math.log10(level / reference) if level > 0 else -math.inf)


# OPTIMUM

def optimum(results):
    """The result of largest Psat among those that count: from dicts with 'load' (a Load), 'psat_dbm' and
    'counts' (passed the screen and did not oscillate)."""
    results = list(results)
    if not results:
        raise LoadPullError("no load-pull results")
    counting = [result for result in results if result["counts"]]
    if not counting:
        raise LoadPullError(f"none of the {len(results)} loads passes the screen, so there is no R_opt")
    for result in counting:
        if not finite(result["psat_dbm"]):
            raise LoadPullError(f"load {result['load'].label}: Psat is not finite")
    best = max(counting, key=lambda result: result["psat_dbm"])
    ties = [result for result in counting if result["psat_dbm"] == best["psat_dbm"]]
    if len(ties) > 1:
        raise LoadPullError(f"{len(ties)} loads share the largest Psat {best['psat_dbm']:.4f} dBm")
    return best


# HAND CHECKS

def power_from_fundamental(amplitude, resistance):
    """V^2 / (2 R): the power of a sine of peak amplitude V in a resistance R."""
    if not (finite(resistance) and resistance > 0):
        raise LoadPullError(f"the resistance must be positive, not {resistance!r}")
    return abs(amplitude) ** 2 / (2 * resistance)


# The fundamental's power may lie under the resistor's mean power by the harmonics' share, and over it
# by no more than the simulator's rounding.
HAND_RATIO = (0.95, 1.001)


def hand_ratio(fundamental_w, resistor_w):
    """The fundamental's V^2 / (2 R) over the resistor's mean power, refused outside HAND_RATIO."""
    for name, value in (("fundamental", fundamental_w), ("resistor's mean", resistor_w)):
        if not (finite(value) and value > 0):
            raise LoadPullError(f"the {name} power must be positive and finite, not {value!r}")
    ratio = fundamental_w / resistor_w
    if not HAND_RATIO[0] <= ratio <= HAND_RATIO[1]:
        raise LoadPullError(f"the output power from the fundamental is {ratio:.4f} times the resistor's mean power; "
                            f"it must lie from {HAND_RATIO[0]:g} to {HAND_RATIO[1]:g} times it, the harmonics' share")
    return ratio


# STUDY TABLES
# The study's runs write one JSON list of sweep results a corner (benches/pa_cell_loadpull.py --study
# --copy FOLDER). These functions put them together: the screen, R_opt and the tables of the notes.

def read_results(folder):
    """Every sweep result of a study folder, from its files CORNER.json."""
    import json
    folder = Path(folder)
    files = sorted(folder.glob("*.json"))
    if not files:
        raise LoadPullError(f"{folder}: no result files")
    results = []
    for path in files:
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise LoadPullError(f"{path}: not a result file ({error})") from None
        if not isinstance(data, list):
            raise LoadPullError(f"{path}: not a list of sweep results")
        for result in data:
            for key in ("label", "corner", "option", "vcc", "load"):
                if key not in result:
                    raise LoadPullError(f"{path}: a result has no {key}")
            results.append(result)
    return results


def _index(results):
    table = {}
    for result in results:
        key = (result["option"], float(result["vcc"]), Load(*result["load"]), result["corner"])
        if key in table:
            raise LoadPullError(f"two results for {key}")
        table[key] = result
    return table


def _worst_level(result, level):
    peaks = result.get("peaks") or {}
    return peaks.get(level)


def screen(results, extremes=None):
    """For each option, VCC and load whose double was run too: whether it counts, and why not.

    A load counts where every sweep at it and at twice it, at each extreme corner, gave its figures,
    did not oscillate, and kept every device under both stress rows.
    """
    extremes = extremes or extreme_corners()
    table = _index(results)
    verdicts = {}
    for option, vcc, load, _ in table:
        if (option, vcc, load) in verdicts or not any(key[:3] == (option, vcc, load.doubled()) for key in table):
            continue
        reasons = []
        for corner in extremes:
            for which in (load, load.doubled()):
                result = table.get((option, vcc, which, corner))
                where = f"{corner} at {which.r_ohm:g} ohm"
                if result is None:
                    reasons.append(f"{where}: not run")
                elif result.get("error"):
                    reasons.append(f"{where}: {'oscillating' if result.get('oscillating') else 'no figure'}")
                else:
                    for level, (vce, vcb) in result["peaks"].items():
                        if not stress_ok(vce, vcb):
                            reasons.append(f"{where}: {level} Vce {vce:.3f} V, Vcb {vcb:.3f} V")
        verdicts[(option, vcc, load)] = reasons
    return verdicts


def stress_table(results, option, vcc, load, corners_=None):
    """Rows of the peak Vce of each level at each corner, at a load and at twice it."""
    corners_ = corners_ or corners()
    table = _index(results)
    rows = []
    for corner in corners_:
        cells = []
        for which in (load, load.doubled()):
            result = table.get((option, vcc, which, corner))
            if result is None:
                cells.append("not run")
            elif result.get("error"):
                cells.append("oscillating" if result.get("oscillating") else "no figure")
            else:
                cells.append(", ".join(f"{level} {result['peaks'][level][0]:.3f}"
                                       for level in sorted(result["peaks"]) if level != "reference"))
        rows.append((corner, *cells))
    return rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def option_rows(results):
    """One row for each option, VCC and load that has its double: Psat, efficiency and gain at the
    limiting corners, the worst stress of each level over every corner and both loads, and the screen."""
    table = _index(results)
    verdicts = screen(results)
    rows = []
    for (option, vcc, load), reasons in sorted(verdicts.items(), key=lambda item: (item[0][0], item[0][1], item[0][2].r_ohm, item[0][2].c_ff)):
        at = {corner: table.get((option, vcc, load, corner)) for corner in corners()}
        good = {corner: result for corner, result in at.items() if result and not result.get("error")}
        psat = {corner: result["psat_dbm"] for corner, result in good.items()}
        gain = {corner: result["gain_db"] for corner, result in good.items() if result["gain_db"] is not None}
        least = min(psat, key=psat.get) if psat else None
        stresses = {}
        stripe = 0.0
        for which in (load, load.doubled()):
            for corner in corners():
                result = table.get((option, vcc, which, corner))
                if not result or result.get("error"):
                    continue
                for level, (vce, vcb) in result["peaks"].items():
                    if level == "reference":
                        continue
                    stresses[(level, "vce", corner, which.r_ohm)] = vce
                    stresses[(level, "vcb", corner, which.r_ohm)] = vcb
                if which == load:
                    stripe = max([stripe] + [entry["per_stripe_ma"] for entry in result.get("stripes", {}).values()])
        levels = sorted({key[0] for key in stresses})

        def worst_of(level, kind):
            found = {key: value for key, value in stresses.items() if key[0] == level and key[1] == kind}
            if not found:
                return "-"
            key, value = worst(found)
            return f"{value:.3f} ({key[2]}, {key[3]:g} ohm)"
        hot = good.get("wcs_ss_hot")
        rows.append((option, f"{vcc:g}", f"{load.r_ohm:g} ohm, {load.c_ff:g} fF",
                     f"{psat[least]:.2f} ({least})" if least else "-",
                     f"{hot['psat_dbm']:.2f}" if hot else "-",
                     f"{hot['efficiency_pct']:.1f}" if hot else "-",
                     f"{gain['typical']:.1f} / {min(gain.values()):.1f}" if "typical" in gain else "-",
                     *(f"{level} {worst_of(level, 'vce')}" for level in levels[:1]),
                     "; ".join(f"{level} {worst_of(level, 'vce')}" for level in levels[1:]),
                     "; ".join(f"{level} {worst_of(level, 'vcb')}" for level in levels),
                     f"{stripe:.2f}", "passes" if not reasons else f"fails ({len(reasons)}): {reasons[0]}"))
    return rows


def corner_rows(results, option, vcc, load):
    """Psat, efficiency and small-signal gain of one option, VCC and load at every corner."""
    table = _index(results)
    rows = []
    for corner in corners():
        result = table.get((option, vcc, load, corner))
        if result is None or result.get("error"):
            rows.append((corner, "no figure" if result else "not run", "", "", ""))
            continue
        gain = "input R < 0" if result["gain_db"] is None else f"{result['gain_db']:.2f}"
        rows.append((corner, f"{result['psat_dbm']:.2f}", f"{result['efficiency_pct']:.1f}", gain, f"{result['drive_v']:.2f}"))
    return rows


def optimum_rows(results, option, corners_=("typical", "wcs_ss_hot")):
    """R_opt and the output capacitance of an option at each named corner: the load of largest Psat among
    those that pass the screen, at each VCC; where none passes, the largest Psat of all, marked so."""
    table = _index(results)
    verdicts = screen(results)
    rows = []
    for vcc in sorted({key[1] for key in table if key[0] == option}):
        for corner in corners_:
            found = [dict(result, load=Load(*result["load"]), counts=not verdicts.get((option, vcc, Load(*result["load"])), ["no double"]))
                     for key, result in table.items()
                     if key[0] == option and key[1] == vcc and key[3] == corner and not result.get("error")
                     and (option, vcc, key[2].doubled(), corner) in table]
            if not found:
                rows.append((option, f"{vcc:g}", corner, "no figure", "", "", ""))
                continue
            try:
                best = optimum(found)
                note = "passes the screen"
            except LoadPullError:
                best = max(found, key=lambda result: result["psat_dbm"])
                note = "no load passes the screen; largest Psat of all"
            rows.append((option, f"{vcc:g}", corner, f"{best['load'].r_ohm:g}", f"{best['load'].c_ff:g}",
                         f"{best['psat_dbm']:.2f}", note))
    return rows


def study_tables(results):
    """The closure study's tables in Markdown."""
    parts = ["## Options\n", markdown(
        ["option", "VCC V", "load", "least Psat dBm (corner)", "Psat at wcs_ss_hot", "efficiency at wcs_ss_hot %",
         "gain typical / least dB", "peak Vce lower V", "peak Vce upper levels V", "peak Vcb V",
         "peak Ic a stripe mA", "screen"], option_rows(results))]
    table = _index(results)
    for option in sorted({key[0] for key in table}):
        parts += [f"\n## R_opt and output capacitance, {option}\n", markdown(
            ["option", "VCC V", "corner", "R_opt ohm", "tuned fF", "Psat dBm", "note"], optimum_rows(results, option))]
        for vcc, load in sorted({(key[1], key[2]) for key in table if key[0] == option and (key[0], key[1], key[2].doubled(), key[3]) in table},
                                key=lambda item: (item[0], item[1].r_ohm, item[1].c_ff)):
            parts += [f"\n### {option}, VCC {vcc:g} V, {load.r_ohm:g} ohm tuning {load.c_ff:g} fF\n",
                      markdown(["corner", "Psat dBm", "efficiency %", "gain dB", "Psat drive V"],
                               corner_rows(results, option, vcc, load)),
                      "\n" + markdown(["corner", "stage gain dB", "cell Psat dBm", "block Psat dBm", "to 14 dBm",
                                        "block gain dB", "to 14 dB", "note"], budget_rows(results, option, vcc, load)),
                      "\n" + markdown(["corner", f"peak Vce at {load.r_ohm:g} ohm", f"at {2 * load.r_ohm:g} ohm"],
                                      stress_table(results, option, vcc, load))]
    return "\n".join(parts)


# BLOCK BUDGET
# The block's Psat is the two cells' (main and auxiliary, alpha = 1) less the combiner and balun loss
# of the architecture's budget (2.5 dB at 125 C, taken at every corner). Its gain is two stages of the
# same stacked cell (driver and power cell) less the passives of the input side, which the architecture
# does not budget: we take 3 dB for the split, 1.5 dB for the input balun and splitter and 0.5 dB for
# the interstage, with the same 2.5 dB at the output, 7.5 dB in all, and no pre-driver.
COMBINER_LOSS_DB = 2.5
INPUT_LOSS_DB = 3.0 + 1.5 + 0.5
PSAT_ROW_DBM = 14.0
GAIN_ROW_DB = 14.0
THIN_MARGIN_DB = 1.0


def block_budget(psat_cell_dbm, stage_gain_db):
    """Block Psat and gain implied by one cell's Psat and stage gain, and their margins to the rows."""
    for value in (psat_cell_dbm, stage_gain_db):
        if not finite(value):
            raise LoadPullError(f"not a finite figure: {value!r}")
    psat = psat_cell_dbm + 10 * math.log10(2) - COMBINER_LOSS_DB
    gain = 2 * stage_gain_db - INPUT_LOSS_DB - COMBINER_LOSS_DB
    return psat, gain, psat - PSAT_ROW_DBM, gain - GAIN_ROW_DB


def budget_rows(results, option, vcc, load):
    """Stage gain and Psat of one option, VCC and load at every corner, with the block's figures, margins
    and a plain note where a margin is under THIN_MARGIN_DB."""
    table = _index(results)
    rows = []
    for corner in corners():
        result = table.get((option, vcc, load, corner))
        if result is None or result.get("error") or result.get("gain_db") is None:
            rows.append((corner, "no figure", "", "", "", "", "", ""))
            continue
        psat, gain, psat_margin, gain_margin = block_budget(result["psat_dbm"], result["gain_db"])
        notes = [f"{name} margin under {THIN_MARGIN_DB:g} dB" for name, margin in (("Psat", psat_margin), ("gain", gain_margin))
                 if margin < THIN_MARGIN_DB]
        rows.append((corner, f"{result['gain_db']:.2f}", f"{result['psat_dbm']:.2f}", f"{psat:.2f}", f"{psat_margin:+.2f}",
                     f"{gain:.2f}", f"{gain_margin:+.2f}", "; ".join(notes) or "-"))
    return rows
