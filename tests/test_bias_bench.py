import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy
import pytest
from scipy.optimize import brentq

from doherty import bias, design, ngspice, schematic

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# rppd of the kit's model card at the typical corner: sheet resistance, width gain, head resistance
RPPD_SHEET = 260.0
RPPD_WIDTH_GAIN_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0


def rppd_ohm(plate):
    return RPPD_SHEET * plate.l / (plate.w + RPPD_WIDTH_GAIN_UM) + 2 * RPPD_HEAD_OHM_UM / plate.w


def load_bench(name="pa_cell_bias"):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PORTS AND INPUTS

def test_ports_take_the_supplies_of_the_design():
    module = load_bench()
    cell = design.load().pa_cell
    lines = module.port_lines(cell)
    assert f"VCCP outp 0 {cell.vcc:g}" in lines and f"VCCN outn 0 {cell.vcc:g}" in lines
    assert [line for line in lines if "cas" in line.lower()] == [f"VCAS vcas 0 {cell.rail_source.supply:g}"]
    assert cell.rail_source.supply == 2.5
    assert "VPORT vbias tap 0" in lines and "RTAPP tap inp 2" in lines and "RTAPN tap inn 2" in lines
    deck = module.Bench(Path("."), "header.spice", "cell.spice", cell).deck("rest", "op")
    assert "XDUT inp inn outp outn vcas vbias vdd 0 pa_cell" in deck


def test_ports_follow_a_changed_supply_and_not_the_targets(variant):
    module = load_bench()
    variant("pa_cell.vcc", 1.6)
    variant("pa_cell.cascode.rails", [1.3, 1.9])
    cell = design.parse(variant("pa_cell.rail_source.supply", 2.4)).aux_cell
    lines = module.port_lines(cell, "a")
    assert "VaCCP aoutp 0 1.6" in lines and "VaCAS avcas 0 2.4" in lines
    assert not any(target in line.split() for line in lines for target in ("1.3", "1.9"))
    assert "RaTAPN atap ainn 2" in lines


@pytest.mark.parametrize("ports, port", [
    (["INP", "TRIM", "GND"], "TRIM"),
    (["INP", "INN", "OUTP", "OUTN", "VCAS2", "VCAS3", "VBIAS", "VDD", "GND"], "VCAS2"),
])
def test_ports_refuse_one_the_bench_cannot_hold(monkeypatch, ports, port):
    module = load_bench()
    monkeypatch.setattr(module.schematic, "pa_cell_ports", lambda cell: ports)
    with pytest.raises(bias.BiasError, match=f"no source for the port {port} of pa_cell"):
        module.port_lines(design.load().pa_cell)


def test_core_deck_holds_both_cells_on_the_core_ports():
    module = load_bench("core_bias")
    plan = design.load()
    deck = module.deck(plan, "header.spice", "core.spice")
    nodes = ["0" if port == "GND" else port.lower() for port in schematic.core_ports(plan)]
    assert f"XDUT {' '.join(nodes)} doherty28_core" in deck
    assert f"VmCAS mvcas 0 {plan.pa_cell.rail_source.supply:g}" in deck
    assert f"VaCAS avcas 0 {plan.aux_cell.rail_source.supply:g}" in deck
    assert "vcas2" not in deck.lower() and "vcas3" not in deck.lower()
    assert "let a_iq_n = -i(vaccn)" in deck and "let m_vb_p = v(minp)" in deck


def test_core_figures_refuse_a_name_the_run_did_not_print():
    module = load_bench("core_bias")
    printed = {f"{prefix}_{figure}": 1e-3 for prefix in "ma" for figure in bias.HALF_FIGURES}
    del printed["a_vb_p"]
    with pytest.raises(bias.BiasError, match="auxiliary cell's operating point gives no vb_p"):
        bias.core_targets(*module.figures(design.load(), printed))


def environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


@pytest.mark.parametrize("bench, arguments, netlist, message", [
    ("pa_cell_bias", ["--cell", "aux_cell"], "core_ports_swapped.spice", "no subcircuit aux_cell"),
    ("pa_cell_bias", [], "bias_loop.spice", "has the ports INP INN OUTP OUTN VCAS2 VBIAS"),
    ("pa_cell_bias", [], "none.spice", "cannot read the netlist"),
    ("pa_cell_bias", ["--design", "tests/cases/design_garbled.toml"], "bias_loop.spice", "design_garbled.toml"),
    ("core_bias", [], "core_ports_swapped.spice", "AVBIAS AVCAS3 VDD GND, the bench expects"),
    ("core_bias", [], "core_vcas_swapped.spice", "AVBIAS AVCAS VDD GND, the bench expects"),
    ("pa_cell_bias", [], "pa_cell_rail_ports.spice", "VCAS2 VCAS3 VBIAS VDD GND, the bench expects INP INN OUTP OUTN VCAS VBIAS"),
    ("pa_cell_bias", [], "pa_cell_garbled.spice", "not UTF-8 text"),
    ("core_bias", [], "pa_cell_garbled.spice", "not UTF-8 text"),
    ("core_bias", [], "bias_aux_loop.spice", "no subcircuit doherty28_core"),
    ("core_bias", [], "none.spice", "cannot read the netlist"),
])
def test_bench_fails_on_a_missing_or_garbled_input(monkeypatch, tmp_path, capsys, cases, bench, arguments, netlist,
                                                  message):
    environment(monkeypatch, tmp_path, cases / netlist)
    monkeypatch.chdir(ROOT)
    assert load_bench(bench).main(arguments) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["pa_cell_bias", "core_bias"])
def test_bench_fails_outside_signoff(monkeypatch, capsys, bench):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert load_bench(bench).main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# SECOND SIMULATION OF THE METHOD
# An ideal two-stage loop whose loop gain is known in closed form, probed as the bench probes pa_cell.

IDEAL = """* ideal two-stage loop
.param loop_va={va} loop_ia={ia}
.subckt transconductor d g s b
G1 d s g s 1m
CG g s 0.2p
.ends
.subckt ideal OUT GND
X1 first OUT GND GND transconductor
R1 first GND 100k
C1 first GND 10p
E2 drive GND first GND 1
R2 drive OUT 1k
C2 OUT GND 1p
.ends
XDUT out 0 ideal
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def test_probe_gives_the_closed_form_loop_gain_of_an_ideal_loop(tmp_path):
    text, driven = bias.break_loop(IDEAL, "ideal", "OUT", "transconductor")
    assert driven == "OUT"

    def run(name, analysis, va, ia):
        deck = text.replace("{va}", str(va)).replace("{ia}", str(ia)).replace("{analysis}", analysis)
        ngspice.run(deck, tmp_path / name, name)
        return tmp_path / name

    frequency, gain = bias.injection(run, "out", "dec 20 1k 100g")
    level, unity, margin = bias.margins(frequency, gain)

    # 100 at DC, poles of R1 C1 and of R2 with C2 and the gate
    first, second = 1 / (2 * math.pi * 100e3 * 10e-12), 1 / (2 * math.pi * 1e3 * 1.2e-12)

    def closed_form(f):
        return 100 / ((1 + 1j * f / first) * (1 + 1j * f / second))

    exact_unity = brentq(lambda f: abs(closed_form(f)) - 1, 1e3, 1e11)
    assert level == pytest.approx(20 * math.log10(abs(closed_form(1e3))), abs=0.01)
    assert unity == pytest.approx(exact_unity, rel=0.02)
    assert margin == pytest.approx(180 + math.degrees(numpy.angle(closed_form(exact_unity))), abs=0.5)


# HAND CALCULATIONS ON THE SCHEMATIC

BENCHES = {"pa_cell": "bias", "aux_cell": "bias_aux", "doherty28_core": "bias_core"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each bench's run on the schematic at typical, by cell, run once for the module."""
    done = {}

    def run(cell):
        if cell not in done:
            bench = BENCHES[cell]
            folder = tmp_path_factory.mktemp(bench)
            result = subprocess.run(["signoff", "sim", "signoff/doherty28.toml", bench, "--corner", "typical",
                                     "--schematic", "--out", str(folder)], cwd=ROOT, capture_output=True, text=True,
                                    timeout=600)
            assert result.returncode == 0, result.stdout + result.stderr
            line = next(line for line in result.stdout.split("\n") if line.startswith(f"{bench} typical:"))
            figures = {name.strip(): float(value) for name, value in (pair.split("=") for pair in line.split(":", 1)[1].split(","))}
            done[cell] = folder, figures
        return done[cell]
    return run


def setup(runs, cell, monkeypatch):
    """The corner header of a cell's run, with its spiceinit in place."""
    folder, _ = runs(cell)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder / "spice"))
    return folder / "spec" / BENCHES[cell] / "typical" / "header.spice"


THERMAL = BOLTZMANN_OVER_CHARGE * (27 + 273.15)


def test_quiescent_current_is_the_reference_current_times_the_emitter_ratio(runs):
    _, figures = runs("pa_cell")
    cell = design.load().pa_cell
    ratio = cell.devices * cell.nx / cell.reference_nx
    reference = (cell.vdd - figures["vref_v"]) / rppd_ohm(cell.reference_resistor)
    for current, base in (("iq_p_ma", "vb_p_v"), ("iq_n_ma", "vb_n_v")):
        # the loop's own offset sets each base a few mV off the reference diode
        offset = math.exp((figures[base] - figures["vref_v"]) / THERMAL)
        assert figures[current] * 1e-3 == pytest.approx(ratio * reference * offset, rel=0.05)


def test_auxiliary_quiescent_current_follows_the_offset_by_the_exponential_law(runs):
    _, figures = runs("aux_cell")
    cell = design.load().aux_cell
    ratio = cell.devices * cell.nx / cell.reference_nx
    reference = (cell.vdd - figures["vref_v"]) / rppd_ohm(cell.reference_resistor)
    offset = rppd_ohm(cell.offset.resistor) / rppd_ohm(cell.offset.top) * (cell.vdd - figures["vfb_v"])
    assert figures["offset_mv"] == pytest.approx((offset - (figures["vfb_v"] - figures["vref_v"])) * 1e3, abs=1.0)

    # FB sits the loop's own error above VREF. The law at kT/q reads about 8 % low here, because the
    # model's npn13G2 needs 26.8 mV, not 25.9 mV, for each factor of e between 3.7 and 24 uA a stripe.
    hand = ratio * reference * math.exp((figures["vfb_v"] - figures["vref_v"] - offset) / THERMAL)
    for current in ("iq_p_ma", "iq_n_ma"):
        assert figures[current] * 1e-3 == pytest.approx(hand, rel=0.10)


# error amplifier and pass-device lines of the rest deck
OPERATING_POINT = """op
let gm_feedback = @n.xdut.xmfb.nsg13_lv_nmos[gm]
let gds_input = @n.xdut.xmin.nsg13_lv_nmos[gds]
let gds_load = @n.xdut.xmlo.nsg13_lv_pmos[gds]
let gm_pass = @n.xdut.xmpass.nsg13_lv_pmos[gm]
let gds_pass = @n.xdut.xmpass.nsg13_lv_pmos[gds]
let feed = i(vport)
print gm_feedback gds_input gds_load gm_pass gds_pass feed"""


@pytest.mark.parametrize("cell_name", ["pa_cell", "aux_cell"])
def test_low_frequency_loop_gain_is_gm_times_output_resistance_of_each_stage(runs, monkeypatch, tmp_path, cell_name):
    header = setup(runs, cell_name, monkeypatch)
    _, figures = runs(cell_name)
    cell = getattr(design.load(), cell_name)
    bench = load_bench().Bench(tmp_path, str(header), str(ROOT / "schematic" / f"{cell_name}.spice"), cell)
    bench.run("operating_point", OPERATING_POINT)
    point = ngspice.values(bench.last)

    # error amplifier: the feedback device's gm into the input device and the mirror output at GATE
    amplifier = point["gm_feedback"] / (point["gds_input"] + point["gds_load"])
    # pass device: its gm into its own gds, the bleed resistor and the bases at Ib / Vt
    node = point["gds_pass"] + 1 / rppd_ohm(cell.bleed) + point["feed"] / THERMAL
    share = 1.0
    if cell.offset:
        # FB takes its share of VBIAS from the divider, which also loads VBIAS
        top, resistor = rppd_ohm(cell.offset.top), rppd_ohm(cell.offset.resistor)
        share = top / (top + resistor)
        node += 1 / (top + resistor)
    hand = amplifier * point["gm_pass"] / node * share
    assert 10 ** (figures["loop_gain_db"] / 20) == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("cell_name", ["pa_cell", "aux_cell"])
def test_break_takes_in_the_whole_loop_that_holds_vbias(runs, monkeypatch, tmp_path, cell_name):
    """Blackman: the port impedance with the feedback gate held at AC ground, over the closed-loop one, is 1 + T."""
    header = setup(runs, cell_name, monkeypatch)
    folder, figures = runs(cell_name)
    cell = getattr(design.load(), cell_name)
    probed = (folder / "spec" / BENCHES[cell_name] / "typical" / "probed.spice").read_text()
    # the gate keeps its DC value through the inductor, and the capacitor holds it at AC ground
    held, count = re.subn(r"^vloopinj (\S+) (\S+) .*$", r"lhold \1 \2 1e9\nchold \1 0 1", probed, flags=re.M)
    assert count == 1

    impedance = {}
    for name, text in (("closed", probed), ("held", held)):
        (tmp_path / f"{name}.spice").write_text(text)
        bench = load_bench().Bench(tmp_path, str(header), str(tmp_path / f"{name}.spice"), cell)
        deck = bench.deck(name, "ac lin 1 1k 1k\nlet zr = real(v(vbias))\nlet zi = imag(v(vbias))\nprint zr zi")
        point = ngspice.values(ngspice.run(deck.replace("\nXDUT", "\nIPROBE tap 0 DC 0 AC 1\nXDUT"), tmp_path / name, name))
        impedance[name] = complex(point["zr"], point["zi"])
    port_gain = impedance["held"] / impedance["closed"] - 1
    assert abs(port_gain) == pytest.approx(10 ** (figures["loop_gain_db"] / 20), rel=0.01)


@pytest.mark.parametrize("cell_name", ["pa_cell", "aux_cell"])
def test_source_capability_holds_the_port_10_mv_down_in_a_second_run(runs, monkeypatch, tmp_path, cell_name):
    header = setup(runs, cell_name, monkeypatch)
    _, figures = runs(cell_name)
    bench = load_bench().Bench(tmp_path, str(header), str(ROOT / "schematic" / f"{cell_name}.spice"),
                               getattr(design.load(), cell_name))
    rest = bench.rest()["vbias"]
    loaded = bench.rest("check", sink=figures["source_ma"] - figures["rest_feed_ma"])
    assert (rest - loaded["vbias"]) * 1e3 == pytest.approx(10.0, abs=0.5)
    assert loaded["feed"] * 1e3 == pytest.approx(figures["source_ma"], rel=0.01)


SOURCE_NETS = ("ref", "vcas2", "vcas3", "tail2", "tail3", "base2p", "base2n", "base3p", "base3n")


def test_the_vcas_port_feeds_the_cell_own_source_that_holds_the_upper_bases(runs, monkeypatch, tmp_path):
    header = setup(runs, "pa_cell", monkeypatch)
    cell = design.load().pa_cell
    source = cell.rail_source
    bench = load_bench().Bench(tmp_path, str(header), str(ROOT / "schematic" / "pa_cell.spice"), cell)
    lets = "\n".join(f"let n_{net} = v(xdut.{net})" for net in SOURCE_NETS)
    bench.run("source", f"op\nlet supply = -i(vcas)\n{lets}\nprint supply {' '.join(f'n_{net}' for net in SOURCE_NETS)}")
    point = ngspice.values(bench.last)

    for level in (2, 3):
        bases = (point[f"n_base{level}p"] + point[f"n_base{level}n"]) / 2
        assert abs(bases - cell.rail(level)) < 10e-3

    # the reference divider, then each level's bleed, tail and feed into its two bases; the pair's base
    # currents are left out
    hand = (source.supply - point["n_ref"]) / rppd_ohm(source.reference_top)
    for level in (2, 3):
        rail = point[f"n_vcas{level}"]
        hand += rail / rppd_ohm(source.bleed(level)) + point[f"n_tail{level}"] / rppd_ohm(source.tail)
        hand += sum(rail - point[f"n_base{level}{half}"] for half in "pn") / rppd_ohm(cell.cascode_feed)
    assert point["supply"] == pytest.approx(hand, rel=0.05)


def test_core_holds_each_cell_as_its_own_bench_does(runs):
    _, core = runs("doherty28_core")
    _, main = runs("pa_cell")
    _, auxiliary = runs("aux_cell")
    for label, cell in (("main", main), ("aux", auxiliary)):
        for half in "pn":
            assert core[f"iq_{label}_{half}_ma"] == pytest.approx(cell[f"iq_{half}_ma"], rel=1e-3)
    for half in "pn":
        assert core[f"vb_offset_{half}_mv"] == pytest.approx((main[f"vb_{half}_v"] - auxiliary[f"vb_{half}_v"]) * 1e3,
                                                              abs=0.02)
    total = sum(auxiliary[f"iq_{half}_ma"] for half in "pn") / sum(main[f"iq_{half}_ma"] for half in "pn")
    assert core["aux_ratio_pct"] == pytest.approx(100 * total, rel=1e-3)
