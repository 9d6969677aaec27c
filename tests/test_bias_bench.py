import importlib.util
import math
import subprocess
from pathlib import Path

import numpy
import pytest
from scipy.optimize import brentq

from doherty import bias, design, ngspice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# rppd of the kit's model card at the typical corner: sheet resistance, width gain, head resistance
RPPD_SHEET = 260.0
RPPD_WIDTH_GAIN_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0


def rppd_ohm(plate):
    return RPPD_SHEET * plate.l / (plate.w + RPPD_WIDTH_GAIN_UM) + 2 * RPPD_HEAD_OHM_UM / plate.w


def load_bench():
    spec = importlib.util.spec_from_file_location("pa_cell_bias", ROOT / "benches" / "pa_cell_bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    done = subprocess.run(["signoff", "sim", "signoff/doherty28.toml", "bias", "--corner", "typical", "--schematic",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(line for line in done.stdout.split("\n") if line.startswith("bias typical:"))
    figures = {name.strip(): float(value) for name, value in (pair.split("=") for pair in line.split(":", 1)[1].split(","))}
    return folder, figures


@pytest.fixture
def spice_setup(schematic_run, monkeypatch):
    folder, _ = schematic_run
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder / "spice"))
    return folder / "spec" / "bias" / "typical" / "header.spice"


def test_quiescent_current_is_the_reference_current_times_the_emitter_ratio(schematic_run):
    _, figures = schematic_run
    cell = design.load().pa_cell
    ratio = cell.devices * cell.nx / cell.reference_nx
    reference = (cell.vdd - figures["vref_v"]) / rppd_ohm(cell.reference_resistor)
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    for current, base in (("iq_p_ma", "vb_p_v"), ("iq_n_ma", "vb_n_v")):
        # the loop's own offset sets each base a few mV off the reference diode
        offset = math.exp((figures[base] - figures["vref_v"]) / thermal)
        assert figures[current] * 1e-3 == pytest.approx(ratio * reference * offset, rel=0.05)


OPERATING_POINT = """* pa_cell loop devices at rest
.include "{header}"
.include "{netlist}"
VVDD vdd 0 {{vdd}}
VCCP outp 0 1.5
VCCN outn 0 1.5
VCAS vcas2 0 1.5
VPORT vbias tap 0
RTAPP tap inp 2
RTAPN tap inn 2
XDUT inp inn outp outn vcas2 vbias vdd 0 pa_cell
.control
op
let gm_feedback = @n.xdut.xmfb.nsg13_lv_nmos[gm]
let gds_input = @n.xdut.xmin.nsg13_lv_nmos[gds]
let gds_load = @n.xdut.xmlo.nsg13_lv_pmos[gds]
let gm_pass = @n.xdut.xmpass.nsg13_lv_pmos[gm]
let gds_pass = @n.xdut.xmpass.nsg13_lv_pmos[gds]
let feed = i(vport)
print gm_feedback gds_input gds_load gm_pass gds_pass feed
.endc
.end
"""


def test_low_frequency_loop_gain_is_gm_times_output_resistance_of_each_stage(schematic_run, spice_setup, tmp_path):
    _, figures = schematic_run
    deck = OPERATING_POINT.format(header=spice_setup, netlist=ROOT / "schematic" / "pa_cell.spice")
    point = ngspice.values(ngspice.run(deck, tmp_path, "operating_point"))
    cell = design.load().pa_cell

    # error amplifier: the feedback device's gm into the input device and the mirror output at GATE
    amplifier = point["gm_feedback"] / (point["gds_input"] + point["gds_load"])
    # pass device: its gm into its own gds, the bleed resistor and the bases at Ib / Vt
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    node = point["gds_pass"] + 1 / rppd_ohm(cell.bleed) + point["feed"] / thermal
    hand = amplifier * point["gm_pass"] / node
    assert 10 ** (figures["loop_gain_db"] / 20) == pytest.approx(hand, rel=0.25)


def test_source_capability_holds_the_port_10_mv_down_in_a_second_run(schematic_run, spice_setup, tmp_path):
    _, figures = schematic_run
    module = load_bench()
    bench = module.Bench(tmp_path, str(spice_setup), str(ROOT / "schematic" / "pa_cell.spice"))
    rest = bench.rest()[4]
    bench.run("check", module.REST, sink=figures["source_ma"] - figures["rest_feed_ma"])
    loaded = ngspice.values(bench.last)
    assert (rest - loaded["vbias"]) * 1e3 == pytest.approx(10.0, abs=0.5)
    assert loaded["feed"] * 1e3 == pytest.approx(figures["source_ma"], rel=0.01)
