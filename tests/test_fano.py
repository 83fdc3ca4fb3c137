import math

import numpy as np
import pytest

from kudlna import fano
from kudlna.gate import fit_gate
from kudlna.match import input_reflection

FIT_HZ = np.arange(2.0e9, 3.0e9 + 1, 10e6)
OMEGA_0 = 2 * math.pi * fano.center_frequency(*fano.FIT_BAND_HZ)


def series_rlc(freq_hz, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(freq_hz)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


GOOD_GATE = series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12)


def abcd_series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def abcd_shunt(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def _fano_ab(q_lowpass, order):
    match = fano.fano_parameters(q_lowpass, order)
    return match.a, match.b


def ladder_input_impedance(elements, load_ohm, freq_hz):
    """Ideal elements, gate outwards, terminated in the gate's R; seen from the source."""
    omega = 2 * math.pi * freq_hz
    chain = np.eye(2, dtype=complex)
    for element in reversed(elements):
        impedance = (1j * omega * element.value if element.kind == "L"
                     else 1 / (1j * omega * element.value))
        step = abcd_series(impedance) if element.placement == "series" else abcd_shunt(1 / impedance)
        chain = chain @ step
    (a, b), (c, d) = chain
    return (a * load_ohm + b) / (c * load_ohm + d)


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
    fit = fit_gate(FIT_HZ, series_rlc(FIT_HZ, *gate))
    synthesis = fano.synthesize(fit, order, kind)
    assert synthesis.turns > 1

    freq_hz = np.linspace(*fano.FIT_BAND_HZ, 301)
    f_0 = fano.center_frequency(*fano.FIT_BAND_HZ)
    omega_lowpass = fano.transform_q(*fano.FIT_BAND_HZ) * (freq_hz / f_0 - f_0 / freq_hz)
    reflection = input_reflection(
        synthesis.elements, fit.impedance(freq_hz), freq_hz, ideal=True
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



# Gates (R, L, C), orders, kinds and module C that reach both kinds in both
# directions: order 3 wants about 40 ohm at the source here (a step up), and the
# 45 ohm gate about 59 ohm (a step down).
@pytest.mark.parametrize("gate, order, kind, module_c", [
    ((30, 1e-9, 0.45e-12), 3, "inductive", None),
    ((30, 0.2e-9, 0.6e-12), 3, "capacitive", 7e-12),
    ((39.6, -0.05e-9, 0.625e-12), 3, "capacitive", 10e-12),
    ((45, 0.5e-9, 0.4e-12), 3, "inductive", None),
    ((45, 0.5e-9, 0.4e-12), 3, "capacitive", None),
])
def test_norton_scales_the_input_impedance_by_the_ratio(gate, order, kind, module_c):
    fit = fit_gate(FIT_HZ, series_rlc(FIT_HZ, *gate))
    plain = fano.synthesize(fit, order, fano.NO_NORTON, module_c=module_c)
    turned = fano.synthesize(fit, order, kind, module_c=module_c)
    ratio = fano.SOURCE_OHM / plain.r_source
    assert abs(ratio - 1) > 0.05
    assert turned.turns == pytest.approx(math.sqrt(max(ratio, 1 / ratio)), rel=1e-12)
    assert any(e.label.startswith("Norton") for e in turned.elements)

    for freq_hz in (1.5e9, 2.1e9, 2.44e9, 2.8e9, 4e9):
        before = ladder_input_impedance(plain.elements, fit.resistance, freq_hz)
        after = ladder_input_impedance(turned.elements, fit.resistance, freq_hz)
        assert after == pytest.approx(ratio * before, rel=1e-9)


def test_capacitive_norton_on_the_module_c_matches_a_hand_value():
    # A 7 pF module C turned for a 40 ohm source (ratio 1.25, N = 1.118) becomes
    # 7 / 1.25 / (1/1.118) = 6.26 pF in series and 5.6 (1 - 0.894) / 0.8 = 0.74 pF
    # across, the values of a step up done by hand.
    elements = [
        fano.Element("series", "C", 0.6e-12, "gate", 1, on_chip=True),
        fano.Element("series", "C", 7e-12, "series capacitor to the gate", 1),
        fano.Element("shunt", "L", 1e-9, "shunt resonator", 2),
        fano.Element("shunt", "C", 4.3e-12, "shunt resonator", 2),
    ]
    g = [1.0, 0.9, 1.2, 1.0, 0.8]
    new, turns, n_max = fano.apply_norton(elements, 40.0, "capacitive", g, 3.4641)
    assert turns == pytest.approx(math.sqrt(1.25))
    assert n_max == pytest.approx(1 + 3.4641 ** 2 * 0.9 * 1.2)
    values = {e.label: e.value for e in new}
    assert values["Norton series capacitor"] == pytest.approx(6.261e-12, rel=1e-3)
    assert values["Norton shunt capacitor"] == pytest.approx(0.7395e-12, rel=1e-3)


def test_norton_beyond_n_max_raises():
    # 0.1 ohm at the gate wants N near 19 where N_max is about 16.5
    fit = fit_gate(FIT_HZ, series_rlc(FIT_HZ, 0.1, 0.0, 1 / (OMEGA_0 * 0.1 * 5)))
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


def test_norton_pointing_the_wrong_way_raises():
    fit = fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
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
    fit = fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 9.53e-9, 0.45e-12))
    with pytest.raises(ValueError, match="negative"):
        fano.synthesize(fit, 3, "inductive")
    fit = fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 10e-9, 0.45e-12))
    with pytest.raises(ValueError, match="exceeds the"):
        fano.synthesize(fit, 3, "inductive")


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
    (lambda: fit_gate(FIT_HZ, GOOD_GATE, band=(2.8e9, 2.1e9)), "must lie above f1"),
    (lambda: fano.norton_section("R", 1.0, 0.9), "part kind"),
    (lambda: fano.synthesize(fit_gate(FIT_HZ, GOOD_GATE), 3, "mutual"), "Norton kind"),
])
def test_bad_arguments_raise(call, message):
    with pytest.raises(ValueError, match=message):
        call()
