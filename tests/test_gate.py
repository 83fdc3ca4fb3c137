import math

import numpy as np
import pytest

from kudlna import fano, gate

FIT_HZ = np.arange(2.0e9, 3.0e9 + 1, 10e6)
OMEGA_0 = 2 * math.pi * fano.center_frequency(*fano.FIT_BAND_HZ)


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def series_rc(freq_hz, r, c):
    return r + 1 / (2j * np.pi * freq_hz * c)


def series_rlc(freq_hz, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(freq_hz)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


GOOD_GATE = series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12)


def write_csv(path, freq_hz, z_ohm, header=gate.CSV_HEADER):
    rows = [header] + [f"{f:.6e},{z.real:.6f},{z.imag:.6f}" for f, z in zip(freq_hz, z_ohm)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_impedance_round_trip(tmp_path):
    freq = np.linspace(2.1e9, 2.8e9, 36)
    z = series_rc(freq, 35.0, 0.6e-12)
    source = write(tmp_path / "gate_z.txt", [(f, v.real, f, v.imag) for f, v in zip(freq, z)])
    freq_read, z_read = gate.read_wrdata(source)
    assert np.allclose(freq_read, freq)
    assert np.allclose(z_read, z, rtol=1e-7)

    gate.write_csv(tmp_path / "gate.csv", freq_read, z_read)
    data = gate.read_gate_csv(tmp_path / "gate.csv")
    fit = gate.fit_gate(data.freq_hz, data.z_ohm)
    assert fit.resistance == pytest.approx(35.0, rel=1e-6)
    assert fit.capacitance == pytest.approx(0.6e-12, rel=1e-5)
    # a swapped sign of the reactance would make the fit refuse a series C
    assert fit.q_bp == pytest.approx(1 / (2 * np.pi * fano.center_frequency(2.1e9, 2.8e9) * 35.0 * 0.6e-12), rel=1e-5)


def test_imaginary_part_is_the_fourth_column(tmp_path):
    source = write(tmp_path / "gate_z.txt", [(2.1e9, 30.0, 2.1e9, -100.0), (2.2e9, 31.0, 2.2e9, -90.0)])
    _, z = gate.read_wrdata(source)
    assert z[0] == 30.0 - 100.0j
    assert z[1] == 31.0 - 90.0j


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data rows"),
        ("2.1e9 30 2.1e9\n", "3 fields"),
        ("2.1e9 30 2.1e9 -1x0\n", "garbled"),
        ("2.1e9 nan 2.1e9 -100\n", "NaN"),
        ("2.1e9 30 2.2e9 -100\n", "frequency columns differ"),
    ],
)
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "gate_z.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        gate.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        gate.read_wrdata(tmp_path / "absent.txt")


def test_main_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gate.main(["gate", "--gates", "m1=lna_cascode:LS"]) == 1


def test_bench_without_the_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert gate.main(["gate", "--gates", "m1=lna_cascode:LS"]) == 1


def test_fit_recovers_a_series_rlc():
    fit = gate.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30.0, 1e-9, 0.45e-12))
    assert fit.resistance == pytest.approx(30.0, rel=1e-9)
    assert fit.inductance == pytest.approx(1e-9, rel=1e-6)
    assert fit.capacitance == pytest.approx(0.45e-12, rel=1e-6)
    assert fit.q_bp == pytest.approx(1 / (OMEGA_0 * 30.0 * 0.45e-12), rel=1e-6)
    assert fit.rms_error_ohm < 1e-6


def test_fit_with_a_shunt_c_beside_the_series_rlc():
    resistance, inductance, capacitance, shunt = 30.0, 1e-9, 0.6e-12, 0.15e-12
    omega = 2 * math.pi * FIT_HZ
    z = 1 / (1 / series_rlc(FIT_HZ, resistance, inductance, capacitance) + 1j * omega * shunt)
    fit = gate.fit_gate(FIT_HZ, z)

    # By hand, the series equivalent at f0: Z = 1/(1/Zs + jwCp), and with
    # X = wL - 1/(wC) we get 1/(w0 C) = (w0 dX/dw - X) / 2, so
    # Q_BP = (w0 dX/dw - X) / (2 R), where dZ/dw = Z^2 (Zs'/Zs^2 - jCp).
    f_0 = fano.center_frequency(*fano.FIT_BAND_HZ)
    z_series = series_rlc(f_0, resistance, inductance, capacitance)
    z_0 = 1 / (1 / z_series + 1j * OMEGA_0 * shunt)
    series_slope = 1j * (inductance + 1 / (OMEGA_0 ** 2 * capacitance))
    slope = z_0 ** 2 * (series_slope / z_series ** 2 - 1j * shunt)
    q_hand = (OMEGA_0 * slope.imag - z_0.imag) / (2 * z_0.real)
    assert q_hand == pytest.approx(4.33, abs=0.01)

    assert fit.q_bp == pytest.approx(q_hand, rel=0.02)
    assert fit.resistance == pytest.approx(z_0.real, rel=0.02)
    # the plain series formula is well off
    assert abs(1 / (OMEGA_0 * resistance * capacitance) / fit.q_bp - 1) > 0.1


def test_fit_rejects_a_gate_that_is_not_a_series_rc():
    with pytest.raises(ValueError, match="not positive"):
        gate.fit_gate(FIT_HZ, series_rlc(FIT_HZ, -5, 1e-9, 0.45e-12))
    with pytest.raises(ValueError, match="series C"):
        gate.fit_gate(FIT_HZ, 30 + 2j * math.pi * FIT_HZ * 2e-9)


def test_good_csv_reads_back(tmp_path):
    z = series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12)
    model = gate.read_gate_csv(write_csv(tmp_path / "tt.csv", FIT_HZ, z), "tt")
    assert model.name == "tt"
    assert model.freq_hz == pytest.approx(FIT_HZ)
    expected = series_rlc(2.44e9, 30, 1e-9, 0.45e-12)
    assert model.impedance([2.44e9])[0] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("empty", "empty file"),
    ("header", "header"),
    ("nan", "NaN"),
    ("garbled", "garbled number"),
    ("fields", "fields, expected 3"),
    ("decreasing", "must increase"),
    ("repeated", "must increase"),
    ("few", "need at least"),
    ("narrow", "does not cover"),
    ("no_rows", "no data rows"),
])
def test_bad_csv_raises(tmp_path, case, message):
    path = tmp_path / f"{case}.csv"
    z = series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12)
    if case == "empty":
        path.write_text("")
    elif case == "header":
        write_csv(path, FIT_HZ, z, header="freq,re,im")
    elif case == "nan":
        write_csv(path, FIT_HZ, z)
        lines = path.read_text().splitlines()
        lines[20] = "2.19e9,nan,-100"
        path.write_text("\n".join(lines) + "\n")
    elif case == "garbled":
        write_csv(path, FIT_HZ, z)
        lines = path.read_text().splitlines()
        lines[20] = lines[20].replace(".", ";", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "fields":
        write_csv(path, FIT_HZ, z)
        lines = path.read_text().splitlines()
        lines[5] = lines[5] + ",1.0"
        path.write_text("\n".join(lines) + "\n")
    elif case == "decreasing":
        write_csv(path, FIT_HZ[::-1], z[::-1])
    elif case == "repeated":
        freq_hz = FIT_HZ.copy()
        freq_hz[30] = freq_hz[29]
        write_csv(path, freq_hz, z)
    elif case == "few":
        freq_hz = np.array([2.0e9, 2.1e9, 2.45e9, 2.8e9, 2.9e9])
        write_csv(path, freq_hz, series_rlc(freq_hz, 30, 1e-9, 0.45e-12))
    elif case == "narrow":
        freq_hz = np.arange(2.2e9, 2.7e9 + 1, 10e6)
        write_csv(path, freq_hz, series_rlc(freq_hz, 30, 1e-9, 0.45e-12))
    elif case == "no_rows":
        path.write_text(gate.CSV_HEADER + "\n")
    with pytest.raises(ValueError, match=message):
        gate.read_gate_csv(path)
