import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kudlna import stability, touchstone
from kudlna.stability import StabilityError

CASES = Path(__file__).parent / "cases"

# 0.1 GHz steps to 60 GHz, so that 30 GHz is a grid point
FREQUENCIES = np.linspace(0, 60e9, 601)[1:]


def unilateral(frequencies=FREQUENCIES):
    """S12 = 0, so mu = 1/|S22| and mu' = 1/|S11| at every frequency.

    |S22| rises from 0.2 to 0.9 across the sweep, so mu is least (1/0.9) at its top,
    and |S11| peaks at 0.8 at 30 GHz, where mu' is least (1.25).
    """
    count = len(frequencies)
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = -(0.3 + 0.5 * np.exp(-(((frequencies - 30e9) / 5e9) ** 2)))
    s[:, 1, 1] = 0.2j + 0.7j * (frequencies - frequencies[0]) / (frequencies[-1] - frequencies[0])
    s[:, 1, 0] = 10 * np.exp(-frequencies / 10e9)
    return SimpleNamespace(f=frequencies, s=s)


def test_unilateral_two_port_is_least_where_its_ports_are_most_reflective():
    network = unilateral()

    found = stability.least_point(network, "mu")
    assert found["least"] == pytest.approx(1 / 0.9)
    assert found["frequency_ghz"] == pytest.approx(60)
    assert found["s22_mag"] == pytest.approx(0.9)
    assert found["s21_db"] == pytest.approx(20 * math.log10(10 * math.exp(-6)))
    assert found["note"] == "at the last point of the sweep"

    found = stability.least_point(network, "mu_prime")
    assert found["least"] == pytest.approx(1.25)
    assert found["frequency_ghz"] == pytest.approx(30)
    assert found["s21_db"] == pytest.approx(20 * math.log10(10 * math.exp(-3)))
    assert found["note"] == ""


def test_matched_attenuator_has_mu_of_one_over_its_loss_squared():
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    network = SimpleNamespace(f=FREQUENCIES, s=s)
    for factor in stability.FACTORS:
        found = stability.least_point(network, factor)
        assert found["least"] == pytest.approx(4)
        assert found["s21_db"] == pytest.approx(20 * math.log10(0.5))
        assert found["s22_mag"] == 0


def test_sweep_that_stops_at_20_ghz_fails():
    network = unilateral(np.geomspace(0.1e9, 20e9, 93))
    with pytest.raises(StabilityError, match="short of 60 GHz"):
        stability.least_point(network, "mu")


def test_last_point_one_step_under_the_top_is_enough():
    network = unilateral(np.geomspace(0.1e9, 0.1e9 * 10 ** (111 / 40), 112))
    assert network.f[-1] == pytest.approx(59.566e9, rel=1e-4)
    stability.least_point(network, "mu")


def test_undefined_factor_fails():
    network = unilateral()
    network.s[10] = 0
    with pytest.raises(StabilityError, match="undefined"):
        stability.least_point(network, "mu")


# ---- the bench, with the trim and the deck stood in for --------------------------------------

def run_measure(tmp_path, monkeypatch, files):
    def run_bench(folder, name, header, netlist, code, params=(), note=""):
        assert params == [".param sp_top_hz=6e+10"]
        folder.mkdir(parents=True, exist_ok=True)
        for network_name, write in files.items():
            write(folder / f"{network_name}.s2p")
        return folder / f"{name}.sp", ""

    monkeypatch.setattr(stability.trim, "search", lambda tester: SimpleNamespace(code=6))
    monkeypatch.setattr(stability, "run_bench", run_bench)
    return stability.measure(tmp_path, "header.spice", "netlist.spice", "tt", "1.0", 60e9, log=lambda *a, **k: None)


def write_unilateral(path):
    network = unilateral()
    touchstone.write(path, network.f, network.s, ["a unilateral two-port"])


def test_measure_gives_four_rows(tmp_path, monkeypatch):
    rows = run_measure(tmp_path, monkeypatch, {"module": write_unilateral, "core": write_unilateral})
    assert [(item["network"], item["factor"]) for item in rows] == [
        ("module", "mu"), ("module", "mu_prime"), ("core", "mu"), ("core", "mu_prime")]
    assert all(item["status"] == "measured" and item["code"] == "6" for item in rows)
    assert rows[0]["least"] == "1.1111" and rows[0]["frequency_ghz"] == "60.00"
    assert rows[1]["least"] == "1.2500" and rows[1]["frequency_ghz"] == "30.00"


def test_garbled_file_fails_its_network(tmp_path, monkeypatch):
    rows = run_measure(tmp_path, monkeypatch, {
        "module": lambda path: shutil.copy(CASES / "garbled.s2p", path),
        "core": write_unilateral,
    })
    assert [item["status"] for item in rows] == ["failed", "failed", "measured", "measured"]
    assert "garbled" in rows[0]["note"]


# ---- the record ---------------------------------------------------------------------------

def table(tmp_path, runs):
    out = tmp_path / "stability.csv"
    status = stability.main(["table", "--runs", str(runs), "--corners", "tt,ss_hot", "--irefs", "0.8,1.0",
                             "--command", "a test", "--out", str(out)])
    return status, stability.read_rows(out)


def measured_rows(corner, iref_scale):
    found = {"least": 1.2, "frequency_ghz": 59.57, "s21_db": -30.0, "s22_mag": 0.83}
    return [stability.row(*key[:2], 7, *key[2:], found) for key in stability.expected_rows(corner, iref_scale)]


def test_record_holds_every_run(tmp_path):
    runs = tmp_path / "runs"
    for corner in ("tt", "ss_hot"):
        for iref_scale in ("0.8", "1.0"):
            (runs / f"{corner}_iref_scale_{iref_scale}").mkdir(parents=True)
            stability.write_rows(runs / f"{corner}_iref_scale_{iref_scale}" / "stability.csv",
                                 measured_rows(corner, iref_scale))
    status, rows = table(tmp_path, runs)
    assert status == 0
    assert len(rows) == 16
    assert (tmp_path / "stability.csv").read_text().startswith("# generated by make stability")


def test_record_fails_a_missing_or_garbled_run(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt_iref_scale_0.8").mkdir(parents=True)
    stability.write_rows(runs / "tt_iref_scale_0.8" / "stability.csv", measured_rows("tt", "0.8"))
    (runs / "tt_iref_scale_1.0").mkdir(parents=True)
    (runs / "tt_iref_scale_1.0" / "stability.csv").write_text("corner,least\ntt,1.2\n")

    status, rows = table(tmp_path, runs)
    assert status == 1
    assert [item["status"] for item in rows[:4]] == ["measured"] * 4
    assert all(item["status"] == "failed" for item in rows[4:])
    assert "columns" in rows[4]["note"]
    assert "no such file" in rows[8]["note"]


def test_row_with_a_garbled_value_is_refused(tmp_path):
    path = tmp_path / "stability.csv"
    rows = measured_rows("tt", "1.0")
    rows[2]["least"] = "1.2x"
    stability.write_rows(path, rows)
    with pytest.raises(StabilityError, match="not a number"):
        stability.read_rows(path)
