import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

import klayout.db as db  # noqa: E402

from doherty import transformer  # noqa: E402

LAYERS = {
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}
TEXT_DATATYPE = 25
DBU = 0.001
GRID = 5                    # nm
BELOW = {"TopMetal2": "TopMetal1"}

# TopVia2 size, space and enclosure by both metals, as the model counts them
VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = (round(value * 1000) for value in transformer.TOP_VIA_UM)

ROOT2 = math.sqrt(2)


class LayoutError(RuntimeError):
    pass


def nm(microns):
    """A length in um as whole nm on the 5 nm grid, or an error if it is off the grid."""
    value = round(microns * 1000)
    if value % GRID:
        raise LayoutError(f"{microns} um is off the {GRID} nm grid")
    return value


def half_down(length):
    """The grid point at or below half a length in nm."""
    return (length // 2) // GRID * GRID


def grid_down(value):
    return math.floor(value / GRID) * GRID


def grid_up(value):
    return math.ceil(value / GRID) * GRID


def span(length):
    """Low and high ends of a length centred on 0. A length that is an odd multiple of the grid leaves
    its extra 5 nm on the high side."""
    low = -half_down(length)
    return low, low + length


# OCTAGONS

class Octagon:
    """A regular octagon with flats facing +x, -x, +y and -y, of flat-to-flat diameter in nm.

    Where half the diameter is off the grid the +x and +y flats take the extra 5 nm, so every vertex
    stays on the grid and the drawn diameter is exact, with the centre 2.5 nm off the origin. The
    diagonal flats stay at exactly 45 degrees, rounded outwards (outward = True) or inwards.
    """

    def __init__(self, diameter, outward):
        self.low, self.high = span(diameter)
        centre = (self.low + self.high) / 2
        reach = diameter / 2 * ROOT2
        rounded = grid_up if outward else grid_down
        self.corner = {}
        for sx in (1, -1):
            for sy in (1, -1):
                self.corner[sx, sy] = rounded(reach + (sx + sy) * centre)

    def flat(self, sign):
        return self.high if sign > 0 else self.low

    def polygon(self):
        points = []
        for sx, sy in ((1, 1), (-1, 1), (-1, -1), (1, -1)):
            x, y, reach = self.flat(sx), self.flat(sy), self.corner[sx, sy]
            along_x = db.Point(x, sy * (reach - sx * x))
            along_y = db.Point(sx * (reach - sy * y), y)
            points += [along_x, along_y] if sx * sy > 0 else [along_y, along_x]
        return db.Polygon(points)


def ring(diameter, width):
    """One closed octagonal ring. Its outer diagonals are rounded inwards and its inner ones outwards,
    so a ring never grows past its drawn diameter and rings drawn one inside the other keep their
    spacing."""
    outer = Octagon(diameter, outward=False)
    inner = Octagon(diameter - 2 * width, outward=True)
    return db.Region(outer.polygon()) - db.Region(inner.polygon()), outer


def box(x0, y0, x1, y1):
    return db.Region(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vias(x0, y0, x1, y1):
    """TopVia2 cuts filling a box, enclosed by it on every side."""
    cuts = db.Region()
    pitch = VIA_SIZE + VIA_SPACE
    starts = []
    for low, high in ((x0, x1), (y0, y1)):
        room = high - low - 2 * VIA_ENCLOSURE
        if room < VIA_SIZE:
            raise LayoutError(f"no TopVia2 fits in ({x0 / 1000}, {y0 / 1000}, {x1 / 1000}, {y1 / 1000}) um")
        count = (room - VIA_SIZE) // pitch + 1
        spare = room - (count - 1) * pitch - VIA_SIZE
        starts.append([low + VIA_ENCLOSURE + grid_down(spare / 2) + i * pitch for i in range(count)])
    for x in starts[0]:
        for y in starts[1]:
            cuts.insert(db.Box(x, y, x + VIA_SIZE, y + VIA_SIZE))
    return cuts


# COIL

class Coil:
    def __init__(self, geometry):
        self.geometry = geometry
        self.metal = {name: db.Region() for name in LAYERS}
        self.labels = []
        self.width = nm(geometry.width)
        self.spacing = nm(geometry.spacing)
        _, primary_diameter, _ = geometry.winding("primary")
        self.outer = Octagon(nm(primary_diameter), outward=False)

    def label(self, metal, text, x, y):
        self.labels.append((metal, text, x, y))

    def winding(self, side):
        """One winding with its leads and tap. The primary opens on +x and the secondary on -x.

        The secondary of an interleaved coil lies inside the primary on the same metal, so its leads
        and tap drop through TopVia2 at the ring and run out on the metal below.
        """
        metal, diameter, tapped = self.geometry.winding(side)
        width, spacing = self.width, self.spacing
        shape, octagon = ring(nm(diameter), width)
        inner = nm(diameter) < nm(self.geometry.diameter)
        lead_metal = metal
        if inner:
            if metal not in BELOW:
                raise LayoutError(f"no metal under {metal} for the leads of the inner winding")
            lead_metal = BELOW[metal]
        sign = 1 if side == "primary" else -1
        names = ("P1", "P2", "PT") if side == "primary" else ("S2", "S1", "ST")

        # opening
        edge = octagon.flat(sign)
        gap_low, gap_high = span(spacing)
        shape -= box(edge, gap_low, edge - sign * width, gap_high)
        self.metal[metal] += shape

        # leads, upper one first
        end = self.outer.flat(sign) + sign * nm(self.geometry.lead)
        for name, (low, high) in zip(names, ((gap_high, gap_high + width), (gap_low - width, gap_low))):
            self.lead(metal, lead_metal, edge, end, low, high, sign, name)

        # tap, on the flat opposite the opening
        if tapped:
            edge = octagon.flat(-sign)
            end = self.outer.flat(-sign) - sign * nm(self.geometry.tap_lead)
            low, high = span(width)
            self.lead(metal, lead_metal, edge, end, low, high, -sign, names[2])

    def lead(self, metal, lead_metal, edge, end, low, high, sign, name):
        """A lead from the flat at x = edge out to x = end. A lead on another metal starts under the
        ring, where the cuts are."""
        start = edge - sign * self.width
        self.metal[lead_metal] += box(start, low, end, high)
        if lead_metal != metal:
            self.metal["TopVia2"] += vias(min(start, edge), low, max(start, edge), high)
        self.label(lead_metal, name, end - sign * self.width // 2 // GRID * GRID, (low + high) // 2 // GRID * GRID)

    def draw(self):
        for side in ("primary", "secondary"):
            self.winding(side)
        coil = self.metal["TopMetal1"] + self.metal["TopMetal2"]
        self.metal["IND"] = db.Region(coil.bbox())
        return self

    def write(self, path):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(self.geometry.name)
        for name, (number, datatype) in LAYERS.items():
            top.shapes(layout.layer(number, datatype)).insert(self.metal[name].merged())
        for metal, text, x, y in self.labels:
            number, _ = LAYERS[metal]
            top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.Text(text, db.Trans(x, y)))
        layout.write(path)


def main():
    arguments = globals()
    design = arguments.get("design", str(transformer.DEFAULT_PATH))
    name = arguments.get("name", "")
    output = arguments.get("output") or f"build/gds/{name}.gds"
    partial = output + ".partial.gds"
    try:
        entries = transformer.load(design)
        if name not in entries:
            raise LayoutError(f"{design} has no transformer {name!r}; it has {', '.join(entries)}")
        coil = Coil(entries[name].geometry).draw()
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        coil.write(partial)
        os.replace(partial, output)
    except Exception as error:  # noqa: BLE001, every failure must leave no partial GDS
        sys.stderr.write(f"transformer layout: {error}\n")
        if os.path.exists(partial):
            os.remove(partial)
        sys.exit(1)
    print(f"wrote {output}")


main()
