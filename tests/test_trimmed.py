import re
import shutil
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


GATES = ["--gates", "m1=lna_cascode:LS,m2=lna_cascode:LD"]
CURRENTS = {code: 4.3 + 0.2 * code for code in range(16)}


def make_tester(monkeypatch, tmp_path, lines=None):
    """NgspiceTester on a fake ngspice that prints lines[code] for the deck's code."""
    if lines is None:
        lines = {code: [f"trim code {code} current {current} mA"] for code, current in CURRENTS.items()}
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    runs = []

    def fake_ngspice(deck, minutes=20):
        code = int(re.findall(r"(?m)^\.param code=(\d+)$", Path(deck).read_text())[-1])
        runs.append(code)
        return "Circuit: kudlna trim\n" + "\n".join(lines[code]) + "\n"

    monkeypatch.setattr(trimmed, "run_ngspice", fake_ngspice)
    return trimmed.NgspiceTester(tmp_path, header, tmp_path / "cells.spice"), runs


def test_tester_runs_one_deck_per_code(monkeypatch, tmp_path):
    tester, runs = make_tester(monkeypatch, tmp_path)
    result = trim.search(tester)
    assert result.code == 6
    assert result.current_ma == pytest.approx(5.5)
    assert runs == [8, 4, 6, 5]
    assert result.measurements == 4
    assert sorted(path.name for path in tmp_path.glob("trim_code*.sp")) == [
        "trim_code4.sp", "trim_code5.sp", "trim_code6.sp", "trim_code8.sp"]


def test_deck_holds_one_code_after_the_trim_conditions(monkeypatch, tmp_path):
    tester, _ = make_tester(monkeypatch, tmp_path)
    assert tester(7) == (7, pytest.approx(5.7))
    text = (tmp_path / "trim_code7.sp").read_text()
    assert text.startswith("* kudlna trim at code 7\n")
    assert "foreach" not in text
    assert "alterparam" not in text

    # the trim deck appends the trim conditions after the corner's own
    deck = text.split("\n")
    assert deck.index(".temp 27") > deck.index(".param vdd=1.62")
    assert deck.index(".param vdd=1.8") > deck.index(".param vdd=1.62")
    assert deck.index(".param code=7") > deck.index(".param vdd=1.8")
    assert deck[-2:] == [".end", ""]


@pytest.mark.parametrize("code", [8, 4, 6, 5])
def test_failed_code_reads_minus_one_and_stops_the_search(monkeypatch, tmp_path, code):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[code] = [f"trim code {code} current -1 mA"]
    tester, runs = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match=f"code {code}: .*measurement failed"):
        trim.search(tester)
    assert runs[-1] == code


@pytest.mark.parametrize("code", [8, 4, 6, 5])
def test_missing_code_stops_the_search(monkeypatch, tmp_path, code):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[code] = ["meas tran idd_ma avg supply_ma failed!"]
    tester, runs = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match=f"no current was printed for code {code}"):
        trim.search(tester)
    assert runs[-1] == code


@pytest.mark.parametrize("line", ["trim code 4 current 5.2e-3mA", "trim code 4.0 current 5.1 mA",
                                  "trim code 4 current five mA"])
def test_unreadable_trim_line_fails(monkeypatch, tmp_path, line):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[4] = [line]
    tester, _ = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match="code 4: .*unreadable"):
        trim.search(tester)


def test_two_currents_for_one_code_fail(monkeypatch, tmp_path):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[4] = ["trim code 4 current 5.1 mA", "trim code 4 current 5.2 mA"]
    tester, _ = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match="2 currents were printed for code 4"):
        trim.search(tester)


def test_stale_current_stops_the_search(monkeypatch, tmp_path):
    # code 6 prints code 4's current, the one measured just before
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[6] = [f"trim code 6 current {CURRENTS[4]} mA"]
    tester, _ = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match="code 6: .*stale"):
        trim.search(tester)


def test_deck_printing_another_code_stops_the_search(monkeypatch, tmp_path):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[4] = [f"trim code 12 current {CURRENTS[4]} mA"]
    tester, _ = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match="code 4: tester ran code 12"):
        trim.search(tester)


def test_non_monotonic_currents_stop_the_search(monkeypatch, tmp_path):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[4] = ["trim code 4 current 6.5 mA"]
    tester, _ = make_tester(monkeypatch, tmp_path, lines)
    with pytest.raises(trim.TrimError, match="codes 4 and 8: .*not monotonic"):
        trim.search(tester)


@pytest.mark.parametrize("trim_only", [True, False])
def test_main_prints_the_number_of_measurements(monkeypatch, tmp_path, capsys, trim_only):
    tester, runs = make_tester(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tester.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tester.netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trimmed, "rf_decks", lambda folder, header, netlist, code: {"nf_max_db": 2.0 + code})
    monkeypatch.setattr(trimmed.gate_resistance, "bench_netlist", lambda sites: (tester.netlist, ["m1_gate_ohm = 3.5"]))

    assert trimmed.main((["--trim-only"] if trim_only else []) + GATES) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "m1_gate_ohm = 3.5" in printed
    assert "code = 6" in printed
    assert "idd_trim_ma = 5.5000" in printed
    assert "trim_error_pct = 0.000" in printed
    assert "trim_measurements = 4" in printed
    assert ("nf_max_db = 8.0000" in printed) is not trim_only
    assert runs == [8, 4, 6, 5]


def test_main_fails_on_a_failed_code(monkeypatch, tmp_path, capsys):
    lines = {c: [f"trim code {c} current {i} mA"] for c, i in CURRENTS.items()}
    lines[6] = ["trim code 6 current -1 mA"]
    tester, _ = make_tester(monkeypatch, tmp_path, lines)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tester.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tester.netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trimmed.gate_resistance, "bench_netlist", lambda sites: (tester.netlist, []))
    assert trimmed.main(["--trim-only"] + GATES) == 1
    assert "code =" not in capsys.readouterr().out


def test_main_without_the_resistor_corner_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "cells.spice").write_text((Path(__file__).parent / "cases" / "gate_extracted.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    assert trimmed.main(["--trim-only"] + GATES) == 1
    assert "SIGNOFF_RES is not set" in capsys.readouterr().err


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert trimmed.main(GATES) == 1


def test_deck_body_puts_the_top_in_place_of_kudlna(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nxdut a b c kudlna\nxdut2 d e kudlna\nxmix a b mixer_load\n.end\n")
    body = trimmed.deck_body(deck, top="kudlna_macro_top")
    assert "xdut a b c kudlna_macro_top" in body and "xdut2 d e kudlna_macro_top" in body
    assert "xmix a b mixer_load" in body
    assert trimmed.deck_body(deck).count("kudlna_macro_top") == 0


def test_deck_body_without_a_kudlna_instance_refuses_a_top(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nxdut a b c kudlna_core\n.end\n")
    with pytest.raises(trimmed.BenchError, match="no xdut instance of kudlna"):
        trimmed.deck_body(deck, top="kudlna_macro_top")


def test_the_trim_deck_runs_the_macro_top():
    body = trimmed.deck_body(trimmed.BENCHES / "trim.sp", top="kudlna_macro_top")
    assert re.search(r"(?m)^xdut .* kudlna_macro_top$", body)


def test_the_macro_top_has_kudlna_core_coils():
    from kudlna import model

    coils = ["lls", "rls", "lld", "rld"]
    path = trimmed.ROOT / "cells" / "kudlna.sp"
    assert model._values(path, "kudlna_macro_top", coils) == model._values(path, "kudlna_core", coils)


def fake_rf_decks(monkeypatch, raw=None):
    def fake_bench(deck_folder, name, header, netlist, code, params=(), note=""):
        Path(deck_folder).mkdir(parents=True, exist_ok=True)
        if name == "noise" and raw:
            shutil.copy(raw, Path(deck_folder) / "noise_2g44.raw")
        return Path(deck_folder) / f"{name}.sp", "nf_max_db = 2.5\nnf_2g44_db = 2.4\ntran_gain_db = 14\nidd_ma = 5.5\n"

    monkeypatch.setattr(trimmed, "run_bench", fake_bench)
    monkeypatch.setattr(trimmed.rf, "read_touchstone", lambda path: None)
    monkeypatch.setattr(trimmed.rf, "band_figures", lambda network: {"s21_min_db": 14.0})
    monkeypatch.setattr(trimmed.rf, "mu_min", lambda networks: 1.2)


def test_rf_decks_give_the_noise_shares(monkeypatch, tmp_path, noise_raw):
    fake_rf_decks(monkeypatch, noise_raw)
    values = trimmed.rf_decks(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 6)
    assert values["nf_max_db"] == 2.5
    assert values["noise_share_source_pct"] == pytest.approx(56.0)
    assert values["noise_share_rf_pct"] == pytest.approx(1.1)


def test_rf_decks_without_the_noise_raw_file_fail(monkeypatch, tmp_path):
    fake_rf_decks(monkeypatch)
    with pytest.raises(trimmed.BenchError, match="noise/noise_2g44.raw: no such file"):
        trimmed.rf_decks(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 6)
