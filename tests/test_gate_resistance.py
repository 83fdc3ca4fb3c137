import os
from pathlib import Path

import pytest

from kudlna import gate_resistance as gr

CASES = Path(__file__).parent / "cases"
KIT = gr.PolyFigures(sheet_ohm=48.2, contact_ohm=152.0)


# gate resistance from the drawing

def test_old_m1_against_the_hand_value():
    # 60 fingers of 5 um at 0.15 um, one contact a finger:
    # 48.2 x 33.3 / 3 + 152 = 687.6 ohm a finger, 11.46 ohm in all
    assert gr.gate_resistance(60, 5.0, 0.15, 1, KIT) == pytest.approx(11.46, abs=0.01)


def test_new_m1_against_the_hand_value():
    # 120 fingers of 2.5 um: 48.2 x 16.7 / 3 + 152 = 419.8 ohm a finger
    assert gr.gate_resistance(120, 2.5, 0.15, 1, KIT) == pytest.approx(3.498, abs=0.002)


def test_both_ends_against_the_hand_value():
    # fed at both ends: 48.2 x 33.3 / 12 + 152 / 2 = 209.9 ohm a finger
    both = gr.gate_resistance(60, 5.0, 0.15, 2, KIT)
    assert both == pytest.approx(3.498, abs=0.002)
    assert gr.gate_resistance(60, 5.0, 0.15, 1, KIT) / both > 3


def test_the_contact_alone_halves_with_two_ends():
    contact_only = gr.PolyFigures(sheet_ohm=1e-9, contact_ohm=100.0)
    one = gr.gate_resistance(10, 2.5, 0.15, 1, contact_only)
    two = gr.gate_resistance(10, 2.5, 0.15, 2, contact_only)
    assert one / two == pytest.approx(2, rel=1e-6)


def test_the_poly_alone_quarters_with_two_ends():
    poly_only = gr.PolyFigures(sheet_ohm=48.2, contact_ohm=1e-9)
    one = gr.gate_resistance(10, 2.5, 0.15, 1, poly_only)
    two = gr.gate_resistance(10, 2.5, 0.15, 2, poly_only)
    assert one / two == pytest.approx(4, rel=1e-6)


def test_generator_contacts_short_multi_finger_gates_at_one_end():
    assert gr.contacted_ends(120, 0.15) == 1
    assert gr.contacted_ends(1, 0.15) == 2
    assert gr.contacted_ends(8, 1.0) == 2


@pytest.mark.parametrize("fingers, width, length, ends", [(0, 2.5, 0.15, 1), (4, 0, 0.15, 1), (4, 2.5, 0.15, 3)])
def test_refuses_impossible_geometry(fingers, width, length, ends):
    with pytest.raises(gr.GateResistanceError):
        gr.gate_resistance(fingers, width, length, ends, KIT)


# the kit's figures

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
@pytest.mark.parametrize("res, sheet, contact", [("typical", 48.2, 152.0), ("high", 55.8, 252.0), ("low", 42.2, 52.0)])
def test_reads_the_kit_technology_file(res, sheet, contact):
    assert gr.poly_figures(res=res) == gr.PolyFigures(sheet, contact)


TECH = """tech
 format 35
end

extract
 style ngspice variants (),(hrhc)
variants ()
 resist (allpolynonres)/active   48200
 contact pc,xpc			152000
variants (hrhc)
 resist (allpolynonres)/active   55800
{contact}
end
"""


def test_reads_a_small_technology_file(tmp_path):
    path = tmp_path / "small.tech"
    path.write_text(TECH.format(contact=" contact pc,xpc 252000"))
    assert gr.poly_figures(path, "typical") == gr.PolyFigures(48.2, 152.0)
    assert gr.poly_figures(path, "high") == gr.PolyFigures(55.8, 252.0)


@pytest.mark.parametrize("contact", ["", " contact pc,xpc many"])
def test_refuses_a_technology_file_without_a_readable_contact(tmp_path, contact):
    path = tmp_path / "small.tech"
    path.write_text(TECH.format(contact=contact))
    with pytest.raises(gr.GateResistanceError):
        gr.poly_figures(path, "high")


def test_refuses_an_unknown_resistor_corner(tmp_path):
    with pytest.raises(gr.GateResistanceError, match="not one of"):
        gr.poly_figures(tmp_path / "small.tech", "nokit")


# the netlist rewrite

def mosfet_lines(text, cell):
    lines = gr._logical_lines(text)
    start, end = gr._subckt_span(lines, cell)
    return [line.split() for line in lines[start + 1:end] if "sky130_fd_pr__nfet_01v8" in line]


def test_rewrite_moves_every_m1_finger_behind_the_resistance():
    text = (CASES / "gate_extracted.spice").read_text()
    rewritten, inserted = gr.rewrite(text, KIT, sites=(gr.M1,))

    (m1,) = inserted
    assert (m1.fingers, m1.width_um, m1.length_um, m1.ends, m1.gate_net) == (4, 2.5, 0.15, 1, "g1")
    assert m1.resistance_ohm == pytest.approx(419.8 / 4, abs=0.05)

    devices = mosfet_lines(rewritten, "lna_cascode")
    on_ls = [fields for fields in devices if "LS" in (fields[1], fields[3])]
    assert len(on_ls) == 4
    assert {fields[2] for fields in on_ls} == {"g1_m1_poly"}
    assert {fields[2] for fields in devices if fields not in on_ls} == {"VBC"}
    assert "rm2_poly" not in rewritten
    assert f"rm1_poly g1 g1_m1_poly {m1.resistance_ohm:.6g}" in rewritten
    assert "X6 g1 RFIN" in rewritten and "C0 g1 VSSRF 0.21f" in rewritten
    assert "X0 RFOUT G LS VSS" in rewritten


def test_rewrite_reads_the_schematic_form():
    text = (CASES / "gate_schematic.spice").read_text()
    rewritten, (m1, m2) = gr.rewrite(text, KIT)
    assert (m1.fingers, m1.width_um) == (120, 2.5)
    assert m1.resistance_ohm == pytest.approx(3.498, abs=0.002)
    assert (m2.fingers, m2.width_um) == (40, 5.0)
    assert m2.resistance_ohm == pytest.approx(687.6 / 40, abs=0.01)
    assert "xm1 CAS G1_m1_poly LS VSSRF sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120 ad=43.5" in rewritten
    assert "xm2 LD VBC_m2_poly CAS VSS" in rewritten


def test_rewrite_takes_m2_by_its_drain():
    text = (CASES / "gate_extracted.spice").read_text()
    rewritten, (m1, m2) = gr.rewrite(text, KIT)
    assert (m2.gate_net, m2.fingers, m2.width_um) == ("VBC", 2, 5.0)
    assert "X8 deq VBC VSS VSS" in rewritten


def test_check_reads_back_what_the_rewrite_inserted():
    text = (CASES / "gate_extracted.spice").read_text()
    rewritten, inserted = gr.rewrite(text, KIT)
    assert gr.check(rewritten, KIT) == inserted


def test_check_fails_where_the_resistance_was_dropped():
    text = (CASES / "gate_extracted.spice").read_text()
    with pytest.raises(gr.GateResistanceError, match="missing"):
        gr.check(text, KIT)

    rewritten, _ = gr.rewrite(text, KIT)
    for resistor in ("rm1_poly", "rm2_poly"):
        dropped = "\n".join(line for line in rewritten.splitlines() if not line.startswith(resistor))
        with pytest.raises(gr.GateResistanceError, match="missing"):
            gr.check(dropped, KIT)


def test_check_fails_where_a_finger_kept_the_old_gate():
    rewritten, _ = gr.rewrite((CASES / "gate_extracted.spice").read_text(), KIT)
    one_back = rewritten.replace("X2 cas g1_m1_poly LS", "X2 cas g1 LS")
    with pytest.raises(gr.GateResistanceError, match="gates on"):
        gr.check(one_back, KIT)


def test_check_fails_where_the_value_is_not_the_drawing():
    rewritten, (m1, _) = gr.rewrite((CASES / "gate_extracted.spice").read_text(), KIT)
    halved = rewritten.replace(f"{m1.resistance_ohm:.6g}", f"{m1.resistance_ohm / 2:.6g}")
    with pytest.raises(gr.GateResistanceError, match="the drawing gives"):
        gr.check(halved, KIT)


GARBLED = {
    "no .ends": lambda text: text.replace(".ends\n", "", 1),
    "no subcircuit": lambda text: text.replace(".subckt lna_cascode", ".subckt lna_cas"),
    "two definitions": lambda text: text + text,
    "a width not a number": lambda text: text.replace("w=2.5 l=0.15\nX1", "w=2.5u5 l=0.15\nX1"),
    "a finger without its body": lambda text: text.replace("X1 LS g1 cas VSSRF", "X1 LS g1 cas"),
    "fingers of two gates": lambda text: text.replace("X1 LS g1 cas", "X1 LS g2 cas"),
    "fingers of two widths": lambda text: text.replace("w=2.5 l=0.15\nX2", "w=2.4 l=0.15\nX2"),
    "no finger on LS": lambda text: text.replace(" LS ", " ls_pin "),
    "a broken parameter": lambda text: text.replace("ad=0.4125 pd=3.08 as=0.775", "ad=0.4125 pd=3.08 as==0.775", 1),
    "the new net taken": lambda text: text.replace("C1 cas VSS", "C1 g1_m1_poly VSS"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_rewrite_fails_on_a_garbled_netlist(name):
    text = GARBLED[name]((CASES / "gate_extracted.spice").read_text())
    assert text != (CASES / "gate_extracted.spice").read_text()
    with pytest.raises(gr.GateResistanceError):
        gr.rewrite(text, KIT)


def test_bench_netlist_writes_into_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(gr, "poly_figures", lambda path=None, res="typical": KIT if res == "typical" else None)
    source = tmp_path / "cells.spice"
    source.write_text((CASES / "gate_extracted.spice").read_text())
    environ = {"SIGNOFF_NETLIST": str(source), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RES": "typ"}
    target, lines = gr.bench_netlist(environ)
    assert target == tmp_path / "cells_gate_resistance.spice"
    assert "rm1_poly g1 g1_m1_poly" in target.read_text()
    assert "rm2_poly VBC VBC_m2_poly" in target.read_text()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["m1_gate_ohm"]) == pytest.approx(gr.gate_resistance(4, 2.5, 0.15, 1, KIT), rel=1e-5)
    assert float(figures["m2_gate_ohm"]) == pytest.approx(gr.gate_resistance(2, 5.0, 0.15, 1, KIT), rel=1e-5)


@pytest.mark.parametrize("environ", [{"SIGNOFF_DIR": "x", "SIGNOFF_RES": "typ"},
                                     {"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "x"},
                                     {"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "x", "SIGNOFF_RES": "nokit"}])
def test_bench_netlist_refuses_a_missing_setting(environ):
    with pytest.raises(gr.GateResistanceError):
        gr.bench_netlist(environ)


def test_rewrite_finds_m1_and_m2_in_the_flat_macro():
    text = (CASES / "gate_macro.spice").read_text()
    rewritten, inserted = gr.rewrite(text, KIT, sites=gr.MACRO_SITES)

    m1, m2 = inserted
    assert (m1.fingers, m1.gate_net, m2.fingers, m2.gate_net) == (2, "xcas_g1", 2, "vbc")
    assert m1.resistance_ohm == pytest.approx(419.8 / 2, abs=0.05)
    devices = mosfet_lines(rewritten, "kudlna_macro")
    assert {fields[2] for fields in devices} == {"xcas_g1_m1_poly", "vbc_m2_poly", "g"}
    assert [found.resistance_ohm for found in gr.check(rewritten, KIT, gr.MACRO_SITES)] == \
        [m1.resistance_ohm, m2.resistance_ohm]
