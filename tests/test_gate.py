import numpy as np
import pytest

from kudlna import fano, gate


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def series_rc(freq_hz, r, c):
    return r + 1 / (2j * np.pi * freq_hz * c)


def test_known_impedance_round_trip(tmp_path):
    freq = np.linspace(2.1e9, 2.8e9, 36)
    z = series_rc(freq, 35.0, 0.6e-12)
    source = write(tmp_path / "gate_z.txt", [(f, v.real, f, v.imag) for f, v in zip(freq, z)])
    freq_read, z_read = gate.read_wrdata(source)
    assert np.allclose(freq_read, freq)
    assert np.allclose(z_read, z, rtol=1e-7)

    gate.write_csv(tmp_path / "gate.csv", freq_read, z_read)
    data = fano.read_gate_csv(tmp_path / "gate.csv")
    fit = fano.fit_gate(data.freq_hz, data.z_ohm)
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
    assert gate.main() == 1
