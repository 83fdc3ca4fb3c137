import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from kudlna.rf import band_figures, mu, mu_min, mu_prime, read_touchstone

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Hand values for known.s2p, from mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|)
# 1 GHz: Delta = 0.1 - 0.2 = -0.1
#   mu  = 0.75 / (|0.2 + 0.05| + 0.2) = 0.75 / 0.45 = 5/3
#   mu' = 0.96 / (|0.5 + 0.02| + 0.2) = 0.96 / 0.72 = 4/3
# 2 GHz: Delta = (j0.5)(j0.5) - 0.2 = -0.45
#   mu = mu' = 0.75 / (|j0.5 - 0.45 (-j0.5)*| + 0.2) = 0.75 / (0.275 + 0.2) = 30/19
#   (without the conjugate it would be 0.75 / 0.925 = 0.811)
# 3 GHz: Delta = -0.25, mu = mu' = 1 / 0.25 = 4
KNOWN_MU = [1.6666667, 1.5789474, 4.0]
KNOWN_MU_PRIME = [1.3333333, 1.5789474, 4.0]


def network(frequencies_ghz, s11=0.1, s21=1.0, s12=0.01, s22=0.1):
    count = len(frequencies_ghz)
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = np.broadcast_to(s11, count)
    s[:, 1, 0] = np.broadcast_to(s21, count)
    s[:, 0, 1] = np.broadcast_to(s12, count)
    s[:, 1, 1] = np.broadcast_to(s22, count)
    frequency = skrf.Frequency.from_f(np.asarray(frequencies_ghz) * 1e9, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=50)


def run_cli(*args, env=None):
    return subprocess.run(
        [sys.executable, "-m", "kudlna.rf", *args],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(number)
    return values


# mu and mu'

def test_mu_hand_values():
    net = read_touchstone(CASES / "known.s2p")
    assert list(net.f) == [1e9, 2e9, 3e9]
    assert mu(net.s) == pytest.approx(KNOWN_MU, rel=1e-6)
    assert mu_prime(net.s) == pytest.approx(KNOWN_MU_PRIME, rel=1e-6)


def test_mu_single_matrix():
    s = np.array([[0.5, 0.1], [2.0, 0.2]])
    assert mu(s) == pytest.approx(5 / 3)
    assert mu_prime(s) == pytest.approx(4 / 3)


def test_swapped_ports_exchange_mu_and_mu_prime():
    net = read_touchstone(CASES / "known.s2p")
    flipped = read_touchstone(CASES / "known_flipped.s2p")
    assert flipped.s == pytest.approx(net.flipped().s)
    assert mu(flipped.s) == pytest.approx(KNOWN_MU_PRIME, rel=1e-6)
    assert mu_prime(flipped.s) == pytest.approx(KNOWN_MU, rel=1e-6)


def test_mu_potentially_unstable_below_one():
    # Delta = 0.27 - 1.5 = -1.23, mu = 0.19 / (|0.3 + 1.23 * 0.9| + 1.5) = 0.19 / 2.907
    s = np.array([[0.9, 0.5], [3.0, 0.3]])
    assert mu(s) == pytest.approx(0.065360, rel=1e-4)


def test_mu_rejects_wrong_shape():
    with pytest.raises(ValueError, match="shape"):
        mu(np.zeros((3, 3)))


# reader

def ladder(frequencies):
    """Series 20 ohm, shunt 1 pF, series 5 nH, as in rc_ngspice.sp."""
    omega = 2 * np.pi * frequencies
    series_r = np.array([[1, 20], [0, 1]], dtype=complex)
    result = []
    for w in omega:
        shunt_c = np.array([[1, 0], [1j * w * 1e-12, 1]])
        series_l = np.array([[1, 1j * w * 5e-9], [0, 1]])
        (a, b), (c, d) = series_r @ shunt_c @ series_l
        denominator = a + b / 50 + c * 50 + d
        result.append([
            [(a + b / 50 - c * 50 - d) / denominator, 2 * (a * d - b * c) / denominator],
            [2 / denominator, (-a + b / 50 - c * 50 + d) / denominator],
        ])
    return np.array(result)


def test_reads_ngspice_wrs2p():
    net = read_touchstone(CASES / "rc_ngspice.s2p")
    assert net.f == pytest.approx(np.linspace(2.36e9, 2.5e9, 8))
    assert net.s == pytest.approx(ladder(net.f), abs=2e-6)
    assert abs(net.s[0, 0, 0] - net.s[0, 1, 1]) > 0.3


def test_ngspice_band_figures():
    net = read_touchstone(CASES / "rc_ngspice.s2p")
    expected = ladder(net.f)
    s21_db = 20 * np.log10(abs(expected[:, 1, 0]))
    s11_db = 20 * np.log10(abs(expected[:, 0, 0]))
    result = band_figures(net)
    assert result["s21_min_db"] == pytest.approx(s21_db.min(), abs=1e-4)
    assert result["s21_2g44_db"] == pytest.approx(s21_db[4], abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(s11_db.max(), abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("garbled.s2p", "garbled"),
    ("truncated.s2p", "truncated"),
    ("cut_number.s2p", "truncated"),
    ("one_port.s1p", "not a 2-port"),
    ("one_port_named.s2p", "not a 2-port"),
    ("nan.s2p", "NaN"),
    ("inf.s2p", "inf"),
    ("decreasing.s2p", "does not increase"),
    ("empty.s2p", "empty"),
    ("no_option.s2p", "option line"),
    ("z0_75.s2p", "reference impedance"),
    ("missing.s2p", "no such file"),
])
def test_reader_rejects(name, message):
    with pytest.raises(ValueError, match=message) as caught:
        read_touchstone(CASES / name)
    assert name in str(caught.value)


def test_declared_frequency_count_must_match(tmp_path):
    path = tmp_path / "short.ts"
    path.write_text(
        "[Version] 2.0\n# GHz S RI R 50\n[Number of Ports] 2\n[Two-Port Data Order] 12_21\n"
        "[Number of Frequencies] 3\n[Network Data]\n"
        "1.0 0.5 0 0.1 0 2 0 0.2 0\n2.0 0.5 0 0.1 0 2 0 0.2 0\n[End]\n"
    )
    with pytest.raises(ValueError, match="declares 3 frequencies"):
        read_touchstone(path)


# band figures

BAND_GHZ = [2.3, 2.36, 2.40, 2.45, 2.5, 2.6]


@pytest.mark.parametrize("magnitudes, least_db", [
    ([0.01, 3.0, 10.0, 10.0, 5.0, 0.01], 20 * np.log10(3.0)),
    ([0.01, 5.0, 10.0, 10.0, 3.0, 0.01], 20 * np.log10(3.0)),
])
def test_s21_min_either_end(magnitudes, least_db):
    result = band_figures(network(BAND_GHZ, s21=np.array(magnitudes)))
    assert result["s21_min_db"] == pytest.approx(least_db)


@pytest.mark.parametrize("magnitudes, greatest_db", [
    ([0.9, 0.5, 0.1, 0.1, 0.2, 0.9], 20 * np.log10(0.5)),
    ([0.9, 0.2, 0.1, 0.1, 0.5, 0.9], 20 * np.log10(0.5)),
])
def test_s11_max_either_end(magnitudes, greatest_db):
    result = band_figures(network(BAND_GHZ, s11=np.array(magnitudes)))
    assert result["s11_max_db"] == pytest.approx(greatest_db)


def test_s21_uses_20_log10():
    result = band_figures(network(BAND_GHZ, s21=10.0, s11=0.1))
    assert result["s21_min_db"] == pytest.approx(20.0)
    assert result["s21_2g44_db"] == pytest.approx(20.0)
    assert result["s11_max_db"] == pytest.approx(-20.0)


def test_s21_2g44_interpolates_in_db():
    # 20 dB at 2.40 GHz and 0 dB at 2.45 GHz, so 2.44 GHz lies 4/5 of the way
    magnitudes = np.array([10.0, 10.0, 10.0, 1.0, 1.0, 1.0])
    result = band_figures(network(BAND_GHZ, s21=magnitudes))
    assert result["s21_2g44_db"] == pytest.approx(4.0)


def test_band_edges_between_grid_points():
    # 0 dB at 2.3 GHz and 20 dB at 2.4 GHz: the edge at 2.36 GHz is 12 dB
    magnitudes = np.array([1.0, 10.0, 10.0, 10.0])
    result = band_figures(network([2.3, 2.4, 2.45, 2.6], s21=magnitudes))
    assert result["s21_min_db"] == pytest.approx(12.0)


@pytest.mark.parametrize("frequencies_ghz", [[2.37, 2.44, 2.5], [2.36, 2.44, 2.49], [2.4, 2.45]])
def test_band_not_covered(frequencies_ghz):
    with pytest.raises(ValueError, match="does not cover"):
        band_figures(network(frequencies_ghz))


# mu_min

def unstable_at(frequencies_ghz, index):
    """A network with mu 5/3 everywhere but at one index, where it is 0.19 / 2.907."""
    s11 = np.full(len(frequencies_ghz), 0.5)
    s21 = np.full(len(frequencies_ghz), 2.0)
    s12 = np.full(len(frequencies_ghz), 0.1)
    s22 = np.full(len(frequencies_ghz), 0.2)
    if index is not None:
        s11[index], s21[index], s12[index], s22[index] = 0.9, 3.0, 0.5, 0.3
    return network(frequencies_ghz, s11=s11, s21=s21, s12=s12, s22=s22)


WIDE_GHZ = [0.05, 0.1, 1.0, 10.0, 20.0, 30.0]


@pytest.mark.parametrize("index", [1, 4])
@pytest.mark.parametrize("order", [0, 1])
def test_mu_min_over_networks(index, order):
    nets = [unstable_at(WIDE_GHZ, index), unstable_at(WIDE_GHZ, None)]
    if order:
        nets.reverse()
    assert mu_min(nets) == pytest.approx(0.065360, rel=1e-4)


@pytest.mark.parametrize("index", [0, 5])
def test_mu_min_ignores_outside_range(index):
    assert mu_min([unstable_at(WIDE_GHZ, index)]) == pytest.approx(5 / 3)


def test_mu_min_network_out_of_range():
    with pytest.raises(ValueError, match="no frequency"):
        mu_min({"core": unstable_at(WIDE_GHZ, None), "module": unstable_at([25.0, 30.0], None)})


# command line

def test_cli_prints_figures():
    result = run_cli(
        "--band", str(CASES / "rc_ngspice.s2p"),
        "--wide", f"module={CASES / 'known.s2p'}",
        "--wide", f"core={CASES / 'known_flipped.s2p'}",
    )
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == [
        "s21_min_db", "s21_2g44_db", "s11_max_db",
        "mu_module_min", "mu_prime_module_min",
        "mu_core_min", "mu_prime_core_min",
        "mu_min",
    ]
    assert values["mu_module_min"] == pytest.approx(1.5789, abs=1e-4)
    assert values["mu_prime_module_min"] == pytest.approx(1.3333, abs=1e-4)
    assert values["mu_core_min"] == pytest.approx(1.3333, abs=1e-4)
    assert values["mu_prime_core_min"] == pytest.approx(1.5789, abs=1e-4)
    assert values["mu_min"] == pytest.approx(1.3333, abs=1e-4)


def test_cli_defaults_from_signoff_dir(tmp_path):
    (tmp_path / "band.s2p").write_text((CASES / "rc_ngspice.s2p").read_text())
    (tmp_path / "module.s2p").write_text((CASES / "known_flipped.s2p").read_text())
    (tmp_path / "core.s2p").write_text((CASES / "known.s2p").read_text())
    result = run_cli(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["mu_core_min"] == pytest.approx(1.5789, abs=1e-4)
    assert values["mu_module_min"] == pytest.approx(1.3333, abs=1e-4)
    assert values["mu_min"] == pytest.approx(1.3333, abs=1e-4)


def test_cli_bad_wide_file():
    result = run_cli(
        "--band", str(CASES / "rc_ngspice.s2p"),
        "--wide", f"module={CASES / 'known.s2p'}",
        "--wide", f"core={CASES / 'garbled.s2p'}",
    )
    assert result.returncode == 1
    assert "garbled" in result.stderr
    values = figures(result.stdout)
    assert "mu_module_min" in values
    assert not {"mu_core_min", "mu_prime_core_min", "mu_min"} & set(values)


def test_cli_bad_band_file():
    result = run_cli("--band", str(CASES / "nan.s2p"), "--wide", f"core={CASES / 'known.s2p'}")
    assert result.returncode == 1
    assert "NaN" in result.stderr
    assert not {"s21_min_db", "s21_2g44_db", "s11_max_db"} & set(figures(result.stdout))


@pytest.mark.parametrize("args", [
    ["--band", str(CASES / "known.s2p")],
    ["--band", str(CASES / "rc_ngspice.s2p"), "--wide", str(CASES / "known.s2p")],
    ["--band", str(CASES / "rc_ngspice.s2p"), "--wide", "a=x", "--wide", "a=y"],
    ["--frequency", "1"],
])
def test_cli_bad_arguments(args):
    result = run_cli(*args)
    assert result.returncode == 1
    assert result.stderr
    assert result.stdout == ""


def test_cli_no_signoff_dir():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_cli(env=env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
