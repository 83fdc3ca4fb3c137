import math

import numpy as np
import pytest

from kudlna import linearity
from kudlna.linearity import MeasureError

# A memoryless cubic y = a1 x - a3 x^3 driven by the source EMF x. One tone of
# amplitude A comes out at a1 A - 3/4 a3 A^3, so the gain is 1 dB down at
# A^2 = 4/3 (1 - 10^-0.05) a1/a3 (about 0.145 a1/a3). Two tones of A each give
# IM3 of 3/4 a3 A^3, equal to the linear a1 A at A^2 = 4/3 a1/a3.
A1 = 2.5
P1DB_A3 = 4 / 3 * (1 - 10 ** -0.05) * A1 / linearity.emf_amplitude(-31.3) ** 2
IIP3_A3 = 4 / 3 * A1 / linearity.emf_amplitude(-20.7) ** 2


def cubic(x, a3, a1=A1):
    return a1 * x - a3 * x**3


def ngspice_grid(stop):
    """4 ps steps offset by the start-up steps, and a short last step to land on stop."""
    return np.concatenate([[0.0], np.arange(1.12e-12, stop - 1e-13, 4e-12), [stop]])


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(f"{name:>18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def one_tone_file(path, level_dbm, a3_by_load):
    time = ngspice_grid(linearity.P1DB_STOP_S)
    source = linearity.emf_amplitude(level_dbm) * np.sin(2 * np.pi * linearity.TONE_HZ * time)
    columns = {}
    for load, (source_name, output_name) in linearity.LOADS.items():
        columns[source_name] = source
        columns[output_name] = cubic(source, a3_by_load[load])
    write_wrdata(path, time, columns)
    return path


def expected_p1db(a3):
    return linearity.available_dbm(math.sqrt(4 / 3 * (1 - 10**-0.05) * A1 / a3))


# ---- levels and tones -----------------------------------------------------------------------

def test_minus_30_dbm_is_20_mv_of_emf():
    assert linearity.emf_amplitude(-30) == pytest.approx(0.02)
    assert linearity.available_dbm(0.02) == pytest.approx(-30)
    assert linearity.transducer_gain_db(0.05, 0.02) == pytest.approx(20 * math.log10(5))


def test_tone_reads_amplitude_and_phase_off_the_grid():
    time = ngspice_grid(40e-9)
    frequency = 2.44e9
    value = 0.3 * np.cos(2 * np.pi * frequency * time + 0.4) + 0.05 * np.cos(2 * np.pi * 2 * frequency * time) + 0.01
    stop = time[-1]
    found = linearity.tone(time, value, frequency, stop - 20 / frequency, stop)
    assert abs(found) == pytest.approx(0.3, rel=1e-5)
    assert np.angle(found) == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t, v: (t, np.where(np.arange(len(v)) == 5, np.nan, v)), "NaN"),
        (lambda t, v: (t[::-1], v), "does not increase"),
        (lambda t, v: (t, v[:-1]), "equal 1-D"),
        (lambda t, v: (np.linspace(0, 20e-9, 101), np.sin(2 * np.pi * 2.44e9 * np.linspace(0, 20e-9, 101))), "10 points"),
    ],
)
def test_tone_refuses_garbled_waveforms(change, message):
    time = ngspice_grid(20e-9)
    value = np.sin(2 * np.pi * 2.44e9 * time)
    time, value = change(time, value)
    with pytest.raises(MeasureError, match=message):
        linearity.tone(time, value, 2.44e9, 20e-9 - 20 / 2.44e9, 20e-9)


def test_tone_refuses_a_window_of_part_cycles_or_outside_the_data():
    time = ngspice_grid(20e-9)
    value = np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(MeasureError, match="whole number"):
        linearity.tone(time, value, 2.44e9, 10.1e-9, 20e-9)
    with pytest.raises(MeasureError, match="outside"):
        linearity.tone(time, value, 2.44e9, 15e-9, 15e-9 + 20 / 2.44e9)


# ---- compression -----------------------------------------------------------------------------

def test_compression_point_interpolates_the_1_db_crossing():
    levels = [-50, -40, -30, -20]
    gains = [14.0, 14.0, 13.5, 12.5]
    assert linearity.compression_point(levels, gains) == pytest.approx((-25.0, 14.0))


@pytest.mark.parametrize(
    "levels, gains, message",
    [
        ([-50, -40, -30, -20], [14.0, 14.0, 13.9, 13.8], "never falls"),
        ([-50, -40, -30, -20], [14.0, 14.0, 14.5, 16.0], "never falls"),
        ([-50, -40, -30, -20], [14.0, 14.0, float("nan"), 12.0], "NaN"),
        ([-50, -40], [14.0, 12.0], "at least 3"),
        ([-50, -50, -30], [14.0, 14.0, 12.0], "repeats"),
        ([-50, -40, -30], [14.0, 13.5, 12.0], "above small signal"),
    ],
)
def test_compression_point_refuses(levels, gains, message):
    with pytest.raises(MeasureError, match=message):
        linearity.compression_point(levels, gains)


def sweep_on_files(tmp_path, a3_by_load):
    runs = []

    def measure(level):
        runs.append(level)
        path = one_tone_file(tmp_path / f"{linearity.level_name(level)}.data", level, a3_by_load)
        return linearity.one_tone_gains(path, level)

    return linearity.p1db_sweep(measure, list(linearity.LOADS)), runs


def test_sweep_finds_the_cubic_p1db_through_the_waveform_files(tmp_path):
    a3 = {"port_and_mixer": P1DB_A3, "mixer_alone": 4 * P1DB_A3}
    results, runs = sweep_on_files(tmp_path, a3)
    for load, found in results.items():
        assert found.p1db_dbm == pytest.approx(expected_p1db(a3[load]), abs=0.05)
        assert found.gain_db == pytest.approx(20 * math.log10(2 * A1), abs=0.01)

    # 4 times a3 is 6 dB lower, and the sweep stops once both have compressed
    assert results["port_and_mixer"].p1db_dbm - results["mixer_alone"].p1db_dbm == pytest.approx(6.02, abs=0.1)
    assert max(runs) <= -28


def test_sweep_that_never_compresses_fails_that_load_only(tmp_path):
    a3 = {"port_and_mixer": -P1DB_A3, "mixer_alone": P1DB_A3}
    results, runs = sweep_on_files(tmp_path, a3)
    assert isinstance(results["port_and_mixer"], MeasureError)
    assert "never falls" in str(results["port_and_mixer"])
    assert results["mixer_alone"].p1db_dbm == pytest.approx(expected_p1db(P1DB_A3), abs=0.05)
    assert max(runs) == 0


def test_wrong_source_level_voids_the_point(tmp_path):
    path = one_tone_file(tmp_path / "p1db.data", -30, {load: P1DB_A3 for load in linearity.LOADS})
    found = linearity.one_tone_gains(path, -29)
    assert all(isinstance(value, MeasureError) and "source reads" in str(value) for value in found.values())


# ---- waveform files --------------------------------------------------------------------------

def test_read_waveforms_refuses_missing_and_garbled_files(tmp_path):
    names = ["v(src1)", "v(rfout1)"]
    with pytest.raises(MeasureError, match="no such file"):
        linearity.read_waveforms(tmp_path / "none.data", names)

    good = tmp_path / "good.data"
    write_wrdata(good, np.arange(4) * 1e-12, {"v(src1)": np.zeros(4), "v(rfout1)": np.ones(4)})
    time, columns = linearity.read_waveforms(good, names)
    assert list(columns["v(rfout1)"]) == [1, 1, 1, 1]

    with pytest.raises(MeasureError, match="no column"):
        linearity.read_waveforms(good, ["v(src2)"])

    lines = good.read_text().splitlines()
    (tmp_path / "garbled.data").write_text("\n".join(lines[:2] + ["1e-12 0.0 x1"] + lines[3:]) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        linearity.read_waveforms(tmp_path / "garbled.data", names)

    (tmp_path / "short.data").write_text("\n".join(lines[:2] + ["1e-12 0.0"] + lines[3:]) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        linearity.read_waveforms(tmp_path / "short.data", names)

    whole = one_tone_file(tmp_path / "whole.data", -30, {load: P1DB_A3 for load in linearity.LOADS})
    (tmp_path / "cut.data").write_text("\n".join(whole.read_text().splitlines()[:7000]) + "\n")
    with pytest.raises(MeasureError, match="ends at"):
        linearity.one_tone_gains(tmp_path / "cut.data", -30)


# ---- intercept -------------------------------------------------------------------------------

def test_intercept_from_one_point():
    # 60 dB between the fundamental and IM3 at -40 dBm puts the lines' crossing 30 dB higher
    assert linearity.intercept_point(-40, -25, -85) == pytest.approx(-10)
    with pytest.raises(MeasureError, match="not below"):
        linearity.intercept_point(-40, -85, -25)
    with pytest.raises(MeasureError, match="finite"):
        linearity.intercept_point(-40, float("nan"), -85)


def two_tone_points(a3, levels=linearity.IIP3_DBM, noise=0.0):
    time = ngspice_grid(linearity.IIP3_STOP_S)
    random = np.random.default_rng(1)
    points = []
    for level in levels:
        amplitude = linearity.emf_amplitude(level)
        source = sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency in linearity.TONES_HZ)
        output = cubic(source, a3) + noise * random.standard_normal(len(time))
        points.append(linearity.two_tone_products(time, source, output, level, time[-1]))
    return points


def test_cubic_iip3_from_two_tones():
    found = linearity.clean_intercept(two_tone_points(IIP3_A3))
    assert found.iip3_dbm == pytest.approx(-20.7, abs=0.05)
    assert found.im3_slope == pytest.approx(3, abs=0.02)
    assert found.level_dbm == linearity.IIP3_DBM[0]
    assert found.sides_dbm == pytest.approx((-20.7, -20.7), abs=0.05)

    # twice a3 is 3 dB lower
    assert linearity.clean_intercept(two_tone_points(2 * IIP3_A3)).iip3_dbm == pytest.approx(-23.71, abs=0.05)


def test_intercept_refuses_products_in_the_floor():
    # 0.3 mV of white noise puts about 4 uV in each bin, within 20 dB of IM3 at -50 and -45 dBm
    with pytest.raises(MeasureError, match="over the floor"):
        linearity.clean_intercept(two_tone_points(IIP3_A3, noise=3e-4))
    with pytest.raises(MeasureError, match="over the floor"):
        linearity.clean_intercept(two_tone_points(0.0))


def test_intercept_refuses_products_past_the_transient():
    # a hundredth of the cubic term puts IM3 more than 60 dB below the tones at every level,
    # clear of the noiseless floor but past what the transient resolves
    with pytest.raises(MeasureError, match="past what the transient resolves") as refused:
        linearity.clean_intercept(two_tone_points(IIP3_A3 / 100))
    assert "over the floor" not in str(refused.value)
    # the cubic itself is 58.6 dB down at -50 dBm and is taken there
    assert linearity.clean_intercept(two_tone_points(IIP3_A3)).level_dbm == -50


def test_intercept_refuses_a_compressed_pair():
    # a pair 1 dB apart near the 1 dB point shows slopes far from 1 and 3; the refusal still
    # gives the intercept that the lower level alone would give
    with pytest.raises(MeasureError, match=r"-31 dBm: slopes \S+ and \S+, alone -\d+\.\d\d dBm"):
        linearity.clean_intercept(two_tone_points(IIP3_A3, levels=(-31, -30)))


# ---- the record ------------------------------------------------------------------------------

def test_table_records_a_missing_corner_as_failed(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt_iref_scale_1.0").mkdir(parents=True)
    rows = [linearity.row("tt", load, figure, -30.0, "note") for _, load, figure in linearity.expected_rows("tt", True)]
    linearity.write_rows(runs / "tt_iref_scale_1.0" / "linearity.csv", rows)

    out = tmp_path / "linearity.csv"
    status = linearity.main(["table", "--runs", str(runs), "--suffix", "iref_scale_1.0", "--corners", "tt,ss_hot",
                             "--iip3-corners", "tt", "--command", "make linearity", "--out", str(out)])
    assert status == 1

    text = out.read_text().splitlines()
    assert text[0] == "# generated by make linearity (kudlna/linearity.py), do not edit"
    assert text[3] == "corner,load,figure,value,unit,status,note"
    found = linearity.read_rows(out)
    assert len(found) == 6 + 4
    assert all(item["status"] == "measured" for item in found if item["corner"] == "tt")
    failed = [item for item in found if item["corner"] == "ss_hot"]
    assert len(failed) == 4
    assert all(item["status"] == "failed" and item["value"] == "" and "no such file" in item["note"] for item in failed)


def test_corner_gives_every_row_from_fake_decks(monkeypatch, tmp_path):
    class Trimmed:
        code = 7
        current_ma = 5.5

    def fake_deck(folder, name, header, netlist, code, level):
        path = tmp_path / f"{name}_{linearity.level_name(level)}.data"
        if name == "p1db":
            return one_tone_file(path, level, {"port_and_mixer": P1DB_A3, "mixer_alone": 4 * P1DB_A3})
        time = ngspice_grid(linearity.IIP3_STOP_S)
        columns = {}
        for load, (source_name, output_name) in linearity.LOADS.items():
            amplitude = linearity.emf_amplitude(level)
            columns[source_name] = sum(amplitude * np.sin(2 * np.pi * f * time) for f in linearity.TONES_HZ)
            columns[output_name] = cubic(columns[source_name], IIP3_A3)
        write_wrdata(path, time, columns)
        return path

    monkeypatch.setattr(linearity.trim, "search", lambda tester: Trimmed())
    monkeypatch.setattr(linearity, "run_deck", fake_deck)
    rows = linearity.measure_corner(tmp_path, "header.spice", "cells.spice", "tt", True, log=lambda *a, **k: None)
    assert sorted((row["corner"], row["load"], row["figure"]) for row in rows) == sorted(
        linearity.expected_rows("tt", True)
    )
    values = {(row["load"], row["figure"]): float(row["value"]) for row in rows}
    assert all(row["status"] == "measured" for row in rows)
    assert values["port_and_mixer", "p1db_in_dbm"] == pytest.approx(-31.3, abs=0.05)
    assert values["mixer_alone", "p1db_in_dbm"] == pytest.approx(-37.32, abs=0.05)
    assert values["mixer_alone", "iip3_in_dbm"] == pytest.approx(-20.7, abs=0.05)
    assert values["port_and_mixer", "gain_db"] == pytest.approx(20 * math.log10(2 * A1), abs=0.01)

