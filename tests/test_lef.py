from pathlib import Path

import pytest

from kudlna import lef

CASES = Path(__file__).parent / "cases"


def test_reads_size_and_pins():
    macro = lef.read_lef(CASES / "macro.lef")
    assert (macro.name, macro.width, macro.height) == ("small", 20.0, 10.0)
    assert list(macro.pins) == ["IN", "VDD"]
    assert macro.pins["IN"].shapes == [("met3", 0.0, 4.0, 1.0, 6.0)]
    assert (macro.pins["VDD"].direction, macro.pins["VDD"].use) == ("INOUT", "POWER")


def test_obstructions_are_not_pins():
    macro = lef.read_lef(CASES / "macro.lef")
    assert all(shape[0] != "met1" for pin in macro.pins.values() for shape in pin.shapes)


def test_edges():
    macro = lef.read_lef(CASES / "macro.lef")
    assert macro.pins["IN"].edge(macro.width, macro.height) == ["left"]
    assert macro.pins["VDD"].edge(macro.width, macro.height) == ["bottom", "top"]


def test_pin_table_has_a_row_a_shape():
    lines = lef.pin_table(lef.read_lef(CASES / "macro.lef"))
    assert lines[2] == "| IN | input | analog | met3 | 0.00, 4.00 - 1.00, 6.00 | left |"
    assert len(lines) == 4


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 20.000 BY 10.000 ;", "SIZE 20.000 10.000 ;", "unreadable SIZE"),
    ("SIZE 20.000 BY 10.000 ;", "", "has no size"),
    ("RECT 0.000 4.000 1.000 6.000 ;", "RECT 0.000 4.000 one 6.000 ;", "not a number"),
    ("RECT 0.000 4.000 1.000 6.000 ;", "", "pin IN has no shape"),
    ("END small", "", "ends inside a MACRO"),
    ("MACRO small", "MACRO", "MACRO without a name"),
    ("PIN VDD", "PIN IN", "pin IN twice"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.lef"
    path.write_text((CASES / "macro.lef").read_text().replace(old, new, 1))
    with pytest.raises(lef.LefError, match=message):
        lef.read_lef(path)


def test_a_file_without_a_macro_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(lef.LefError, match="0 macros"):
        lef.read_lef(path)
