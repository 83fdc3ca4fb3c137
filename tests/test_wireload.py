from pathlib import Path

import pytest

from kudlna import wireload

CASES = Path(__file__).parent / "cases" / "wireload"
ROOT = Path(__file__).parent.parent
LEAVES = {"one": CASES / "one.spice", "two": CASES / "two.spice"}


def test_every_capacitor_counts_at_both_ends():
    totals = wireload.net_capacitance(CASES / "macro.spice", "top")
    assert totals["ibias"] == pytest.approx(13.0)
    assert totals["vss"] == pytest.approx(55.5)
    assert totals["in"] == pytest.approx(1.0)


def test_a_capacitor_from_a_net_to_itself_is_left_out():
    assert wireload.net_capacitance(CASES / "macro.spice", "top")["ibias"] == pytest.approx(13.0)


def test_the_assembly_adds_the_macro_less_the_leaves():
    # IBIAS: 13 in the macro less 4.5 in one and 2 in two; A=B: 3 less 1 and 0.5
    loads = wireload.strap_loads(CASES / "macro.spice", CASES / "macro_schematic.sp", LEAVES, cell="top")
    assert loads == pytest.approx({"ibias": 6.5, "a": 1.5})


def test_supplies_and_nets_of_one_port_are_left_out():
    loads = wireload.strap_loads(CASES / "macro.spice", CASES / "macro_schematic.sp", LEAVES, cell="top")
    assert not {"vdd", "vss", "in", "out"} & set(loads)


def test_a_leaf_without_its_extraction_fails():
    with pytest.raises(wireload.WireLoadError, match="no extraction of two"):
        wireload.strap_loads(CASES / "macro.spice", CASES / "macro_schematic.sp", {"one": LEAVES["one"]}, cell="top")


def test_a_leaf_with_other_ports_fails(tmp_path):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(".subckt top VDD VSS IN OUT\nxone IN ibias VDD one\nxtwo ibias a a OUT VSS two\n.ends\n")
    with pytest.raises(wireload.WireLoadError, match="3 nets for the 4 ports of one"):
        wireload.strap_loads(CASES / "macro.spice", schematic, LEAVES, cell="top")


def test_a_joined_net_missing_from_the_macro_fails(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text(".subckt top VDD VSS IN OUT\nC0 ibias VSS 1f\n.ends\n")
    with pytest.raises(wireload.WireLoadError, match="no capacitance on a"):
        wireload.strap_loads(macro, CASES / "macro_schematic.sp", LEAVES, cell="top")


@pytest.mark.parametrize("line, message", [
    ("C0 a VSS", "unreadable capacitor"),
    ("C0 a VSS 3x", "unknown unit"),
    ("C0 a VSS f3", "unreadable capacitance"),
    ("C0 a VSS many", "unreadable capacitance"),
])
def test_a_garbled_capacitor_fails(tmp_path, line, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt top A VSS\n{line}\n.ends\n")
    with pytest.raises(wireload.WireLoadError, match=message):
        wireload.net_capacitance(netlist, "top")


def test_a_cell_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt top A VSS\nR0 A VSS 1k\n.ends\n")
    with pytest.raises(wireload.WireLoadError, match="holds no capacitor"):
        wireload.net_capacitance(netlist, "top")


def test_a_missing_or_doubled_cell_fails(tmp_path):
    netlist = tmp_path / "twice.spice"
    netlist.write_text(".subckt top A\nC0 A 0 1f\n.ends\n.subckt top A\nC0 A 0 1f\n.ends\n")
    with pytest.raises(wireload.WireLoadError, match="2 definitions of subcircuit top"):
        wireload.net_capacitance(netlist, "top")
    with pytest.raises(wireload.WireLoadError, match="0 definitions of subcircuit other"):
        wireload.net_capacitance(netlist, "other")


def test_units():
    assert wireload.farads("2.5f") == pytest.approx(2.5e-15)
    assert wireload.farads("1e-15") == pytest.approx(1e-15)
    assert wireload.farads("0.3p") == pytest.approx(3e-13)


def test_kudlna_core_holds_a_load_on_each_net_between_its_blocks():
    loads = wireload.core_loads(ROOT / "cells" / "kudlna.sp")
    assert {"ibias", "vb1", "vbc", "vbp", "ld", "en"} <= set(loads)
    assert all(value > 0 for value in loads.values())
