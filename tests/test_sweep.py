import math
from pathlib import Path

import numpy
import pytest

from doherty import settle
from doherty.ngspice import SpiceError
from doherty.session import Session
from doherty.settle import SettleError

PERIOD = 1 / 28e9


@pytest.fixture
def cell(cases):
    return (cases / "held_cell.spice").read_text()


# NETLIST WITH HOLDS

def test_ports_brought_out(cell):
    held = settle.held_netlist(cell, "cell", "VBIAS", ("mirror",))
    header = next(line for line in held.text.split("\n") if line.lower().startswith(".subckt cell"))
    assert header.split()[2:] == ["INP", "OUT", "VBIAS", "VDD", "GND", "gate", "mirror", "held_sense1", "held_sense2",
                                  "thermal_x1", "thermal_x2"]
    assert held.nets == ("gate", "mirror")
    assert held.thermals == {"thermal_x1": 10, "thermal_x2": 2}
    assert "X1 OUT INP GND GND thermal_x1 npn13g2_5t nx=10" in held.text


def test_ammeter_on_each_device_that_feeds_the_gate(cell):
    held = settle.held_netlist(cell, "cell", "VBIAS", ("mirror",))
    lines = held.text.split("\n")
    assert "X5 VDD mirror__a_1t1 ammeter1 VDD sg13_lv_pmos w=2u l=2u" in lines
    assert "va1 ammeter1 gate__a_2t2 0" in lines
    assert "X6 ammeter2 vref tail GND sg13_lv_nmos w=2u l=2u" in lines
    assert "ha2 held_sense2 0 va2 1e+06" in lines
    # the pass devices and the capacitor are left as they are
    assert "X3 VBIAS__label6xt1 gate VDD VDD sg13_lv_pmos w=5u l=0.13u" in lines
    assert "X8 gate__a_2t7 VBIAS__label6xt2 cap_cmim l=18u w=18u" in lines


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt cell", ".subckt other"), "no subcircuit cell"),
    (lambda text: text.replace(".ends cell", ""), "has no .ends"),
    (lambda text: text.replace("npn13g2", "npn13g3"), "holds no npn13g2"),
    (lambda text: text.replace("X1 OUT INP GND GND npn13g2 nx=10", "X1 OUT INP GND GND npn13g2"), "with no Nx"),
    (lambda text: text.replace("VDD gate VBIAS__label6xt2", "VDD gate__a_2t2 VBIAS__label6xt2"), "several pieces"),
    (lambda text: text.replace("VBIAS__label6xt1 gate", "VDD gate").replace("VDD gate VBIAS", "VDD gate VDD"),
     "drives VBIAS"),
    (lambda text: text.replace("gate__a_2t2 VDD", "VDD VDD").replace("gate__a_2t6", "GND"), "feeds the gate"),
])
def test_bad_cell_fails(cell, change, message):
    with pytest.raises(SettleError, match=message):
        settle.held_netlist(change(cell), "cell", "VBIAS", ("mirror",))


def test_missing_net_fails(cell):
    with pytest.raises(SettleError, match="no net stack"):
        settle.held_netlist(cell, "cell", "VBIAS", ("mirror", "stack"))


def test_holds_start_released():
    lines = settle.hold_lines(["gate", "mirror", "vbias"], {"thermal_x1": 10}, stiff=("mirror",))
    assert "GHOLD1 gate 0 hold1s2 hold1set 0" in lines
    assert "RHOLD2 mirror hold2set 1e+12" in lines
    assert "HHOLD2 hold2sense 0 VHOLD2 1e+06" in lines
    assert "RT1 thermal_x1 thermal_x1_set 1e+12" in lines
    assert sum(line.startswith("GHOLD") for line in lines) == 2


# THERMAL STEP

PORTS = ("thermal_x1", "thermal_x2")


def test_heat_takes_out_the_measured_gain():
    # rth P(T) = 2 + 0.4 T: the fixed point is 3.333 K, and one secant step reaches it
    earlier = {port: 1.0 for port in PORTS}
    now = {port: 2.4 for port in PORTS}
    heated = settle.Sweep.heat(now, {port: 2 + 0.4 * 2.4 for port in PORTS}, earlier, {port: 2.4 for port in PORTS})
    assert all(value == pytest.approx(2 / 0.6) for value in heated.values())


@pytest.mark.parametrize("slope, gain", [(-0.5, 0.0), (0.9, settle.SECANT_GAIN)])
def test_heat_clamps_the_gain(slope, gain):
    earlier = {port: 1.0 for port in PORTS}
    now = {port: 2.0 for port in PORTS}
    rises = {port: 3.0 + slope for port in PORTS}
    heated = settle.Sweep.heat(now, rises, earlier, {port: 3.0 for port in PORTS})
    assert heated["thermal_x1"] == pytest.approx(2.0 + (rises["thermal_x1"] - 2.0) / (1 - gain))


def test_heat_substitutes_after_a_step_too_small_to_measure():
    earlier = {port: 2.0 - 0.5 * settle.SECANT_K for port in PORTS}
    now = {port: 2.0 for port in PORTS}
    heated = settle.Sweep.heat(now, {port: 2.5 for port in PORTS}, earlier, {port: 1.0 for port in PORTS})
    assert heated == {port: 2.5 for port in PORTS}


def test_heat_never_below_zero():
    heated = settle.Sweep.heat({"thermal_x1": 0.1}, {"thermal_x1": -0.2}, None, None)
    assert heated == {"thermal_x1": 0.0}


# MODES TO FIT

def test_close_constants_fitted_as_one():
    rth10, cth10 = settle.thermal(10)
    rth1, cth1 = settle.thermal(1)
    assert settle.distinct([rth1 * cth1, rth10 * cth10]) == (rth10 * cth10,)
    assert settle.distinct([5e-9, 3e-9]) == (5e-9, 3e-9)


@pytest.mark.parametrize("constants, kept", [((5e-9, 3.99e-9), 2), ((5e-9, 4.01e-9), 1)])
def test_distinct_edge(constants, kept):
    assert len(settle.distinct(constants)) == kept


def test_distinct_refuses_a_bad_constant():
    with pytest.raises(SettleError, match="not positive"):
        settle.distinct([5e-9, -1e-9])


# WINDOW

def window(values, count=3):
    times = numpy.linspace(0, (count + 1) * PERIOD, 40 * (count + 1) + 1)
    return settle.Window(times, {"v(x)": values(times)}, PERIOD, PERIOD, count)


def test_window_figures_of_a_sine_with_second_harmonic():
    shown = window(lambda t: 0.8 + 0.1 * numpy.sin(2 * math.pi * t / PERIOD) + 0.03 * numpy.cos(4 * math.pi * t / PERIOD))
    assert shown.mean("v(x)") == pytest.approx(0.8, abs=1e-6)
    assert abs(shown.harmonic("v(x)")) == pytest.approx(0.1, rel=1e-3)
    assert abs(shown.harmonic("v(x)", 2)) == pytest.approx(0.03, rel=1e-3)
    assert shown.change("v(x)") == pytest.approx(0.0, abs=1e-9)


def test_window_change_of_a_ramp():
    shown = window(lambda t: 1.0 + 1e6 * t)
    assert shown.change("v(x)") == pytest.approx(1e6 * 3 * PERIOD)


def test_window_refuses_an_unsaved_node():
    with pytest.raises(SettleError, match="did not save v\\(y\\)"):
        window(lambda t: t).mean("v(y)")


# SESSION

@pytest.fixture
def startup(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


DECK = """* session test
V1 a 0 DC 1
R1 a b 1k
C1 b 0 1p
.end
"""


def test_session_pauses_alters_and_resumes(tmp_path, startup):
    session = Session(tmp_path / "run", "rc")
    session.load(DECK)
    session.command("save time v(b)")
    session.command("stop when time = 2e-9")
    session.command("tran 10p 1u 0 10p")
    assert session.vector("time")[-1] == pytest.approx(2e-9)
    session.command("alter v1 dc=2")
    session.command("stop when time = 3e-9")
    session.command("resume")
    # one time constant after the step from 1 V to 2 V
    assert session.vector("v(b)")[-1] == pytest.approx(2 - math.exp(-1), rel=1e-3)


def test_session_refuses_an_unsaved_vector(tmp_path, startup):
    session = Session(tmp_path / "run", "rc")
    session.load(DECK)
    session.command("op")
    with pytest.raises(SpiceError, match="did not save v\\(nowhere\\)"):
        session.vector("v(nowhere)")


def test_session_fails_on_an_error(tmp_path, startup):
    session = Session(tmp_path / "run", "rc")
    with pytest.raises(SpiceError, match="printed"):
        session.load(DECK.replace("R1 a b 1k", "R1 a b"))
        session.command("op")


def test_session_refuses_a_coupled_inductor(tmp_path, startup):
    session = Session(tmp_path / "run", "rc")
    coupled = DECK.replace("C1 b 0 1p", "C1 b 0 1p\nL1 b c 1n\nL2 c 0 1n\nK1 L1 L2 0.9")
    with pytest.raises(SpiceError, match="K element K1"):
        session.load(coupled)
    session.load(DECK.replace("C1 b 0 1p", "C1 b 0 1p\nL1 b c 1.9n\nL2 c 0 1.9n\nL3 c 0 -0.9n"))


def test_session_needs_the_startup_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SpiceError, match="SPICE_USERINIT_DIR is not set"):
        Session(tmp_path / "run", "rc")


# SWEEP ON A MODEL OF THE HELD CIRCUIT
# The model answers the sweep's commands as ngspice would, with node values set by a linear loop:
# the hold currents are LOOP times the distance of the holds from the loop's solution, and the one
# device dissipates POWER_W.

LOOP = numpy.array([[-2e-5, 4e-4, -3e-4], [1e-6, 4e-4, -3e-4], [-2e-2, 0.0, -1e-2]])
SOLUTION = numpy.array([0.72, 0.69, 0.80])
POWER_W = 5e-3
PER_CYCLE = 40


class Model:
    def __init__(self, drift_db=0.0):
        self.values = {"vhold1": 0.0, "vhold2": 0.0, "vhold3": 0.0, "vt1": 0.0, "vamp": 0.0}
        self.times = []
        self.rows = []
        self.operating = None
        self.drift_db = drift_db

    def solution(self):
        return SOLUTION + numpy.array([-0.1, 0.0, -0.01]) * self.values["vamp"]

    def state(self):
        holds = numpy.array([self.values[f"vhold{index}"] for index in (1, 2, 3)])
        currents = LOOP @ (holds - self.solution())
        rth, _ = settle.thermal(10)
        hold = self.values["vt1"]
        node = (POWER_W + hold / settle.THERMAL_HOLD_OHM) / (1 / settle.THERMAL_HOLD_OHM + 1 / rth)
        return {"gate": holds[0], "mirror": holds[1], "vbias": holds[2] + currents[2] / settle.HOLD_SIEMENS,
                "held_sense1": currents[0] * settle.SENSE_OHM, "hold2sense": currents[1] * settle.SENSE_OHM,
                "thermal_x1": node, "out": 1.0 + self.drift_db * len(self.times) / 1e4}

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            name, value = words[1], float(words[2].split("=")[1])
            if name in self.values and words[2].startswith("dc="):
                self.values[name] = value
        elif words[0] == "stop":
            self.target = float(words[-1])
        elif words[0] in ("tran", "resume"):
            if words[0] == "tran":
                self.operating, self.times, self.rows = None, [0.0], [self.state()]
            start = self.times[-1]
            steps = round((self.target - start) / (PERIOD / PER_CYCLE))
            state = self.state()
            for step in range(1, steps + 1):
                self.times.append(start + step * PERIOD / PER_CYCLE)
                self.rows.append(state)
        elif words[0] == "op":
            self.operating = self.state()
        return ""

    def vector(self, name, start=0):
        if self.operating is not None:
            return numpy.array([self.operating[name[2:-1]]])
        if name == "time":
            return numpy.array(self.times[start:])
        return numpy.array([row[name[2:-1]] for row in self.rows[start:]])


def model_sweep(model):
    held = settle.Held("", ("gate", "mirror"), {"thermal_x1": 10}, ("held_sense1",))
    return settle.Sweep(model, held, ["gate", "mirror", "vbias"], PERIOD, PER_CYCLE, ["v(out)"], stiff=("mirror",))


def out(window):
    return {"pout_dbm": 10 * math.log10(window.mean("v(out)")) + 20}


def test_sweep_reaches_the_loop_solution_and_the_rise():
    model = Model()
    sweep = model_sweep(model)
    model.values.update(vhold1=0.7, vhold2=0.69, vhold3=0.81)
    rest, holds, temperatures = sweep.rest()
    sweep.begin(holds, temperatures)
    for drive in (0.25, 0.35):
        point = sweep.point(drive, f"{drive} V", out, {"pout_dbm": 0.05})
        assert point.holds == pytest.approx(model.solution(), abs=1e-4)
        assert point.temperatures["thermal_x1"] == pytest.approx(settle.thermal(10)[0] * POWER_W, abs=0.02)
        assert point.windows <= 6


def test_sweep_that_never_settles_fails():
    model = Model(drift_db=1.0)
    sweep = model_sweep(model)
    model.values.update(vhold1=0.7, vhold2=0.69, vhold3=0.81)
    rest, holds, temperatures = sweep.rest()
    sweep.begin(holds, temperatures)
    with pytest.raises(SettleError, match="0.25 V: not settled after 12 windows"):
        sweep.point(0.25, "0.25 V", out, {"pout_dbm": 0.05})


def test_sweep_with_a_dead_loop_fails():
    model = Model()
    model.state = lambda: {**Model.state(model), "held_sense1": 0.0, "hold2sense": 0.0}
    sweep = model_sweep(model)
    rest, holds, temperatures = sweep.rest()
    with pytest.raises(SettleError, match="singular Jacobian"):
        sweep.begin(holds, temperatures)


# HELD RAILS OF THE UPPER-BASE SOURCE
# The model adds a rail (hold 4) whose two bases sit DROP_V a volt of drive under it, and REF; the
# sweep must bring the bases back to their level at rest with the rail's gate left free.

DROP_V = 0.04
REF_V = 1.45


class RailModel(Model):
    """The loop of Model on holds 1, 2 and 4 (gate, mirror, VBIAS), and the rail on hold 3."""

    def __init__(self, ratio=1.0):
        super().__init__()
        self.values.update(vhold4=0.0, vclamp1=0.0)
        self.ratio = ratio

    def state(self):
        loop = dict(self.values)
        self.values = dict(loop, vhold3=loop["vhold4"])
        state = Model.state(self)
        self.values = loop
        base = loop["vhold3"] - DROP_V * loop["vamp"]
        return {**state, "vcas2": loop["vhold3"], "gate2": loop["vclamp1"], "base2p": base, "base2n": base + 1e-3,
                "ref": REF_V, "hold3sense": 0.0}


def rail_sweep(model, stiff=("mirror", "vcas2")):
    held = settle.Held("", ("gate", "mirror", "vcas2", "gate2"), {"thermal_x1": 10}, ("held_sense1",))
    return settle.Sweep(model, held, ["gate", "mirror", "vcas2", "vbias"], PERIOD, PER_CYCLE, ["v(out)"], stiff=stiff,
                        rails={"vcas2": (("v(base2p)", "v(base2n)"), "v(ref)", model.ratio)}, clamps=("gate2",))


@pytest.mark.parametrize("ratio", [1.0, 0.7])
def test_held_rail_brings_its_bases_back_to_rest(ratio):
    model = RailModel(ratio)
    model.values.update(vhold1=0.7, vhold2=0.69, vhold3=1.46, vhold4=0.81)
    sweep = rail_sweep(model)
    _, holds, temperatures = sweep.rest()
    sweep.begin(holds, temperatures)
    point = sweep.point(0.35, "0.35 V", out, {"pout_dbm": 0.05})
    assert point.holds[2] == pytest.approx(1.46 + DROP_V * 0.35, abs=1e-5)
    assert point.holds[3] == pytest.approx(model.solution()[2], abs=1e-4)


def test_held_rail_must_be_stiff():
    with pytest.raises(SettleError, match="a held rail must be stiff"):
        rail_sweep(RailModel(), stiff=("mirror",))


def test_rail_holds_pair_each_gate_with_its_rail():
    text = ".subckt cell A B\nX1 vcas3 gate3 VCAS VCAS sg13_lv_pmos w=1u l=1u\nX2 vcas2__a_1t1 gate2 VCAS VCAS sg13_lv_pmos w=1u l=1u\n.ends\n"
    assert settle.rail_holds(text, "cell") == ("vcas2", "vcas3")
    assert settle.rail_holds(".subckt cell A\nX1 A B GND rppd w=1u l=1u\n.ends\n", "cell") == ()
    with pytest.raises(SettleError, match="no rail vcas3"):
        settle.rail_holds(text.replace("X1 vcas3", "X1 other"), "cell")


def test_clamps_start_released():
    assert settle.clamp_lines(["gate2", "gate3"]) == [
        "RCLAMP1 gate2 clamp1set 1e+12", "VCLAMP1 clamp1set 0 DC 0", "RCLAMP2 gate3 clamp2set 1e+12", "VCLAMP2 clamp2set 0 DC 0"]
