# Extracted netlists named for the simulation

import pytest

from newel import spice


def test_cell_taken_by_its_subcircuit_name(tmp_path, monkeypatch):
    netlist = tmp_path / "line_v2.spice"
    netlist.write_text("* extracted\n.subckt dqs_delay_line in out vdd vss\nC0 in vss 1f\n.ends\n")
    monkeypatch.setenv("NEWEL_EXTRACTED", str(netlist))
    assert spice.extracted_cells() == {"dqs_delay_line": netlist}
    assert spice.is_extracted("dqs_delay_line") == 1


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NEWEL_EXTRACTED", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SimulationError):
        spice.extracted_cells()


def test_netlist_of_two_cells_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt a x\n.ends\n.subckt b y\n.ends\n")
    monkeypatch.setenv("NEWEL_EXTRACTED", str(netlist))
    with pytest.raises(spice.SimulationError):
        spice.extracted_cells()


def test_schematic_when_nothing_is_named(monkeypatch):
    monkeypatch.delenv("NEWEL_EXTRACTED", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert spice.extracted_cells() == {}
    assert spice.is_extracted("dqs_delay_line") == 0
