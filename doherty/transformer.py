import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from .design import DEFAULT_PATH

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
NOMINAL_C = 27.0
GRID_UM = 0.005


class TransformerError(ValueError):
    """A transformer entry that is missing, out of range or breaks a layout rule."""


# BACK-END
# Sheet resistance (typical and maximum), thickness and TC1 from the SG13G2 Process Specification,
# Resistances, Line Width Deltas, Temperature Coefficients and Layer Thickness Values. The
# specification gives no reference temperature for TC1, so it is taken at 27 C, the simulator's
# nominal. The bottom of each metal above the substrate is the sum of the layer and isolator
# thicknesses below it (TILD0, TMET1 to TMET5, TILD1 to TILD4, TILDTM1; then TTM1 and TILTM2).
# Widths and spaces are rules TM1.a, TM1.b, TM2.a and TM2.b of the SG13G2 Layout Rules.

@dataclass(frozen=True)
class Metal:
    name: str
    sheet: float            # ohm per square, typical
    sheet_max: float
    thickness: float        # m
    tc1: float              # 1/K
    bottom: float           # m above the substrate
    min_width: float        # um
    min_space: float        # um


METALS = {
    "TopMetal2": Metal("TopMetal2", 11e-3, 14.5e-3, 3.0e-6, 3800e-6, 10.83e-6, 2.00, 2.00),
    "TopMetal1": Metal("TopMetal1", 18e-3, 21e-3, 2.0e-6, 3700e-6, 6.03e-6, 1.64, 1.64),
}
OXIDE_PERMITTIVITY = 4.1    # the homogeneous ILD of the Process Specification; gives its CATOPMET1 and CATOPMET2
TOP_GAP = 2.8e-6            # TILTM2, between TopMetal1 and TopMetal2
WIDE_SPACE_UM = 5.0         # TM2.bR, for TopMetal2 wider than 5 um over a parallel run above 50 um
SLIT_FREE_UM = 30.0         # Slt.c, widest metal without slits
NARROW_LEAD_UM = 5.0        # leads stay narrow enough that TM2.bR never applies between them
# TopVia2 cuts where an inner winding's lead drops to TopMetal1: size, space and enclosure of TV2.a to
# TV2.d, and RTV2 of the Process Specification (typical, ohm a cut; no temperature coefficient is given)
TOP_VIA_UM = (0.90, 1.06, 0.50)
TOP_VIA_OHM = 1.1

# WINDING ARRANGEMENTS
# Each winding is one octagonal turn. The coupling k of each arrangement is a constant, because no
# field solver is assumed. It and the split of each winding into two halves (port to middle) come from
# the filament sum below over the drawn octagons, at diameters of 120 to 400 um: stacked windings of
# 8.5 to 10.5 um gave k of 0.708 to 0.796 and interleaved ones of 5 to 9 um 0.548 to 0.606, so each
# constant lies within 0.05 of the sum over its range of widths, and the robustness run takes 0.05
# off each k. The two halves of one turn coupled at -0.025 to -0.062, taken as -0.045. The two pairs of
# halves on the same side of the two windings carried 0.524 to 0.547 (stacked) or 0.525 to 0.568
# (interleaved) of the mutual inductance each, taken as 0.535 and 0.545, and the pairs on opposite
# sides the rest, which is negative.

@dataclass(frozen=True)
class Arrangement:
    primary: str
    secondary: str
    coupling: float
    same_side_share: float
    widths: tuple


ARRANGEMENTS = {
    "stacked": Arrangement("TopMetal2", "TopMetal1", 0.75, 0.535, (8.5, 10.5)),
    "interleaved": Arrangement("TopMetal2", "TopMetal2", 0.58, 0.545, (5.0, 9.0)),
}
HALF_COUPLING = -0.045
DIAMETER_UM = (120.0, 400.0)
LEAD_UM = (5.0, 100.0)

# OCTAGON
# Current-sheet expression of Simple Accurate Expressions for Planar Spiral Inductances (Mohan,
# del Mar Hershenson, Boyd and Lee), with its coefficients for an octagonal spiral.
SHEET_COEFFICIENTS = (1.07, 2.29, 0.00, 0.19)
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)      # perimeter over the flat-to-flat diameter


@dataclass(frozen=True)
class Geometry:
    """A two-winding coil in um. The primary is the outer or upper winding; each winding opens where
    its leads leave, and the secondary opens on the far side from the primary."""
    name: str
    arrangement: str
    turns: int
    diameter: float         # outer flat-to-flat of the primary
    width: float            # both windings
    spacing: float          # between the two leads of a winding, and between interleaved windings
    lead: float             # port leads outside the outer winding
    tap_lead: float         # tap leads outside the outer winding
    primary_tap: bool
    secondary_tap: bool

    @property
    def kind(self):
        return ARRANGEMENTS[self.arrangement]

    def winding(self, side):
        """Metal, outer diameter and tap of the primary or secondary winding."""
        if side == "primary":
            return self.kind.primary, self.diameter, self.primary_tap
        inset = 0.0 if self.arrangement == "stacked" else 2 * (self.width + self.spacing)
        return self.kind.secondary, self.diameter - inset, self.secondary_tap


def _snap_ok(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def check(geometry):
    """The geometry, or TransformerError for a value out of range or a broken layout rule."""
    where = f"transformer.{geometry.name}"
    if geometry.arrangement not in ARRANGEMENTS:
        raise TransformerError(f"{where}.arrangement = {geometry.arrangement!r}: use "
                               + " or ".join(sorted(ARRANGEMENTS)))
    for name in ("diameter", "width", "spacing", "lead", "tap_lead"):
        value = getattr(geometry, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TransformerError(f"{where}.{name} = {value!r} must be a length above 0 um")
        if not _snap_ok(value):
            raise TransformerError(f"{where}.{name} = {value} is off the {GRID_UM} um grid")
    if not _snap_ok(geometry.diameter / 2):
        raise TransformerError(f"{where}.diameter = {geometry.diameter} must lie on the {2 * GRID_UM:g} um grid, "
                               f"so that the octagon's flats lie on the {GRID_UM} um grid about its centre")
    if isinstance(geometry.turns, bool) or not isinstance(geometry.turns, int) or geometry.turns <= 0:
        raise TransformerError(f"{where}.turns = {geometry.turns!r} must be a whole number above 0")
    if geometry.turns != 1:
        raise TransformerError(f"{where}.turns = {geometry.turns}: the coils are drawn with one turn a winding")
    for name in ("primary_tap", "secondary_tap"):
        if not isinstance(getattr(geometry, name), bool):
            raise TransformerError(f"{where}.{name} must be true or false")

    kind = geometry.kind
    low, high = kind.widths
    if not low <= geometry.width <= high:
        raise TransformerError(f"{where}.width = {geometry.width} um lies outside {low} to {high} um, where the "
                               f"{geometry.arrangement} coupling constant holds")
    for side in ("primary", "secondary"):
        metal = METALS[geometry.winding(side)[0]]
        if geometry.width < metal.min_width:
            raise TransformerError(f"{where}: width {geometry.width} um is under the {metal.name} minimum "
                                   f"of {metal.min_width} um")
        if geometry.spacing < metal.min_space:
            raise TransformerError(f"{where}: spacing {geometry.spacing} um is under the {metal.name} minimum "
                                   f"of {metal.min_space} um")
    if geometry.width >= SLIT_FREE_UM:
        raise TransformerError(f"{where}: width {geometry.width} um needs metal slits (Slt.c)")
    if geometry.width > NARROW_LEAD_UM and geometry.spacing < WIDE_SPACE_UM and geometry.lead > 50:
        raise TransformerError(f"{where}: leads of {geometry.lead} um run parallel for over 50 um at "
                               f"{geometry.spacing} um, under the {WIDE_SPACE_UM} um of TM2.bR")
    if not LEAD_UM[0] <= geometry.lead <= LEAD_UM[1] or not LEAD_UM[0] <= geometry.tap_lead <= LEAD_UM[1]:
        raise TransformerError(f"{where}: leads must lie in {LEAD_UM[0]} to {LEAD_UM[1]} um")
    if not DIAMETER_UM[0] <= geometry.diameter <= DIAMETER_UM[1]:
        raise TransformerError(f"{where}.diameter = {geometry.diameter} um lies outside "
                               f"{DIAMETER_UM[0]} to {DIAMETER_UM[1]} um")
    _, inner, _ = geometry.winding("secondary")
    hole = inner - 2 * geometry.width
    if hole < 4 * geometry.width:
        raise TransformerError(f"{where}: the inner winding leaves a hole of {hole:.1f} um, under four widths")
    side = (inner - 2 * geometry.width) / (1 + math.sqrt(2))
    if geometry.spacing + 2 * geometry.width > side:
        raise TransformerError(f"{where}: the opening of {geometry.spacing} um with its leads does not fit on an "
                               f"octagon side of {side:.1f} um")
    return geometry


# CLOSED FORMS

def octagon_inductance(diameter, width, turns=1):
    """Inductance in H of an octagonal spiral of outer flat-to-flat diameter and width in m."""
    inner = diameter - 2 * turns * width
    average = (diameter + inner) / 2
    fill = (diameter - inner) / (diameter + inner)
    c1, c2, c3, c4 = SHEET_COEFFICIENTS
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar of rectangular section, after Design of Planar
    Rectangular Microelectronic Inductors (Greenhouse), the self-inductance of a straight segment."""
    girth = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / girth) + 0.5 + 0.2235 * girth / length)


def parallel_mutual(length, distance):
    """Mutual inductance in H of two parallel filaments of equal length, side by side (Grover,
    Inductance Calculations, parallel filaments of equal length)."""
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                           - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def resistivity(metal, temperature, sheet_factor=1.0):
    """Resistivity in ohm m at a temperature in C, with the sheet resistance scaled by sheet_factor."""
    return metal.sheet * sheet_factor * metal.thickness * (1 + metal.tc1 * (temperature - NOMINAL_C))


def skin_depth(rho, frequency):
    return math.sqrt(rho / (math.pi * frequency * MU0))


def strip_resistance(metal, length, width, frequency, temperature, sheet_factor=1.0):
    """Series resistance in ohm of a strip, with the skin-effect form of Physical Modeling of Spiral
    Inductors on Silicon (Yue and Wong), rho l / (w delta (1 - exp(-t/delta))). At 0 Hz it is rho l/(w t)."""
    rho = resistivity(metal, temperature, sheet_factor)
    if frequency == 0:
        return rho * length / (width * metal.thickness)
    delta = skin_depth(rho, frequency)
    return rho * length / (width * delta * (1 - math.exp(-metal.thickness / delta)))


def plate_capacitance(area, gap):
    return EPSILON0 * OXIDE_PERMITTIVITY * area / gap


# MODEL

@dataclass(frozen=True)
class Winding:
    metal: Metal
    diameter: float         # m, outer
    width: float
    loop_length: float      # mean path of the opened octagon
    lead_length: float      # both port leads
    lead_pitch: float
    tap_length: float       # 0 without a tap
    loop_inductance: float
    lead_inductance: float
    tap_inductance: float
    lead_metal: Metal = None    # the winding's own metal unless its leads drop below
    cuts: int = 0               # TopVia2 cuts at each dropped lead
    sheet_factor: float = 1.0

    @property
    def length(self):
        return self.loop_length + self.lead_length

    def pieces(self, part):
        """Metal and length of the strips of one half (port to middle) or of the tap lead."""
        lead_metal = self.lead_metal or self.metal
        if part == "tap":
            return [(lead_metal, self.tap_length)]
        if lead_metal is self.metal:
            return [(self.metal, self.loop_length / 2 + self.lead_length / 2)]
        return [(self.metal, self.loop_length / 2), (lead_metal, self.lead_length / 2)]

    @property
    def via_resistance(self):
        return TOP_VIA_OHM / self.cuts if self.cuts else 0.0

    @property
    def inductance(self):
        return self.loop_inductance + self.lead_inductance

    @property
    def half(self):
        """Self-inductance of each half, port to middle, so that the two coupled halves give the whole."""
        return self.inductance / (2 * (1 + HALF_COUPLING))

    def _strips(self, part, frequency, temperature):
        return sum(strip_resistance(metal, length, self.width, frequency, temperature, self.sheet_factor)
                   for metal, length in self.pieces(part)) + self.via_resistance

    def resistance(self, frequency, temperature):
        return 2 * self._strips("half", frequency, temperature)

    def tap_resistance(self, frequency, temperature):
        return self._strips("tap", frequency, temperature) if self.tap_length else 0.0

    @property
    def substrate_capacitance(self):
        return plate_capacitance(self.length * self.width, self.metal.bottom)

    def quality(self, frequency, temperature):
        return 2 * math.pi * frequency * self.inductance / self.resistance(frequency, temperature)


def winding(geometry, side, sheet_factor=1.0):
    metal_name, diameter_um, tapped = geometry.winding(side)
    metal = METALS[metal_name]
    width = geometry.width * 1e-6
    diameter = diameter_um * 1e-6
    pitch = (geometry.spacing + geometry.width) * 1e-6
    loop = OCTAGON_PERIMETER * (diameter - width) - pitch
    inset = (geometry.diameter - diameter_um) / 2 * 1e-6        # inner windings reach out to the leads
    lead = geometry.lead * 1e-6 + inset
    tap = (geometry.tap_lead * 1e-6 + inset) if tapped else 0.0
    lead_metal, cuts = metal, 0
    if inset:
        # inner leads and taps drop to TopMetal1 through cuts under the ring's end, W by W
        lead_metal = METALS["TopMetal1"]
        size, space, enclosure = TOP_VIA_UM
        cuts = (int((geometry.width - 2 * enclosure - size) // (size + space)) + 1) ** 2
    lead_inductance = 2 * (bar_inductance(lead, width, lead_metal.thickness) - parallel_mutual(lead, pitch))
    return Winding(metal=metal, diameter=diameter, width=width, loop_length=loop, lead_length=2 * lead,
                   lead_pitch=pitch, tap_length=tap, loop_inductance=octagon_inductance(diameter, width),
                   lead_inductance=lead_inductance,
                   tap_inductance=bar_inductance(tap, width, lead_metal.thickness) if tapped else 0.0,
                   lead_metal=lead_metal, cuts=cuts, sheet_factor=sheet_factor)


@dataclass(frozen=True)
class Model:
    """Coupled windings of one geometry, with the robustness knobs: the sheet resistance scaled by
    sheet_factor, and coupling_offset added to k."""
    geometry: Geometry
    sheet_factor: float = 1.0
    coupling_offset: float = 0.0

    def __post_init__(self):
        check(self.geometry)
        if not math.isfinite(self.sheet_factor) or self.sheet_factor <= 0:
            raise TransformerError(f"sheet_factor = {self.sheet_factor} must be above 0")
        if not 0 < self.k < 1:
            raise TransformerError(f"k = {self.k:.3f} after the coupling offset lies outside (0, 1)")

    @property
    def primary(self):
        return winding(self.geometry, "primary", self.sheet_factor)

    @property
    def secondary(self):
        return winding(self.geometry, "secondary", self.sheet_factor)

    @property
    def k(self):
        return self.geometry.kind.coupling + self.coupling_offset

    @property
    def mutual(self):
        return self.k * math.sqrt(self.primary.inductance * self.secondary.inductance)

    @property
    def winding_capacitance(self):
        """Between the two windings: the overlap of stacked windings, or the facing side walls of
        interleaved ones."""
        primary, secondary = self.primary, self.secondary
        if self.geometry.arrangement == "stacked":
            return plate_capacitance(min(primary.loop_length, secondary.loop_length) * primary.width, TOP_GAP)
        return plate_capacitance(secondary.loop_length * primary.metal.thickness, self.geometry.spacing * 1e-6)

    def inductances(self):
        """Names, self-inductances and couplings of the four halves: pa and pb of the primary (port 1 to
        middle, middle to port 2), sa and sb of the secondary. The secondary opens on the far side, so
        its half sa lies on the side of pb."""
        primary, secondary = self.primary, self.secondary
        share = self.geometry.kind.same_side_share
        halves = {"pa": primary.half, "pb": primary.half, "sa": secondary.half, "sb": secondary.half}
        mutual = {("pa", "pb"): HALF_COUPLING * primary.half, ("sa", "sb"): HALF_COUPLING * secondary.half,
                  ("pa", "sb"): share * self.mutual, ("pb", "sa"): share * self.mutual,
                  ("pa", "sa"): (0.5 - share) * self.mutual, ("pb", "sb"): (0.5 - share) * self.mutual}
        couplings = {pair: value / math.sqrt(halves[pair[0]] * halves[pair[1]]) for pair, value in mutual.items()}
        return halves, couplings

    def matrix(self):
        """Inductance matrix of the halves in the order pa, pb, sa, sb."""
        halves, couplings = self.inductances()
        names = list(halves)
        matrix = numpy.diag([halves[name] for name in names])
        for (first, second), k in couplings.items():
            i, j = names.index(first), names.index(second)
            matrix[i, j] = matrix[j, i] = k * math.sqrt(halves[first] * halves[second])
        return matrix


# FILAMENT SUM
# A second calculation of the loop inductances: each winding of the drawn octagons becomes FILAMENTS
# closed octagonal filaments across its width, and Neumann's integral is summed over every pair of
# straight segments by Gauss-Legendre quadrature. A segment's own term is the bar's partial
# self-inductance. Leads and openings are left out. It states the coupling constants above and checks
# the current-sheet inductance; the model does not use it.
FILAMENTS = 3
GAUSS = numpy.polynomial.legendre.leggauss(8)


def _octagon(diameter, height, rotation=math.pi / 8):
    radius = diameter / 2 / math.cos(math.pi / 8)
    angles = rotation + numpy.arange(9) * math.pi / 4
    return numpy.stack([radius * numpy.cos(angles), radius * numpy.sin(angles), numpy.full(9, height)], 1)


def _segments(metal, diameter, width):
    """Start and end points of the filament segments of one winding, with a half index (0 above the
    axis through the opening, 1 below)."""
    starts, ends, halves = [], [], []
    for index in range(FILAMENTS):
        filament = diameter - width + (2 * index + 1 - FILAMENTS) * width / FILAMENTS
        points = _octagon(filament, metal.bottom + metal.thickness / 2)
        starts.append(points[:-1])
        ends.append(points[1:])
        halves += [0, 0, 0, 0, 1, 1, 1, 1]
    return numpy.concatenate(starts), numpy.concatenate(ends), numpy.array(halves)


def _neumann(first, second):
    (a0, a1), (b0, b1) = first, second
    nodes, weights = GAUSS
    fractions = (nodes + 1) / 2
    da, db = a1 - a0, b1 - b0
    pa = a0[:, None, :] + fractions[None, :, None] * da[:, None, :]
    pb = b0[:, None, :] + fractions[None, :, None] * db[:, None, :]
    distance = numpy.linalg.norm(pa[:, None, :, None, :] - pb[None, :, None, :, :], axis=-1)
    with numpy.errstate(divide="ignore"):
        kernel = numpy.einsum("i,j,abij->ab", weights / 2, weights / 2, 1 / distance)
    return MU0 / (4 * math.pi) * (da @ db.T) * kernel


def filament_inductances(geometry):
    """Inductance matrix in H of the halves pa, pb, sa, sb of the closed octagons of a geometry."""
    groups = []
    for side in ("primary", "secondary"):
        metal_name, diameter, _ = geometry.winding(side)
        metal = METALS[metal_name]
        start, end, half = _segments(metal, diameter * 1e-6, geometry.width * 1e-6)
        if side == "secondary":
            half = 1 - half          # opens on the far side, so its first half lies below
        groups.append((metal, start, end, half))
    matrix = numpy.zeros((4, 4))
    for i, (metal_i, start_i, end_i, half_i) in enumerate(groups):
        for j, (metal_j, start_j, end_j, half_j) in enumerate(groups):
            pairs = _neumann((start_i, end_i), (start_j, end_j))
            if i == j:
                lengths = numpy.linalg.norm(end_i - start_i, axis=1)
                own = [bar_inductance(length, geometry.width * 1e-6 / FILAMENTS, metal_i.thickness)
                       for length in lengths]
                pairs[numpy.diag_indices_from(pairs)] = own
            pairs /= FILAMENTS ** 2
            for a in range(2):
                for b in range(2):
                    matrix[2 * i + a, 2 * j + b] = pairs[numpy.ix_(half_i == a, half_j == b)].sum()
    return matrix


# SPICE

def functions(frequency=28e9, sheet_factor=1.0):
    """ngspice functions of temper for the strip resistance of each metal, in the form of
    strip_resistance, with the argument in squares (length over width): at DC, its excess at the
    frequency and at twice it, and u of the skin pair below."""
    lines = []
    for metal in METALS.values():
        name = metal.name.lower()
        rho = f"{metal.sheet * sheet_factor * metal.thickness:.6e}*(1+{metal.tc1:.6e}*(temper-{NOMINAL_C:g}))"
        lines += [f".func rho_{name}() {{{rho}}}",
                  f".func depth_{name}(f) {{sqrt(rho_{name}()/({math.pi * MU0:.9e}*f))}}",
                  f".func ac_{name}(squares, f) {{rho_{name}()*squares/(depth_{name}(f)"
                  f"*(1-exp(-{metal.thickness:.6e}/depth_{name}(f))))}}",
                  f".func dc_{name}(squares) {{rho_{name}()*squares/{metal.thickness:.6e}}}",
                  f".func excess_{name}(squares) {{ac_{name}(squares, {frequency:.6e})-dc_{name}(squares)}}",
                  f".func ratio_{name}(squares) {{(ac_{name}(squares, {2 * frequency:.6e})-dc_{name}(squares))"
                  f"/excess_{name}(squares)}}",
                  f".func skin_{name}(squares) {{(ratio_{name}(squares)-1)/(1-ratio_{name}(squares)/4)}}"]
    return lines


def _skin(metal, width, length, frequency, temperature, sheet_factor):
    """Excess resistance over DC at the frequency and at twice it, and u of the parallel R and L."""
    dc = strip_resistance(metal, length, width, 0, temperature, sheet_factor)
    g1 = strip_resistance(metal, length, width, frequency, temperature, sheet_factor) - dc
    g2 = strip_resistance(metal, length, width, 2 * frequency, temperature, sheet_factor) - dc
    return g1, g2, (g2 / g1 - 1) / (1 - g2 / g1 / 4)


def _reactance(winding_, part, frequency, sheet_factor):
    """Reactance of the skin pairs of one half or tap at the frequency and 27 C, g1 sqrt(u) each."""
    total = 0.0
    for metal, length in winding_.pieces(part):
        excess, _, fitted = _skin(metal, winding_.width, length, frequency, NOMINAL_C, sheet_factor)
        total += excess * math.sqrt(fitted)
    return total


def _series(prefix, first, last, winding_, part, frequency):
    """Each strip of a half or tap as R at DC, then a parallel R and L whose real part adds the skin
    effect, fitted at the frequency and at twice it: with g1 and g2 the excess at each, q = g2/g1,
    u = (q-1)/(1-q/4), R = g1 (1+u) and L = R/(w sqrt(u)). Then the TopVia2 cuts, if any. The pairs'
    reactance at 27 C (_reactance) is taken off the winding's own inductance by the caller."""
    omega = 2 * math.pi * frequency
    lines = []
    node = first
    pieces = winding_.pieces(part)
    for index, (metal, length) in enumerate(pieces):
        name = metal.name.lower()
        squares = f"{length / winding_.width:.6e}"
        parallel = f"excess_{name}({squares})*(1+skin_{name}({squares}))"
        label = f"{prefix}{index if len(pieces) > 1 else ''}"
        after = last if index == len(pieces) - 1 and not winding_.cuts else f"{label}_out"
        lines += [f"R{label}dc {node} {label}_in r={{dc_{name}({squares})}}",
                  f"R{label}ac {label}_in {after} r={{{parallel}}}",
                  f"L{label}ac {label}_in {after} l={{{parallel}/({omega:.9e}*sqrt(skin_{name}({squares})))}}"]
        node = after
    if winding_.cuts:
        lines.append(f"R{prefix}via {node} {last} {winding_.via_resistance:.6e}")
    return lines


def _windings(model):
    geometry = model.geometry
    return (("p", "p1", "p2", model.primary, geometry.primary_tap),
            ("s", "s1", "s2", model.secondary, geometry.secondary_tap))


def _net(model, frequency):
    """Self-inductances of the halves less the reactance of their skin pairs at the frequency and 27 C,
    and the mutual inductances of each coupled pair."""
    omega = 2 * math.pi * frequency
    halves, couplings = model.inductances()
    mutual = {pair: k * math.sqrt(halves[pair[0]] * halves[pair[1]]) for pair, k in couplings.items()}
    net = dict(halves)
    for side, _, _, this, _ in _windings(model):
        for half in "ab":
            net[side + half] -= _reactance(this, "half", frequency, model.sheet_factor) / omega
    for pair, value in mutual.items():
        k = value / math.sqrt(net[pair[0]] * net[pair[1]])
        if not -1 < k < 1:
            raise TransformerError(f"{model.geometry.name}: coupling {k:.3f} of L{pair[0]} and L{pair[1]} "
                                   f"lies outside (-1, 1)")
    return net, mutual


def _tap_inductance(model, this, frequency):
    inductance = this.tap_inductance - _reactance(this, "tap", frequency, model.sheet_factor) / (2 * math.pi * frequency)
    if inductance <= 0:
        raise TransformerError(f"{model.geometry.name}: the tap lead's skin fit leaves no inductance")
    return inductance


def _winding_lines(model, winding_, halves, frequency):
    """A winding's strips around the given inductor lines of its halves, its substrate capacitance and
    its tap lead."""
    side, first, last, this, tapped = winding_
    middle = f"{side}m"
    lines = _series(f"{side}a", first, f"{side}a_2", this, "half", frequency) + halves
    lines += _series(f"{side}b", f"{side}b_2", last, this, "half", frequency)
    quarter = this.substrate_capacitance / 4
    lines += [f"C{side}1 {first} sub {quarter:.6e}", f"C{side}m {middle} sub {2 * quarter:.6e}",
              f"C{side}2 {last} sub {quarter:.6e}"]
    if tapped:
        lines += _series(f"{side}t", middle, f"{side}t_2", this, "tap", frequency)
        lines.append(f"L{side}t {side}t_2 {side}t {_tap_inductance(model, this, frequency):.6e}")
    return lines


def spice(model, frequency=28e9):
    """A subcircuit of the model: ports p1 p2 s1 s2, a port pt or st for each tap, and sub. It needs the
    functions() of the same frequency and sheet factor."""
    geometry = model.geometry
    ports = ["p1", "p2"] + (["pt"] if geometry.primary_tap else []) + ["s1", "s2"] \
        + (["st"] if geometry.secondary_tap else []) + ["sub"]
    net, mutual = _net(model, frequency)
    lines = [f".subckt {geometry.name} {' '.join(ports)}"]
    for side, first, last, this, tapped in _windings(model):
        middle = f"{side}m"
        lines.append(f"* {'primary' if side == 'p' else 'secondary'} on {this.metal.name}, "
                     f"{this.inductance * 1e12:.1f} pH")
        halves = [f"L{side}a {side}a_2 {middle} {net[side + 'a']:.6e}", f"L{side}b {middle} {side}b_2 {net[side + 'b']:.6e}"]
        lines += _winding_lines(model, (side, first, last, this, tapped), halves, frequency)
    between = model.winding_capacitance / 4
    lines += ["* between the windings, at the points that face each other",
              f"Cw1 p1 sm {between:.6e}", f"Cw2 p2 sm {between:.6e}",
              f"Cw3 pm s1 {between:.6e}", f"Cw4 pm s2 {between:.6e}"]
    for number, (first, second) in enumerate(mutual, 1):
        lines.append(f"K{number} L{first} L{second} {mutual[first, second] / math.sqrt(net[first] * net[second]):.6f}")
    lines.append(f".ends {geometry.name}")
    return "\n".join(lines) + "\n"


def spice_winding(model, side="primary", frequency=28e9):
    """One winding of the model alone, as a subcircuit NAME_primary (p1 p2, pt if tapped, sub) or
    NAME_secondary (s1 s2, st if tapped, sub), for a bench that leaves the other winding open.

    It holds the winding's halves, their coupling, the tap lead, the loss and the capacitance to the
    substrate of spice(); the other winding and the capacitance between the windings are left out. The
    two coupled halves share the middle node, so they are written as their T equivalent, with no K
    element: L + M from each end to a node x, and -M from x to the middle. An ngspice run through the
    shared library that runs a transient with K elements again after a pause read and wrote memory that
    its mutual-inductor code had freed (valgrind, on the droop bench), so the benches that pause their
    transients use this form.
    """
    if side not in ("primary", "secondary"):
        raise TransformerError(f"a winding is the primary or the secondary, not {side!r}")
    geometry = model.geometry
    letter, first, last, this, tapped = _windings(model)[0 if side == "primary" else 1]
    net, mutual = _net(model, frequency)
    coupling = mutual.get((letter + "a", letter + "b"), mutual.get((letter + "b", letter + "a"), 0.0))
    middle, split = f"{letter}m", f"{letter}x"
    ports = [first, last] + ([f"{letter}t"] if tapped else []) + ["sub"]
    lines = [f".subckt {geometry.name}_{side} {' '.join(ports)}",
             f"* {side} of {geometry.name} alone on {this.metal.name}, {this.inductance * 1e12:.1f} pH; halves as a T, "
             f"M = {coupling * 1e12:.3f} pH"]
    halves = [f"L{letter}a {letter}a_2 {split} {net[letter + 'a'] + coupling:.6e}",
              f"L{letter}b {split} {letter}b_2 {net[letter + 'b'] + coupling:.6e}",
              f"L{letter}x {split} {middle} {-coupling:.6e}"]
    lines += _winding_lines(model, (letter, first, last, this, tapped), halves, frequency)
    lines.append(f".ends {geometry.name}_{side}")
    return "\n".join(lines) + "\n"


# SECOND EVALUATION
# The same network solved by scikit-rf's circuit solver, with the element values of the model at one
# temperature, between p1 and s1 with p2, s2 and sub grounded and the taps open.

def _strip(this, part, frequency, temperature, sheet_factor):
    """Impedance of a half or tap as the subcircuit has it: per strip, R at DC in series with the skin
    pair, then the cuts."""
    omega = 2 * math.pi * frequency
    total = this.via_resistance
    for metal, length in this.pieces(part):
        dc = strip_resistance(metal, length, this.width, 0, temperature, sheet_factor)
        excess, _, fitted = _skin(metal, this.width, length, frequency, temperature, sheet_factor)
        resistance = excess * (1 + fitted)
        reactance = 1j * omega * resistance / (omega * math.sqrt(fitted))
        total += dc + resistance * reactance / (resistance + reactance)
    return total


def two_port(model, frequency, temperature=NOMINAL_C, z0=50.0):
    """S-parameters of the model from p1 to s1, as a scikit-rf Network at the one frequency."""
    import skrf
    import skrf.circuit

    band = skrf.Frequency(frequency, frequency, 1, unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=band, z0=z0)
    omega = 2 * math.pi * frequency
    net, mutual = _net(model, frequency)
    connections = {}
    pieces = []

    def join(node, piece, port):
        connections.setdefault(node, []).append((piece, port))

    def element(name, network, first, second):
        network.name = name
        pieces.append(network)
        join(first, network, 0)
        join(second, network, 1)

    for side, first, last, this, tapped in _windings(model):
        element(f"z{side}a", media.resistor(_strip(this, "half", frequency, temperature, model.sheet_factor)),
                first, f"{side}a_2")
        element(f"z{side}b", media.resistor(_strip(this, "half", frequency, temperature, model.sheet_factor)),
                f"{side}b_2", last)
        quarter = this.substrate_capacitance / 4
        for name, node, value in ((f"c{side}1", first, quarter), (f"c{side}m", f"{side}m", 2 * quarter),
                                  (f"c{side}2", last, quarter)):
            element(name, media.capacitor(value), node, "sub")
        if tapped:
            lead = _strip(this, "tap", frequency, temperature, model.sheet_factor) \
                + 1j * omega * _tap_inductance(model, this, frequency)
            element(f"z{side}t", media.resistor(lead), f"{side}m", f"{side}t")
            end = skrf.circuit.Circuit.Open(band, f"open{side}t", z0=z0)
            join(f"{side}t", end, 0)
    between = model.winding_capacitance / 4
    for name, first, second in (("cw1", "p1", "sm"), ("cw2", "p2", "sm"), ("cw3", "pm", "s1"), ("cw4", "pm", "s2")):
        element(name, media.capacitor(between), first, second)

    # the four coupled halves as one 8-port of admittances: I_a = -I_b = (jwL)^-1 (V_a - V_b)
    names = ["pa", "pb", "sa", "sb"]
    ends = {"pa": ("pa_2", "pm"), "pb": ("pm", "pb_2"), "sa": ("sa_2", "sm"), "sb": ("sm", "sb_2")}
    matrix = numpy.diag([net[name] for name in names])
    for (first, second), value in mutual.items():
        i, j = names.index(first), names.index(second)
        matrix[i, j] = matrix[j, i] = value
    gamma = numpy.linalg.inv(1j * omega * matrix)
    admittance = numpy.block([[gamma, -gamma], [-gamma, gamma]])
    coupled = skrf.Network(frequency=band, s=skrf.network.y2s(admittance[None], z0=z0), z0=z0, name="coupled")
    for index, name in enumerate(names):
        join(ends[name][0], coupled, index)
        join(ends[name][1], coupled, index + 4)

    for node in ("p2", "s2", "sub"):
        join(node, skrf.circuit.Circuit.Ground(band, f"ground_{node}", z0=z0), 0)
    join("p1", skrf.circuit.Circuit.Port(band, "port1", z0=z0), 0)
    join("s1", skrf.circuit.Circuit.Port(band, "port2", z0=z0), 0)
    ordered = [connections.pop("p1"), connections.pop("s1")] + list(connections.values())
    return skrf.circuit.Circuit(ordered).network


def spice_two_port(model, frequency, folder, temperature=NOMINAL_C):
    """Z-parameters from p1 to s1 of the written subcircuit, from ngspice .ac runs with a 1 A source at
    each port in turn, p2, s2 and sub grounded and the taps open."""
    from . import ngspice

    geometry = model.geometry
    taps = {"p": geometry.primary_tap, "s": geometry.secondary_tap}
    nodes = ["p1", "0"] + (["pt"] if taps["p"] else []) + ["s1", "0"] + (["st"] if taps["s"] else []) + ["0"]
    matrix = numpy.zeros((2, 2), dtype=complex)
    for column, driven in enumerate(("p1", "s1")):
        deck = "\n".join([f"* {geometry.name} driven at {driven}",
                          *functions(frequency, model.sheet_factor), spice(model, frequency).rstrip(),
                          f"X1 {' '.join(nodes)} {geometry.name}",
                          f"I1 0 {driven} dc 0 ac 1",
                          f".temp {temperature:g}",
                          ".control",
                          f"ac lin 1 {frequency:.9e} {frequency:.9e}",
                          "let z1r = real(v(p1))", "let z1i = imag(v(p1))",
                          "let z2r = real(v(s1))", "let z2i = imag(v(s1))",
                          "print z1r z1i z2r z2i",
                          ".endc", ".end", ""])
        found = ngspice.values(ngspice.run(deck, folder, f"{geometry.name}_{driven}"))
        try:
            matrix[0, column] = found["z1r"] + 1j * found["z1i"]
            matrix[1, column] = found["z2r"] + 1j * found["z2i"]
        except KeyError as missing:
            raise TransformerError(f"{geometry.name}: ngspice printed no {missing.args[0]}") from None
    return matrix


# DESIGN FILE

@dataclass(frozen=True)
class Target:
    lp: float               # H
    ls: float
    k: float


@dataclass(frozen=True)
class Entry:
    geometry: Geometry
    target: Target
    use: str


GEOMETRY_KEYS = ("arrangement", "turns", "diameter", "width", "spacing", "lead", "tap_lead", "primary_tap",
                 "secondary_tap")


def _target(table, where):
    if "target" not in table:
        raise TransformerError(f"{where}: missing entry 'target'")
    target = table["target"]
    if not isinstance(target, dict):
        raise TransformerError(f"{where}.target must be a table such as {{ lp = 500, ls = 500, k = 0.75 }}")
    values = {}
    for name in ("lp", "ls", "k"):
        value = target.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransformerError(f"{where}.target.{name} = {value!r} is not a number")
        values[name] = value
    if values["lp"] <= 0 or values["ls"] <= 0:
        raise TransformerError(f"{where}.target: inductances must lie above 0 pH")
    if not 0 < values["k"] < 1:
        raise TransformerError(f"{where}.target.k = {values['k']} lies outside (0, 1)")
    return Target(values["lp"] * 1e-12, values["ls"] * 1e-12, values["k"])


def parse(data, path=Path("<memory>")):
    """The transformers of a design already read into a dict, by name."""
    table = data.get("transformer") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise TransformerError(f"{path}: missing table [transformer]")
    entries = {}
    for name, entry in table.items():
        where = f"transformer.{name}"
        if not isinstance(entry, dict):
            raise TransformerError(f"{path}: [{where}] must be a table")
        missing = [key for key in GEOMETRY_KEYS if key not in entry]
        if missing:
            raise TransformerError(f"{path}: {where}: missing entry '{missing[0]}'")
        geometry = check(Geometry(name=name, **{key: entry[key] for key in GEOMETRY_KEYS}))
        use = entry.get("use", "")
        if not isinstance(use, str) or not use.strip():
            raise TransformerError(f"{path}: {where}: missing entry 'use' (what the transformer is for)")
        entries[name] = Entry(geometry, _target(entry, where), use)
    if not entries:
        raise TransformerError(f"{path}: [transformer] holds no transformer")
    return entries


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except FileNotFoundError:
        raise TransformerError(f"{path}: design file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TransformerError(f"{path}: cannot read ({error})") from None
    return parse(data, path)


def write(entries, path, frequency=28e9, sheet_factor=1.0, coupling_offset=0.0, source="design/doherty28.toml"):
    """Every transformer's subcircuit in one file, for [spice] include."""
    text = [f"* Transformer models generated by 'python3 -m doherty transformers' from {source}; do not edit.",
            f"* Skin effect fitted at {frequency / 1e9:g} GHz and twice it; sheet resistance x{sheet_factor:g}, "
            f"k offset {coupling_offset:+g}.", *functions(frequency, sheet_factor)]
    for entry in entries.values():
        model = Model(entry.geometry, sheet_factor, coupling_offset)
        text.append(spice(model, frequency))
        if entry.geometry.primary_tap:
            text.append(spice_winding(model, "primary", frequency))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


def table(entries, frequency=28e9, sheet_factor=1.0, coupling_offset=0.0):
    """L, R and Q of each winding at 27 and 125 C against the targets."""
    rows = [f"{'name':11} {'winding':9} {'L pH':>7} {'target':>7} {'R 27C':>7} {'R 125C':>7} {'Q 27C':>6} "
            f"{'Q 125C':>6} {'k':>6} {'target':>6}"]
    for name, entry in entries.items():
        model = Model(entry.geometry, sheet_factor, coupling_offset)
        for side, wanted in (("primary", entry.target.lp), ("secondary", entry.target.ls)):
            this = getattr(model, side)
            rows.append(f"{name:11} {side:9} {this.inductance * 1e12:7.1f} {wanted * 1e12:7.1f} "
                        f"{this.resistance(frequency, 27):7.3f} {this.resistance(frequency, 125):7.3f} "
                        f"{this.quality(frequency, 27):6.1f} {this.quality(frequency, 125):6.1f} "
                        f"{model.k:6.3f} {entry.target.k:6.3f}")
    return "\n".join(rows)


# SIZING
SIZE_MISS = 0.05            # largest miss of Lp or Ls that sizing returns

@dataclass(frozen=True)
class Sized:
    geometry: Geometry
    lp: float
    ls: float
    k: float
    qp: float
    qs: float
    error: float            # largest relative miss of Lp, Ls and k


def size(name, lp, ls, k, frequency=28e9, temperature=NOMINAL_C, primary_tap=False, secondary_tap=False,
         lead=10.0, tap_lead=15.0):
    """A geometry for the wanted Lp and Ls in H and k: the arrangement whose coupling constant lies
    nearest k, and among the widths on a 0.5 um grid the one that misses least, then the highest
    primary Q. The diameter is found for Lp by bisection, on the 0.01 um grid."""
    for label, value in (("lp", lp), ("ls", ls)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TransformerError(f"{label} = {value!r} must be an inductance above 0 H")
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not 0 < k < 1:
        raise TransformerError(f"k = {k!r} lies outside (0, 1)")
    arrangement = min(ARRANGEMENTS, key=lambda key: abs(ARRANGEMENTS[key].coupling - k))
    kind = ARRANGEMENTS[arrangement]
    spacing = max(METALS[kind.primary].min_space, METALS[kind.secondary].min_space)
    best = None
    for width in numpy.arange(kind.widths[0], kind.widths[1] + 1e-9, 0.5):
        def built(diameter):
            return Geometry(name, arrangement, 1, round(diameter / (2 * GRID_UM)) * 2 * GRID_UM, float(width), spacing,
                            lead, tap_lead, primary_tap, secondary_tap)

        low, high = DIAMETER_UM
        try:
            check(built(high))
        except TransformerError:
            continue
        if Model(built(high)).primary.inductance < lp:
            continue
        for _ in range(60):
            middle = (low + high) / 2
            try:
                inductance = Model(built(middle)).primary.inductance
            except TransformerError:
                low = middle
                continue
            low, high = (middle, high) if inductance < lp else (low, middle)
        try:
            model = Model(built(high))
        except TransformerError:
            continue
        found = Sized(model.geometry, model.primary.inductance, model.secondary.inductance, model.k,
                      model.primary.quality(frequency, temperature), model.secondary.quality(frequency, temperature),
                      max(abs(model.primary.inductance / lp - 1), abs(model.secondary.inductance / ls - 1),
                          abs(model.k / k - 1)))
        if best is None or (round(found.error, 3), -found.qp) < (round(best.error, 3), -best.qp):
            best = found
    if best is None or max(abs(best.lp / lp - 1), abs(best.ls / ls - 1)) > SIZE_MISS:
        raise TransformerError(f"no drawable one-turn geometry comes within {100 * SIZE_MISS:g} % of "
                               f"Lp = {lp * 1e12:.1f} pH and Ls = {ls * 1e12:.1f} pH")
    return best
