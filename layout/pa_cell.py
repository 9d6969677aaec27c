import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

from doherty import design as design_file  # noqa: E402
from sg13g2 import MIN_SPACE, WIDE_SPACE, Canvas, via_stack  # noqa: E402

DEVICE_GAP = 0.5            # between npn13G2 outlines
ROW_PITCH = 11.2            # between the emitter lines of neighbouring rows
STRIPE_PITCH = 1.85         # npn13G2 emitter pitch
STRAP_HALF = 0.25           # half width of the M3 straps between levels
PAD_HALF = 0.31             # half width of the via pads on the bars
RING_WIDTH = 1.0
RING_MARGIN = 2.5
TRACK_WIDTH = 1.0
TRACK_PITCH = 1.8
BAND_IN = 2.0               # height of each input band
BAND_BASE = 1.2             # height of each upper-base band
BAND_OUT = 2.5              # height of each output band
BAND_SPACE = 2.0            # between the P and N bands of one bus, against their fringe coupling
RISER_STEP = 4              # a riser at every fourth gap between emitter stripes
OUT_RISER_HALF = 0.5
VERTICAL_OFFSET = 2.5       # upper-base verticals either side of the centre
PAD = 1.64                  # TopMetal1 pads and risers of the upper bases
PAD_RISE = 0.4              # pad above its row's emitter line, clear of the next row's bands
FEED_GAP = 0.6              # feed resistors either side of the centre
LINE_PITCH = 1.4            # between the VCAS lines up the centre
LINE_HALF = 0.5
CAP_GAP = 2.0               # least gap between the two capacitors of a level
CAP_RISE = 3.0              # output bands to the capacitor row
PAIR_GAP = 1.0              # between the bottom plates of neighbouring capacitor pairs
HALVES = ("P", "N")
GRID = 0.005
NPN_PIN = 0.4               # width of each pin of a loop npn13G2
NPN_PIN_GAP = 0.3
LINE_GAP = 0.3              # between the source and drain lines of a wide MOS
RAIL_GAP = 3.0              # capacitor row to the rail source's channel
BUS_METAL = {"P": "Metal4", "N": "Metal5"}


class LayoutError(RuntimeError):
    pass


# NPN13G2 PINS

def npn_pins(canvas, cell):
    """Collector bar, base bar and emitter bar of an npn13G2 PCell, in its own coordinates."""
    metal1 = canvas.shapes_of(cell, "Metal1")
    metal2 = canvas.shapes_of(cell, "Metal2")
    collector = max(metal1, key=lambda box: box.center().y)
    base = min(metal1, key=lambda box: box.center().y)
    emitter = max(metal2, key=lambda box: box.width())
    return collector, base, emitter


class Npn:
    def __init__(self, canvas, nx, x, y):
        self.cell = canvas.pcell("npn13G2", {"Nx": nx})
        self.nx = nx
        self.x = x
        self.y = y
        canvas.place(self.cell, x, y)
        collector, base, emitter = npn_pins(canvas, self.cell)
        self.collector = collector.moved(x, y)
        self.base = base.moved(x, y)
        self.emitter = emitter.moved(x, y)
        outline = self.cell.dbbox()
        self.outline = outline.moved(x, y)

    def stripes(self):
        return [self.x + STRIPE_PITCH * i for i in range(self.nx)]

    @staticmethod
    def width(canvas, nx):
        return canvas.pcell("npn13G2", {"Nx": nx}).dbbox().width()

    @staticmethod
    def left(canvas, nx):
        return -canvas.pcell("npn13G2", {"Nx": nx}).dbbox().left


def strip(canvas, layer, devices, bar):
    """One piece of metal along a bar of several devices."""
    first = getattr(devices[0], bar)
    last = getattr(devices[-1], bar)
    return canvas.box(layer, first.left, first.bottom, last.right, first.top)


def between_stripes(device):
    """x of the gaps between the emitter stripes of one device."""
    stripes = device.stripes()
    return [(a + b) / 2 for a, b in zip(stripes, stripes[1:])]


def bar_stack(canvas, device, bar, top_metal):
    box = getattr(device, bar)
    for x in between_stripes(device):
        via_stack(canvas, "Metal1", top_metal, x - PAD_HALF, box.bottom, x + PAD_HALF, box.top, thin=True)


def risers(canvas, metal, device, bar, to_y, half_width):
    """A strip of metal along one bar of a device, with narrow risers from it to a band at to_y.

    The risers are few and narrow because they cross the other half's band.
    """
    box = getattr(device, bar)
    canvas.box(metal, box.left, box.bottom, box.right, box.top)
    for x in between_stripes(device)[::RISER_STEP]:
        canvas.box(metal, x - half_width, box.center().y, x + half_width, to_y)


def ground_dummy(canvas, dummy):
    """Tie every terminal of a dummy together on Metal2."""
    left = max(dummy.base.left, dummy.collector.left)
    right = min(dummy.base.right, dummy.collector.right)
    canvas.box("Metal2", left, dummy.base.bottom, right, dummy.collector.top)
    for bar in (dummy.base, dummy.collector):
        via_stack(canvas, "Metal1", "Metal2", left, bar.bottom, right, bar.top, thin=True)
    return left, right


# LOOP DEVICES

class Pin:
    def __init__(self, net, x0, x1, y, bottom="Metal2", height=0.3):
        self.net = net
        self.x0 = x0
        self.x1 = x1
        self.y = y                  # where the access line starts
        self.bottom = bottom        # metal under the start
        self.height = height        # of its first via


class Mos:
    """An SG13_dev MOS with its source comb above, drain comb below and gate contact on the left."""

    def __init__(self, canvas, kind, size, x, y, source, drain, gate, gap=LINE_GAP):
        params = {"w": f"{size.w:g}u", "l": f"{size.l:g}u", "ng": size.ng}
        self.cell = canvas.pcell(kind, params)
        canvas.place(self.cell, x, y)
        finger = size.finger_w
        stripes = sorted({round(box.center().x + x, 3) for box in canvas.shapes_of(self.cell, "Metal1")
                          if abs(box.height() - finger) < 1e-3})
        polys = sorted(canvas.shapes_of(self.cell, "GatPoly"), key=lambda box: box.left)
        if len(stripes) != size.ng + 1 or not polys:
            raise LayoutError(f"{kind} PCell drew {len(stripes)} source and drain stripes for ng = {size.ng}")
        half = 0.145
        top = y + finger
        sources = stripes[0::2]
        drains = stripes[1::2]

        # source comb
        for sx in sources:
            canvas.box("Metal1", sx - half, top - 0.29, sx + half, top)
            via_stack(canvas, "Metal1", "Metal2", sx - half, top - 0.29, sx + half, top)
            canvas.box("Metal2", sx - half, top - 0.29, sx + half, top + 0.9)
        self.source_bar = canvas.box("Metal2", sources[0] - half, top + 0.3, sources[-1] + half, top + 0.9)

        # drain comb
        for dx in drains:
            canvas.box("Metal1", dx - half, y, dx + half, y + 0.29)
            via_stack(canvas, "Metal1", "Metal2", dx - half, y, dx + half, y + 0.29)
            canvas.box("Metal2", dx - half, y - 0.9, dx + half, y + 0.29)
        self.drain_bar = canvas.box("Metal2", drains[0] - half, y - 0.9, drains[-1] + half, y - 0.3)

        # gate bar and contact
        poly_left = polys[0].left + x
        poly_right = polys[-1].right + x
        canvas.box("GatPoly", poly_left - 1.2, y - 0.5, poly_right, y - 0.18)
        contact_x = poly_left - 1.2 + 0.07
        canvas.box("Cont", contact_x, y - 0.42, contact_x + 0.16, y - 0.26)
        canvas.box("Metal1", contact_x - 0.3, y - 0.62, contact_x + 0.16 + 0.05, y - 0.18)
        gate_pad = (contact_x - 0.3, y - 0.62, contact_x + 0.21, y - 0.18)
        via_stack(canvas, "Metal1", "Metal2", *gate_pad)
        canvas.box("Metal2", *gate_pad)

        self.left = contact_x - 0.3
        self.right = stripes[-1] + half
        self.pins = [Pin(gate, gate_pad[0], gate_pad[2], gate_pad[1])]
        if size.ng >= 8:
            # wide device: source and drain each rise over half of the width
            split = (sources[0] + sources[-1]) / 2
            self.pins += [Pin(source, sources[0] - half, split - gap / 2, self.source_bar[1]),
                          Pin(drain, split + gap / 2, drains[-1] + half, self.drain_bar[1])]
        else:
            self.pins += [Pin(source, sources[0] - half, sources[0] + half, self.source_bar[1]),
                          Pin(drain, drains[-1] - half, drains[-1] + half, self.drain_bar[1])]


class Tap:
    """A net that rises from the capacitor row to its track above, on one metal."""

    def __init__(self, net, metal, x0, x1, y):
        self.net = net
        self.metal = metal
        self.x0 = x0
        self.x1 = x1
        self.y = y


class LoopNpn:
    """An npn13G2 whose collector, emitter and base are each brought to Metal3 over their own part of the
    device's width, in that order from the left."""

    def __init__(self, canvas, nx, x, y, collector, base, emitter):
        self.device = Npn(canvas, nx, x, y)
        device = self.device
        width = device.collector.right - device.collector.left
        if width < 3 * NPN_PIN + 2 * NPN_PIN_GAP - 1e-6:
            raise LayoutError(f"npn13G2 Nx = {nx} is too narrow for three pins")
        left, middle, right = device.collector.left, device.x, device.collector.right
        pins = {"C": (left, left + NPN_PIN), "E": (middle - NPN_PIN / 2, middle + NPN_PIN / 2),
                "B": (right - NPN_PIN, right)}

        # collector pad up from its bar, base pad down from its bar
        x0, x1 = pins["C"]
        bar = device.collector
        via_stack(canvas, "Metal1", "Metal2", x0, bar.bottom, x1, bar.top, thin=True)
        canvas.box("Metal2", x0, bar.bottom, x1, bar.top + 0.5)
        collector_y = bar.top + 0.3
        x0, x1 = pins["B"]
        bar = device.base
        via_stack(canvas, "Metal1", "Metal2", x0, bar.bottom, x1, bar.top, thin=True)
        canvas.box("Metal2", x0, bar.bottom - 0.5, x1, bar.top)
        base_y = bar.bottom - 0.4
        emitter_y = device.emitter.center().y - 0.15

        outline = device.outline
        self.left = outline.left
        self.right = outline.right
        self.bottom = outline.bottom
        self.top = outline.top
        self.pins = [Pin(collector, *pins["C"], collector_y - 0.3), Pin(emitter, *pins["E"], emitter_y),
                     Pin(base, *pins["B"], base_y)]


class Rppd:
    """A straight rppd with its upper end reached from above and its lower end through a jog to the right."""

    def __init__(self, canvas, size, x, y, upper, lower, wide_lower=False):
        self.cell = canvas.pcell("rppd", {"w": f"{size.w:g}u", "l": f"{size.l:g}u", "b": 0})
        canvas.place(self.cell, x, y)
        pins = sorted(canvas.shapes_of(self.cell, "Metal1"), key=lambda box: box.center().y)
        low, high = pins[0].moved(x, y), pins[-1].moved(x, y)
        via_stack(canvas, "Metal1", "Metal2", high.left, high.bottom, high.right, high.top)
        canvas.box("Metal2", high.left, high.bottom, high.right, high.top + 0.3)
        via_stack(canvas, "Metal1", "Metal2", low.left, low.bottom, low.right, low.top)
        jog_right = high.right + (1.5 if wide_lower else 0.9)
        canvas.box("Metal2", low.left, low.bottom, jog_right, low.top)
        self.left = x + self.cell.dbbox().left
        self.right = jog_right
        self.bottom = y + self.cell.dbbox().bottom
        self.pins = [Pin(upper, high.left, min(high.right, high.left + 0.6), high.bottom)]
        if wide_lower:
            # Four cuts a level under the head, for a pin whose wiring must add little resistance: Magic
            # counts 9 ohm a cut, and may hang every HBT of the net on this pin.
            pad = (jog_right - 1.0, low.bottom - 1.3, jog_right, low.bottom - 0.3)
            canvas.box("Metal1", low.left, pad[1], jog_right, low.top)
            via_stack(canvas, "Metal1", "Metal3", *pad)
            self.pins.append(Pin(lower, pad[0], pad[2], pad[1], bottom=None, height=1.0))
        else:
            self.pins.append(Pin(lower, jog_right - 0.45, jog_right - 0.05, low.bottom))


class CmimDown:
    """A cap_cmim whose bottom plate reaches down on Metal5 on the left and top plate on the right."""

    def __init__(self, canvas, size, x, y, top_net, bottom_net, tracks):
        self.cell = canvas.pcell("cmim", {"w": f"{size.w:g}u", "l": f"{size.l:g}u"})
        canvas.place(self.cell, x, y)
        w = size.w
        plate = canvas.shapes_of(self.cell, "TopMetal1")[0].moved(x, y)
        landing = (plate.right - 2.0, y - 3.0, plate.right, y - 1.2)
        riser = min(x + 3.0, landing[0] - 0.6)
        canvas.box("Metal5", x - 0.6, y, riser, tracks[bottom_net] - TRACK_WIDTH)
        canvas.box("TopMetal1", landing[0], landing[1], landing[2], plate.bottom + 1.0)
        canvas.box("Metal5", landing[0], tracks[top_net] - TRACK_WIDTH, landing[2], landing[3])
        via_stack(canvas, "Metal5", "TopMetal1", *landing)
        self.left = x - 0.6
        self.right = x + w + 0.6
        self.top = y + self.cell.dbbox().top
        self.plates = [(bottom_net, x - 0.6, riser), (top_net, landing[0], landing[2])]


class Cmim:
    """A cap_cmim whose bottom plate reaches up on Metal5 on the left and top plate on the right."""

    def __init__(self, canvas, size, x, y, top_net, bottom_net, tracks):
        self.cell = canvas.pcell("cmim", {"w": f"{size.w:g}u", "l": f"{size.l:g}u"})
        canvas.place(self.cell, x, y)
        w, l = size.w, size.l
        plate = canvas.shapes_of(self.cell, "TopMetal1")[0].moved(x, y)
        canvas.box("Metal5", x - 0.6, y + l, x + 3.0, tracks[bottom_net])
        landing = (plate.right - 2.0, y + l + 1.2, plate.right, y + l + 3.0)
        canvas.box("TopMetal1", landing[0], plate.top - 1.0, landing[2], landing[3])
        canvas.box("Metal5", landing[0], landing[1], landing[2], tracks[top_net])
        via_stack(canvas, "Metal5", "TopMetal1", *landing)
        self.left = x - 0.6
        self.right = x + w + 0.6
        self.bottom = y + self.cell.dbbox().bottom
        self.plates = [(bottom_net, x - 0.6, x + 3.0), (top_net, landing[0], landing[2])]


# ARRAY PLACEMENT

def place_row(canvas, columns, nx, dummy_nx, centre_width, y):
    """One row of npn13G2 in the given column order, with a dummy at each end.

    P and N columns take devices of Nx = nx, and the R column is left free, centre_width wide.
    """
    row = {"y": y, "P": [], "N": [], "columns": []}
    cursor = 0.0
    for letter in ("D", *columns, "D"):
        if letter == "R":
            row["centre"] = cursor + centre_width / 2
            cursor += centre_width + DEVICE_GAP
            continue
        size = dummy_nx if letter == "D" else nx
        device = Npn(canvas, size, cursor + Npn.left(canvas, size), y)
        if letter == "D":
            row["dummy_right" if "dummy_left" in row else "dummy_left"] = device
        else:
            row[letter].append(device)
            row["columns"].append((letter, device))
        cursor += Npn.width(canvas, size) + DEVICE_GAP
    return row


def span(devices, bar):
    """x extent of one bar over several devices."""
    return (min(getattr(device, bar).left for device in devices),
            max(getattr(device, bar).right for device in devices))


# GENERATOR

def generate(design, name, output):
    cells = {cell.name: cell for cell in design.cells}
    if name not in cells:
        raise LayoutError(f"no power cell named {name!r} in the design file ({' or '.join(cells)})")
    cell = cells[name]
    if cell.nx < 2:
        raise LayoutError(f"{name}.hbt.nx = {cell.nx}: the layout generator needs two stripes or more per device")

    canvas = Canvas(name)
    levels = range(1, cell.stack + 1)

    # Magic extracts no wire resistance into an npn13G2 and hangs every HBT of a net on the terminal of
    # the net's resistor or capacitor whose cell came last. The feed resistors stand beside the devices,
    # so the sense resistors' cell is made first: made after them, it hung the bases 55 ohm of tap
    # wiring away from their capacitors.
    sense = cell.rail_source.sense
    canvas.pcell("rppd", {"w": f"{sense.w:g}u", "l": f"{sense.l:g}u", "b": 0})
    upper_levels = range(2, cell.stack + 1)

    # ARRAY PLACEMENT
    # Every row takes the same column order, so each collector meets its own emitter in the row above.
    centre_width = Npn.width(canvas, cell.reference_nx) + 2 * DEVICE_GAP + 2.0
    rows = [place_row(canvas, cell.columns, cell.nx, cell.dummy_nx, centre_width, (level - 1) * ROW_PITCH)
            for level in levels]
    lower, top_row = rows[0], rows[-1]
    centre = lower["centre"]
    reference = Npn(canvas, cell.reference_nx, centre - STRIPE_PITCH * (cell.reference_nx - 1) / 2, lower["y"])

    # BUS BANDS
    # The halves cross each other along every bus, so the P half runs on Metal4 and the N half on
    # Metal5. The N half's band lies further from the row, and its drops pass over the P band.
    in_top = lower["P"][0].outline.bottom - 0.6
    out_bottom = top_row["P"][0].outline.top + 0.5
    bands = {
        ("IN", "P"): (in_top - BAND_IN, in_top),
        ("IN", "N"): (in_top - 2 * BAND_IN - BAND_SPACE, in_top - BAND_IN - BAND_SPACE),
        ("OUT", "P"): (out_bottom, out_bottom + BAND_OUT),
        ("OUT", "N"): (out_bottom + BAND_OUT + BAND_SPACE, out_bottom + 2 * BAND_OUT + BAND_SPACE),
    }
    for level in upper_levels:
        y = rows[level - 1]["y"]
        bands[f"BASE{level}", "P"] = (y - 4.2, y - 4.2 + BAND_BASE)
        bands[f"BASE{level}", "N"] = (y - 8.2, y - 8.2 + BAND_BASE)
    verticals = {"P": centre - VERTICAL_OFFSET, "N": centre + VERTICAL_OFFSET}
    buses = {}

    # LOWER ROW
    # One emitter strip on Metal2 carries GND across the whole row, dummies and reference included.
    every = [lower["dummy_left"], *(device for _, device in lower["columns"]), reference, lower["dummy_right"]]
    every.sort(key=lambda device: device.x)
    ground_strip = strip(canvas, "Metal2", every, "emitter")
    for half, device in lower["columns"]:
        metal = BUS_METAL[half]
        bar_stack(canvas, device, "base", metal)
        risers(canvas, metal, device, "base", bands["IN", half][0], PAD_HALF)
    # Each band of the input and output buses spans both halves, so that the half in the outer
    # columns carries no more bus than the other.
    x0, x1 = span(lower["P"] + lower["N"], "base")
    for half in HALVES:
        y0, y1 = bands["IN", half]
        buses[f"IN{half}"] = canvas.box(BUS_METAL[half], x0, y0, x1, y1)

    # UPPER ROWS
    # Bases drop between the straps to their band below the row. The top row's collectors rise to
    # the output bands.
    for level in upper_levels:
        row = rows[level - 1]
        base = f"BASE{level}"
        for half, device in row["columns"]:
            metal = BUS_METAL[half]
            bar_stack(canvas, device, "base", metal)
            risers(canvas, metal, device, "base", bands[base, half][0], PAD_HALF)
        for half in HALVES:
            x0, x1 = span(row[half], "base")
            x0, x1 = min(x0, verticals[half] - 0.75), max(x1, verticals[half] + 0.75)
            buses[f"{base}{half}"] = canvas.box(BUS_METAL[half], x0, bands[base, half][0], x1, bands[base, half][1])
    for half, device in top_row["columns"]:
        metal = BUS_METAL[half]
        bar_stack(canvas, device, "collector", metal)
        risers(canvas, metal, device, "collector", bands["OUT", half][1], OUT_RISER_HALF)
    x0, x1 = span(top_row["P"] + top_row["N"], "collector")
    for half in HALVES:
        buses[f"OUT{half}"] = canvas.box(BUS_METAL[half], x0, bands["OUT", half][0], x1, bands["OUT", half][1])

    # DUMMIES
    # One Metal3 strap per side joins the dummies of every row to the ground strip.
    for side in ("dummy_left", "dummy_right"):
        low_left, low_right = ground_dummy(canvas, lower[side])
        for row in rows[1:]:
            ground_dummy(canvas, row[side])
        middle = (low_left + low_right) / 2
        strap = (middle - 0.6, lower[side].base.bottom, middle + 0.6, top_row[side].collector.top)
        canvas.box("Metal3", *strap)
        for row in rows:
            dummy = row[side]
            via_stack(canvas, "Metal2", "Metal3", strap[0], dummy.emitter.bottom, strap[2], dummy.emitter.top)

    # STRAPS BETWEEN LEVELS
    # One Metal3 strap over each emitter stripe joins a collector to the emitter above it.
    for below, above in zip(rows, rows[1:]):
        for (_, low), (_, high) in zip(below["columns"], above["columns"]):
            for x in low.stripes():
                canvas.box("Metal3", x - STRAP_HALF, low.collector.bottom, x + STRAP_HALF, high.emitter.top)
                via_stack(canvas, "Metal1", "Metal3", x - STRAP_HALF, low.collector.bottom,
                          x + STRAP_HALF, low.collector.top)
                via_stack(canvas, "Metal2", "Metal3", x - STRAP_HALF, high.emitter.bottom + 0.1,
                          x + STRAP_HALF, high.emitter.top - 0.1)

    # CASCODE BASES
    cap_top, taps = cascode_bases(canvas, cell, rows, centre, bands, verticals)

    # UPPER-BASE SOURCE
    rail_top, rail_right, rail_tracks, rail_spans, vcas_pin = rail_source(
        canvas, cell, taps, cap_top, lower["dummy_left"].outline.left)

    # REFERENCE DIODE
    ref_x = (reference.x - PAD_HALF, reference.x + PAD_HALF)
    via_stack(canvas, "Metal1", "Metal3", ref_x[0], reference.collector.bottom, ref_x[1], reference.collector.top, thin=True)
    via_stack(canvas, "Metal1", "Metal3", ref_x[0], reference.base.bottom, ref_x[1], reference.base.top, thin=True)

    # LOOP ROW AND CHANNEL
    nets = ["GND", "VDD", "VBIAS", "VREF", "GATE", "MIRROR", "TAIL"]
    if cell.offset:
        nets.append("FB")
    channel_top = bands["IN", "N"][0] - 1.2
    tracks = {net: channel_top - index * TRACK_PITCH for index, net in enumerate(nets)}
    loop_top = tracks[nets[-1]] - TRACK_WIDTH - 2.0
    canvas.box("Metal3", ref_x[0], tracks["VREF"] - TRACK_WIDTH, ref_x[1], reference.collector.top)
    pins = [Pin("VREF", ref_x[0], ref_x[1], tracks["VREF"] - TRACK_WIDTH, bottom=None)]

    # the class-C loop compares the reference with FB, one offset above VBIAS
    feedback = "FB" if cell.offset else "VBIAS"
    devices = []
    x = centre + 4.0
    nmos_height = cell.pair.finger_w
    for net_drain, net_gate in (("GATE", "VREF"), ("MIRROR", feedback)):
        device = Mos(canvas, "nmos", cell.pair, x + 1.2, loop_top - nmos_height - 1.0, "TAIL", net_drain, net_gate)
        devices.append(device)
        x = device.right + 2.0

    # ptap beside the pair
    tap = well_tap(canvas, (x, loop_top - nmos_height - 1.0, x + 1.0, loop_top - 1.0), substrate=True)
    pins.append(Pin("GND", tap[0] + 0.2, tap[2] - 0.2, tap[1]))
    x = tap[2] + 3.0

    # PMOS group in one NWell, with an ntap before and after each device
    well_left = x

    def ntap_at(x):
        ntap = well_tap(canvas, (x + 0.6, loop_top - 6.0, x + 1.6, loop_top - 1.0), substrate=False)
        pins.append(Pin("VDD", ntap[0] + 0.2, ntap[2] - 0.2, ntap[1]))
        return ntap

    ntap = ntap_at(x)
    x = ntap[2] + 1.5
    for name, size, net_drain, net_gate in (("MLD", cell.mirror, "MIRROR", "MIRROR"),
                                            ("MLO", cell.mirror, "GATE", "MIRROR"),
                                            ("MPASS", cell.pass_device, "VBIAS", "GATE")):
        # The pass device's source and drain lines are over 10 um wide and run side by side for over
        # 10 um to their tracks, so they keep the wide-line space (Mn.f).
        gap = WIDE_SPACE if name == "MPASS" else LINE_GAP
        device = Mos(canvas, "pmos", size, x + 1.2, loop_top - size.finger_w - 1.0, "VDD", net_drain, net_gate, gap)
        devices.append(device)
        if name == "MPASS":
            pass_device = device
        x = ntap_at(device.right + 1.0)[2] + 1.5
    well_right = x - 0.5
    well_bottom = loop_top - max(cell.mirror.finger_w, cell.pass_device.finger_w) - 1.0 - 1.6
    canvas.box("NWell", well_left, min(well_bottom, ntap[1] - 0.6), well_right, loop_top + 0.2)
    x += 2.0

    resistors = [(cell.reference_resistor, "VDD", "VREF"), (cell.tail, "TAIL", "GND"), (cell.bleed, "VBIAS", "GND")]
    if cell.offset:
        resistors += [(cell.offset.top, "VDD", "FB"), (cell.offset.resistor, "FB", "VBIAS")]
    loop_bottom = loop_top
    for size, upper_net, lower_net in resistors:
        resistor = Rppd(canvas, size, x + 0.5, loop_top - size.l - 1.0, upper_net, lower_net)
        devices.append(resistor)
        loop_bottom = min(loop_bottom, resistor.bottom)
        x = resistor.right + 2.5

    for device in devices:
        pins += device.pins

    # bypass capacitors left of the centre
    caps = []
    cap_x = centre - 6.0
    for size, top_net, bottom_net in ((cell.bypass, "VBIAS", "GND"), (cell.supply_bypass, "VDD", "GND"),
                                      (cell.compensation, "GATE", "VBIAS")):
        cap_x -= size.w + 1.2
        capacitor = Cmim(canvas, size, cap_x, loop_top - 4.0 - size.l, top_net, bottom_net, tracks)
        caps.append(capacitor)
        loop_bottom = min(loop_bottom, capacitor.bottom)
        cap_x -= 4.0

    # ACCESS LINES
    # Each pin rises on Metal3 to its net's Metal4 track.
    spans = {}
    access_lines(canvas, pins, caps, tracks, spans)

    # RING AND GROUND
    left = min(lower["dummy_left"].outline.left, min(c.left for c in caps)) - RING_MARGIN
    right = max(lower["dummy_right"].outline.right, x, rail_right) + RING_MARGIN
    bottom = loop_bottom - RING_MARGIN
    top = rail_top + RING_MARGIN
    ring = ring_around(canvas, left, bottom, right, top)
    spans["GND"] = (left - RING_WIDTH, right + RING_WIDTH)
    for net, (x0, x1) in spans.items():
        canvas.box("Metal4", x0, tracks[net] - TRACK_WIDTH, x1, tracks[net])
    rail_spans["GND"] = spans["GND"]
    for net, (x0, x1) in rail_spans.items():
        canvas.box("Metal4", x0, rail_tracks[net] - TRACK_WIDTH, x1, rail_tracks[net])
    for side in (ring["left"], ring["right"]):
        via_stack(canvas, "Metal1", "Metal4", side[0], tracks["GND"] - TRACK_WIDTH, side[2], tracks["GND"])
        via_stack(canvas, "Metal1", "Metal4", side[0], rail_tracks["GND"] - TRACK_WIDTH, side[2], rail_tracks["GND"])
        via_stack(canvas, "Metal1", "Metal2", side[0], ground_strip[1], side[2], ground_strip[3])
    canvas.box("Metal2", left - RING_WIDTH, ground_strip[1], ground_strip[0] + 0.1, ground_strip[3])
    canvas.box("Metal2", ground_strip[2] - 0.1, ground_strip[1], right + RING_WIDTH, ground_strip[3])

    # PORT LABELS
    for half in HALVES:
        for port in (f"IN{half}", f"OUT{half}"):
            box = buses[port]
            canvas.label(BUS_METAL[half], port, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    # VBIAS and VDD are taken out at the pass device, so that its current never runs along a track
    # and the feedback gate, further along the VBIAS track, sees the port's own voltage
    for pin in pass_device.pins:
        if pin.net in ("VBIAS", "VDD"):
            canvas.label("Metal4", pin.net, (pin.x0 + pin.x1) / 2, tracks[pin.net] - TRACK_WIDTH / 2)
    canvas.label("Metal4", "VCAS", (vcas_pin.x0 + vcas_pin.x1) / 2, rail_tracks["VCAS"] - TRACK_WIDTH / 2)
    canvas.label("Metal1", "GND", left - RING_WIDTH / 2, (bottom + top) / 2)


    canvas.write(output)
    return canvas


def rail_source(canvas, cell, taps, bottom, x_start):
    """The upper-base source above the capacitor row: a channel of Metal4 tracks just above the row, the
    devices above the channel with their pins dropping to it on Metal3, and the capacitors above the
    devices with their plates dropping to it on Metal5. Returns the top, the right end, the tracks and
    the VCAS pin of the first pass device."""
    source = cell.rail_source
    levels = range(2, cell.stack + 1)
    # The bases' tracks lie lowest, so that no capacitor's plate on Metal5 comes down past their pads.
    nets = [tap.net for tap in taps if tap.metal == "TopMetal1"] + [tap.net for tap in taps if tap.metal == "Metal5"]
    nets += ["VCAS", "REF"]
    for level in levels:
        nets += [f"{net}{level}" for net in ("SENSE", "GATE", "MIRROR", "TAIL")]
    nets = list(dict.fromkeys(nets + ["GND"]))
    tracks = {net: bottom + RAIL_GAP + TRACK_WIDTH + index * TRACK_PITCH for index, net in enumerate(nets)}
    channel_top = max(tracks.values())
    row = channel_top + 3.0
    pins = []

    # bases and rails up from the capacitor row
    spans = {}
    for tap in taps:
        track = tracks[tap.net]
        if tap.metal == "TopMetal1":
            # TopVia1 needs the whole TopMetal1 width, so the landing reaches past the track on Metal4
            landing = (tap.x0, track - TRACK_WIDTH - 0.32, tap.x1, track + 0.32)
            canvas.box(tap.metal, tap.x0, tap.y, tap.x1, landing[3])
            canvas.box("Metal4", *landing)
            via_stack(canvas, "Metal4", "TopMetal1", *landing)
        else:
            canvas.box(tap.metal, tap.x0, tap.y, tap.x1, track)
            via_stack(canvas, "Metal4", tap.metal, tap.x0, track - TRACK_WIDTH, tap.x1, track)
        spans[tap.net] = (min(spans.get(tap.net, (tap.x0, tap.x1))[0], tap.x0), max(spans.get(tap.net, (tap.x0, tap.x1))[1], tap.x1))

    # DEVICES
    # Each base's sense resistor stands over the base's own tap, or as near it as the one before allows,
    # so that no base carries a long track.
    devices = []
    top = row
    sensed = []
    for tap in sorted((tap for tap in taps if tap.net.startswith("BASE")), key=lambda tap: tap.x0):
        level = int(tap.net[4])
        x = max(tap.x0, sensed[-1][1] + 2.5) if sensed else tap.x0
        resistor = Rppd(canvas, source.sense, x, row + 1.81, f"SENSE{level}", tap.net, wide_lower=True)
        devices.append(resistor)
        sensed.append((resistor.left, resistor.right))
        top = max(top, row + 1.81 + source.sense.l + 0.61)

    x = x_start
    resistors = [(source.reference_top, "VCAS", "REF"), (source.reference_bottom, "REF", "GND")]
    for level in levels:
        if source.ground(level) is not None:
            resistors.append((source.ground(level), f"SENSE{level}", "GND"))
        resistors += [(source.tail, f"TAIL{level}", "GND"), (source.bleed(level), f"VCAS{level}", "GND")]
    for size, upper_net, lower_net in resistors:
        resistor = Rppd(canvas, size, x + 0.5, row + 0.61, upper_net, lower_net)
        devices.append(resistor)
        top = max(top, row + 0.61 + size.l + 0.61)
        x = resistor.right + 2.5

    # npn13G2 pairs, on a ptap
    for level in levels:
        for collector, base in ((f"MIRROR{level}", f"SENSE{level}"), (f"GATE{level}", "REF")):
            left = Npn.left(canvas, source.pair_nx)
            device = LoopNpn(canvas, source.pair_nx, x + left, row + 3.4, collector, base, f"TAIL{level}")
            devices.append(device)
            top = max(top, device.top)
            x = device.right + 1.0
    tap = well_tap(canvas, (x, row, x + 1.0, row + 4.0), substrate=True)
    pins.append(Pin("GND", tap[0] + 0.2, tap[2] - 0.2, tap[1]))
    x = tap[2] + 3.0
    if x > sensed[0][0] - 2.5:
        raise LayoutError("the rail source's resistors and pairs reach the sense resistors over the taps")
    x = sensed[-1][1] + 3.0

    # PMOS in one NWell on VCAS, an ntap before and after each device
    well_left = x
    mos_y = row + 1.6

    def ntap_at(x):
        ntap = well_tap(canvas, (x + 0.6, mos_y, x + 1.6, mos_y + 4.0), substrate=False)
        pins.append(Pin("VCAS", ntap[0] + 0.2, ntap[2] - 0.2, ntap[1]))
        return ntap

    x = ntap_at(x)[2] + 1.5
    passes = []
    mos_top = mos_y + 4.0
    for level in levels:
        for size, drain, gate in ((source.mirror, f"MIRROR{level}", f"MIRROR{level}"),
                                  (source.mirror, f"GATE{level}", f"MIRROR{level}"),
                                  (source.pass_device(level), f"VCAS{level}", f"GATE{level}")):
            device = Mos(canvas, "pmos", size, x + 1.2, mos_y + 1.0, "VCAS", drain, gate)
            devices.append(device)
            if drain == f"VCAS{level}":
                passes.append(device)
            mos_top = max(mos_top, mos_y + 1.0 + size.finger_w + 1.0)
            x = ntap_at(device.right + 1.0)[2] + 1.5
    top = max(top, mos_top)
    canvas.box("NWell", well_left, mos_y - 1.2, x - 0.5, mos_top + 0.4)
    x += 2.0
    for device in devices:
        pins += device.pins

    # CAPACITORS
    caps = []
    cap_y = top + 4.0
    capacitors = [(source.supply_bypass, "VCAS", "GND"), (source.reference_cap, "REF", "GND")]
    for level in levels:
        capacitors += [(source.compensation, f"GATE{level}", f"VCAS{level}"), (source.bypass, f"VCAS{level}", "GND"),
                       (source.sense_cap, f"SENSE{level}", "GND")]
    cap_x = x_start
    for size, top_net, bottom_net in capacitors:
        capacitor = CmimDown(canvas, size, cap_x + 0.6, cap_y, top_net, bottom_net, tracks)
        caps.append(capacitor)
        top = max(top, capacitor.top)
        cap_x = capacitor.right + 2.5
    right = max(x, cap_x)

    # ACCESS LINES
    # Each pin drops on Metal3 to its net's Metal4 track.
    access_lines(canvas, pins, caps, tracks, spans)
    vcas_pin = next(pin for pin in passes[0].pins if pin.net == "VCAS")
    return top, right, tracks, spans, vcas_pin


def access_lines(canvas, pins, caps, tracks, spans):
    """Each pin on Metal3 to its net's Metal4 track, above or below it, and each capacitor plate on Metal5;
    spans gathers the extent of every net's track."""
    for pin in pins:
        track = tracks[pin.net]
        if pin.bottom == "Metal2":
            via_stack(canvas, "Metal2", "Metal3", pin.x0, pin.y, pin.x1, pin.y + pin.height, thin=True)
        end = track if track > pin.y else track - TRACK_WIDTH
        canvas.box("Metal3", pin.x0, min(pin.y, end), pin.x1, max(pin.y + pin.height, end))
        via_stack(canvas, "Metal3", "Metal4", pin.x0, track - TRACK_WIDTH, pin.x1, track, thin=True)
        low, high = spans.get(pin.net, (pin.x0, pin.x1))
        spans[pin.net] = (min(low, pin.x0), max(high, pin.x1))
    for capacitor in caps:
        for net, x0, x1 in capacitor.plates:
            via_stack(canvas, "Metal4", "Metal5", x0, tracks[net] - TRACK_WIDTH, x1, tracks[net])
            low, high = spans.get(net, (x0, x1))
            spans[net] = (min(low, x0), max(high, x1))


def cascode_bases(canvas, cell, rows, centre, bands, verticals):
    """Feed resistors and split capacitors of every upper level; returns the top of the capacitor row and the
    taps of the bases and rails for the rail source above it.

    Each base rises on its own metal to a pad in the centre of its row, then on TopMetal1 over the
    rows and bands above to its capacitor.
    """
    upper_levels = range(2, cell.stack + 1)
    feed = cell.cascode_feed
    space = MIN_SPACE["TopMetal1"] + 0.2
    lines = {level: centre + (level - (cell.stack + 2) / 2) * LINE_PITCH for level in upper_levels}
    cap_bottom = bands["OUT", "N"][1] + CAP_RISE
    bar = (cap_bottom - 2.4, cap_bottom - 1.4)          # Metal4 joint of the outer pair of a stack of 3

    # CAPACITOR PAIRS
    # The pairs sit side by side above the output bands, the top level's innermost, and a lower
    # level's riser passes outside the pairs inside its own.
    pairs = {}
    inner = CAP_GAP / 2
    for level in reversed(upper_levels):
        size = cell.cascode_cap(level)
        capacitor = canvas.pcell("cmim", {"w": f"{size.w:g}u", "l": f"{size.l:g}u"})
        plate = canvas.shapes_of(capacitor, "TopMetal1")[0]
        outline = capacitor.dbbox()
        if level == cell.stack:
            riser = VERTICAL_OFFSET
            inner = max(inner, riser + PAD / 2 - plate.right)
        else:
            riser = max(VERTICAL_OFFSET + PAD + space, inner + plate.left + PAD / 2)
        if inner + plate.left > riser - PAD / 2 + 1e-6 or riser + PAD / 2 > inner + plate.right + 1e-6:
            raise LayoutError(f"{cell.name}.cascode.caps: the level {level} capacitor, {size.w:g} um wide, "
                              f"is too narrow to take its base riser ({PAD} um of TopMetal1)")
        pairs[level] = (capacitor, size, plate, inner, riser)
        inner += outline.right + PAIR_GAP - outline.left

    cap_top = cap_bottom
    taps = []
    for level in upper_levels:
        row = rows[level - 1]
        y = row["y"]
        capacitor, size, plate, inner, riser = pairs[level]
        pad_bottom = y + PAD_RISE
        crossbar = []
        tabs = []
        for half, sign in (("P", -1), ("N", 1)):
            metal = BUS_METAL[half]
            vertical_x = verticals[half]

            # base vertical, pad and TopMetal1 riser
            pad = (vertical_x - PAD / 2, pad_bottom, vertical_x + PAD / 2, pad_bottom + PAD)
            canvas.box(metal, vertical_x - 0.75, bands[f"BASE{level}", half][0], vertical_x + 0.75, pad[3])
            canvas.box(metal, *pad)
            via_stack(canvas, metal, "TopMetal1", *pad)
            riser_x = centre + sign * riser
            canvas.box("TopMetal1", min(pad[0], riser_x - PAD / 2), pad[1], max(pad[2], riser_x + PAD / 2), pad[3])
            canvas.box("TopMetal1", riser_x - PAD / 2, pad[1], riser_x + PAD / 2, cap_bottom + plate.bottom + 1.0)

            # capacitor, its plate over the riser, and the base's tap to the rail source above
            cap_x = centre - inner - size.w if sign < 0 else centre + inner
            canvas.place(capacitor, cap_x, cap_bottom)
            middle = cap_x + (plate.left + plate.right) / 2
            taps.append(Tap(f"BASE{level}{half}", "TopMetal1", middle - PAD / 2, middle + PAD / 2, cap_bottom + plate.top - 0.5))
            if level != cell.stack and sign < 0:
                outline = capacitor.dbbox()
                taps.append(Tap(f"VCAS{level}", "Metal5", cap_x + outline.left + 0.6, cap_x + outline.left + 1.6,
                                cap_bottom + outline.top - 0.5))
            edge = centre + sign * (inner - 0.6)
            tabs.append((min(edge, edge + sign * 2.0), max(edge, edge + sign * 2.0)))

            # feed resistor, its outer end on the base and its inner end on the crossbar
            resistor = canvas.pcell("rppd", {"w": f"{feed.w:g}u", "l": f"{feed.l:g}u", "b": 0})
            body = resistor.dbbox()
            rx = centre - FEED_GAP - body.right if sign < 0 else centre + FEED_GAP - body.left
            ry = y - feed.l / 2
            canvas.place(resistor, rx, ry)
            pins = sorted((box.moved(rx, ry) for box in canvas.shapes_of(resistor, "Metal1")),
                          key=lambda box: box.center().y)
            low, high = pins[0], pins[-1]
            end = (high.right - 0.62, high.right) if sign < 0 else (high.left, high.left + 0.62)
            if abs((end[0] + end[1]) / 2 - vertical_x) < 0.75 + 0.31 + 0.3:
                raise LayoutError("the cascode feed resistor is too narrow to reach both nets")
            via_stack(canvas, "Metal1", metal, vertical_x - 0.6, low.bottom, vertical_x + 0.6, low.top)
            canvas.box("Metal1", end[0], high.bottom, end[1], high.top + 0.2)
            via_stack(canvas, "Metal1", "Metal2", end[0], high.bottom, end[1], high.top + 0.2)
            crossbar += [end[0], end[1]]
            crossbar_y = (high.bottom, high.top + 0.2)

        # The crossbar is on Metal2, so that the VCAS lines of the levels below pass over it on Metal3.
        line = lines[level]
        canvas.box("Metal2", min(crossbar), crossbar_y[0], max(crossbar), crossbar_y[1])
        via_stack(canvas, "Metal2", "Metal3", line - LINE_HALF, crossbar_y[0], line + LINE_HALF, crossbar_y[1])

        # midpoint of the split capacitors
        # The innermost pair is joined on Metal5 between its plates, the outer pair by a Metal4 bar
        # under the capacitor row, reached by a Metal5 tab down from each bottom plate.
        if level == cell.stack:
            joint = inner + 0.6
            canvas.box("Metal3", line - LINE_HALF, crossbar_y[0], line + LINE_HALF, cap_bottom + 0.4)
            canvas.box("Metal5", centre - joint, cap_bottom - 0.6, centre + joint, cap_bottom + size.l + 0.6)
            via_stack(canvas, "Metal3", "Metal5", line - LINE_HALF, cap_bottom - 0.6, line + LINE_HALF, cap_bottom + 0.4)
            taps.append(Tap(f"VCAS{level}", "Metal5", centre - 0.5, centre + 0.5, cap_bottom + size.l))
        else:
            canvas.box("Metal3", line - LINE_HALF, crossbar_y[0], line + LINE_HALF, bar[1])
            canvas.box("Metal4", tabs[0][0], bar[0], tabs[1][1], bar[1])
            via_stack(canvas, "Metal3", "Metal4", line - LINE_HALF, bar[0], line + LINE_HALF, bar[1])
            for x0, x1 in tabs:
                canvas.box("Metal5", x0, bar[0], x1, cap_bottom - 0.6)
                via_stack(canvas, "Metal4", "Metal5", x0, bar[0], x1, bar[1])
        cap_top = max(cap_top, cap_bottom + capacitor.dbbox().top)
    return cap_top, taps


def well_tap(canvas, box, substrate):
    """A contacted tap brought up to Metal2: ptap to the substrate, or ntap inside an NWell."""
    canvas.box("Activ", *box)
    if substrate:
        canvas.box("pSD", box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
        canvas.box("Substrate", *box)
    canvas.box("Metal1", *box)
    contacts(canvas, *box)
    via_stack(canvas, "Metal1", "Metal2", *box)
    canvas.box("Metal2", *box)
    return box


def contacts(canvas, x0, y0, x1, y1):
    size, space, margin = 0.16, 0.2, 0.1
    nx = max(1, int((x1 - x0 - 2 * margin - size) // (size + space)) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) // (size + space)) + 1)
    # on the 5 nm grid, or rounding turns some cuts into 0.165 um bars
    start_x = round((x0 + (x1 - x0 - (nx - 1) * (size + space) - size) / 2) / GRID) * GRID
    start_y = round((y0 + (y1 - y0 - (ny - 1) * (size + space) - size) / 2) / GRID) * GRID
    for i in range(nx):
        for j in range(ny):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            canvas.box("Cont", cx, cy, cx + size, cy + size)


def ring_around(canvas, left, bottom, right, top):
    """A contacted ptap ring whose inner edge is the given box."""
    w = RING_WIDTH
    sides = {
        "bottom": (left - w, bottom - w, right + w, bottom),
        "top": (left - w, top, right + w, top + w),
        "left": (left - w, bottom, left, top),
        "right": (right, bottom, right + w, top),
    }
    for box in sides.values():
        canvas.box("Activ", *box)
        canvas.box("Substrate", *box)
        canvas.box("Metal1", *box)
        contacts(canvas, *box)
    canvas.box("pSD", left - w - 0.1, bottom - w - 0.1, right + w + 0.1, bottom + 0.1)
    canvas.box("pSD", left - w - 0.1, top - 0.1, right + w + 0.1, top + w + 0.1)
    canvas.box("pSD", left - w - 0.1, bottom - 0.1, left + 0.1, top + 0.1)
    canvas.box("pSD", right - 0.1, bottom - 0.1, right + w + 0.1, top + 0.1)
    return sides


def main():
    arguments = globals()
    name = arguments.get("cell", "pa_cell")
    design_path = arguments.get("design", design_file.DEFAULT_PATH)
    output = arguments.get("output", f"build/gds/{name}.gds")
    try:
        design = design_file.load(design_path)
        partial = output + ".partial.gds"
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        generate(design, name, partial)
        os.replace(partial, output)
    except Exception as error:  # noqa: BLE001, every failure must leave no partial GDS
        sys.stderr.write(f"{name} layout: {error}\n")
        if os.path.exists(output + ".partial.gds"):
            os.remove(output + ".partial.gds")
        sys.exit(1)
    print(f"wrote {output}")


main()
