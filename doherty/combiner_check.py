import cmath
import math
from dataclasses import dataclass
from pathlib import Path

from . import combiner, ngspice, relations

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NETWORKS = {"transformer": BENCHES / "combiner_transformer.spice", "lines": BENCHES / "combiner_lines.spice"}

# The lumped pi-networks turn the main path by -90 degrees and leave the auxiliary path at 0, so the
# auxiliary current lags. The ideal lines turn the auxiliary path by -180 degrees, so there it leads.
AUX_PHASE = {"transformer": -90.0, "lines": 90.0}

# Ideal elements at their design frequency leave only ngspice's printing error, under 1e-11. The
# tests plant a factor of 2, swapped ports and a conjugated offset into one case, and each moves a
# figure by over 100 times this.
TOLERANCE = 1e-3
CURRENT = 0.01              # A, the normalising current of the drive
PROTOTYPE = dict(r_opt=41.3, r_load=50.0, alpha=1.0)
PROTOTYPE_DRIVES = (1.0, 0.583, 0.5)


@dataclass(frozen=True)
class Case:
    name: str
    alpha: float
    n1: float = 1.0
    k1: float = 0.7
    n2: float = 1.0
    r_opt: float = 41.3
    r_load: float = 50.0
    c_out_main: float = 0.0
    c_out_aux: float = 0.0
    frequency: float = 28e9


CASES = (
    Case("alpha1_equal", 1.0),
    Case("alpha1_unequal", 1.0, n1=1.0, n2=1.5),
    Case("alpha1_cout", 1.0, n1=1.2, n2=0.9, c_out_main=40e-15, c_out_aux=40e-15, r_opt=35.0),
    Case("alpha0.8_unequal", 0.8, n1=1.2, k1=0.75, n2=0.8),
    Case("alpha0.8_cout", 0.8, n1=1.0, n2=1.3, c_out_main=30e-15, c_out_aux=24e-15),
    Case("alpha1.25_unequal", 1.25, n1=0.8, k1=0.65, n2=1.4),
    Case("alpha1.25_cout", 1.25, n1=1.1, n2=1.2, c_out_main=30e-15, c_out_aux=37.5e-15, r_opt=30.0),
)
LINE_CASES = tuple(Case(f"lines_alpha{alpha:g}", alpha) for alpha in (0.8, 1.0, 1.25))

DECK = """* combiner comparison: {title}
.param {params}
.include "{network}"
RLOAD load 0 {r_load!r}
{cells}IMAIN 0 main AC {main_magnitude!r} {main_phase!r}
IAUX 0 aux AC {aux_magnitude!r} {aux_phase!r}

.control
option numdgt=12
ac lin 1 {frequency!r} {frequency!r}
{lets}
print {names}
.endc
.end
"""
PROBES = {"main": "v(main)", "aux": "v(aux)", "load": "v(load)"}


class CheckError(RuntimeError):
    """A comparison run that gave no usable figure."""


def network_values(case, network):
    """Parameters of one network for a case; the lines take Z02 = Z01 and Z03 = (1+alpha) R_L."""
    if network == "transformer":
        sized = combiner.size(case.r_opt, case.r_load, case.n1, case.k1, case.n2, case.alpha, case.frequency,
                              case.c_out_main, case.c_out_aux)
        return {name: getattr(sized, name) for name in ("c1", "lp1", "ls1", "k1", "c3", "c2", "lp2", "ls2", "k2",
                                                         "c4", "c5")}
    z01 = relations.z01(case.r_opt, case.r_load, case.alpha)
    return {"z01": z01, "z02": z01, "z03": z01 * relations.z03_over_z02(case.r_opt, case.r_load),
            "quarter": 1 / (4 * case.frequency)}


def simulate(case, network, values, main_current, aux_current, folder, name, ports=("main", "aux")):
    """Port voltages of one .ac run at the case's frequency, with the cell currents as phasors.

    The cells' output capacitances sit at their ports beside the currents, as in the cell.
    """
    cells = ""
    for port, c_out in zip(("main", "aux"), (case.c_out_main, case.c_out_aux)):
        if c_out:
            cells += f"COUT{port.upper()} {port} 0 {c_out!r}\n"
    probes = dict(PROBES, **({"sense": "i(vsense)"} if network == "lines" else {}))
    lets = "\n".join(f"let {key}_re = real({probe})\nlet {key}_im = imag({probe})" for key, probe in probes.items())
    names = " ".join(f"{key}_re {key}_im" for key in probes)
    drive = dict(zip(ports, (main_current, aux_current)))
    deck = DECK.format(title=f"{case.name}, {name}", params=" ".join(f"{key}={value!r}" for key, value in values.items()),
                       network=NETWORKS[network], r_load=case.r_load, cells=cells,
                       main_magnitude=abs(drive["main"]), main_phase=math.degrees(cmath.phase(drive["main"])),
                       aux_magnitude=abs(drive["aux"]), aux_phase=math.degrees(cmath.phase(drive["aux"])),
                       frequency=case.frequency, lets=lets, names=names)
    printed = ngspice.values(ngspice.run(deck, Path(folder) / name, name))
    result = {}
    for key in probes:
        try:
            result[key] = complex(printed[f"{key}_re"], printed[f"{key}_im"])
        except KeyError:
            raise CheckError(f"{name}: ngspice printed no {key}") from None
    return result


def drive_currents(case, network, i_main):
    """Main and auxiliary current phasors in A for a normalised main current."""
    i_aux = relations.aux_current(i_main, case.alpha)
    return CURRENT * i_main, CURRENT * i_aux * cmath.exp(1j * math.radians(AUX_PHASE[network]))


def figures(case, network, i_main, main_current, aux_current, voltages):
    """Measured and expected figures of one drive point, as (figure, measured, expected)."""
    phase = cmath.exp(1j * math.radians(AUX_PHASE[network]))
    rows = [("z_main", voltages["main"] / main_current, relations.main_impedance(i_main, case.r_opt, case.alpha))]
    if aux_current:
        rows.append(("z_aux", voltages["aux"] / aux_current, relations.aux_impedance(i_main, case.r_opt, case.alpha)))
    else:
        rows.append(("v_aux/v_main", voltages["aux"] / voltages["main"],
                     relations.aux_voltage_ratio(i_main, case.alpha) * phase))
    rows.append(("p_load", abs(voltages["load"]) ** 2 / (2 * case.r_load),
                 relations.output_power(i_main, case.r_opt, case.alpha) * CURRENT ** 2))
    if "sense" in voltages:
        z_node = voltages["load"] / voltages["sense"]
        measured = abs(voltages["main"] / main_current) / abs(z_node)
        rows.append(("itr_tl1", max(measured, 1 / measured),
                     relations.itr_three_line_network(i_main, case.r_opt, case.r_load, case.alpha)))
    return rows


def error(measured, expected):
    return abs(measured - expected) / abs(expected)


def check_case(case, network, folder, i_mains=None, values=None):
    """Rows (case, network, drive, figure, measured, expected, relative error) of one case."""
    values = values if values is not None else network_values(case, network)
    if i_mains is None:
        i_mains = (relations.break_point(case.alpha), relations.full_drive(case.alpha))
    rows = []
    for i_main in i_mains:
        main_current, aux_current = drive_currents(case, network, i_main)
        voltages = simulate(case, network, values, main_current, aux_current, folder,
                            f"{case.name}_{network}_i{i_main:.4f}")
        for figure, measured, expected in figures(case, network, i_main, main_current, aux_current, voltages):
            rows.append((case.name, network, i_main, figure, measured, expected, error(measured, expected)))
    return rows


def run(folder):
    """Every fixed case on the transformer network, the lines cross-check and the prototype's ratios."""
    rows = []
    for case in CASES:
        rows += check_case(case, "transformer", folder)
    for case in LINE_CASES:
        rows += check_case(case, "lines", folder)
    prototype = Case("prototype", **PROTOTYPE)
    rows += check_case(prototype, "lines", folder, i_mains=PROTOTYPE_DRIVES)
    return rows


def _complex(value):
    value = complex(value)
    return f"{value.real:12.6g} {value.imag:+12.6g}j"


def report(rows):
    """Text table and the number of rows outside the tolerance."""
    lines = [f"{'case':20} {'network':11} {'i_main':>7} {'figure':13} {'measured':>26} {'expected':>26} {'error':>9}"]
    misses = 0
    for name, network, i_main, figure, measured, expected, relative in rows:
        miss = not relative <= TOLERANCE
        misses += miss
        lines.append(f"{name:20} {network:11} {i_main:7.4f} {figure:13} {_complex(measured)} {_complex(expected)} "
                     f"{relative:9.2e}{'  MISS' if miss else ''}")
    if misses:
        lines.append(f"combiner comparison: {misses} of {len(rows)} figures outside the tolerance of {TOLERANCE:g}")
    else:
        lines.append(f"combiner comparison: all {len(rows)} figures within the tolerance of {TOLERANCE:g}")
    return "\n".join(lines), misses
