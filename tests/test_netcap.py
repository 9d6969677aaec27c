import pytest

from doherty import netcap
from doherty.__main__ import main
from doherty.netcap import NetcapError


@pytest.fixture
def small(cases):
    return cases / "netcap_small.spice"


# SUMS

def test_pieces_of_a_net_add_up(small):
    # C1 and C2, the second between pieces OUTN__1 and OUTP__4
    assert netcap.between(small, "OUTP", "OUTN") == pytest.approx(5e-15)


@pytest.mark.parametrize("first, second", [("OUTP", "GND"), ("GND", "OUTP")])
def test_either_order(small, first, second):
    # C3 written GND first, C4 written OUTP first
    assert netcap.between(small, first, second) == pytest.approx(2e-15)


def test_capacitor_inside_one_net_is_left_out(small):
    totals, _ = netcap.coupling(small)
    assert ("OUTN", "OUTN") not in totals


def test_net_without_capacitor(small):
    assert netcap.between(small, "B", "GND") == 0.0


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("1.5p", 1.5e-12), ("3e-15", 3e-15), ("4F", 4e-15)])
def test_values(text, value):
    assert netcap.farads(text, "here") == pytest.approx(value)


# BAD INPUT

def test_absent_net(small):
    with pytest.raises(NetcapError, match="no net INP"):
        netcap.between(small, "OUTP", "INP")


def test_garbled_value(cases):
    with pytest.raises(NetcapError, match=r"line 3: '2x' is not a capacitance"):
        netcap.between(cases / "netcap_garbled.spice", "A", "B")


@pytest.mark.parametrize("text", ["1meg", "f", ""])
def test_not_a_capacitance(text):
    with pytest.raises(NetcapError):
        netcap.farads(text, "here")


def test_missing_file(tmp_path):
    with pytest.raises(NetcapError, match="cannot read"):
        netcap.between(tmp_path / "absent.spice", "A", "B")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(NetcapError, match="no element lines"):
        netcap.between(path, "A", "B")


# COMMAND

def test_command_prints_femtofarads(small, capsys):
    assert main(["netcap", str(small), "OUTN:OUTP", "GND:OUTP"]) == 0
    assert capsys.readouterr().out.splitlines() == ["OUTN OUTP 5.00 fF", "GND OUTP 2.00 fF"]


@pytest.mark.parametrize("pair, message", [("OUTP", "not a pair of nets"), ("OUTP:INP", "no net INP")])
def test_command_rejects(small, capsys, pair, message):
    assert main(["netcap", str(small), pair]) == 1
    assert message in capsys.readouterr().err
