import tomllib
from pathlib import Path

import pytest

from kudlna import gate_resistance as gr

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = gr.PolyFigures(sheet_ohm=48.2, contact_ohm=152.0)

M1, M2 = gr.parse_sites("m1=lna_cascode:LS,m2=lna_cascode:LD")
CASCODE = (M1, M2)
# the fingers that the hand-written cases hold, in place of the schematics'
DRAWINGS = {"m1": gr.Drawing(4, 2.5, 0.15), "m2": gr.Drawing(2, 5.0, 0.15), "stage2": gr.Drawing(4, 1.25, 0.15)}
MACRO_DRAWINGS = {"m1": gr.Drawing(2, 2.5, 0.15), "m2": gr.Drawing(2, 5.0, 0.15), "stage2": gr.Drawing(2, 1.25, 0.15)}
SCHEMATIC_FORM = {"m1": gr.Drawing(120, 2.5, 0.15), "m2": gr.Drawing(40, 5.0, 0.15)}


def config_sites(name):
    """The gates that a configuration in signoff/ names for its command benches."""
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as file:
        return gr.parse_sites(tomllib.load(file)["vars"]["gates"])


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

# Without PDK_ROOT poly_figures raises, naming PDK_ROOT, so the test fails.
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
    rewritten, inserted = gr.rewrite(text, KIT, (M1,), DRAWINGS)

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
    rewritten, (m1, m2) = gr.rewrite(text, KIT, CASCODE, SCHEMATIC_FORM)
    assert (m1.fingers, m1.width_um) == (120, 2.5)
    assert m1.resistance_ohm == pytest.approx(3.498, abs=0.002)
    assert (m2.fingers, m2.width_um) == (40, 5.0)
    assert m2.resistance_ohm == pytest.approx(687.6 / 40, abs=0.01)
    assert "xm1 CAS G1_m1_poly LS VSSRF sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120 ad=43.5" in rewritten
    assert "xm2 LD VBC_m2_poly CAS VSS" in rewritten


def test_rewrite_takes_m2_by_its_drain():
    text = (CASES / "gate_extracted.spice").read_text()
    rewritten, (m1, m2) = gr.rewrite(text, KIT, CASCODE, DRAWINGS)
    assert (m2.gate_net, m2.fingers, m2.width_um) == ("VBC", 2, 5.0)
    assert "X8 deq VBC VSS VSS" in rewritten


def test_check_reads_back_what_the_rewrite_inserted():
    text = (CASES / "gate_extracted.spice").read_text()
    rewritten, inserted = gr.rewrite(text, KIT, CASCODE, DRAWINGS)
    assert gr.check(rewritten, KIT, CASCODE, DRAWINGS) == inserted


def test_check_fails_where_the_resistance_was_dropped():
    text = (CASES / "gate_extracted.spice").read_text()
    with pytest.raises(gr.GateResistanceError, match="missing"):
        gr.check(text, KIT, CASCODE, DRAWINGS)

    rewritten, _ = gr.rewrite(text, KIT, CASCODE, DRAWINGS)
    for resistor in ("rm1_poly", "rm2_poly"):
        dropped = "\n".join(line for line in rewritten.splitlines() if not line.startswith(resistor))
        with pytest.raises(gr.GateResistanceError, match="missing"):
            gr.check(dropped, KIT, CASCODE, DRAWINGS)


def test_check_fails_where_a_finger_kept_the_old_gate():
    rewritten, _ = gr.rewrite((CASES / "gate_extracted.spice").read_text(), KIT, CASCODE, DRAWINGS)
    one_back = rewritten.replace("X2 cas g1_m1_poly LS", "X2 cas g1 LS")
    with pytest.raises(gr.GateResistanceError, match="gates on"):
        gr.check(one_back, KIT, CASCODE, DRAWINGS)


def test_check_fails_where_the_value_is_not_the_drawing():
    rewritten, (m1, _) = gr.rewrite((CASES / "gate_extracted.spice").read_text(), KIT, CASCODE, DRAWINGS)
    halved = rewritten.replace(f"{m1.resistance_ohm:.6g}", f"{m1.resistance_ohm / 2:.6g}")
    with pytest.raises(gr.GateResistanceError, match="the drawing gives"):
        gr.check(halved, KIT, CASCODE, DRAWINGS)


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
        gr.rewrite(text, KIT, CASCODE, DRAWINGS)


SCHEMATIC = """* the case's devices as a schematic writes them
.subckt lna_cascode RFIN VB1 VBC LS LD VDD VSS VSSRF
xm1 CAS G1 LS VSSRF sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
+ ad=1.5 as=1.5 pd=10 ps=10
xm2 LD VBC CAS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=10 ps=10
.ends lna_cascode
"""


def test_bench_netlist_writes_into_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(gr, "poly_figures", lambda path=None, res="typical": KIT if res == "typical" else None)
    source = tmp_path / "cells.spice"
    source.write_text((CASES / "gate_extracted.spice").read_text())
    (tmp_path / "lna_cascode.sp").write_text(SCHEMATIC)
    environ = {"SIGNOFF_NETLIST": str(source), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RES": "typ"}
    target, lines = gr.bench_netlist(CASCODE, environ, cells=tmp_path)
    assert target == tmp_path / "cells_gate_resistance.spice"
    assert "rm1_poly g1 g1_m1_poly" in target.read_text()
    assert "rm2_poly VBC VBC_m2_poly" in target.read_text()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["m1_gate_ohm"]) == pytest.approx(gr.gate_resistance(4, 2.5, 0.15, 1, KIT), rel=1e-5)
    assert float(figures["m2_gate_ohm"]) == pytest.approx(gr.gate_resistance(2, 5.0, 0.15, 1, KIT), rel=1e-5)


def test_bench_netlist_fails_where_the_schematic_draws_other_fingers(tmp_path, monkeypatch):
    monkeypatch.setattr(gr, "poly_figures", lambda path=None, res="typical": KIT)
    source = tmp_path / "cells.spice"
    source.write_text((CASES / "gate_extracted.spice").read_text())
    (tmp_path / "lna_cascode.sp").write_text(SCHEMATIC.replace("w=10 l=0.15 nf=4", "w=12.5 l=0.15 nf=5"))
    environ = {"SIGNOFF_NETLIST": str(source), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RES": "typ"}
    with pytest.raises(gr.GateResistanceError, match="has 4 fingers of 2.5 x 0.15 um, its schematic 5 of 2.5"):
        gr.bench_netlist(CASCODE, environ, cells=tmp_path)
    assert not (tmp_path / "cells_gate_resistance.spice").exists()


@pytest.mark.parametrize("environ", [{"SIGNOFF_DIR": "x", "SIGNOFF_RES": "typ"},
                                     {"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "x"},
                                     {"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "x", "SIGNOFF_RES": "nokit"}])
def test_bench_netlist_refuses_a_missing_setting(environ):
    with pytest.raises(gr.GateResistanceError):
        gr.bench_netlist(CASCODE, environ)


def test_bench_netlist_refuses_no_site():
    with pytest.raises(gr.GateResistanceError, match="no device"):
        gr.bench_netlist((), {"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "x", "SIGNOFF_RES": "typ"})


# the sites each configuration names

def test_kudlna_finds_all_three_devices_in_its_netlist():
    sites = config_sites("kudlna")
    assert [site.name for site in sites] == ["m1", "m2", "stage2"]
    text = (CASES / "gate_kudlna.spice").read_text()
    rewritten, (m1, m2, stage2) = gr.rewrite(text, KIT, sites, DRAWINGS)
    assert (m1.fingers, m2.fingers, stage2.fingers) == (4, 2, 4)
    assert (stage2.gate_net, stage2.width_um, stage2.ends) == ("G", 1.25, 1)
    assert stage2.resistance_ohm == pytest.approx((48.2 * 1.25 / 0.15 / 3 + 152) / 4, rel=1e-5)
    devices = mosfet_lines(rewritten, "lna_fb")
    assert [fields[2] for fields in devices] == ["G_stage2_poly"] * 4
    assert f"rstage2_poly G G_stage2_poly {stage2.resistance_ohm:.6g}" in rewritten
    assert "X6 G IN sky130_fd_pr__cap_mim_m3_1" in rewritten
    assert gr.check(rewritten, KIT, sites, DRAWINGS) == [m1, m2, stage2]


def test_cascode_alone_finds_m1_and_m2_only():
    sites = config_sites("lna_cascode")
    assert [site.name for site in sites] == ["m1", "m2"]
    text = (CASES / "gate_extracted.spice").read_text()
    cascode_alone = text[:text.index("* another cell")]
    rewritten, inserted = gr.rewrite(cascode_alone, KIT, sites, DRAWINGS)
    assert gr.check(rewritten, KIT, sites, DRAWINGS) == inserted


def test_kudlna_sites_fail_on_a_netlist_without_stage_2():
    text = (CASES / "gate_extracted.spice").read_text()
    cascode_alone = text[:text.index("* another cell")]
    with pytest.raises(gr.GateResistanceError, match="0 definitions of subcircuit lna_fb"):
        gr.rewrite(cascode_alone, KIT, config_sites("kudlna"), DRAWINGS)


def test_macro_finds_all_three_devices_in_the_flat_extraction():
    sites = config_sites("kudlna_macro")
    assert [(site.name, site.cell) for site in sites] == \
        [("m1", "kudlna_macro"), ("m2", "kudlna_macro"), ("stage2", "kudlna_macro")]
    text = (CASES / "gate_macro.spice").read_text()
    rewritten, inserted = gr.rewrite(text, KIT, sites, MACRO_DRAWINGS)

    m1, m2, stage2 = inserted
    assert (m1.fingers, m1.gate_net, m2.fingers, m2.gate_net, stage2.fingers, stage2.gate_net) == \
        (2, "xcas_g1", 2, "vbc", 2, "g")
    assert m1.resistance_ohm == pytest.approx(419.8 / 2, abs=0.05)
    devices = mosfet_lines(rewritten, "kudlna_macro")
    assert {fields[2] for fields in devices} == {"xcas_g1_m1_poly", "vbc_m2_poly", "g_stage2_poly"}
    assert "X5 g LD sky130_fd_pr__cap_mim_m3_1" in rewritten
    assert gr.check(rewritten, KIT, sites, MACRO_DRAWINGS) == inserted


def test_a_missing_finger_fails_the_rewrite():
    text = (CASES / "gate_kudlna.spice").read_text()
    one_short = "\n".join(line for line in text.splitlines() if not line.startswith("X2 VSS G d VSS"))
    with pytest.raises(gr.GateResistanceError, match="stage2 in lna_fb has 3 fingers .* its schematic 4"):
        gr.rewrite(one_short, KIT, config_sites("kudlna"), DRAWINGS)


def test_a_finger_missed_by_its_channel_net_fails_the_read_back():
    sites = config_sites("kudlna")
    rewritten, _ = gr.rewrite((CASES / "gate_kudlna.spice").read_text(), KIT, sites, DRAWINGS)
    # a fifth finger on a drain net of another name, still on the old gate
    stray = rewritten.replace("X4 FB d VSS", "X9 d_2 G VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15\nX4 FB d VSS")
    with pytest.raises(gr.GateResistanceError, match="still gated by G, outside its gate resistance: X9"):
        gr.check(stray, KIT, sites, DRAWINGS)


def test_a_device_of_another_size_on_the_old_gate_is_not_a_finger():
    # Mq shares the cascode's gate VBC at 2.5 um fingers, and stays on it
    rewritten, _ = gr.rewrite((CASES / "gate_extracted.spice").read_text(), KIT, CASCODE, DRAWINGS)
    assert "X8 deq VBC VSS VSS" in rewritten
    assert [found.site.name for found in gr.check(rewritten, KIT, CASCODE, DRAWINGS)] == ["m1", "m2"]


@pytest.mark.parametrize("text, message", [
    ("m1=lna_cascode", "not NAME=CELL:NET"),
    ("m1=lna_cascode:LS,,m2=lna_cascode:LD", "not NAME=CELL:NET"),
    ("m3=lna_cascode:LS", "no device 'm3'"),
    ("m1=lna_cascode:LS,m1=kudlna_macro:LS", "named twice"),
    ("", "not NAME=CELL:NET"),
])
def test_parse_sites_refuses_a_garbled_list(text, message):
    with pytest.raises(gr.GateResistanceError, match=message):
        gr.parse_sites(text)


def test_every_configuration_with_command_benches_names_its_gates():
    for name in ("kudlna", "lna_cascode", "kudlna_macro"):
        text = (ROOT / "signoff" / f"{name}.toml").read_text()
        commands = [line for line in text.splitlines() if line.startswith("command = ")]
        assert commands and all("--gates $gates" in line for line in commands), name


# the drawing from the schematics in cells/

def test_schematic_drawings_of_the_cells():
    drawings = gr.schematic_drawings(config_sites("kudlna"))
    assert drawings == {"m1": gr.Drawing(120, 2.5, 0.15), "m2": gr.Drawing(40, 5.0, 0.15),
                        "stage2": gr.Drawing(25, 1.6, 0.15)}


@pytest.mark.parametrize("schematic, message", [
    (None, "unreadable"),
    (SCHEMATIC.replace("xm1 ", "xm9 "), "0 instances xm1"),
    (SCHEMATIC + SCHEMATIC, "2 definitions"),
    (SCHEMATIC.replace("nf=4", "nf=2.5"), "nf=2.5"),
    (SCHEMATIC.replace(" w=10 l=0.15 nf=4", " l=0.15 nf=4"), "no w="),
])
def test_schematic_drawing_fails_on_a_garbled_schematic(tmp_path, schematic, message):
    if schematic is not None:
        (tmp_path / "lna_cascode.sp").write_text(schematic)
    with pytest.raises(gr.GateResistanceError, match=message):
        gr.schematic_drawing("m1", tmp_path)
