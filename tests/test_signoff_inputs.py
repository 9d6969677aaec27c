import pytest

from doherty import ngspice


@pytest.fixture
def given(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pa_cell INP\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def test_reads_what_signoff_hands_over(given, tmp_path):
    folder, header, netlist, text = ngspice.signoff_inputs()
    assert folder == tmp_path and header.endswith("header.spice") and netlist == given
    assert text.startswith(".subckt pa_cell")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_variable(given, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(ngspice.SpiceError, match=f"{name} is not set"):
        ngspice.signoff_inputs()


def test_missing_netlist(given):
    given.unlink()
    with pytest.raises(ngspice.SpiceError, match="cannot read the netlist"):
        ngspice.signoff_inputs()


def test_netlist_not_text(given):
    given.write_bytes(b".subckt pa_cell \xff\xfe\n")
    with pytest.raises(ngspice.SpiceError, match="not UTF-8"):
        ngspice.signoff_inputs()
