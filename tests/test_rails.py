import math

import numpy
import pytest

from doherty import bias, rails
from doherty.rails import RailError


def cell(*lines, ports="INP OUTP VCAS GND"):
    return "\n".join(["* rail source", f".subckt pa_cell {ports}", *lines, ".ends pa_cell", ""])


# CORNER

def test_corner_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(RailError, match="SIGNOFF_CORNER is not set"):
        rails.corner()


def test_corner_unknown(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(RailError, match="corner 'nokit_corner' is not a corner"):
        rails.corner()


def test_corner_known(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "wcs_ss_hot")
    assert rails.corner() == "wcs_ss_hot"


# OPERATING POINT

def test_node_voltages_of_print_all():
    text = "vcas = 2.500000e+00\nvcas#branch = -1.23400e-03\n\nxdut.VCAS2 = 1.450000e+00\nxdut.sense2 = 7.2e-01\n"
    assert rails.node_voltages(text) == {"vcas": 2.5, "vcas#branch": -1.234e-3, "xdut.vcas2": 1.45,
                                         "xdut.sense2": 0.72}


@pytest.mark.parametrize("text, message", [
    ("vcas = 2.500000e+00\nxdut.vcas2 = 1.4.5\n", "unreadable line in the operating point: 'xdut.vcas2 = 1.4.5'"),
    ("xdut.vcas2 = 1.45 V\n", "unreadable line"),
    ("", "printed no node voltage"),
    ("\n\n", "printed no node voltage"),
], ids=["two_points", "unit", "empty", "blank_lines"])
def test_node_voltages_refused(text, message):
    with pytest.raises(RailError, match=message):
        rails.node_voltages(text)


def test_highest_piece_of_a_rail():
    voltages = {"xdut.vcas2": 1.44, "xdut.vcas2__a_1t8": 1.452, "xdut.vcas23": 9.0, "vcas2": 9.0}
    assert rails.highest(voltages, "VCAS2") == 1.452
    with pytest.raises(RailError, match="no voltage for the net VCAS3"):
        rails.highest(voltages, "VCAS3")


# NET PIECES

@pytest.mark.parametrize("bare_first", [True, False])
def test_bare_net_wins_over_its_pieces(bare_first):
    lines = ["X1 vcas2__a_4480_18838t8 gate2 VCAS VCAS sg13_lv_pmos w=4u l=0.5u",
             "X2 vcas2 GND cap_cmim l=25u w=25u",
             "X3 vcas2__b GND GND rppd l=9u w=0.5u"]
    found = rails.pieces(cell(*(lines[1:2] + lines[::2] if bare_first else lines)), "pa_cell")
    assert found["VCAS2"] == "vcas2"
    assert found["GATE2"] == "gate2"


@pytest.mark.parametrize("shortest_first", [True, False])
def test_shortest_piece_without_the_net(shortest_first):
    lines = ["X1 sense2__w_10103_17102t2 GND cap_cmim l=3u w=3u",
             "X2 base2p sense2__w_9t1 GND rppd l=40u w=0.5u"]
    found = rails.pieces(cell(*(lines[::-1] if shortest_first else lines)), "pa_cell")
    assert found["SENSE2"] == "sense2__w_9t1"
    assert found["BASE2P"] == "base2p"


def test_pieces_of_absent_cell():
    with pytest.raises(RailError, match="no subcircuit aux_cell"):
        rails.pieces(cell("X1 a b GND rppd l=9u w=0.5u"), "aux_cell")


# DEVICE STRESS

STRESSED = [
    "X1 gate2 mirror2 VCAS VCAS sg13_lv_pmos w=2u l=2u",                  # 2.5 - 1.6 = 0.9 V
    "X2 vcas2 gate2 VCAS__label4xt0 VCAS sg13_lv_pmos w=32u l=0.5u",      # 2.5 - 1.45 = 1.05 V
    "X3 OUTP base3p emitter2 GND npn13g2 nx=10",                          # Vce 1.8 V, Vcb 0.75 V
    "X4 mirror2 sense2 tail2 GND npn13g2 nx=1",                           # Vce 1.3 V, Vcb 1.2 V
]

# Decoys under the port names inside the instance must never be read.
STRESS_VOLTAGES = {"vcas": 2.5, "outp": 1.8, "xdut.vcas": 9.0, "xdut.outp": 9.0, "xdut.gnd": 9.0,
                   "xdut.gate2": 1.6, "xdut.mirror2": 1.7, "xdut.vcas2": 1.45, "xdut.vcas__label4xt0": 2.49,
                   "xdut.base3p": 1.05, "xdut.emitter2": 0.0, "xdut.sense2": 0.5, "xdut.tail2": 0.4}


@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_worst_device_of_each_kind(order):
    worst = rails.device_stress(cell(*STRESSED[::order]), "pa_cell", STRESS_VOLTAGES)
    assert worst["mos"][0] == pytest.approx(1.05)
    assert worst["mos"][1].startswith("X2 (sg13_lv_pmos")
    assert worst["vce"][0] == pytest.approx(1.8)
    assert worst["vce"][1].startswith("X3 (npn13g2")
    assert worst["vcb"][0] == pytest.approx(1.2)
    assert worst["vcb"][1].startswith("X4 (npn13g2")


def test_port_from_bench_and_ground_as_zero():
    worst = rails.device_stress(cell(STRESSED[0], "X3 OUTP VCAS GND GND npn13g2 nx=1"), "pa_cell",
                                STRESS_VOLTAGES)
    assert worst["vce"][0] == pytest.approx(1.8)
    assert worst["vcb"][0] == pytest.approx(1.8 - 2.5)


def test_stress_missing_voltage():
    voltages = {key: value for key, value in STRESS_VOLTAGES.items() if key != "xdut.tail2"}
    with pytest.raises(RailError, match=r"X4 .*no voltage for the node tail2"):
        rails.device_stress(cell(*STRESSED), "pa_cell", voltages)


@pytest.mark.parametrize("kept, message", [(STRESSED[2:], "holds 0 lv MOS and 2 npn13G2"),
                                           (STRESSED[:2], "holds 2 lv MOS and 0 npn13G2")],
                         ids=["no_mos", "no_npn"])
def test_stress_needs_both_kinds(kept, message):
    with pytest.raises(RailError, match=message):
        rails.device_stress(cell(*kept), "pa_cell", STRESS_VOLTAGES)


# LOOP BREAK

LEVEL = [
    "XMO2 gate2 mirror2 VCAS VCAS sg13_lv_pmos w=2u l=2u ng=1 m=1",
    "XMPA vcas2 gate2 VCAS VCAS sg13_lv_pmos w=16u l=0.5u ng=4 m=1",
    "XMPB vcas2 GATE2 VCAS VCAS sg13_lv_pmos w=16u l=0.5u ng=4 m=1",
    "XQR2 gate2 ref tail2 GND npn13G2 Nx=1",
    "XCC2 gate2 vcas2 cap_cmim w=36u l=36u m=1",
    "XCS2 sense2 GND cap_cmim w=3u l=3u m=1",
    "XMP3 vcas3 gate3 VCAS VCAS sg13_lv_pmos w=32u l=0.5u ng=8 m=1",
]


def test_break_moves_the_load_onto_the_probe():
    probed, driven = rails.break_loop(cell(*LEVEL), "pa_cell", "GATE2")
    assert driven == "gate2"
    lines = probed.split("\n")
    assert lines[2:9] == [
        "XMO2 gate2 mirror2 VCAS VCAS sg13_lv_pmos w=2u l=2u ng=1 m=1",
        f"XMPA vcas2 {bias.SENSE} VCAS VCAS sg13_lv_pmos w=16u l=0.5u ng=4 m=1",
        f"XMPB vcas2 {bias.SENSE} VCAS VCAS sg13_lv_pmos w=16u l=0.5u ng=4 m=1",
        "XQR2 gate2 ref tail2 GND npn13G2 Nx=1",
        f"XCC2 {bias.SENSE} vcas2 cap_cmim w=36u l=36u m=1",
        "XCS2 sense2 GND cap_cmim w=3u l=3u m=1",
        "XMP3 vcas3 gate3 VCAS VCAS sg13_lv_pmos w=32u l=0.5u ng=8 m=1",
    ]
    assert lines[9:12] == [f"{bias.PROBE} {bias.SENSE} gate2 DC 0 AC {{loop_va}}",
                           f"iloopinj 0 {bias.SENSE} DC 0 AC {{loop_ia}}", ".ends pa_cell"]


@pytest.mark.parametrize("net", ["GATE4", "SENSE2"], ids=["absent", "capacitor_only"])
def test_break_needs_a_pass_gate(net):
    with pytest.raises(RailError, match=f"no sg13_lv_pmos has its gate on {net}"):
        rails.break_loop(cell(*LEVEL), "pa_cell", net)


def test_break_refuses_load_on_two_pieces():
    split = [line.replace("XMPB vcas2 GATE2", "XMPB vcas2 gate2__a_12_3t1") for line in LEVEL]
    with pytest.raises(RailError, match=r"sits on several pieces \(gate2, gate2__a_12_3t1\)"):
        rails.break_loop(cell(*split), "pa_cell", "GATE2")


# PHASE MARGIN FROM OVERSHOOT

def step_overshoot(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("damping, overshoot, margin", [(0.5, 0.1630, 51.83), (1 / math.sqrt(2), 0.0432, 65.53)])
def test_margin_of_overshoot_by_hand(damping, overshoot, margin):
    assert step_overshoot(damping) == pytest.approx(overshoot, abs=5e-5)
    assert rails.margin_of_overshoot(overshoot) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("overshoot", [0, 1, math.nan])
def test_margin_of_overshoot_refused(overshoot):
    with pytest.raises(RailError, match="gives no margin"):
        rails.margin_of_overshoot(overshoot)


# STEP RESPONSE

STEP_AT = 20e-9
TIMES = numpy.arange(4201) * 0.1e-9             # as the bench prints: 0.1 ns to 20 ns + 400 ns


def second_order(change, damping=0.5, natural=20e6, times=TIMES, initial=1.45):
    """Step of `change` V at STEP_AT through two poles."""
    omega = 2 * math.pi * natural
    after = numpy.clip(times - STEP_AT, 0.0, None)
    root = math.sqrt(1 - damping ** 2)
    unit = 1 - numpy.exp(-damping * omega * after) / root * numpy.sin(omega * root * after + math.acos(damping))
    return initial + change * unit


@pytest.mark.parametrize("change", [5e-3, -5e-3], ids=["up", "down"])
def test_step_margin_of_two_poles(change):
    overshoot, margin = rails.step_margin(TIMES, second_order(change), STEP_AT)
    assert overshoot == pytest.approx(step_overshoot(0.5), abs=2e-3)
    assert margin == pytest.approx(51.83, abs=0.5)


def test_step_unsettled():
    with pytest.raises(RailError, match="has not settled"):
        rails.step_margin(TIMES, second_order(5e-3, damping=0.02), STEP_AT)


def test_step_without_points_before():
    times = STEP_AT + TIMES
    with pytest.raises(RailError, match="points before and well after the step"):
        rails.step_margin(times, second_order(5e-3, times=times), STEP_AT)


def test_step_under_one_microvolt():
    with pytest.raises(RailError, match="less than 1 uV"):
        rails.step_margin(TIMES, second_order(0.5e-6), STEP_AT)
