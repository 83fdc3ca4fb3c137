from pathlib import Path

import pytest

from kudlna import trim, trimmed


def test_deck_body_drops_title_and_end_and_resolves_includes(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* title line\n.include fixture.sp\n.include ../cells/top.sp\nr1 a 0 1k\n.end\n")
    body = trimmed.deck_body(deck)
    assert "title line" not in body
    assert ".end" not in body.split("\n")
    assert f'.include "{(tmp_path / "benches" / "fixture.sp").resolve()}"' in body
    assert f'.include "{(tmp_path / "cells" / "top.sp").resolve()}"' in body
    assert "r1 a 0 1k" in body


def test_header_params_come_in_order(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models\n.temp 85\n.param vdd=1.62\n.param iref_scale=0.8\n")
    assert trimmed.header_params(header) == [".param vdd=1.62", ".param iref_scale=0.8"]


def test_figures_take_the_last_value():
    text = "nf_max_db = 3.1\nnf_max_db = 2.5\nidd_ma = 5.5\n"
    assert trimmed.figures(text, ["nf_max_db", "idd_ma"], "log") == {"nf_max_db": 2.5, "idd_ma": 5.5}


@pytest.mark.parametrize(
    "text, message",
    [
        ("idd_ma = 5.5\n", "no value of nf_max_db"),
        ("nf_max_db = failed\nidd_ma = 5.5\n", "not a number"),
        ("nf_max_db = nan\nidd_ma = 5.5\n", "is nan"),
        ("meas tran nf_max_db avg x failed!\nnf_max_db = 2.0\nidd_ma = 5.5\n", "failed"),
    ],
)
def test_figures_refuse_missing_or_failed(text, message):
    with pytest.raises(trimmed.BenchError, match=message):
        trimmed.figures(text, ["nf_max_db", "idd_ma"], "log")


def fake_log(lines):
    return "Circuit: kudlna trim search\n" + "\n".join(lines) + "\n"


def make_tester(monkeypatch, tmp_path, lines):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    monkeypatch.setattr(trimmed, "run_ngspice", lambda deck, minutes=20: fake_log(lines))
    return trimmed.NgspiceTester(tmp_path, header, tmp_path / "cells.spice")


def test_tester_reads_every_code(monkeypatch, tmp_path):
    currents = {code: 4.3 + 0.2 * code for code in range(16)}
    tester = make_tester(monkeypatch, tmp_path, [f"trim code {c} current {i} mA" for c, i in currents.items()])
    result = trim.search(tester)
    assert result.code == 6
    assert result.current_ma == pytest.approx(5.5)

    # the trim deck appends the trim conditions after the corner's own
    deck = (tmp_path / "trim.sp").read_text().split("\n")
    assert deck.index(".temp 27") > deck.index(".param vdd=1.62")
    assert deck.index(".param vdd=1.8") > deck.index(".param vdd=1.62")


def test_failed_code_reads_minus_one_and_stops_the_search(monkeypatch, tmp_path):
    lines = [f"trim code {c} current {4.3 + 0.2 * c} mA" for c in range(16)]
    lines[9] = "trim code 9 current -1 mA"
    with pytest.raises(trim.TrimError, match="code 9"):
        trim.search(make_tester(monkeypatch, tmp_path, lines))


def test_missing_code_stops_the_search(monkeypatch, tmp_path):
    lines = [f"trim code {c} current {4.3 + 0.2 * c} mA" for c in range(16) if c != 12]
    with pytest.raises(trim.TrimError, match="code 12"):
        trim.search(make_tester(monkeypatch, tmp_path, lines))


def test_unreadable_trim_line_fails(monkeypatch, tmp_path):
    lines = [f"trim code {c} current {4.3 + 0.2 * c} mA" for c in range(16)]
    lines[3] = "trim code 3 current 5.2e-3mA"
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.search(make_tester(monkeypatch, tmp_path, lines))


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert trimmed.main([]) == 1
