import pytest

from doherty import reduce
from doherty.reduce import ReduceError


@pytest.fixture
def fingers(cases):
    return (cases / "reduce_fingers.spice").read_text()


def lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XRC"}


def pair(drain_ohm, count=2):
    """A cell with `count` fingers whose drains sit on two pieces joined by drain_ohm."""
    fingers = [f"X{index} D__label1xt{index % 2} G S B sg13_lv_nmos w=1u l=0.13u" for index in range(count)]
    return "\n".join([".subckt cell D G S B", *fingers, f"R0 D__label1xt0 D__label1xt1 {drain_ohm}",
                      "R1 D D__label1xt0 5", ".ends cell"])


# MERGING

def test_fingers_become_one_instance(fingers):
    reduced = lines(reduce.reduce(fingers))
    assert not {"X1", "X2", "X3"} & reduced.keys()
    # OUT side 0.4p on every finger, VDD side 0.7p on the two end fingers and 0.4p inside
    assert reduced["X0"] == ("X0 OUT__label1xt0 IN VDD__label2xt0 VDD__label2xt5 sg13_lv_pmos "
                             "ad=4e-13 pd=2.4e-06 as=5.5e-13 ps=3.55e-06 w=2u l=0.13u pre_layout=0 m=4")


def test_wiring_between_finger_pieces_goes(fingers):
    reduced = lines(reduce.reduce(fingers))
    assert not {"R3", "C0"} & reduced.keys()
    assert reduced["R2"] == "R2 OUT__label1xn9 OUT__label1xt0 10"
    assert reduced["R7"] == "R7 VDD__label2xn3 VDD__label2xt0 12"
    assert reduced["C1"] == "C1 OUT__label1xt0 GND 1f"


def test_other_lines_kept(fingers):
    reduced = reduce.reduce(fingers)
    original = lines(fingers)
    for name in ("X4", "X5", "R0", "R8", "R9", "C2"):
        assert lines(reduced)[name] == original[name]
    assert reduced.splitlines()[:2] == fingers.splitlines()[:2]
    assert reduced.splitlines()[-1] == ".ends cell"


def test_reduced_netlist_is_stable(fingers):
    once = reduce.reduce(fingers)
    assert reduce.reduce(once) == once


def test_m_of_the_fingers_adds_up():
    text = pair(1).replace("l=0.13u", "l=0.13u m=3")
    assert lines(reduce.reduce(text))["X0"].endswith(" m=6")


@pytest.mark.parametrize("node, net", [("VDD__label5xt72", "VDD"), ("mirror__a_25019_n5586t14", "mirror"),
                                       ("base2n__w_7047_1746t1", "base2n"), ("emitter__", "emitter__"),
                                       ("OUTP", "OUTP")])
def test_net_name(node, net):
    assert reduce.net_name(node) == net


# THRESHOLDS

def test_one_finger_is_left_alone():
    text = pair(1, count=1)
    assert reduce.reduce(text) == text + "\n"


def test_two_fingers_merge():
    assert lines(reduce.reduce(pair(1)))["X0"].endswith(" m=2")


@pytest.mark.parametrize("drain_ohm, merged", [(49.9, True), (50.1, False)])
def test_spread_limit(drain_ohm, merged):
    reduced = lines(reduce.reduce(pair(drain_ohm)))
    assert ("X1" not in reduced) == merged
    assert ("R0" not in reduced) == merged


def test_pieces_without_wiring_are_left_apart():
    text = pair(1).replace("R0 D__label1xt0 D__label1xt1 1\n", "")
    assert "X1" in lines(reduce.reduce(text))


# BAD INPUT

def test_finger_without_width(cases):
    with pytest.raises(ReduceError, match="line 4: X1 has no w"):
        reduce.reduce((cases / "reduce_garbled.spice").read_text())


@pytest.mark.parametrize("text, message", [
    ("", "empty netlist"),
    ("* nothing here\n", "no .subckt"),
    (".subckt cell A B\nR1 A B 10\n", "no .ends"),
    (".subckt cell A B\nR1 A B 1x2\n.ends\n", "line 2: '1x2' is not a number"),
    (".subckt cell A B\nR1 A B -3\n.ends\n", "line 2: R1 is not a positive resistance"),
    (".subckt cell A B\nC1 A B\n.ends\n", "line 2: C1 needs two nodes and a value"),
    (".subckt cell A B\nX1 A B A sg13_lv_pmos w=1u l=1u\n.ends\n", "line 2: X1 has 3 nodes, 4 expected"),
    (".subckt cell A B\nL1 A B 1n\n.ends\n", "line 2: L1 is not an X, R or C element"),
])
def test_refused(text, message):
    with pytest.raises(ReduceError, match=message):
        reduce.reduce(text)


def test_missing_input():
    with pytest.raises(ReduceError, match="empty netlist"):
        reduce.reduce(None)
