import json
import math

import numpy as np
import pytest

from kudlna import model
from kudlna import modelbench
from kudlna.model import BOLTZMANN, T0, ModelError

F = np.array([2.44e9])
W = 2 * math.pi * 2.44e9
KT0 = BOLTZMANN * T0

AROUND = model.Surroundings(ls=1.2e-9, ld=14.5e-9, wires={"cw_rfout": 20e-15}, bond_l=1e-9, bond_r=0.1,
                            feed_l=1e-9, feed_r=0.1, mixer_c=250e-15, mixer_r=2e3, module=())


def db(x):
    return 20 * math.log10(abs(x))


# Two-port pieces

def test_through_and_series_and_shunt_s_parameters():
    s11, s21 = model.s_parameters(model.series(np.array([0.0]))[0])
    assert s11[0] == pytest.approx(0) and s21[0] == pytest.approx(1)

    s11, s21 = model.s_parameters(model.series(np.array([50.0]))[0])
    assert s11[0] == pytest.approx(1 / 3) and s21[0] == pytest.approx(2 / 3)

    # a shunt reflects with the opposite sign
    s11, s21 = model.s_parameters(model.shunt(np.array([1 / 50]))[0])
    assert s11[0] == pytest.approx(-1 / 3) and s21[0] == pytest.approx(2 / 3)


def test_resistor_noise_figures():
    _, noise = model.series(np.array([50.0]), T0)
    assert model.noise_figure_db(noise)[0] == pytest.approx(10 * math.log10(2))

    _, noise = model.shunt(np.array([1 / 50]), T0)
    assert model.noise_figure_db(noise)[0] == pytest.approx(10 * math.log10(2))

    # twice as hot, twice the excess
    _, noise = model.series(np.array([50.0]), 2 * T0)
    assert model.noise_figure_db(noise)[0] == pytest.approx(10 * math.log10(3))


def test_cascade_refers_the_second_stage_through_the_first():
    # 50 ohm shunt then 50 ohm series from a 50 ohm source: available gain 1/6
    abcd, noise = model.cascade(model.shunt(np.array([1 / 50]), T0), model.series(np.array([50.0]), T0))
    assert model.noise_figure_db(noise)[0] == pytest.approx(10 * math.log10(6))
    assert abcd[0, 1, 0] == pytest.approx(1 / 50)
    assert abcd[0, 1, 1] == pytest.approx(2)

    # series then shunt: 100 ohm against the 50 ohm shunt, available gain 1/6 again
    _, noise = model.cascade(model.series(np.array([50.0]), T0), model.shunt(np.array([1 / 50]), T0))
    assert model.noise_figure_db(noise)[0] == pytest.approx(10 * math.log10(6))


def test_transconductor_gain_and_drain_noise():
    gm, g_nd = 0.01, 0.005
    y = np.array([[[0, 0], [gm, 0]]], dtype=complex)
    noise_y = 4 * KT0 * np.array([[[0, 0], [0, g_nd]]], dtype=complex)
    abcd, noise = model.from_y(y, noise_y)
    _, s21 = model.s_parameters(abcd)
    assert s21[0] == pytest.approx(-2 * gm * 50)
    # F = 1 + g_nd / (gm^2 Rs)
    assert model.noise_figure_db(noise)[0] == pytest.approx(10 * math.log10(1 + g_nd / (gm ** 2 * 50)))


def test_y_and_abcd_round_trip_and_noise_back():
    y = np.array([[[0.02 + 0.01j, -0.001j], [0.05 - 0.02j, 0.004 + 0.003j]]])
    assert np.allclose(model.abcd_to_y(model.y_to_abcd(y)), y)
    noise_y = np.array([[[2.0, 0.5 + 0.3j], [0.5 - 0.3j, 1.0]]]) * 1e-21
    abcd, noise = model.from_y(y, noise_y)
    assert np.allclose(model.noise_y(abcd, noise), noise_y)


def test_output_noise_of_a_series_resistor():
    abcd, noise = model.series(np.array([50.0]), T0)
    assert model.output_noise(abcd, noise, 50, 50)[0] == pytest.approx(4 * KT0 * 50 / 9)


# Block equations

STAGE1 = {"g_pad": 0.0, "g_pad2": 0.0, "c_pad": 0.0, "c_blk": 1.0, "c_g1": 0.0, "r_gate": 2.0,
          "c_gs": 0.3e-12, "w_t": 1e11, "c_sb": 0.0, "tau": 0.0, "c_rev": 0.0, "c_load": 0.2e-12,
          "c_q": 2e-12, "r_q": 200.0, "g_out": 0.0, "g_nd": 0.0}


def test_stage1_gate_loop_real_part_and_current_gain():
    y, _ = model.stage1(STAGE1, F, AROUND, T0)
    z_gate = 1 / y[0, 0, 0]
    coil_r = W * 1.2e-9 / 12
    # Re = r_gate + R_ls + w_t Ls, Im = w Ls - 1/(w Cgs) - w_t R_ls / w
    assert z_gate.real == pytest.approx(2 + coil_r + 1e11 * 1.2e-9, rel=1e-6)
    assert z_gate.imag == pytest.approx(W * 1.2e-9 - 1 / (W * 0.3e-12) - 1e11 * coil_r / W, rel=1e-6)
    # drain current lags the gate current by 90 degrees, w_t / w times larger
    assert y[0, 1, 0] / y[0, 0, 0] == pytest.approx(1e11 / (1j * W), rel=1e-9)


def test_stage1_load_is_the_coil_beside_the_de_q():
    y, _ = model.stage1(STAGE1, F, AROUND, T0)
    coil = 1 / (1j * W * 14.5e-9 + W * 14.5e-9 / 12)
    de_q = 1 / (200 + 1 / (1j * W * 2e-12))
    assert y[0, 1, 1] == pytest.approx(coil + 1j * W * 0.2e-12 + de_q)


def test_stage1_drain_noise_with_the_input_shorted():
    # A drain noise current sees the source coil against the gate loop, so with
    # Zs small against the loop nearly all of it reaches LD.
    p = STAGE1 | {"g_nd": 0.05}
    _, noise = model.stage1(p, F, AROUND, T0)
    assert noise[0, 1, 1].real == pytest.approx(4 * KT0 * 0.05, rel=0.25)
    assert noise[0, 1, 1].real < 4 * KT0 * 0.05 * 1.3


STAGE2 = {"c_c": 1.0, "c_g": 0.0, "g_f": 1 / 1700, "c_gd": 0.0, "g_m": 0.01, "g_d": 0.001, "c_d": 0.0,
          "c_o": 1.0, "r_o": 0.0, "g_nd2": 0.0}


def test_stage2_shunt_feedback_voltage_gain():
    y, _ = model.stage2_core(STAGE2, np.array([1e3]), T0)
    load = 1 / 500
    gain = -y[0, 1, 0] / (y[0, 1, 1] + load)
    assert gain.real == pytest.approx(-(0.01 - 1 / 1700) / (1 / 1700 + 0.001 + load))


def test_stage2_feedback_resistor_noise_is_shared_by_both_ports():
    _, noise = model.stage2_core(STAGE2, F, T0)
    four_kt_g = 4 * KT0 / 1700
    assert noise[0, 0, 0].real == pytest.approx(four_kt_g)
    assert noise[0, 0, 1].real == pytest.approx(-four_kt_g)


def test_supply_coupling_by_hand():
    p = {"c_dd": 1.0, "r_dd": 8.0, "c_x": 0.5e-12}
    y_coil = 1 / (1j * W * 14.5e-9 + W * 14.5e-9 / 12)
    z_vdd = 1 / (1 / (0.1 + 1j * W * 1e-9) + 1 / 8.0)
    assert model.supply_coupling(p, F, AROUND)[0] == pytest.approx(-y_coil * z_vdd * 1j * W * 0.5e-12)


def test_supply_coupling_with_the_ground_return_in_the_feed():
    # the supply's path from the chip's VDD to its VSS runs through the board and the return
    p = {"c_dd": 1.0, "r_dd": 8.0, "c_x": 0.5e-12}
    around = model.Surroundings(**(AROUND.__dict__ | {"return_l": 0.2e-9, "return_r": 0.06}))
    y_coil = 1 / (1j * W * 14.5e-9 + W * 14.5e-9 / 12)
    z_vdd = 1 / (1 / (0.1 + 0.06 + 1j * W * 1.2e-9) + 1 / 8.0)
    assert model.supply_coupling(p, F, around)[0] == pytest.approx(-y_coil * z_vdd * 1j * W * 0.5e-12)


def test_rf_ground_return_in_series_with_the_pad_and_the_source_junction():
    around = model.Surroundings(**(AROUND.__dict__ | {"return_l": 0.1e-9, "return_r": 0.03, "rf_return_ratio": 4.0}))
    z_rf = 4 * (0.03 + 1j * W * 0.1e-9)

    # pad alone at RFIN, with the gate path open (no Cblk)
    p = STAGE1 | {"c_blk": 1e-30, "g_pad": 2e-3, "c_pad": 0.2e-12}
    y, _ = model.stage1(p, F, around, T0)
    y_pad = 2e-3 + 1j * W * 0.2e-12
    assert y[0, 0, 0] == pytest.approx(1 / (1 / y_pad + z_rf), rel=1e-6)

    # the source junction's branch reaches the gate loop through the same return
    p = STAGE1 | {"c_sb": 0.3e-12}
    z_coil = 1j * W * 1.2e-9 + W * 1.2e-9 / 12
    z_s = 1 / (1 / z_coil + 1 / (1 / (1j * W * 0.3e-12) + z_rf))
    z_gate = 2 + 1 / (1j * W * 0.3e-12) + (1 + 1e11 / (1j * W)) * z_s
    y, _ = model.stage1(p, F, around, T0)
    assert 1 / y[0, 0, 0] == pytest.approx(z_gate, rel=1e-6)

    # at zero return both branches are as before
    y_zero, _ = model.stage1(p, F, AROUND, T0)
    y_none, _ = model.stage1(p, F, model.Surroundings(**(AROUND.__dict__ | {"return_l": 0.0, "return_r": 0.0})), T0)
    assert y_none[0] == pytest.approx(y_zero[0])


FIXTURE_RETURN = """.param code=8 iref_scale=1
.param l_return=0.1n r_return=0.03
.subckt rf_ground_return VSSRF
lreturn VSSRF mid {4*l_return}
rreturn mid 0 {max(4*r_return, 1u)}
.ends rf_ground_return
"""


def test_ground_return_from_the_fixture_and_its_overrides(tmp_path):
    path = tmp_path / "fixture.sp"
    path.write_text(FIXTURE_RETURN)
    assert model.ground_return(path) == pytest.approx((0.1e-9, 0.03, 4.0))
    assert model.ground_return(path, {"l_return": "2e-10", "r_return": "0.06"}) == pytest.approx((0.2e-9, 0.06, 4.0))
    assert model.ground_return(path, {"l_return": "0"}) == pytest.approx((0.0, 0.03, 4.0))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("l_return=0.1n ", ""),
    lambda text: text.replace("{4*l_return}", "{2*l_return}"),
    lambda text: text.replace("{4*l_return}", "0.4n"),
    lambda text: text.replace(".subckt rf_ground_return", ".subckt other"),
    lambda text: text.replace("0.03", "-0.03"),
])
def test_missing_or_garbled_ground_return_fails(tmp_path, damage):
    path = tmp_path / "fixture.sp"
    path.write_text(damage(FIXTURE_RETURN))
    with pytest.raises(ModelError):
        model.ground_return(path)


def test_unknown_return_override_fails(tmp_path):
    path = tmp_path / "fixture.sp"
    path.write_text(FIXTURE_RETURN)
    with pytest.raises(ModelError):
        model.ground_return(path, {"l_retrun": "1e-10"})


# Laws

def test_power_law_coefficients_and_their_use():
    base = 2.0
    steps = (1.1, 360 / 300, 60.0, 0.18)
    law = model.law_coefficients(base, base * 1.1 ** 0.5, base * 1.2 ** -1.5, base * math.exp(0.3 * 0.18), steps)
    assert law[0] == "power"
    assert law[1:] == pytest.approx((0.5, -1.5, 0.3))
    assert model.apply_law(base, law, 1.21, 300.0, 300.0, 1.8, 1.8) == pytest.approx(base * 1.1)
    assert model.apply_law(base, law, 1.0, 240.0, 300.0, 1.8, 1.8) == pytest.approx(base * 0.8 ** -1.5)


def test_linear_law_when_a_run_is_not_positive():
    law = model.law_coefficients(0.0, 0.2, -0.6, 0.09, (1.1, 1.2, 60.0, 0.18))
    assert law[0] == "linear"
    assert law[1:] == pytest.approx((2.0, -0.01, 0.5))
    assert model.apply_law(0.0, law, 1.05, 330.0, 300.0, 1.8, 1.8) == pytest.approx(0.1 - 0.3)


def test_law_of_a_parameter_at_its_floor_is_linear():
    law = model.law_coefficients(1e-20, 2e-20, 1e-20, 1e-20, (1.1, 1.2, 60.0, 0.18), floor=1e-15)
    assert law[0] == "linear"
    assert law[1] == pytest.approx(1e-19)


def test_anchored_fit_moves_a_degenerate_pair_together():
    # only a + b is seen, so the anchor decides how the change is shared
    start = {"a": 1.0, "b": 1.0}
    anchor = {"a": 2.0, "b": 1.0}
    fitted, worst = model._fit(start, lambda p: np.array([(p["a"] + p["b"] - 3.3) / 3.3]), anchor)
    assert worst < 1e-3
    assert fitted["a"] == pytest.approx(2.15, abs=1e-2)
    assert fitted["b"] == pytest.approx(1.15, abs=1e-2)


def test_dac_law():
    assert model.dac_ratio(7, 7) == 1
    assert model.dac_ratio(15, 3) == pytest.approx(32 / 20)
    assert model.dac_ratio(0, 7) == pytest.approx(17 / 24)


def _parameters():
    values = {name: 1.0 for name in model.PARAMETERS} | {"ibias_ua": 100.0, "k_stage1": 40.0,
                                                          "k_stage2": 12.0, "k_bias": 3.0}
    laws = {name: ("power", 0.0, 0.0, 0.0) for name in model.PARAMETERS} | {"ibias_ua": ("power", 1.0, 0.0, 0.0)}
    return model.Parameters("tt", 27.0, 1.8, 6, 50.0, values, laws)


def test_supply_current_follows_the_dac():
    parameters = _parameters()
    assert model.supply_current_ma(parameters, 6) == pytest.approx(5.5)
    assert model.supply_current_ma(parameters, 12) == pytest.approx(5.5 * 29 / 23)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model.save_parameters(_parameters(), path)
    loaded = model.load_parameters(path)
    assert loaded.values == _parameters().values
    assert loaded.code == 6


@pytest.mark.parametrize("damage", ["missing", "not json", "no key", "nan", "bad law", "short law"])
def test_missing_or_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "params.json"
    model.save_parameters(_parameters(), path)
    data = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "not json":
        path.write_text("{values: 1")
    else:
        if damage == "no key":
            del data["values"]["w_t"]
        elif damage == "nan":
            data["values"]["g_m"] = float("nan")
        elif damage == "bad law":
            data["laws"]["g_m"] = ["cubic", 1, 2, 3]
        elif damage == "short law":
            data["laws"]["g_m"] = ["power", 1]
        path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        model.load_parameters(path)


# Netlists around the blocks

def test_spice_numbers():
    assert model.spice_number("1.6p") == pytest.approx(1.6e-12)
    assert model.spice_number("14.5n") == pytest.approx(14.5e-9)
    assert model.spice_number("2k") == pytest.approx(2e3)
    assert model.spice_number("10meg") == pytest.approx(1e7)
    assert model.spice_number("18.52") == pytest.approx(18.52)
    with pytest.raises(ModelError):
        model.spice_number("{ls}")


def test_module_network_is_read_in_order(tmp_path):
    path = tmp_path / "match.sp"
    path.write_text("* test network\n.subckt match_network MOD RFIN\nC1 MOD xC1 1.6p\nRC1 xC1 0 0.2\n"
                    "L2 MOD xL2 4.3n\nRL2 xL2 RFIN 1.6\nCWL2 MOD RFIN 0.1p\n.ends match_network\n")
    elements = model.module_elements(path)
    # listed gate outwards: the series inductor first
    assert [(e.placement, e.kind) for e in elements] == [("series", "L"), ("shunt", "C")]
    assert elements[0].value == pytest.approx(4.3e-9)


def test_module_network_without_loss_resistor_fails(tmp_path):
    path = tmp_path / "match.sp"
    path.write_text(".subckt match_network MOD RFIN\nC1 MOD 0 1.6p\n.ends match_network\n")
    with pytest.raises(ModelError):
        model.module_elements(path)


def test_surroundings_of_the_committed_netlists():
    around = model.surroundings()
    assert around.ls == pytest.approx(1.2e-9)
    assert around.coil_r(around.ld) == pytest.approx(2 * math.pi * 2.44e9 * around.ld / 12)
    assert around.mixer_r == pytest.approx(2e3)
    assert len(around.module) >= 2


# Fits

def test_stage2_fit_recovers_a_known_block():
    freq_hz = np.linspace(1.5e9, 3.5e9, 41)
    known = dict(model.STAGE2_START) | {"g_m": 0.012, "g_d": 0.0015, "c_d": 0.25e-12}
    y = model.abcd_to_y(model.stage2(known | {"g_nd2": 0.0}, freq_hz, AROUND, T0)[0])
    fitted, errors = model.fit_stage2(freq_hz, y, AROUND, T0)
    assert errors["stage2"] < 1e-4
    assert fitted["g_m"] == pytest.approx(0.012, rel=1e-3)


def test_stage1_fit_reproduces_a_known_block():
    freq_hz = np.linspace(1.5e9, 3.5e9, 41)
    known = dict(model.STAGE1_INPUT_START) | dict(model.STAGE1_OUTPUT_START) | {"w_t": 1.3e11, "c_rev": 9e-15,
                                                                             "g_nd": 0.0}
    y = model.stage1(known, freq_hz, AROUND, T0)[0]
    fitted, errors = model.fit_stage1(freq_hz, y, AROUND, T0)
    assert max(errors.values()) < 1e-3
    assert fitted["c_rev"] == pytest.approx(9e-15, rel=1e-6)
    assert fitted["r_q"] == pytest.approx(200.0, rel=1e-2)


def test_drain_noise_is_solved_from_the_output_noise():
    p = STAGE2 | {"c_c": 1e-12, "c_o": 5e-12}
    abcd, noise = model.stage2(p | {"g_nd2": 0.02}, F, AROUND, T0)
    measured = model.output_noise(abcd, noise, 50, 50)
    solved = model.drain_noise(lambda g: model.stage2(p | {"g_nd2": g}, F, AROUND, T0), measured, 50, 50)
    assert solved[0] == pytest.approx(0.02)


# Block deck readings

def test_four_port_y_from_four_drives():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    voltages = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    currents = y @ voltages
    drives = []
    for drive in range(4):
        quantities = np.empty((3, 8), dtype=complex)
        quantities[:, 0::2] = voltages[:, :, drive]
        quantities[:, 1::2] = currents[:, :, drive]
        drives.append(quantities)
    assert np.allclose(modelbench.four_port_y(drives), y)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1e9 nan " + "0 " * 23 + "\n2e9 " + "0 " * 24 + "\n", "a b c\n"])
def test_garbled_drive_file_fails(tmp_path, text):
    path = tmp_path / "drive1.txt"
    path.write_text(text)
    with pytest.raises(modelbench.BenchError):
        modelbench.read_drive(path)


def test_missing_drive_file_fails(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_drive(tmp_path / "drive1.txt")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert modelbench.main(["--gates", "m1=lna_cascode:LS"]) == 1
