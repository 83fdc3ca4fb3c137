import shutil
from pathlib import Path

import pytest

from kudlna import deck, gate_resistance

SITES = gate_resistance.parse_sites("m1=lna_cascode:LS")

NGSPICE_OUTPUT = """Circuit: kudlna sp
Total analysis time (seconds) = 0.25
s21_stage1_db = 2.314e+01
mq_vgs_v            =  1.62e+00
idd_avg             =  -5.51e-03 from=  3.18e-08 to=  4.00e-08
No. of Data Rows : 71
"""


@pytest.fixture
def bench(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    monkeypatch.setattr(deck, "bench_inputs", lambda sites: (tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path))
    return tmp_path


def test_run_writes_the_deck_on_the_rewritten_netlist_and_passes_its_figures(monkeypatch, bench):
    monkeypatch.setattr(deck, "run_ngspice", lambda path: NGSPICE_OUTPUT)
    folder, lines = deck.run("sp", SITES)
    assert folder == bench
    assert lines == ["s21_stage1_db = 2.314e+01", "mq_vgs_v = 1.62e+00", "idd_avg = -5.51e-03"]
    text = (bench / "sp.sp").read_text()
    assert f'.include "{bench / "cells.spice"}"' in text
    assert text.endswith(".param vdd=1.8\n.end\n")


def test_run_fails_on_a_failed_measure(monkeypatch, bench):
    monkeypatch.setattr(deck, "run_ngspice", lambda path: NGSPICE_OUTPUT + "meas tran a_in integ vin failed!\n")
    with pytest.raises(deck.BenchError, match="a_in failed"):
        deck.run("rf_tran", SITES)


def test_main_runs_the_post_after_the_deck(monkeypatch, bench, capsys):
    monkeypatch.setattr(deck, "run_ngspice", lambda path: NGSPICE_OUTPUT)
    calls = []
    monkeypatch.setitem(deck.POSTS, "rf", lambda argv: calls.append(argv) or 0)
    assert deck.main(["sp", "--post", "rf", "--gates", "m1=lna_cascode:LS"]) == 0
    assert calls == [[]]
    assert "mq_vgs_v = 1.62e+00" in capsys.readouterr().out


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "RES"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert deck.main(["noise", "--gates", "m1=lna_cascode:LS"]) == 1
    assert "not set" in capsys.readouterr().err


NOISE_OUTPUT = "Circuit: kudlna noise\nnf_max_db = 2.5157\nnf_2g44_db = 2.4642\n"


def test_noise_deck_prints_the_shares_after_its_figures(monkeypatch, bench, noise_raw):
    def fake_ngspice(path):
        shutil.copy(noise_raw, Path(path).parent / "noise_2g44.raw")
        return NOISE_OUTPUT

    monkeypatch.setattr(deck, "run_ngspice", fake_ngspice)
    _, lines = deck.run("noise", SITES)
    assert lines[:2] == ["nf_max_db = 2.5157", "nf_2g44_db = 2.4642"]
    assert "noise_share_source_pct = 56.0000" in lines
    assert "noise_share_stage2_gate_pct = 1.5000" in lines
    assert not any(line.startswith("pct_") for line in lines)


def test_noise_deck_without_its_raw_file_fails(monkeypatch, bench, capsys):
    monkeypatch.setattr(deck, "run_ngspice", lambda path: NOISE_OUTPUT)
    assert deck.main(["noise", "--gates", "m1=lna_cascode:LS"]) == 1
    assert "noise_2g44.raw: no such file" in capsys.readouterr().err
