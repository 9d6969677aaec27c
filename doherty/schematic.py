from pathlib import Path

HALVES = ("P", "N")


def pa_cell_ports(cell):
    return ["INP", "INN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "GND"]


def _um(value):
    return f"{value:g}u"


def _npn(name, collector, base, emitter, nx):
    return f"X{name} {collector} {base} {emitter} GND npn13G2 Nx={nx}"


def _rppd(name, a, b, plate):
    return f"X{name} {a} {b} GND rppd w={_um(plate.w)} l={_um(plate.l)} m=1 b=0"


def _cmim(name, top, bottom, plate):
    return f"X{name} {top} {bottom} cap_cmim w={_um(plate.w)} l={_um(plate.l)} m=1"


def _mos(name, kind, drain, gate, source, bulk, mos):
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
            f"w={_um(mos.w)} l={_um(mos.l)} ng={mos.ng} m=1")


def stack_nets(cell, half, column):
    """Collector, base and emitter nets of each level of one column of a half, lowest first.

    Each column is its own stack, because the interleaved halves leave no room for a bus
    joining the inner nodes of a half.
    """
    nets = []
    for level in range(1, cell.stack + 1):
        emitter = "GND" if level == 1 else f"MID{level - 1}{half}{column}"
        collector = f"OUT{half}" if level == cell.stack else f"MID{level}{half}{column}"
        base = f"IN{half}" if level == 1 else f"BASE{level}{half}"
        nets.append((collector, base, emitter))
    return nets


TITLES = {
    "pa_cell": "differential stacked npn13G2 power cell with its replica bias loop",
    "aux_cell": "auxiliary power cell, the main cell at alpha times its devices, with its class-C bias loop",
}


def cell_lines(design, cell):
    """The subcircuit of one power cell, main or auxiliary."""
    lines = [
        f".subckt {cell.name} {' '.join(pa_cell_ports(cell))}",
        "",
        "* STACKED HALVES",
    ]
    for half in HALVES:
        for level in range(1, cell.stack + 1):
            for column in range(1, cell.devices + 1):
                collector, base, emitter = stack_nets(cell, half, column)[level - 1]
                lines.append(_npn(f"Q{level}{half}{column}", collector, base, emitter, cell.nx))

    lines += ["", "* UPPER BASES ON SPLIT CAPACITORS"]
    for level in range(2, cell.stack + 1):
        for half in HALVES:
            base = f"BASE{level}{half}"
            lines.append(_cmim(f"CB{level}{half}", base, f"VCAS{level}", cell.cascode_cap(level)))
            lines.append(_rppd(f"RB{level}{half}", base, f"VCAS{level}", cell.cascode_feed))

    lines += ["", *rail_source_lines(cell)]

    # the class-C loop compares the reference with a node one offset above VBIAS
    feedback = "FB" if cell.offset else "VBIAS"
    lines += [
        "",
        "* REPLICA BIAS LOOP",
        _rppd("RREF", "VDD", "VREF", cell.reference_resistor),
        _npn("QREF", "VREF", "VREF", "GND", cell.reference_nx),
        _mos("MIN", "nmos", "GATE", "VREF", "TAIL", "GND", cell.pair),
        _mos("MFB", "nmos", "MIRROR", feedback, "TAIL", "GND", cell.pair),
        _mos("MLD", "pmos", "MIRROR", "MIRROR", "VDD", "VDD", cell.mirror),
        _mos("MLO", "pmos", "GATE", "MIRROR", "VDD", "VDD", cell.mirror),
        _rppd("RTAIL", "TAIL", "GND", cell.tail),
        _mos("MPASS", "pmos", "VBIAS", "GATE", "VDD", "VDD", cell.pass_device),
        _rppd("RBLEED", "VBIAS", "GND", cell.bleed),
        _cmim("CC", "GATE", "VBIAS", cell.compensation),
    ]
    if cell.offset:
        lines += [
            "",
            "* CLASS-C OFFSET",
            _rppd("RTOP", "VDD", "FB", cell.offset.top),
            _rppd("ROFF", "FB", "VBIAS", cell.offset.resistor),
        ]
    lines += [
        "",
        "* BYPASS",
        _cmim("CBIAS", "VBIAS", "GND", cell.bypass),
        _cmim("CVDD", "VDD", "GND", cell.supply_bypass),
        "",
        "* DUMMIES",
    ]
    for level in range(1, cell.stack + 1):
        for side in ("L", "R"):
            lines.append(_npn(f"QD{level}{side}", "GND", "GND", "GND", cell.dummy_nx))
    lines += ["", f".ends {cell.name}"]
    return lines


def rail_source_lines(cell):
    """The upper-base source: the reference divider on VCAS, then one loop a level.

    Each loop's npn13G2 pair compares SENSEk, the mean of the level's two bases (divided down to REF
    where the level's target lies above it), with REF. The pair's device on SENSEk feeds the diode side of
    the PMOS mirror, so a falling base lowers GATEk and the pass device raises the rail VCASk.
    """
    source = cell.rail_source
    lines = [
        "* UPPER-BASE SOURCE",
        _rppd("RREFT", "VCAS", "REF", source.reference_top),
        _rppd("RREFB", "REF", "GND", source.reference_bottom),
        _cmim("CREF", "REF", "GND", source.reference_cap),
        _cmim("CVCAS", "VCAS", "GND", source.supply_bypass),
    ]
    for level in range(2, cell.stack + 1):
        rail, sense, gate, mirror, tail = (f"{net}{level}" for net in ("VCAS", "SENSE", "GATE", "MIRROR", "TAIL"))
        lines += [_rppd(f"RS{level}{half}", f"BASE{level}{half}", sense, source.sense) for half in HALVES]
        if source.ground(level) is not None:
            lines.append(_rppd(f"RG{level}", sense, "GND", source.ground(level)))
        lines += [
            _cmim(f"CS{level}", sense, "GND", source.sense_cap),
            _npn(f"QS{level}", mirror, sense, tail, source.pair_nx),
            _npn(f"QR{level}", gate, "REF", tail, source.pair_nx),
            _rppd(f"RT{level}", tail, "GND", source.tail),
            _mos(f"MD{level}", "pmos", mirror, mirror, "VCAS", "VCAS", source.mirror),
            _mos(f"MO{level}", "pmos", gate, mirror, "VCAS", "VCAS", source.mirror),
            _mos(f"MP{level}", "pmos", rail, gate, "VCAS", "VCAS", source.pass_device(level)),
            _rppd(f"RL{level}", rail, "GND", source.bleed(level)),
            _cmim(f"CC{level}", gate, rail, source.compensation),
            _cmim(f"CR{level}", rail, "GND", source.bypass),
        ]
    return lines


def _heading(design, title):
    return [
        f"* {title}",
        f"* Generated by 'python3 -m doherty schematic' from {design.path.name}; edit that file, not this one.",
        f"* Sizes chosen by: {design.study_run}",
        "",
    ]


def pa_cell(design, cell=None):
    cell = cell or design.pa_cell
    return "\n".join([*_heading(design, f"{cell.name}: {TITLES[cell.name]}"), *cell_lines(design, cell), ""])


def aux_cell(design):
    return pa_cell(design, design.aux_cell)


def core_ports(design):
    """The core's ports: each cell's own ports under its prefix, then the shared supplies."""
    ports = []
    for prefix, cell in CORE_CELLS:
        ports += [prefix + port for port in pa_cell_ports(getattr(design, cell)) if port not in SHARED]
    return ports + list(SHARED)


CORE_CELLS = (("M", "pa_cell"), ("A", "aux_cell"))
SHARED = ("VDD", "GND")


def doherty28_core(design):
    lines = _heading(design, "doherty28_core: the main and auxiliary power cells with their bias loops")
    for _, name in CORE_CELLS:
        lines += [*cell_lines(design, getattr(design, name)), ""]
    lines += [f".subckt doherty28_core {' '.join(core_ports(design))}"]
    for prefix, name in CORE_CELLS:
        nets = [port if port in SHARED else prefix + port for port in pa_cell_ports(getattr(design, name))]
        lines.append(f"X{name.upper()} {' '.join(nets)} {name}")
    lines += [".ends doherty28_core", ""]
    return "\n".join(lines)


VIEWS = {"pa_cell": pa_cell, "aux_cell": aux_cell, "doherty28_core": doherty28_core}


def write(text, path):
    """Write a view whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
