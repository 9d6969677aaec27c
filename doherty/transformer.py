import functools
import math
import tomllib
from dataclasses import dataclass
from functools import cached_property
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
# Each winding is one octagonal turn. An arrangement names the metal of each winding and the widths it
# is drawn at. Its coupling is not a constant: the filament sum below gives it for each drawn geometry.

@dataclass(frozen=True)
class Arrangement:
    primary: str
    secondary: str
    widths: tuple


ARRANGEMENTS = {
    "stacked": Arrangement("TopMetal2", "TopMetal1", (8.5, 10.5)),
    "interleaved": Arrangement("TopMetal2", "TopMetal2", (5.0, 9.0)),
}
DIAMETER_UM = (120.0, 400.0)
LEAD_UM = (5.0, 100.0)
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)       # perimeter over the flat-to-flat diameter
OCTAGON_AREA = 2 * (math.sqrt(2) - 1)               # area over the square of the flat-to-flat diameter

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
                               f"{geometry.arrangement} windings are drawn")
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

def gmd(width, thickness):
    """Geometric mean distance in m of a rectangular section from itself, 0.2235 (w + t) (Grover,
    Inductance Calculations, the geometric mean distance of a rectangle)."""
    return 0.2235 * (width + thickness)


def ring_radius(diameter, width):
    """Radius in m of the circle of the same area as the octagon of a winding's centre line."""
    return math.sqrt(OCTAGON_AREA / math.pi) * (diameter - width)


def loop_inductance(diameter, width, thickness):
    """Inductance in H at DC of one closed octagonal turn of outer flat-to-flat diameter, width and
    thickness in m: the circular ring of Grover, Inductance Calculations (a ring of any section, with
    its geometric mean distance g), L = mu0 a (ln(8a/g) - 2), at the radius a of the circle of the same
    area as the octagon of the centre line. A form for one turn; a spiral's form would not hold."""
    radius = ring_radius(diameter, width)
    return MU0 * radius * (math.log(8 * radius / gmd(width, thickness)) - 2)


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar of rectangular section, after Design of Planar
    Rectangular Microelectronic Inductors (Greenhouse), the self-inductance of a straight segment."""
    girth = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / girth) + 0.5 + 0.2235 * girth / length)


def resistivity(metal, temperature, sheet_factor=1.0):
    """Resistivity in ohm m at a temperature in C, with the sheet resistance scaled by sheet_factor."""
    return metal.sheet * sheet_factor * metal.thickness * (1 + metal.tc1 * (temperature - NOMINAL_C))


def plate_capacitance(area, gap):
    return EPSILON0 * OXIDE_PERMITTIVITY * area / gap


def line_capacitance(length, width, metal):
    """Capacitance in F to the substrate of a strip of a metal with nothing below it, with its fringe:
    the single line over a plane of Sakurai and Tamaru, Simple Formulas for Two- and Three-Dimensional
    Capacitances, C/l = eps (1.15 w/h + 2.80 (t/h)^0.222), h the metal's bottom above the substrate.
    Its range is w/h and t/h of 0.3 to 30; TopMetal2 of 3 um at 10.83 um has t/h = 0.28."""
    height = metal.bottom
    per_metre = EPSILON0 * OXIDE_PERMITTIVITY * (1.15 * width / height + 2.80 * (metal.thickness / height) ** 0.222)
    return per_metre * length


# FILAMENT SUM
# The drawn path of each winding (its opened octagon and its two leads) is split into FILAMENTS
# straight filaments across its width and thickness, each carrying an equal share of the current at
# DC, and Neumann's integral is summed over every pair of straight pieces:
#  - parallel pieces in closed form (Grover, Inductance Calculations, parallel filaments of any
#    lengths and offset), so the close filaments of one strip carry no quadrature error;
#  - other pieces by POINTS Gauss-Legendre points along one piece and the closed-form integral of
#    1/r along the other;
#  - a piece with itself by the partial self-inductance of its bar (bar_inductance).
# A lead is one filament of the whole strip from the ring's centre line to its port; the tap lead is
# left out (it carries no differential current). Each octagon side is cut at angles from the centre, so
# that a section of 2 pi/N about the centre ends where a piece ends.
FILAMENTS = (12, 4)
POINTS = 8
SECTION_COUNTS = (2, 4, 8, 16, 32)


def _pieces_per_side(sections):
    return max(2, sections // 8)


def _antiderivative(offset, distance):
    return offset * numpy.arcsinh(offset / distance) - numpy.sqrt(offset * offset + distance * distance)


def _parallel(a0, a1, b0, b1, sign):
    """Mutual inductance of parallel (sign 1) or antiparallel (sign -1) filaments, n by m."""
    axis = (a1[0] - a0[0]) / numpy.linalg.norm(a1[0] - a0[0])
    first = numpy.linalg.norm(a1 - a0, axis=1)[:, None]
    second = numpy.linalg.norm(b1 - b0, axis=1)[None, :]
    start = b0 if sign > 0 else b1
    relative = start[None, :, :] - a0[:, None, :]
    along = relative @ axis
    across = numpy.linalg.norm(relative - along[..., None] * axis, axis=-1)
    across = numpy.maximum(across, 1e-13)          # collinear pieces: the log terms cancel
    value = (_antiderivative(along + second, across) - _antiderivative(along + second - first, across)
             - _antiderivative(along, across) + _antiderivative(along - first, across))
    return sign * MU0 / (4 * math.pi) * value


def _distances(points, ends):
    """Distances from each of n points to each of m ends, n by m."""
    squared = (points * points).sum(1)[:, None] + (ends * ends).sum(1)[None, :] - 2 * points @ ends.T
    return numpy.sqrt(numpy.maximum(squared, 0.0))


@functools.lru_cache(maxsize=16)
def _gauss(points):
    nodes, weights = numpy.polynomial.legendre.leggauss(points)
    return (nodes + 1) / 2, weights / 2


def _skew(a0, a1, b0, b1, points):
    """Mutual inductance of filaments that are not parallel, n by m."""
    fractions, weights = _gauss(points)
    da, db = a1 - a0, b1 - b0
    first = numpy.sqrt((da * da).sum(1))
    second = numpy.sqrt((db * db).sum(1))
    cosine = (da[0] / first[0]) @ (db[0] / second[0])
    where = (a0[:, None, :] + fractions[None, :, None] * da[:, None, :]).reshape(-1, 3)
    near = _distances(where, b0)
    far = _distances(where, b1)
    total = near + far
    inner = numpy.log((total + second[None, :]) / (total - second[None, :]))
    inner = inner.reshape(len(a0), len(fractions), len(b0))
    return MU0 / (4 * math.pi) * cosine * first[:, None] * numpy.einsum("g,agb->ab", weights, inner)


@dataclass(frozen=True)
class _Path:
    start: numpy.ndarray        # n by 3, m
    end: numpy.ndarray
    label: numpy.ndarray        # section of the winding, 0 from the first port
    weight: numpy.ndarray       # share of the winding's current
    section: numpy.ndarray      # width and thickness of each filament's bar, n by 2


def _flat_point(half, flat, angle):
    """Point at an angle from the centre on the octagon flat of number 'flat' (0 on +x, counting
    anticlockwise), the flats at 'half' from the centre."""
    centre = flat * math.pi / 4
    normal = numpy.array([math.cos(centre), math.sin(centre)])
    tangent = numpy.array([-math.sin(centre), math.cos(centre)])
    return half * (normal + math.tan(angle - centre) * tangent)


def _winding_path(geometry, side, sections, filaments, closed=False):
    """Filaments of one winding's drawn path (or of its closed octagon), anticlockwise from port 1."""
    metal_name, diameter_um, _ = geometry.winding(side)
    metal = METALS[metal_name]
    width = geometry.width * 1e-6
    diameter = diameter_um * 1e-6
    pitch = (geometry.spacing + geometry.width) * 1e-6
    across, through = filaments
    opening_flat = 0 if side == "primary" else 4
    opening = opening_flat * math.pi / 4
    per_side = _pieces_per_side(sections) if not closed else 1
    starts, ends, labels, weights, bars = [], [], [], [], []
    share = 1 / (across * through)
    for i in range(across):
        half = (diameter - width + (2 * i + 1 - across) * width / across) / 2
        corners = []
        for flat in range(8):
            for m in range(per_side):
                low = flat * math.pi / 4 - math.pi / 8 + m * math.pi / (4 * per_side)
                high = low + math.pi / (4 * per_side)
                a, b = _flat_point(half, flat, low), _flat_point(half, flat, high)
                if not closed and flat == opening_flat:
                    # the opening: pitch/2 of the flat either side of its middle is gone
                    tangent = numpy.array([-math.sin(opening), math.cos(opening)])
                    middle = half * numpy.array([math.cos(opening), math.sin(opening)])
                    if abs(high - opening) < 1e-12:
                        b = middle - tangent * pitch / 2
                    if abs(low - opening) < 1e-12:
                        a = middle + tangent * pitch / 2
                corners.append((a, b))
        for j in range(through):
            height = metal.bottom + (j + 0.5) * metal.thickness / through
            for a, b in corners:
                starts.append([a[0], a[1], height])
                ends.append([b[0], b[1], height])
                middle = (a + b) / 2
                angle = (math.atan2(middle[1], middle[0]) - opening) % (2 * math.pi)
                labels.append(int(angle * sections / (2 * math.pi)))
                weights.append(share)
                bars.append((width / across, metal.thickness / through))
    if not closed:
        lead_metal = METALS["TopMetal1"] if diameter_um < geometry.diameter else metal
        height = lead_metal.bottom + lead_metal.thickness / 2
        inner = (diameter - width) / 2
        outer = geometry.diameter * 1e-6 / 2 + geometry.lead * 1e-6
        sign = 1 if side == "primary" else -1
        first_y, last_y = (pitch / 2, -pitch / 2) if side == "primary" else (-pitch / 2, pitch / 2)
        starts += [[sign * outer, first_y, height], [sign * inner, last_y, height]]
        ends += [[sign * inner, first_y, height], [sign * outer, last_y, height]]
        labels += [sections, sections + 1]
        weights += [1.0, 1.0]
        bars += [(width, lead_metal.thickness)] * 2
    return _Path(numpy.array(starts), numpy.array(ends), numpy.array(labels), numpy.array(weights),
                 numpy.array(bars))


def _direction_classes(path):
    direction = path.end - path.start
    direction /= numpy.linalg.norm(direction, axis=1)[:, None]
    keys = numpy.round(direction, 6) + 0.0
    classes = {}
    for index, key in enumerate(map(tuple, keys)):
        classes.setdefault(key, []).append(index)
    return {key: numpy.array(value) for key, value in classes.items()}


def _sum(first, second, labels, points, same):
    """Label-by-label mutual inductance of two paths, or of one path with itself."""
    out = numpy.zeros((labels, labels))
    classes_a, classes_b = _direction_classes(first), _direction_classes(second)
    for key_a, index_a in classes_a.items():
        onehot_a = numpy.zeros((len(index_a), labels))
        onehot_a[numpy.arange(len(index_a)), first.label[index_a]] = first.weight[index_a]
        for key_b, index_b in classes_b.items():
            onehot_b = numpy.zeros((len(index_b), labels))
            onehot_b[numpy.arange(len(index_b)), second.label[index_b]] = second.weight[index_b]
            a0, a1 = first.start[index_a], first.end[index_a]
            b0, b1 = second.start[index_b], second.end[index_b]
            cosine = float(numpy.dot(key_a, key_b))
            if abs(abs(cosine) - 1) < 1e-6:
                block = _parallel(a0, a1, b0, b1, 1 if cosine > 0 else -1)
            else:
                block = _skew(a0, a1, b0, b1, points)
            if same and key_a == key_b:
                lengths = numpy.linalg.norm(a1 - a0, axis=1)
                block[numpy.diag_indices_from(block)] = [bar_inductance(length, *bar) for length, bar in
                                                         zip(lengths, first.section[index_a])]
            out += onehot_a.T @ block @ onehot_b
    return out


@functools.lru_cache(maxsize=64)
def filament_sum(geometry, sections=2, filaments=FILAMENTS, points=POINTS, closed=False):
    """Inductance matrix in H at DC of the parts of both windings, by the filament sum of the drawn
    paths, or of the closed octagons if closed (whose leads are then empty). Each winding has N + 2
    parts: its N sections of the loop from port 1, then the lead of port 1 and the lead of port 2; the
    primary's parts come first."""
    paths = [_winding_path(geometry, side, sections, filaments, closed) for side in ("primary", "secondary")]
    size = sections + 2
    matrix = numpy.zeros((2 * size, 2 * size))
    for i in range(2):
        for j in range(i, 2):
            block = _sum(paths[i], paths[j], size, points, same=i == j)
            matrix[i * size:(i + 1) * size, j * size:(j + 1) * size] = block
            matrix[j * size:(j + 1) * size, i * size:(i + 1) * size] = block.T
    return (matrix + matrix.T) / 2


# CROSS-SECTION
# The loss and the change of inductance with frequency come from a solution of the current in the
# cross-section of the windings: each winding becomes a ring at ring_radius() whose section is cut into
# CELLS cells (finer toward the faces and edges), each a coaxial ring carrying a uniform current, and
# the cells of one winding are driven in parallel (the partial element equivalent circuit of Ruehli,
# Equivalent Circuit Models for Three-Dimensional Multiconductor Systems, on coaxial rings). Two
# cells couple by Maxwell's mutual inductance of coaxial circles, mu0 sqrt(ab) ((2/k - k) K(k) -
# (2/k) E(k)) (Grover, Inductance Calculations, coaxial circular filaments); a cell's own inductance
# is the ring form of loop_inductance with the cell's geometric mean distance, and its resistance
# rho 2 pi a / area with rho of resistivity(). The solution counts both faces and both edges of each
# strip and, with both windings, the other winding's field. A winding's resistance in transformer
# operation is Re(Z11 - Z12), with the secondary carrying the primary's current the other way, as the
# one-to-one turns of these coils do.
CELLS = (30, 10)


def _graded(count, length):
    """Cell edges over a length, cosine-spaced so that cells are finest at both ends."""
    return length * (1 - numpy.cos(numpy.pi * numpy.arange(count + 1) / count)) / 2


def _cells(radius, width, metal, cells):
    across = _graded(cells[0], width) - width / 2 + radius
    through = _graded(cells[1], metal.thickness) + metal.bottom
    r, z = numpy.meshgrid((across[:-1] + across[1:]) / 2, (through[:-1] + through[1:]) / 2, indexing="ij")
    dr, dz = numpy.meshgrid(numpy.diff(across), numpy.diff(through), indexing="ij")
    return r.ravel(), z.ravel(), dr.ravel(), dz.ravel()


def _coaxial(first, second, offset):
    from scipy import special       # here, so that the layout scripts' Python needs no scipy to read geometry

    m = 4 * first * second / ((first + second) ** 2 + offset ** 2)
    k = numpy.sqrt(m)
    return MU0 * numpy.sqrt(first * second) * ((2 / k - k) * special.ellipkm1(1 - m) - 2 / k * special.ellipe(m))


@functools.lru_cache(maxsize=512)
def _ring_solution(rings, frequency, cells):
    """Impedance matrix in ohm of whole rings, given as (radius, metal name, width, rho) each, and
    their inductance matrix at DC (the current spread by conductance)."""
    parts = [(_cells(radius, width, METALS[name], cells), rho) for radius, name, width, rho in rings]
    r = numpy.concatenate([part[0][0] for part in parts])
    z = numpy.concatenate([part[0][1] for part in parts])
    dr = numpy.concatenate([part[0][2] for part in parts])
    dz = numpy.concatenate([part[0][3] for part in parts])
    rho = numpy.concatenate([numpy.full(part[0][0].size, part[1]) for part in parts])
    owner = numpy.concatenate([numpy.full(part[0][0].size, index) for index, part in enumerate(parts)])
    count = r.size
    with numpy.errstate(divide="ignore", invalid="ignore"):
        inductance = _coaxial(r[:, None], r[None, :], z[:, None] - z[None, :])
    inductance[numpy.diag_indices(count)] = MU0 * r * (numpy.log(8 * r / gmd(dr, dz)) - 2)
    resistance = rho * 2 * math.pi * r / (dr * dz)
    incidence = numpy.zeros((count, len(rings)))
    incidence[numpy.arange(count), owner] = 1
    conductance = incidence / resistance[:, None]
    share = conductance / conductance.sum(axis=0)
    dc = share.T @ inductance @ share
    if frequency == 0:
        return numpy.diag(1 / conductance.sum(axis=0)).astype(complex), dc
    impedance = numpy.diag(resistance) + 2j * math.pi * frequency * inductance
    admittance = incidence.T @ numpy.linalg.solve(impedance, incidence)
    return numpy.linalg.inv(admittance), dc


def cross_section(rings, frequency, cells=CELLS):
    """Impedance matrix of whole rings ((radius, metal, width, rho) each) at a frequency in Hz."""
    return _ring_solution(tuple((float(r), m, float(w), float(rho)) for r, m, w, rho in rings), float(frequency),
                          tuple(cells))


# MODEL

@dataclass(frozen=True)
class Winding:
    """The drawn lengths of one winding, in m."""
    metal: Metal
    diameter: float             # outer
    width: float
    radius: float               # of the ring of the same area (ring_radius)
    loop_length: float          # centre line of the opened octagon
    lead_length: float          # both port leads, from the centre line to the port
    lead_metal: Metal
    cuts: int                   # TopVia2 cuts at each dropped lead
    tap_length: float           # 0 without a tap
    tap_metal: Metal
    exposed_length: float       # of the loop with no winding below it

    @property
    def via_resistance(self):
        return TOP_VIA_OHM / self.cuts if self.cuts else 0.0

    @property
    def length(self):
        return self.loop_length + self.lead_length


def winding(geometry, side):
    metal_name, diameter_um, tapped = geometry.winding(side)
    metal = METALS[metal_name]
    width = geometry.width * 1e-6
    diameter = diameter_um * 1e-6
    pitch = (geometry.spacing + geometry.width) * 1e-6
    loop = OCTAGON_PERIMETER * (diameter - width) - pitch
    inset = (geometry.diameter - diameter_um) / 2 * 1e-6        # inner windings reach out to the leads
    lead_metal, cuts = metal, 0
    if inset:
        # inner leads and taps drop to TopMetal1 through cuts under the ring's end, W by W
        lead_metal = METALS["TopMetal1"]
        size, space, enclosure = TOP_VIA_UM
        cuts = (int((geometry.width - 2 * enclosure - size) // (size + space)) + 1) ** 2
    lead = geometry.lead * 1e-6 + inset + width / 2
    tap = (geometry.tap_lead * 1e-6 + inset + width / 2) if tapped else 0.0
    # a stacked primary lies over the secondary but for the secondary's opening; every other loop is open
    # to the substrate
    exposed = geometry.spacing * 1e-6 if geometry.arrangement == "stacked" and side == "primary" else loop
    return Winding(metal, diameter, width, ring_radius(diameter, width), loop, 2 * lead, lead_metal, cuts, tap,
                   lead_metal, exposed)


def _temperature_fit(values, temperatures=(-40.0, NOMINAL_C, 125.0)):
    """(c0, c1, c2) with value = c0 (1 + c1 x + c2 x^2), x = T - 27 C, through three temperatures."""
    x = numpy.array(temperatures) - NOMINAL_C
    c, b, a = numpy.polyfit(x, numpy.array(values), 2)
    return float(a), float(b / a), float(c / a)


def _polynomial(fit, temperature):
    x = temperature - NOMINAL_C
    return fit[0] * (1 + fit[1] * x + fit[2] * x * x)


FIT_TEMPERATURES = (-40.0, NOMINAL_C, 125.0)


@dataclass(frozen=True)
class Model:
    """Coupled windings of one geometry at a design frequency in Hz, with the robustness knobs: the
    sheet resistance scaled by sheet_factor, and coupling_offset added to k. The windings are written
    as a ladder of 'sections' coupled sections each."""
    geometry: "Geometry"
    sheet_factor: float = 1.0
    coupling_offset: float = 0.0
    frequency: float = 28e9
    sections: int = 8
    filaments: tuple = FILAMENTS
    cells: tuple = CELLS
    points: int = POINTS

    def __post_init__(self):
        check(self.geometry)
        for name in ("sheet_factor", "frequency"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise TransformerError(f"{name} = {value!r} must be a number above 0")
        if isinstance(self.coupling_offset, bool) or not isinstance(self.coupling_offset, (int, float)) \
                or not math.isfinite(self.coupling_offset):
            raise TransformerError(f"coupling_offset = {self.coupling_offset!r} is not a number")
        if not isinstance(self.sections, int) or isinstance(self.sections, bool) or self.sections not in SECTION_COUNTS:
            raise TransformerError(f"sections = {self.sections!r}: use one of "
                                   + ", ".join(str(count) for count in SECTION_COUNTS))
        for name in ("filaments", "cells"):
            value = getattr(self, name)
            if not (isinstance(value, tuple) and len(value) == 2
                    and all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in value)):
                raise TransformerError(f"{name} = {value!r} must be two whole numbers above 0")
        if isinstance(self.points, bool) or not isinstance(self.points, int) or self.points < 2:
            raise TransformerError(f"points = {self.points!r} must be a whole number of 2 or more")
        if not 0 < self.k < 1:
            raise TransformerError(f"k = {self.k:.3f} after the coupling offset lies outside (0, 1)")

    # lengths

    @cached_property
    def primary(self):
        return winding(self.geometry, "primary")

    @cached_property
    def secondary(self):
        return winding(self.geometry, "secondary")

    def side(self, side):
        if side not in ("primary", "secondary"):
            raise TransformerError(f"a winding is the primary or the secondary, not {side!r}")
        return self.primary if side == "primary" else self.secondary

    # inductance

    @cached_property
    def _drawn(self):
        return filament_sum(self.geometry, self.sections, self.filaments, self.points)

    @cached_property
    def _closed(self):
        return filament_sum(self.geometry, 2, self.filaments, self.points, closed=True)

    def _block(self, matrix, first, second):
        n = len(matrix) // 2
        rows = slice(0, n) if first == "primary" else slice(n, 2 * n)
        columns = slice(0, n) if second == "primary" else slice(n, 2 * n)
        return matrix[rows, columns].sum()

    def _ring(self, side, temperature=NOMINAL_C, metal=None):
        this = self.side(side)
        metal = metal or this.metal
        return (this.radius, metal.name, this.width, resistivity(metal, temperature, self.sheet_factor))

    def _pair(self, frequency, temperature=NOMINAL_C):
        return cross_section((self._ring("primary", temperature), self._ring("secondary", temperature)), frequency,
                             self.cells)

    def _alone(self, side, frequency, temperature=NOMINAL_C, metal=None):
        return cross_section((self._ring(side, temperature, metal),), frequency, self.cells)

    def dc_inductance(self, side):
        """The closed loop by loop_inductance, with the opening and the leads of the drawn path taken
        from the filament sum (drawn less closed)."""
        this = self.side(side)
        form = loop_inductance(this.diameter, this.width, this.metal.thickness)
        return form + self._block(self._drawn, side, side) - self._block(self._closed, side, side)

    def crowding(self, side):
        """Change in H of the winding's self-inductance from DC to the design frequency, from the
        cross-section at 27 C, per length of the ring, times the winding's length."""
        impedance, dc = self._alone(side, self.frequency)
        this = self.side(side)
        change = impedance[0, 0].imag / (2 * math.pi * self.frequency) - dc[0, 0]
        return change / (2 * math.pi * this.radius) * this.length

    def inductance(self, side):
        """Self-inductance in H at the design frequency."""
        return self.dc_inductance(side) + self.crowding(side)

    @cached_property
    def natural_mutual(self):
        """Mutual inductance in H at the design frequency before the coupling offset: the filament sum
        of the drawn paths, with the cross-section's change from DC per length of the shorter ring."""
        impedance, dc = self._pair(self.frequency)
        change = impedance[0, 1].imag / (2 * math.pi * self.frequency) - dc[0, 1]
        shorter = min((self.primary, self.secondary), key=lambda this: this.radius)
        return (self._block(self._drawn, "primary", "secondary")
                + change / (2 * math.pi * shorter.radius) * shorter.loop_length)

    @cached_property
    def k(self):
        natural = self.natural_mutual / math.sqrt(self.inductance("primary") * self.inductance("secondary"))
        return natural + self.coupling_offset

    @property
    def mutual(self):
        return self.k * math.sqrt(self.inductance("primary") * self.inductance("secondary"))

    def section_matrix(self):
        """Inductance matrix in H of the parts of both windings (filament_sum's order) at the design
        frequency: the filament sum's, each winding's block scaled to its inductance and the blocks
        between them to the mutual."""
        size = self.sections + 2
        matrix = self._drawn.copy()
        scale = {side: self.inductance(side) / self._block(self._drawn, side, side)
                 for side in ("primary", "secondary")}
        matrix[:size, :size] *= scale["primary"]
        matrix[size:, size:] *= scale["secondary"]
        between = self.mutual / self._block(self._drawn, "primary", "secondary")
        matrix[:size, size:] *= between
        matrix[size:, :size] *= between
        return matrix

    def part(self, side, name):
        """Index in section_matrix() of a winding's section k (name k), or of its lead 'lead1' or
        'lead2'."""
        offset = 0 if side == "primary" else self.sections + 2
        if name == "lead1":
            return offset + self.sections
        if name == "lead2":
            return offset + self.sections + 1
        return offset + name

    def _halves(self):
        n = self.sections
        groups = {}
        for letter, side in (("p", "primary"), ("s", "secondary")):
            groups[letter + "a"] = [self.part(side, "lead1")] + [self.part(side, k) for k in range(n // 2)]
            groups[letter + "b"] = [self.part(side, k) for k in range(n // 2, n)] + [self.part(side, "lead2")]
        return groups

    def inductances(self):
        """Names, self-inductances and couplings of the four halves: pa and pb of the primary (port 1 to
        middle, middle to port 2), sa and sb of the secondary, each with its lead."""
        matrix = self.section_matrix()
        groups = self._halves()
        halves = {name: matrix[numpy.ix_(group, group)].sum() for name, group in groups.items()}
        couplings = {}
        for first, second in (("pa", "pb"), ("sa", "sb"), ("pa", "sb"), ("pb", "sa"), ("pa", "sa"), ("pb", "sb")):
            value = matrix[numpy.ix_(groups[first], groups[second])].sum()
            couplings[first, second] = value / math.sqrt(halves[first] * halves[second])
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

    # loss

    def loss_per_length(self, side, frequency, temperature, alone=False):
        """Resistance per length in ohm/m of the winding's ring: alone, or in transformer operation."""
        this = self.side(side)
        if frequency == 0:
            return resistivity(this.metal, temperature, self.sheet_factor) / (this.width * this.metal.thickness)
        if alone:
            value = self._alone(side, frequency, temperature)[0][0, 0].real
        else:
            impedance = self._pair(frequency, temperature)[0]
            i = 0 if side == "primary" else 1
            value = (impedance[i, i] - impedance[i, 1 - i]).real
        return value / (2 * math.pi * this.radius)

    def lead_loss_per_length(self, side, frequency, temperature, part="lead"):
        """Resistance per length of a winding's port or tap lead on its own metal, alone."""
        this = self.side(side)
        metal = this.lead_metal if part == "lead" else this.tap_metal
        if frequency == 0:
            return resistivity(metal, temperature, self.sheet_factor) / (this.width * metal.thickness)
        return self._alone(side, frequency, temperature, metal)[0][0, 0].real / (2 * math.pi * this.radius)

    def resistance(self, side, frequency, temperature, alone=False):
        """Series resistance in ohm of the winding, port to port, with its leads and cuts."""
        this = self.side(side)
        return (self.loss_per_length(side, frequency, temperature, alone) * this.loop_length
                + self.lead_loss_per_length(side, frequency, temperature) * this.lead_length
                + 2 * this.via_resistance)

    def quality(self, side, frequency, temperature, alone=False):
        return 2 * math.pi * frequency * self.inductance(side) / self.resistance(side, frequency, temperature, alone)

    # capacitance

    def substrate_capacitance(self, side):
        """To the substrate in F: line_capacitance over the loop length that no winding lies under, and
        over the port leads."""
        this = self.side(side)
        return (line_capacitance(this.exposed_length, this.width, this.metal)
                + line_capacitance(this.lead_length, this.width, this.lead_metal))

    def tap_capacitance(self, side):
        this = self.side(side)
        return line_capacitance(this.tap_length, this.width, this.tap_metal)

    @property
    def winding_capacitance(self):
        """Between the two windings: the overlap of stacked windings, or the facing side walls of
        interleaved ones."""
        primary, secondary = self.primary, self.secondary
        if self.geometry.arrangement == "stacked":
            return plate_capacitance(min(primary.loop_length, secondary.loop_length) * primary.width, TOP_GAP)
        return plate_capacitance(secondary.loop_length * primary.metal.thickness, self.geometry.spacing * 1e-6)


# NETWORK
# Each winding is a ladder of N sections from port 1 to port 2, the tap at the middle node. A section is
# R at DC, a parallel R and L that adds the loss above DC, and one of the 2N coupled inductors of
# section_matrix(). The parallel pair is fitted at the design frequency f and at 2f: with g1 and g2 the
# excess resistance over DC at each, q = g2/g1, u = (q-1)/(1-q/4), R = g1 (1+u) and L = R/(w sqrt(u)).
# g1, g2 and the DC resistance are polynomials of the temperature through -40, 27 and 125 C (the DC
# one is exact), so the simulator's temperature sets the loss. The pair's reactance at 27 C is taken
# off the section's own inductance, so that the winding shows its inductance at f. The substrate
# capacitance and the capacitance between the windings go to the nodes, each section's share half to
# either end; a primary section faces the secondary section at the same angle from the centre.

def section_lengths(geometry, side, sections):
    """Centre-line length in m of the loop in each section (the leads not counted)."""
    path = _winding_path(geometry, side, sections, (1, 1))
    lengths = numpy.linalg.norm(path.end - path.start, axis=1)[:-2]
    return numpy.bincount(path.label[:-2], weights=lengths, minlength=sections)


@dataclass(frozen=True)
class Series:
    """One strip's loss: DC resistance and the excess at f and 2f, each a temperature fit."""
    dc: tuple
    g1: tuple
    g2: tuple

    def values(self, temperature):
        return tuple(_polynomial(fit, temperature) for fit in (self.dc, self.g1, self.g2))


def _series(model, side, parts, alone):
    """The Series of a strip made of parts (kind, length): kind 'ring' (the winding's loop), 'lead' or
    'tap'."""
    frequency = model.frequency

    def per_length(kind, f, temperature):
        if kind == "ring":
            return model.loss_per_length(side, f, temperature, alone)
        return model.lead_loss_per_length(side, f, temperature, kind)

    fits = []
    for f in (0.0, frequency, 2 * frequency):
        values = []
        for temperature in FIT_TEMPERATURES:
            total = sum(length * per_length(kind, f, temperature) for kind, length in parts)
            if f:
                total -= sum(length * per_length(kind, 0.0, temperature) for kind, length in parts)
            values.append(total)
        fits.append(_temperature_fit(values))
    series = Series(*fits)
    for temperature in FIT_TEMPERATURES:
        _, g1, g2 = series.values(temperature)
        check_pair(g1, g2, f"{model.geometry.name} at {temperature:g} C")
    return series


def check_pair(g1, g2, where):
    """The excess resistance at f and 2f, or TransformerError where the parallel pair can't hold them:
    it needs g1 > 0 and 1 < g2/g1 < 4 (u above 0 and finite)."""
    if not (math.isfinite(g1) and math.isfinite(g2) and g1 > 0 and 1 < g2 / g1 < 4):
        raise TransformerError(f"{where}: the loss above DC at f and 2f ({g1:.4g} and {g2:.4g} ohm) is outside "
                               f"the parallel pair's range, 1 < g2/g1 < 4")


def _pair(g1, g2, omega):
    u = (g2 / g1 - 1) / (1 - g2 / g1 / 4)
    resistance = g1 * (1 + u)
    return resistance, resistance / (omega * math.sqrt(u))


def _pair_reactance(series, omega, temperature=NOMINAL_C):
    _, g1, g2 = series.values(temperature)
    resistance, inductance = _pair(g1, g2, omega)
    impedance = resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    return impedance.imag


@dataclass(frozen=True)
class Element:
    kind: str           # R, P (skin pair), L (coupled, index into the section matrix), T (tap inductor), C
    name: str
    first: str
    second: str
    value: object       # ohm for R, Series for a strip's DC R and for P, H for L and T, F for C


def _sides(model):
    geometry = model.geometry
    return (("p", "primary", geometry.primary_tap), ("s", "secondary", geometry.secondary_tap))


def network(model, ladder=True, sides=("primary", "secondary")):
    """Elements of the model's subcircuit, and the inductance matrix of its coupled inductors (indexed
    as the L elements' first value). With ladder false, one winding alone as two halves, each with its
    lead, its loss alone (spice_winding)."""
    omega = 2 * math.pi * model.frequency
    elements = []
    capacitors = {}

    def capacitor(first, second, value):
        key = (first, second)
        capacitors[key] = capacitors.get(key, 0.0) + value

    def strip(label, first, last, parts, index, own, alone, via=None):
        """A series strip from first to last: cuts at 'via' ('first' or 'last'), R at DC, the pair, L."""
        series = _series(model, side, parts, alone)
        node = first
        if via == "first":
            elements.append(Element("R", f"R{label}via", node, f"{label}_v", this.via_resistance))
            node = f"{label}_v"
        elements.append(Element("D", f"R{label}dc", node, f"{label}_in", series))
        elements.append(Element("P", f"{label}ac", f"{label}_in", f"{label}_out", series))
        end = f"{label}_w" if via == "last" else last
        elements.append(Element("L", f"L{label}", f"{label}_out", end,
                                (index, own - _pair_reactance(series, omega) / omega)))
        if via == "last":
            elements.append(Element("R", f"R{label}via", end, last, this.via_resistance))

    if ladder:
        inductance = model.section_matrix()
        n = model.sections
    else:
        inductance = model.matrix()
    for letter, side, tapped in _sides(model):
        if side not in sides:
            continue
        this = model.side(side)
        first, last = f"{letter}1", f"{letter}2"
        shielded = model.geometry.arrangement == "stacked" and side == "primary"
        lead = line_capacitance(this.lead_length / 2, this.width, this.lead_metal)
        if ladder:
            ring = [f"{letter}r{k}" for k in range(n + 1)]
            middle = ring[n // 2]
            lengths = section_lengths(model.geometry, side, n)
            index = model.part(side, "lead1")
            strip(f"{letter}l1", first, ring[0], [("lead", this.lead_length / 2)], index, inductance[index, index],
                  True, "last" if this.cuts else None)
            for k in range(n):
                index = model.part(side, k)
                strip(f"{letter}s{k}", ring[k], ring[k + 1], [("ring", lengths[k])], index, inductance[index, index],
                      False)
                if not shielded:
                    share = line_capacitance(lengths[k], this.width, this.metal)
                    capacitor(ring[k], "sub", share / 2)
                    capacitor(ring[k + 1], "sub", share / 2)
            index = model.part(side, "lead2")
            strip(f"{letter}l2", ring[n], last, [("lead", this.lead_length / 2)], index, inductance[index, index],
                  True, "first" if this.cuts else None)
            for end, near in ((first, ring[0]), (last, ring[n])):
                capacitor(end, "sub", lead / 2)
                capacitor(near, "sub", lead / 2)
        else:
            middle = f"{letter}m"
            offset = 0 if side == "primary" else 2
            parts = [("ring", this.loop_length / 2), ("lead", this.lead_length / 2)]
            strip(f"{letter}a", first, middle, parts, offset, inductance[offset, offset], True,
                  "first" if this.cuts else None)
            strip(f"{letter}b", middle, last, parts, offset + 1, inductance[offset + 1, offset + 1], True,
                  "last" if this.cuts else None)
            if not shielded:
                share = line_capacitance(this.loop_length, this.width, this.metal)
                for node, fraction in ((first, 0.25), (middle, 0.5), (last, 0.25)):
                    capacitor(node, "sub", share * fraction)
            capacitor(first, "sub", lead)
            capacitor(last, "sub", lead)
        if shielded:
            capacitor(middle, "sub", line_capacitance(this.exposed_length, this.width, this.metal))
        if tapped:
            series = _series(model, side, [("tap", this.tap_length)], alone=True)
            label = f"{letter}t"
            elements.append(Element("D", f"R{label}dc", middle, f"{label}_in", series))
            elements.append(Element("P", f"{label}ac", f"{label}_in", f"{label}_out", series))
            value = bar_inductance(this.tap_length, this.width, this.tap_metal.thickness) \
                - _pair_reactance(series, omega) / omega
            if value <= 0:
                raise TransformerError(f"{model.geometry.name}: the tap lead's loss fit leaves no inductance")
            elements.append(Element("T", f"L{label}", f"{label}_out", f"{letter}t", value))
            capacitor(middle, "sub", model.tap_capacitance(side) / 2)
            capacitor(f"{letter}t", "sub", model.tap_capacitance(side) / 2)
    if ladder and len(sides) == 2:
        primary_nodes = [f"pr{k}" for k in range(n + 1)]
        secondary_nodes = [f"sr{k}" for k in range(n + 1)]
        lengths = section_lengths(model.geometry, "primary", n)
        for k in range(n):
            share = model.winding_capacitance * lengths[k] / lengths.sum()
            facing = (k + n // 2) % n
            capacitor(primary_nodes[k], secondary_nodes[facing], share / 2)
            capacitor(primary_nodes[k + 1], secondary_nodes[facing + 1], share / 2)
    for number, ((first, second), value) in enumerate(sorted(capacitors.items()), 1):
        elements.append(Element("C", f"C{number}", first, second, value))
    if not ladder:
        inductance = inductance[:2, :2] if sides == ("primary",) else inductance[2:, 2:]
    return elements, inductance


def functions():
    """ngspice functions for the strips: a temperature fit, and the parallel pair of a strip's loss."""
    x = f"(temper-{NOMINAL_C:g})"
    return [f".func tfit(c0, c1, c2) {{c0*(1+c1*{x}+c2*{x}*{x})}}",
            ".func pair_u(g1, g2) {(g2/g1-1)/(1-g2/g1/4)}",
            ".func pair_r(g1, g2) {g1*(1+pair_u(g1, g2))}",
            ".func pair_l(g1, g2, w) {pair_r(g1, g2)/(w*sqrt(pair_u(g1, g2)))}"]


def _fit(fit):
    return f"tfit({fit[0]:.9e}, {fit[1]:.9e}, {fit[2]:.9e})"


def _element_lines(element, omega, net):
    kind, name, first, second, value = element.kind, element.name, element.first, element.second, element.value
    if kind == "R":
        return [f"{name} {first} {second} {value:.9e}"]
    if kind == "D":
        return [f"{name} {first} {second} r={{{_fit(value.dc)}}}"]
    if kind == "P":
        g1, g2 = _fit(value.g1), _fit(value.g2)
        return [f"R{name} {first} {second} r={{pair_r({g1}, {g2})}}",
                f"L{name} {first} {second} l={{pair_l({g1}, {g2}, {omega:.9e})}}"]
    if kind == "L":
        return [f"{name} {first} {second} {net[value[0]]:.9e}"]
    if kind == "T":
        return [f"{name} {first} {second} {value:.9e}"]
    return [f"{name} {first} {second} {value:.9e}"]


def _net(elements, inductance):
    """The coupled inductors' own values (less each pair's reactance) by matrix index, and their
    couplings, checked to lie in (-1, 1) and to form a positive matrix."""
    net = {}
    for element in elements:
        if element.kind == "L":
            net[element.value[0]] = element.value[1]
    order = sorted(net)
    matrix = numpy.array(inductance, dtype=float)
    index = {value: position for position, value in enumerate(order)}
    for value in order:
        matrix[index[value], index[value]] = net[value]
    if numpy.linalg.eigvalsh(matrix).min() <= 0:
        raise TransformerError("the coupled inductors do not form a positive matrix")
    return net, matrix, order


def _lines(model, name, ports, elements, inductance, title):
    omega = 2 * math.pi * model.frequency
    net, matrix, order = _net(elements, inductance)
    names = {element.value[0]: element.name for element in elements if element.kind == "L"}
    lines = [f".subckt {name} {' '.join(ports)}", *title]
    for element in elements:
        lines += _element_lines(element, omega, net)
    number = 0
    for i in range(len(order)):
        for j in range(i + 1, len(order)):
            k = matrix[i, j] / math.sqrt(matrix[i, i] * matrix[j, j])
            if not -1 < k < 1:
                raise TransformerError(f"{model.geometry.name}: coupling {k:.3f} of {names[order[i]]} and "
                                       f"{names[order[j]]} lies outside (-1, 1)")
            number += 1
            lines.append(f"K{number} {names[order[i]]} {names[order[j]]} {k:.9f}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def spice(model):
    """A subcircuit of the model: ports p1 p2 s1 s2, a port pt or st for each tap, and sub. It needs the
    functions()."""
    geometry = model.geometry
    ports = ["p1", "p2"] + (["pt"] if geometry.primary_tap else []) + ["s1", "s2"] \
        + (["st"] if geometry.secondary_tap else []) + ["sub"]
    elements, inductance = network(model)
    title = [f"* {geometry.name}: {model.sections} sections a winding; at {model.frequency / 1e9:g} GHz Lp "
             f"{model.inductance('primary') * 1e12:.1f} pH, Ls {model.inductance('secondary') * 1e12:.1f} pH, "
             f"k {model.k:.4f}"]
    return _lines(model, geometry.name, ports, elements, inductance, title)


def spice_winding(model, side="primary"):
    """One winding of the model alone, as a subcircuit NAME_primary (p1 p2, pt if tapped, sub) or
    NAME_secondary (s1 s2, st if tapped, sub), for a bench that leaves the other winding open.

    It holds the winding's two halves, their coupling, the tap lead, its loss alone and its capacitance
    to the substrate; the other winding and the capacitance between the windings are left out. The two
    coupled halves share the middle node, so they are written as their T equivalent, with no K element:
    L + M from each end to a node x, and -M from x to the middle. An ngspice run through the shared
    library that runs a transient with K elements again after a pause read and wrote memory that its
    mutual-inductor code had freed (valgrind, on the droop bench), so the benches that pause their
    transients use this form.
    """
    if side not in ("primary", "secondary"):
        raise TransformerError(f"a winding is the primary or the secondary, not {side!r}")
    geometry = model.geometry
    letter = side[0]
    tapped = geometry.primary_tap if side == "primary" else geometry.secondary_tap
    elements, inductance = network(model, ladder=False, sides=(side,))
    net, matrix, order = _net(elements, inductance)
    mutual = matrix[0, 1]
    omega = 2 * math.pi * model.frequency
    ports = [f"{letter}1", f"{letter}2"] + ([f"{letter}t"] if tapped else []) + ["sub"]
    lines = [f".subckt {geometry.name}_{side} {' '.join(ports)}",
             f"* {side} of {geometry.name} alone on {model.side(side).metal.name}, "
             f"{model.inductance(side) * 1e12:.1f} pH at {model.frequency / 1e9:g} GHz; halves as a T, "
             f"M = {mutual * 1e12:.3f} pH"]
    split, middle, top = f"{letter}x", f"{letter}m", f"{letter}b_top"
    # half b runs from the T's node x: its inductor first, then its strips to port 2
    second = {element.name: element for element in elements if element.name.startswith(f"L{letter}b")}
    for element in elements:
        if element.kind == "L":
            position = order.index(element.value[0])
            value = net[element.value[0]] + mutual
            if position == 0:
                lines.append(f"{element.name} {element.first} {split} {value:.9e}")
            else:
                lines.append(f"{element.name} {split} {top} {value:.9e}")
            continue
        if element.name == f"R{letter}bdc":
            element = Element(element.kind, element.name, top, element.second, element.value)
        elif element.name == f"{letter}bac":
            element = Element(element.kind, element.name, element.first, second[f"L{letter}b"].second, element.value)
        lines += _element_lines(element, omega, net)
    lines.append(f"L{letter}x {split} {middle} {-mutual:.9e}")
    lines.append(f".ends {geometry.name}_{side}")
    return "\n".join(lines) + "\n"


# SECOND EVALUATION
# The same network solved by scikit-rf's circuit solver, with the element values of the model at one
# temperature, between p1 and s1 with p2, s2 and sub grounded and the taps open.

def two_port(model, frequency, temperature=NOMINAL_C, z0=50.0):
    """S-parameters of the model from p1 to s1, as a scikit-rf Network at the one frequency."""
    import skrf
    import skrf.circuit

    band = skrf.Frequency(frequency, frequency, 1, unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=band, z0=z0)
    omega = 2 * math.pi * frequency
    design = 2 * math.pi * model.frequency
    elements, inductance = network(model)
    net, matrix, order = _net(elements, inductance)
    connections = {}

    def join(node, piece, port):
        connections.setdefault(node, []).append((piece, port))

    def two_terminal(name, network_, first, second):
        network_.name = name
        join(first, network_, 0)
        join(second, network_, 1)

    ends = {}
    for element in elements:
        kind, value = element.kind, element.value
        if kind == "R":
            two_terminal(element.name, media.resistor(value), element.first, element.second)
        elif kind == "D":
            two_terminal(element.name, media.resistor(value.values(temperature)[0]), element.first, element.second)
        elif kind == "P":
            _, g1, g2 = value.values(temperature)
            resistance, pair = _pair(g1, g2, design)
            impedance = resistance * 1j * omega * pair / (resistance + 1j * omega * pair)
            two_terminal(element.name, media.resistor(impedance), element.first, element.second)
        elif kind == "T":
            two_terminal(element.name, media.inductor(value), element.first, element.second)
        elif kind == "C":
            two_terminal(element.name, media.capacitor(value), element.first, element.second)
        else:
            ends[value[0]] = (element.first, element.second)
    # the coupled inductors as one 2n-port of admittances: I_a = -I_b = (jwL)^-1 (V_a - V_b)
    count = len(order)
    gamma = numpy.linalg.inv(1j * omega * matrix)
    admittance = numpy.block([[gamma, -gamma], [-gamma, gamma]])
    coupled = skrf.Network(frequency=band, s=skrf.network.y2s(admittance[None], z0=z0), z0=z0, name="coupled")
    for position, index in enumerate(order):
        join(ends[index][0], coupled, position)
        join(ends[index][1], coupled, position + count)
    for node in ("pt", "st"):
        if node in connections:
            join(node, skrf.circuit.Circuit.Open(band, f"open_{node}", z0=z0), 0)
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
                          *functions(), spice(model).rstrip(),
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




def write(entries, path, frequency=28e9, sheet_factor=1.0, coupling_offset=0.0, sections=8,
          source="design/doherty28.toml"):
    """Every transformer's subcircuit in one file, for [spice] include. Nothing is written if any
    model fails."""
    text = [f"* Transformer models generated by 'python3 -m doherty transformers' from {source}; do not edit.",
            f"* Design frequency {frequency / 1e9:g} GHz, {sections} sections a winding; sheet resistance "
            f"x{sheet_factor:g}, k offset {coupling_offset:+g}.", *functions()]
    for entry in entries.values():
        model = Model(entry.geometry, sheet_factor, coupling_offset, frequency, sections)
        text.append(spice(model))
        if entry.geometry.primary_tap:
            text.append(spice_winding(model, "primary"))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


def table(entries, frequency=28e9, sheet_factor=1.0, coupling_offset=0.0):
    """L, R and Q of each winding at 27 and 125 C against the targets, R in transformer operation and
    alone."""
    rows = [f"{'name':11} {'winding':9} {'L pH':>7} {'target':>7} {'R 27C':>7} {'R 125C':>7} {'alone':>7} "
            f"{'Q 27C':>6} {'Q 125C':>6} {'k':>6} {'target':>6} {'C sub fF':>8} {'C w fF':>7}"]
    for name, entry in entries.items():
        model = Model(entry.geometry, sheet_factor, coupling_offset, frequency)
        for side, wanted in (("primary", entry.target.lp), ("secondary", entry.target.ls)):
            rows.append(f"{name:11} {side:9} {model.inductance(side) * 1e12:7.1f} {wanted * 1e12:7.1f} "
                        f"{model.resistance(side, frequency, 27):7.3f} {model.resistance(side, frequency, 125):7.3f} "
                        f"{model.resistance(side, frequency, 27, alone=True):7.3f} "
                        f"{model.quality(side, frequency, 27):6.1f} {model.quality(side, frequency, 125):6.1f} "
                        f"{model.k:6.3f} {entry.target.k:6.3f} {model.substrate_capacitance(side) * 1e15:8.1f} "
                        f"{model.winding_capacitance * 1e15:7.1f}")
    return "\n".join(rows)


# SIZING
SIZE_MISS = 0.05            # largest miss of Lp or Ls that sizing returns
# the search runs on a coarse model (few filaments and cells), then the chosen geometry is taken again
# with the full one
COARSE = {"filaments": (3, 1), "cells": (12, 4)}


@dataclass(frozen=True)
class Sized:
    geometry: "Geometry"
    lp: float
    ls: float
    k: float
    qp: float
    qs: float
    error: float            # largest relative miss of Lp, Ls and k


def size(name, lp, ls, k, frequency=28e9, temperature=NOMINAL_C, primary_tap=False, secondary_tap=False,
         lead=10.0, tap_lead=15.0):
    """A geometry for the wanted Lp and Ls in H at the design frequency and k. For each arrangement and
    each width on a 0.5 um grid, the diameter for Lp by bisection on the 0.01 um grid with the coarse
    model; the one that misses Lp, Ls and k least, then has the highest primary Q, is kept. Its
    diameter is then found again against the full model's inductance."""
    for label, value in (("lp", lp), ("ls", ls)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TransformerError(f"{label} = {value!r} must be an inductance above 0 H")
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not 0 < k < 1:
        raise TransformerError(f"k = {k!r} lies outside (0, 1)")

    def figures(model):
        lp_, ls_ = model.inductance("primary"), model.inductance("secondary")
        return Sized(model.geometry, lp_, ls_, model.k, model.quality("primary", frequency, temperature),
                     model.quality("secondary", frequency, temperature),
                     max(abs(lp_ / lp - 1), abs(ls_ / ls - 1), abs(model.k / k - 1)))

    def diameter_for(built, wanted):
        """The diameter on the grid whose coarse primary inductance meets 'wanted', or None: the closed
        form of the loop is solved for the wanted value less the coarse model's excess over it, three
        times."""
        geometry = built(sum(DIAMETER_UM) / 2)
        metal = METALS[geometry.kind.primary]

        def form(diameter):
            return loop_inductance(diameter * 1e-6, geometry.width * 1e-6, metal.thickness)

        excess, diameter = 0.0, None
        for _ in range(3):
            low, high = DIAMETER_UM
            if not form(low) + excess <= wanted <= form(high) + excess:
                return None
            while high - low > GRID_UM:
                middle = (low + high) / 2
                low, high = (middle, high) if form(middle) + excess < wanted else (low, middle)
            diameter = built(high).diameter
            try:
                excess = Model(built(diameter), frequency=frequency, **COARSE).inductance("primary") - form(diameter)
            except TransformerError:
                return None
        return diameter

    best = None
    for arrangement, kind in ARRANGEMENTS.items():
        spacing = max(METALS[kind.primary].min_space, METALS[kind.secondary].min_space)
        for width in numpy.arange(kind.widths[0], kind.widths[1] + 1e-9, 0.5):
            def built(diameter, width=float(width), arrangement=arrangement, spacing=spacing):
                return Geometry(name, arrangement, 1, round(diameter / (2 * GRID_UM)) * 2 * GRID_UM, width,
                                spacing, lead, tap_lead, primary_tap, secondary_tap)

            diameter = diameter_for(built, lp)
            if diameter is None:
                continue
            try:
                found = figures(Model(built(diameter), frequency=frequency, **COARSE))
            except TransformerError:
                continue
            if max(abs(found.lp / lp - 1), abs(found.ls / ls - 1)) > SIZE_MISS:
                continue
            if best is None or (round(found.error, 3), -found.qp) < (round(best[0].error, 3), -best[0].qp):
                best = (found, built)
    if best is None:
        raise TransformerError(f"no drawable one-turn geometry comes within {100 * SIZE_MISS:g} % of "
                               f"Lp = {lp * 1e12:.1f} pH and Ls = {ls * 1e12:.1f} pH")
    coarse, built = best
    try:
        full = Model(coarse.geometry, frequency=frequency)
        ratio = full.inductance("primary") / Model(coarse.geometry, frequency=frequency, **COARSE).inductance("primary")
        diameter = diameter_for(built, lp / ratio)
        chosen = figures(Model(built(diameter), frequency=frequency)) if diameter is not None else None
    except TransformerError:
        chosen = None
    if chosen is None or max(abs(chosen.lp / lp - 1), abs(chosen.ls / ls - 1)) > SIZE_MISS:
        raise TransformerError(f"no drawable one-turn geometry comes within {100 * SIZE_MISS:g} % of "
                               f"Lp = {lp * 1e12:.1f} pH and Ls = {ls * 1e12:.1f} pH")
    return chosen
