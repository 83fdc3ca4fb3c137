import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kudlna import fano
from kudlna.fano import Element

ROOT = Path(__file__).parent.parent
FIT_HZ = np.arange(2.0e9, 3.0e9 + 1, 10e6)
OMEGA_0 = 2 * math.pi * fano.center_frequency(*fano.FIT_BAND_HZ)


def series_rlc(freq_hz, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(freq_hz)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


GOOD_GATE = series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12)


def gate_models(resistance, inductance, capacitance, spread=0.15):
    models = {}
    for name, scale in (("tt", 1.0), ("ss_hot", 1 - spread), ("ff_cold", 1 + spread)):
        z = series_rlc(FIT_HZ, resistance * scale, inductance, capacitance)
        models[name] = fano.GateData(name, FIT_HZ, z)
    return models


def write_csv(path, freq_hz, z_ohm, header=fano.CSV_HEADER):
    rows = [header] + [f"{f:.6e},{z.real:.6f},{z.imag:.6f}" for f, z in zip(freq_hz, z_ohm)]
    path.write_text("\n".join(rows) + "\n")
    return path


# Apel's worked examples

def test_input_match_example_of_section_8_4_4():
    # The text calls 3.588 the input band-pass Q, so it is divided by Q_T (eq. 58)
    # before it becomes the lowpass load Q, which is g1.
    q_t = fano.transform_q(8e9, 12e9)
    assert q_t == pytest.approx(2.44949, abs=1e-5)
    match = fano.fano_parameters(3.588 / q_t, 3)
    g = fano.levy_g_values(3, match.a, match.b)

    assert match.a == pytest.approx(0.882, abs=0.002)
    assert match.b == pytest.approx(0.313, abs=0.002)
    assert g[0] == 1.0
    assert g[1:5] == pytest.approx([1.465, 0.890, 1.036, 0.733], abs=0.002)
    assert fano.vswr(fano.bode_limit(3.588, q_t)) == pytest.approx(1.27, abs=0.01)
    assert match.vswr_bode == pytest.approx(1.27, abs=0.01)
    assert match.vswr_max == pytest.approx(1.53, abs=0.01)
    assert match.vswr_min == pytest.approx(1.37, abs=0.01)


def test_lowpass_example_of_section_8_4_1():
    match = fano.fano_parameters(2.0, 3)
    g = fano.levy_g_values(3, match.a, match.b)

    assert match.a == pytest.approx(0.783, abs=0.002)
    assert match.b == pytest.approx(0.358, abs=0.002)
    assert g[1:5] == pytest.approx([2.0, 0.760, 1.351, 0.602], abs=0.002)
    assert fano.bode_limit(2.0) == pytest.approx(0.208, abs=0.001)
    # the text gives the Bode VSWR to two figures only
    assert match.vswr_bode == pytest.approx(1.5, abs=0.03)
    assert match.vswr_max == pytest.approx(1.90, abs=0.01)
    assert match.vswr_min == pytest.approx(1.66, abs=0.01)


@pytest.mark.parametrize("q_bp, s11_db", [(5, -13.8), (6, -11.7), (7, -10.1)])
def test_fano_worst_s11_over_our_band(q_bp, s11_db):
    q_t = fano.transform_q(*fano.FIT_BAND_HZ)
    assert q_t == pytest.approx(3.4641, abs=1e-4)
    match = fano.fano_parameters(q_bp / q_t, 3)
    assert fano.reflection_db(match.rho_max) == pytest.approx(s11_db, abs=0.05)


def test_fano_optimum_is_a_minimum_along_the_load_constraint():
    q_lowpass, n = 1.4, 3
    match = fano.fano_parameters(q_lowpass, n)
    spread = 2 * math.sin(math.pi / (2 * n)) / q_lowpass

    def worst(b):
        a = math.asinh(math.sinh(b) + spread)
        return math.cosh(n * b) / math.cosh(n * a)

    assert worst(match.b) == pytest.approx(match.rho_max, rel=1e-12)
    assert worst(match.b - 0.02) > match.rho_max
    assert worst(match.b + 0.02) > match.rho_max

    # the load forces g1
    g = fano.levy_g_values(n, match.a, match.b)
    assert g[1] == pytest.approx(q_lowpass, rel=1e-12)


def test_offset_and_ripple_give_back_a_and_b():
    match = fano.fano_parameters(1.3, 3)
    k_over_e = math.sqrt(match.offset_squared / match.ripple_squared)
    assert math.asinh(math.sqrt((1 + match.offset_squared) / match.ripple_squared)) / 3 == \
        pytest.approx(match.a, rel=1e-10)
    assert math.asinh(k_over_e) / 3 == pytest.approx(match.b, rel=1e-10)


# Poles, zeros and the synthesised ladder

def test_poles_and_zeros_give_the_fano_response():
    match = fano.fano_parameters(1.4, 3)
    poles, zeros = fano.reflection_poles_zeros(3, match.a, match.b)
    assert np.all(poles.real < 0)
    assert np.all(zeros.real < 0)

    omega = np.array([0.0, 0.3, 0.5, 0.866, 1.0, 1.5, 3.0])
    from_roots = abs(fano.reflection_from_roots(1j * omega, poles, zeros))
    assert from_roots == pytest.approx(fano.fano_reflection(match, omega), rel=1e-10)
    # order 3: T_N is 0 at 0 and 0.866, and +-1 at 0.5 and 1
    assert from_roots[[0, 3]] == pytest.approx([match.rho_min] * 2, rel=1e-4)
    assert from_roots[[2, 4]] == pytest.approx([match.rho_max] * 2, rel=1e-10)


# These three gates reach all four Norton placements: inductive stepping up
# (orders 2 and 3), and both kinds stepping down at order 3.
@pytest.mark.parametrize("gate, order, kind", [
    ((30, 1e-9, 0.45e-12), 3, "inductive"),
    ((20, 0.2e-9, 0.6e-12), 2, "inductive"),
    ((45, 0.5e-9, 0.4e-12), 3, "inductive"),
    ((45, 0.5e-9, 0.4e-12), 3, "capacitive"),
])
def test_lossless_network_follows_the_fano_response(gate, order, kind):
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, *gate))
    synthesis = fano.synthesize(fit, order, kind)
    assert synthesis.turns > 1

    freq_hz = np.linspace(*fano.FIT_BAND_HZ, 301)
    f_0 = fano.center_frequency(*fano.FIT_BAND_HZ)
    omega_lowpass = fano.transform_q(*fano.FIT_BAND_HZ) * (freq_hz / f_0 - f_0 / freq_hz)
    reflection = fano.input_reflection(
        synthesis.elements, fit.impedance(freq_hz), freq_hz, lossy=False
    )
    assert abs(reflection) == pytest.approx(
        fano.fano_reflection(synthesis.fano, omega_lowpass), abs=1e-9
    )
    assert all(element.value > 0 for element in synthesis.elements)


def test_bandpass_elements_resonate_at_the_geometric_centre():
    g = [1.0, 1.4, 0.9, 1.0, 0.75]
    for f_low, f_high in [fano.FIT_BAND_HZ, (1e9, 3e9)]:
        elements, _ = fano.bandpass_ladder(g, 30.0, f_low, f_high)
        geometric = math.sqrt(f_low * f_high)
        for index in range(1, 4):
            inductor, capacitor = (e.value for e in elements if e.prototype == index)
            resonance = 1 / (2 * math.pi * math.sqrt(inductor * capacitor))
            assert resonance == pytest.approx(geometric, rel=1e-12)
            assert abs(resonance / ((f_low + f_high) / 2) - 1) > 0.01


def test_bandpass_source_resistance_follows_the_last_element():
    # after a series element g_{n+1} is a conductance, after a shunt one a resistance
    _, odd = fano.bandpass_ladder([1.0, 1.4, 0.9, 1.0, 0.8], 30.0, *fano.FIT_BAND_HZ)
    _, even = fano.bandpass_ladder([1.0, 1.4, 0.5, 1.6], 30.0, *fano.FIT_BAND_HZ)
    assert odd == pytest.approx(37.5)
    assert even == pytest.approx(48.0)


# Norton transformer

def abcd_series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def abcd_shunt(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


@pytest.mark.parametrize("kind, value", [("L", 4e-9), ("C", 0.7e-12)])
@pytest.mark.parametrize("turns", [0.8, 1.25])
def test_norton_section_equals_transformer_and_part(kind, value, turns):
    outer, series, inner = fano.norton_section(kind, value, turns)

    def impedance(part_value, omega):
        return 1j * omega * part_value if kind == "L" else 1 / (1j * omega * part_value)

    for freq_hz in (1e9, 2.44e9, 7e9):
        omega = 2 * math.pi * freq_hz
        transformer = np.array([[turns, 0], [0, 1 / turns]])
        reference = transformer @ abcd_series(impedance(value, omega))
        pi = (
            abcd_shunt(1 / impedance(outer, omega))
            @ abcd_series(impedance(series, omega))
            @ abcd_shunt(1 / impedance(inner, omega))
        )
        assert pi == pytest.approx(reference, rel=1e-12, abs=1e-15)


def test_norton_beyond_n_max_raises():
    # 0.1 ohm at the gate wants N near 19 where N_max is about 16.5
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 0.1, 0.0, 1 / (OMEGA_0 * 0.1 * 5)))
    with pytest.raises(ValueError, match="exceeds N_max"):
        fano.synthesize(fit, 3, "inductive")


def test_norton_beyond_n_max_raises_stepping_down():
    g = fano.levy_g_values(3, *_fano_ab(1.4, 3))
    elements, r_source = fano.bandpass_ladder(g, 30.0, *fano.FIT_BAND_HZ)
    q_t = fano.transform_q(*fano.FIT_BAND_HZ)
    n_max = 1 + q_t ** 2 * g[2] * g[3]

    # just inside and just outside N_max
    fano.apply_norton(elements, r_source, "capacitive", g, q_t, r_source / (0.99 * n_max) ** 2)
    with pytest.raises(ValueError, match="exceeds N_max"):
        fano.apply_norton(elements, r_source, "capacitive", g, q_t, r_source / (1.01 * n_max) ** 2)


def _fano_ab(q_lowpass, order):
    match = fano.fano_parameters(q_lowpass, order)
    return match.a, match.b


def test_norton_pointing_the_wrong_way_raises():
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    # order 3 wants 40 ohm at the source, so a step up, which needs a series C off chip
    with pytest.raises(ValueError, match="step up.*capacitive Norton"):
        fano.synthesize(fit, 3, "capacitive")
    # order 2 wants 51.7 ohm, so a step down, with no series part outside the shunt resonator
    for kind in fano.NORTON_KINDS:
        with pytest.raises(ValueError, match=f"step down.*{kind} Norton"):
            fano.synthesize(fit, 2, kind)


def test_gate_inductance_leaving_too_little_series_l_raises():
    # The first resonator wants 9.575 nH. With 9.53 nH on chip, 0.045 nH is left
    # to turn, about 0.07 of the shunt L, where N = 1.118 needs 0.118.
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 9.53e-9, 0.45e-12))
    with pytest.raises(ValueError, match="negative"):
        fano.synthesize(fit, 3, "inductive")
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 10e-9, 0.45e-12))
    with pytest.raises(ValueError, match="exceeds the"):
        fano.synthesize(fit, 3, "inductive")


# Loss

@pytest.mark.parametrize("load_ohm", [50.0, 25.0])
def test_loss_of_one_series_inductor(load_ohm):
    inductance = 3e-9
    # by hand: r = 2 pi 2.44 GHz 3 nH / 40 = 1.1498 ohm; the same current runs
    # through r and the load, so the loss is 1 + r / R_load whatever the mismatch
    r = 2 * math.pi * 2.44e9 * inductance / 40
    assert r == pytest.approx(1.1498, abs=1e-4)
    elements = [Element("series", "L", inductance, "test", 1)]
    freq_hz = np.array([2.36e9, 2.44e9, 2.5e9])
    loss = fano.dissipation_loss_db(elements, load_ohm, freq_hz)
    assert loss == pytest.approx([10 * math.log10(1 + r / load_ohm)] * 3, rel=1e-9)
    assert fano.part_loss_ohm("C", 1e-12) == pytest.approx(1 / (2 * math.pi * 2.44e9 * 1e-12 * 200))


def test_loss_of_a_lossless_ladder_is_zero():
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    synthesis = fano.synthesize(fit, 3, "inductive")
    freq_hz = np.linspace(*fano.OPERATING_BAND_HZ, 5)
    loss = fano.dissipation_loss_db(synthesis.elements, fit.impedance(freq_hz), freq_hz)
    # near Q_BP/40 for the series L plus the resonators, well above zero
    assert np.all(loss > 0.8) and np.all(loss < 1.8)


# Gate fit

def test_fit_recovers_a_series_rlc():
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30.0, 1e-9, 0.45e-12))
    assert fit.resistance == pytest.approx(30.0, rel=1e-9)
    assert fit.inductance == pytest.approx(1e-9, rel=1e-6)
    assert fit.capacitance == pytest.approx(0.45e-12, rel=1e-6)
    assert fit.q_bp == pytest.approx(1 / (OMEGA_0 * 30.0 * 0.45e-12), rel=1e-6)
    assert fit.rms_error_ohm < 1e-6


def test_fit_with_a_shunt_c_beside_the_series_rlc():
    resistance, inductance, capacitance, shunt = 30.0, 1e-9, 0.6e-12, 0.15e-12
    omega = 2 * math.pi * FIT_HZ
    z = 1 / (1 / series_rlc(FIT_HZ, resistance, inductance, capacitance) + 1j * omega * shunt)
    fit = fano.fit_gate(FIT_HZ, z)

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


# Rounding

def test_resolved_rounding_rescues_a_network_that_nearest_parts_miss():
    # At Q_BP 4.5 and 51 ohm the shunt resonator's L is 1.04 nH, which rounds to
    # 1.0 nH and detunes it by 2%. Nearest parts leave its C at 4.1 pF and give
    # -8.9 dB at ss_hot, while the C re-solved for 1.0 nH rounds to 4.2 pF.
    capacitance = 1 / (OMEGA_0 * 51.0 * 4.5)
    models = gate_models(51.0, 0.5e-9, capacitance)
    fit = fano.fit_gate(FIT_HZ, models["tt"].z_ohm)
    candidate = fano.evaluate_candidate(fit, models, 3, "capacitive")

    assert candidate.s11_nearest_worst_db > -10.0
    assert candidate.s11_rounded_worst_db <= -10.0
    for element in candidate.rounded:
        if not element.on_chip:
            steps = element.value / fano.GRID[element.kind]
            assert steps == pytest.approx(round(steps), abs=1e-6)

    # no other neighbour set does better, and some do far worse
    elements = candidate.synthesis.elements
    groups = fano.rounding_groups(elements)
    worst = []
    for combination in itertools.product(*(fano._group_choices(elements, g) for g in groups)):
        values = {position: value for choice in combination for position, value in choice.items()}
        worst.append(fano.worst_s11(fano._with_values(elements, values), models)[0])
    assert candidate.s11_rounded_worst_db == pytest.approx(min(worst), abs=1e-12)
    assert max(worst) > -10.0


def test_rounding_keeps_the_pair_resonance_of_untouched_resonators():
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    synthesis = fano.synthesize(fit, 3, "inductive")
    elements = synthesis.elements
    groups = [g for g in fano.rounding_groups(elements) if len(g) == 2]
    assert len(groups) == 2

    # the series resonator on the MOD side keeps the band centre
    pair = next(g for g in groups if elements[g[0]].placement == "series")
    choices = fano._group_choices(elements, pair)
    assert len(choices) == 4
    for choice in choices:
        values = list(choice.values())
        resonance = 1 / (2 * math.pi * math.sqrt(values[0] * values[1]))
        assert resonance == pytest.approx(2.425e9, rel=0.06)


def test_tiny_shunt_c_and_series_l_may_vanish_but_not_the_others():
    elements = (
        Element("series", "C", 0.04e-12, "series C", 3),
        Element("shunt", "C", 0.04e-12, "shunt C", 2),
        Element("series", "L", 0.04e-9, "series L", 1),
        Element("shunt", "L", 0.04e-9, "shunt L", 2),
    )
    nearest = fano.nearest_parts(elements)
    assert [e.value for e in nearest] == pytest.approx([0.1e-12, 0.0, 0.0, 0.1e-9], abs=1e-24)

    # a vanished part is left out of the ABCD and of the netlist
    freq_hz = np.array([2.4e9])
    kept = (nearest[0], nearest[3])
    assert fano.module_abcd(nearest, freq_hz) == pytest.approx(fano.module_abcd(kept, freq_hz))
    assert fano.netlist(nearest) == fano.netlist(kept)


# Picking a worst

def test_worst_gate_model_in_both_orders():
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    elements = fano.synthesize(fit, 3, "inductive").elements
    matched = fano.GateData("a", FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    off = fano.GateData("b", FIT_HZ, series_rlc(FIT_HZ, 60, 1e-9, 0.45e-12))

    for models in ({"a": matched, "b": off}, {"b": off, "a": matched}):
        worst, name, per_model = fano.worst_s11(elements, models)
        assert name == "b"
        assert worst == per_model["b"] > per_model["a"]

    swapped = {
        "a": fano.GateData("a", FIT_HZ, off.z_ohm),
        "b": fano.GateData("b", FIT_HZ, matched.z_ohm),
    }
    assert fano.worst_s11(elements, swapped)[1] == "a"


def fake_candidate(name, s11_db, loss_db):
    return fano.Candidate(name, None, (), s11_db, "tt", s11_db, loss_db, loss_db)


def test_choose_takes_the_least_loss_within_the_goal_in_both_orders():
    low_loss = fake_candidate("low_loss", -12.0, 1.1)
    high_loss = fake_candidate("high_loss", -15.0, 1.4)
    for candidates in ([low_loss, high_loss], [high_loss, low_loss]):
        chosen, rule = fano.choose(candidates)
        assert chosen.name == "low_loss"
        assert "least loss" in rule

    # a lower loss that misses the goal is not taken
    missing = fake_candidate("missing", -10.5, 0.9)
    for candidates in ([missing, high_loss], [high_loss, missing]):
        assert fano.choose(candidates)[0].name == "high_loss"


def test_choose_falls_back_to_the_least_worst_s11_in_both_orders():
    first = fake_candidate("first", -10.2, 1.4)
    second = fake_candidate("second", -9.0, 0.9)
    for candidates in ([first, second], [second, first]):
        chosen, rule = fano.choose(candidates)
        assert chosen.name == "first"
        assert "least rounded worst S11" in rule
    with pytest.raises(ValueError):
        fano.choose([])


# Bad inputs

@pytest.mark.parametrize("call, message", [
    (lambda: fano.bode_limit(0.0), "load Q must be positive"),
    (lambda: fano.bode_limit(-2.0), "load Q must be positive"),
    (lambda: fano.bode_limit(float("nan")), "load Q must be a finite"),
    (lambda: fano.fano_parameters(0.0, 3), "lowpass load Q must be positive"),
    (lambda: fano.fano_parameters(-1.0, 3), "lowpass load Q must be positive"),
    (lambda: fano.fano_parameters(1.4, 0), "order must be an integer"),
    (lambda: fano.fano_parameters(1.4, 2.5), "order must be an integer"),
    (lambda: fano.levy_g_values(0, 0.9, 0.3), "order must be an integer"),
    (lambda: fano.reflection_poles_zeros(-1, 0.9, 0.3), "order must be an integer"),
    (lambda: fano.transform_q(2.8e9, 2.1e9), "f2 = .* must lie above f1"),
    (lambda: fano.transform_q(2.1e9, 2.1e9), "f2 = .* must lie above f1"),
    (lambda: fano.center_frequency(-1.0, 2.1e9), "f1 must be positive"),
    (lambda: fano.fit_gate(FIT_HZ, GOOD_GATE, band=(2.8e9, 2.1e9)), "must lie above f1"),
    (lambda: fano.norton_section("R", 1.0, 0.9), "part kind"),
    (lambda: fano.synthesize(fano.fit_gate(FIT_HZ, GOOD_GATE), 3, "mutual"), "Norton kind"),
])
def test_bad_arguments_raise(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_fit_rejects_a_gate_that_is_not_a_series_rc():
    with pytest.raises(ValueError, match="not positive"):
        fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, -5, 1e-9, 0.45e-12))
    with pytest.raises(ValueError, match="series C"):
        fano.fit_gate(FIT_HZ, 30 + 2j * math.pi * FIT_HZ * 2e-9)


def test_good_csv_reads_back(tmp_path):
    z = series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12)
    model = fano.read_gate_csv(write_csv(tmp_path / "tt.csv", FIT_HZ, z), "tt")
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
        path.write_text(fano.CSV_HEADER + "\n")
    with pytest.raises(ValueError, match=message):
        fano.read_gate_csv(path)


# Netlist

def test_netlist_form_and_values():
    fit = fano.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 18, 1e-9, 0.8e-12))
    models = gate_models(18, 1e-9, 0.8e-12)
    candidate = fano.evaluate_candidate(fit, models, 3, "inductive")
    text = fano.netlist(candidate.rounded)
    lines = text.splitlines()

    assert lines[0] == "* generated by kudlna.fano (make match), do not edit"
    assert lines[1] == ".subckt match_network MOD RFIN"
    assert lines[-1] == ".ends match_network"

    parts = [line.split() for line in lines[2:-1] if not line.startswith("*")]
    assert {fields[0][0] for fields in parts} == {"L", "C", "R"}
    assert all(len(fields) == 4 for fields in parts)
    nodes = {node for fields in parts for node in fields[1:3]}
    assert {"MOD", "RFIN", "0"} <= nodes

    # each part is followed by its loss resistor, and the values read back
    units = {"n": 1e-9, "p": 1e-12}
    module = [e for e in reversed(candidate.rounded) if not e.on_chip]
    reactive = parts[0::2]
    resistors = parts[1::2]
    assert len(reactive) == len(module) == len(resistors)
    for element, part, resistor in zip(module, reactive, resistors):
        assert part[0][0] == element.kind
        assert part[3][-1] in units
        assert float(part[3][:-1]) * units[part[3][-1]] == pytest.approx(element.value, rel=1e-9)
        assert resistor[0] == "R" + part[0]
        assert resistor[1] == part[2]
        loss_ohm = fano.part_loss_ohm(element.kind, element.value)
        assert float(resistor[3]) == pytest.approx(loss_ohm, rel=1e-3)
    assert any(line.startswith("* shunt resonator") for line in lines)


# Command line

def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "kudlna.fano", *args],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )


def gate_files(tmp_path, resistance=18.0, capacitance=0.8e-12):
    files = {}
    for name, scale in (("tt", 1.0), ("ss_hot", 0.85), ("ff_cold", 1.15)):
        z = series_rlc(FIT_HZ, resistance * scale, 1e-9, capacitance)
        files[name] = write_csv(tmp_path / f"{name}.csv", FIT_HZ, z)
    return files


def test_cli_writes_the_chosen_network(tmp_path):
    files = gate_files(tmp_path)
    out = tmp_path / "match.sp"
    args = [f"--gate={name}={path}" for name, path in files.items()] + ["--out", str(out)]
    first = run_cli(*args)
    assert first.returncode == 0, first.stderr

    figures = {}
    for line in first.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    assert figures["order"] == "3"
    assert figures["norton"] == "inductive"
    assert float(figures["q_bp"]) == pytest.approx(1 / (OMEGA_0 * 18 * 0.8e-12), abs=0.001)
    assert float(figures["s11_rounded_worst_db"]) <= -11
    assert 0.5 < float(figures["loss_db"]) < 2.0
    assert "n2_capacitive: skipped" in first.stdout
    assert "chosen: n3_inductive, by least loss" in first.stdout
    assert out.read_text().startswith(fano.NETLIST_FIRST_LINE + "\n")

    # same inputs, same bytes
    written = out.read_text()
    second = run_cli(*args)
    assert second.stdout == first.stdout
    assert out.read_text() == written


def test_cli_missing_gate_model_fails(tmp_path):
    files = gate_files(tmp_path)
    result = run_cli(f"--gate=tt={files['tt']}", f"--gate=ss_hot={files['ss_hot']}")
    assert result.returncode != 0
    assert "missing --gate for ff_cold" in result.stderr


def test_cli_garbled_gate_file_fails(tmp_path):
    files = gate_files(tmp_path)
    files["ss_hot"].write_text("freq_hz,re_ohm,im_ohm\n2.0e9,abc,1\n")
    out = tmp_path / "match.sp"
    args = [f"--gate={name}={path}" for name, path in files.items()] + ["--out", str(out)]
    result = run_cli(*args)
    assert result.returncode != 0
    assert "garbled number" in result.stderr
    assert not out.exists()


def test_cli_takes_a_network_without_norton_only_when_no_norton_fits(tmp_path):
    # at 30 ohm the Norton's shunt inductor would be some 80 nH
    files = gate_files(tmp_path, resistance=30.0, capacitance=0.45e-12)
    out = tmp_path / "match.sp"
    result = run_cli(*[f"--gate={name}={path}" for name, path in files.items()], "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "n3_inductive: skipped, the Norton shunt inductor" in result.stdout
    assert "since no Norton fits 0402 parts" in result.stdout
    assert "norton = none" in result.stdout
    assert "no Norton" in out.read_text().splitlines()[1]


def test_parts_beyond_the_0402_range_are_refused():
    small = Element("series", "L", 27e-9, "series inductor", 1)
    large = Element("series", "L", 27.1e-9, "series inductor", 1)
    fano.check_part_range([small])
    with pytest.raises(ValueError, match="beyond the 0402 range"):
        fano.check_part_range([large])
    with pytest.raises(ValueError, match="beyond the 0402 range"):
        fano.check_part_range([Element("shunt", "C", 101e-12, "shunt capacitor", 2)])


def test_cli_fails_when_every_candidate_is_skipped(tmp_path):
    files = {}
    for name in fano.GATE_MODELS:
        # 2 kohm at Q 5 asks for some 650 nH in series, beyond any 0402 part
        z = series_rlc(FIT_HZ, 2000, 0.0, 1 / (OMEGA_0 * 2000 * 5))
        files[name] = write_csv(tmp_path / f"{name}.csv", FIT_HZ, z)
    result = run_cli(*[f"--gate={name}={path}" for name, path in files.items()])
    assert result.returncode != 0
    assert "no candidate network" in result.stderr
