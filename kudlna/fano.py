"""Fano-Chebyshev band-pass match: Bode's limit, Fano's parameters, Levy's g values, Norton."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

FIT_BAND_HZ = (2.1e9, 2.8e9)
SOURCE_OHM = 50.0
NORTON_KINDS = ("capacitive", "inductive")
NO_NORTON = "none"
PART_KIND = {"capacitive": "C", "inductive": "L"}
PART_NAME = {"C": "capacitor", "L": "inductor"}
ARTICLE = {"capacitive": "a", "inductive": "an"}



# Checks on arguments

def _check_positive(name, value):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:g}")


def _check_order(order):
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"order must be an integer of at least 1, got {order!r}")


def _check_band(f_low, f_high):
    _check_positive("lower band edge f1", f_low)
    _check_positive("upper band edge f2", f_high)
    if f_high <= f_low:
        raise ValueError(f"upper band edge f2 = {f_high:g} Hz must lie above f1 = {f_low:g} Hz")


def center_frequency(f_low, f_high):
    _check_band(f_low, f_high)
    return math.sqrt(f_low * f_high)


def transform_q(f_low, f_high):
    # Apel, "GaAs FET Amplifier and MMIC Design Techniques", section 8.4.2.1, eq. 33
    return center_frequency(f_low, f_high) / (f_high - f_low)


def vswr(rho):
    return (1 + rho) / (1 - rho)


def reflection_db(rho):
    return 20 * math.log10(rho)


# Bode limit

def bode_limit(q_load, q_transform=1.0):
    """Best flat in-band reflection for a load of Q q_load.

    A band-pass load Q is divided by the transform Q first (Apel, section 8.4.4,
    eq. 58); with q_transform = 1 the load Q is taken as a lowpass one.
    """
    _check_positive("load Q", q_load)
    _check_positive("transform Q", q_transform)

    # Apel, section 8.3, eq. 14
    return math.exp(-math.pi * q_transform / q_load)


# Fano's parameters

@dataclass(frozen=True)
class FanoMatch:
    order: int
    q_lowpass: float
    a: float
    b: float
    offset_squared: float
    ripple_squared: float
    rho_max: float
    rho_min: float
    rho_bode: float

    @property
    def vswr_max(self):
        return vswr(self.rho_max)

    @property
    def vswr_min(self):
        return vswr(self.rho_min)

    @property
    def vswr_bode(self):
        return vswr(self.rho_bode)


def fano_parameters(q_lowpass, order):
    """Fano's a and b with the least worst in-band reflection for a lowpass load Q.

    The load fixes g1 = q_lowpass, which ties a to b through eq. 24; along that
    line we find the b where the maximum reflection cosh(nb)/cosh(na) of eq. 31
    stops falling.
    """
    _check_positive("lowpass load Q", q_lowpass)
    _check_order(order)
    n = int(order)

    # sinh a - sinh b, Apel, section 8.4.1, eq. 24
    spread = 2 * math.sin(math.pi / (2 * n)) / q_lowpass

    def a_of(b):
        return math.asinh(math.sinh(b) + spread)

    # d/db of ln(cosh(nb) / cosh(na)), divided by n
    def slope(b):
        a = a_of(b)
        return math.tanh(n * b) - math.tanh(n * a) * math.cosh(b) / math.cosh(a)

    upper = 0.5
    while slope(upper) <= 0:
        upper *= 2
        if upper > 50:
            raise ValueError(f"no Fano optimum found for lowpass Q {q_lowpass:g}, order {n}")
    b = brentq(slope, 0.0, upper, xtol=1e-14, rtol=1e-14)
    a = a_of(b)

    # Apel, section 8.4.1, eqs. 20-21 solved for K^2 and epsilon^2
    ripple_squared = 1 / (math.sinh(n * a) ** 2 - math.sinh(n * b) ** 2)
    offset_squared = ripple_squared * math.sinh(n * b) ** 2

    # eqs. 30-31
    return FanoMatch(
        order=n,
        q_lowpass=float(q_lowpass),
        a=a,
        b=b,
        offset_squared=offset_squared,
        ripple_squared=ripple_squared,
        rho_max=math.cosh(n * b) / math.cosh(n * a),
        rho_min=math.sinh(n * b) / math.sinh(n * a),
        rho_bode=bode_limit(q_lowpass),
    )


def fano_reflection(match, omega_lowpass):
    """|rho| of the Fano response at lowpass frequency omega (Apel, section 8.4.1, eq. 29)."""
    n = match.order
    omega = np.asarray(omega_lowpass, dtype=float)
    chebyshev = np.where(
        abs(omega) <= 1,
        np.cos(n * np.arccos(np.clip(omega, -1, 1))),
        np.cosh(n * np.arccosh(np.maximum(abs(omega), 1))) * np.sign(omega) ** n,
    )
    numerator = math.sinh(n * match.b) ** 2 + chebyshev ** 2
    denominator = math.sinh(n * match.a) ** 2 + chebyshev ** 2
    return np.sqrt(numerator / denominator)


# Reflection poles and zeros, Levy's g values

def reflection_poles_zeros(order, a, b):
    """Left half-plane poles and zeros of the lowpass reflection.

    Apel, section 8.4.1, eqs. 18-19.
    """
    _check_order(order)
    n = int(order)
    angles = math.pi * (2 * np.arange(1, n + 1) - 1) / (2 * n)
    poles = -np.sin(angles) * math.sinh(a) + 1j * np.cos(angles) * math.cosh(a)
    zeros = -np.sin(angles) * math.sinh(b) + 1j * np.cos(angles) * math.cosh(b)
    return poles, zeros


def reflection_from_roots(s, poles, zeros):
    s = np.asarray(s, dtype=complex)[..., None]
    return np.prod(s - zeros, axis=-1) / np.prod(s - poles, axis=-1)


def levy_g_values(order, a, b):
    """g0 .. g_{n+1} of the lowpass prototype (Apel, section 8.4.1, eqs. 23-26)."""
    _check_order(order)
    n = int(order)
    if not math.sinh(a) > math.sinh(b):
        raise ValueError(f"Fano's a = {a:g} must exceed b = {b:g}")
    sinh_a, sinh_b = math.sinh(a), math.sinh(b)

    g = [1.0, 2 * math.sin(math.pi / (2 * n)) / (sinh_a - sinh_b)]
    for i in range(1, n):
        product = (
            4 * math.sin(math.pi * (2 * i - 1) / (2 * n))
            * math.sin(math.pi * (2 * i + 1) / (2 * n))
            / (sinh_a ** 2 + sinh_b ** 2 + math.sin(math.pi * i / n) ** 2
               - 2 * sinh_a * sinh_b * math.cos(math.pi * i / n))
        )
        g.append(product / g[-1])
    g.append(2 * math.sin(math.pi / (2 * n)) / (sinh_a + sinh_b) / g[-1])
    return np.array(g)


# Band-pass ladder

@dataclass(frozen=True)
class Element:
    placement: str
    kind: str
    value: float
    label: str
    prototype: int
    on_chip: bool = False


def bandpass_ladder(g, r_load, f_low, f_high):
    """Band-pass elements from the gate outwards, and the source resistance they want.

    g1 is the gate's own series resonator, so odd elements are series LC and even
    ones shunt LC (Apel, section 8.4.2.1, eqs. 32-33), each resonant at the
    geometric centre of the band.
    """
    _check_positive("load resistance", r_load)
    q_t = transform_q(f_low, f_high)
    omega_0 = 2 * math.pi * center_frequency(f_low, f_high)
    g = np.asarray(g, dtype=float)
    order = len(g) - 2
    if order < 1 or not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise ValueError(f"g values must be finite, positive and at least g0..g2, got {g}")

    elements = []
    for index in range(1, order + 1):
        if index % 2:
            placement, label = "series", "series resonator"
            inductance = q_t * g[index] * r_load / omega_0
            capacitance = 1 / (q_t * omega_0 * g[index] * r_load)
        else:
            placement, label = "shunt", "shunt resonator"
            inductance = r_load / (q_t * omega_0 * g[index])
            capacitance = q_t * g[index] / (omega_0 * r_load)
        elements.append(Element(placement, "L", inductance, label, index))
        elements.append(Element(placement, "C", capacitance, label, index))

    # g_{n+1} is a conductance after a series element and a resistance after a shunt one
    r_source = r_load / g[-1] if order % 2 else r_load * g[-1]
    return elements, r_source


def series_capacitance(first, second=None):
    """Two capacitors in series; a missing second one leaves the first."""
    return first if second is None else 1 / (1 / first + 1 / second)


def absorb_gate(elements, gate, module_c=None):
    """Put the gate's C and L, and the module's share of its C, in place of the first resonator's parts."""
    first = [element for element in elements if element.prototype == 1]
    capacitor = next(element for element in first if element.kind == "C")
    inductor = next(element for element in first if element.kind == "L")
    total_c = series_capacitance(gate.capacitance, module_c)
    if not math.isclose(capacitor.value, total_c, rel_tol=1e-6):
        raise ValueError(
            f"first resonator C {capacitor.value * 1e12:.4g} pF is not the gate's "
            f"{total_c * 1e12:.4g} pF (g1 does not match the gate Q)"
        )
    remaining = inductor.value - gate.inductance
    if remaining <= 0:
        raise ValueError(
            f"the gate's own series L of {gate.inductance * 1e9:.4g} nH exceeds the "
            f"{inductor.value * 1e9:.4g} nH that the first resonator needs"
        )

    gate_parts = [
        Element("series", "C", gate.capacitance, "gate", 1, on_chip=True),
        Element("series", "L", gate.inductance, "gate", 1, on_chip=True),
    ]
    if module_c is not None:
        gate_parts.append(Element("series", "C", module_c, "series capacitor to the gate", 1))
    gate_parts.append(Element("series", "L", remaining, "series inductor to the gate", 1))
    return gate_parts + [element for element in elements if element.prototype != 1]


# Norton transformer

def norton_section(kind, value, turns):
    """Pi equivalent of an ideal transformer followed by one series part.

    turns is the transformer's voltage ratio, outer side over inner side, so the
    outer side sees turns**2 times the inner impedance. Returns the outer shunt,
    series and inner shunt values of the same kind; one shunt comes out negative
    and must be absorbed by a real part beside it.
    """
    if kind not in ("L", "C"):
        raise ValueError(f"part kind must be 'L' or 'C', got {kind!r}")
    _check_positive("part value", value)
    _check_positive("turns ratio", turns)
    n = turns
    if n == 1:
        raise ValueError("a Norton section with turns ratio 1 has no shunt parts")
    if kind == "C":
        return value * (1 - n) / n ** 2, value / n, value * (n - 1) / n
    return value * n ** 2 / (1 - n), value * n, value * n / (n - 1)


def element_runs(elements):
    runs = []
    for position, element in enumerate(elements):
        if runs and elements[runs[-1][-1]].placement == element.placement:
            runs[-1].append(position)
        else:
            runs.append([position])
    return runs


def _scaled(element, ratio):
    value = element.value * ratio if element.kind == "L" else element.value / ratio
    return replace(element, value=value)


def _parallel(kind, first, second):
    if kind == "C":
        return first + second
    inverse = 1 / first + 1 / second
    return 1 / inverse if inverse > 0 else -math.inf


def apply_norton(elements, r_source, kind, g, q_t, target_ohm=SOURCE_OHM):
    """Bring the source level from r_source to target_ohm with one Norton section.

    The section turns a series part of the chosen kind and pushes a negative
    shunt part of the same kind into the shunt resonator beside it. That shunt
    side ends up at the higher level, so the direction of the step fixes where
    the section can go. Returns the new elements (gate outwards), N and N_max
    (None where no section is placed).
    """
    if kind == NO_NORTON:
        return list(elements), 1.0, None
    if kind not in NORTON_KINDS:
        raise ValueError(f"Norton kind must be one of {NORTON_KINDS}, got {kind!r}")
    _check_positive("source resistance", r_source)
    part_kind = PART_KIND[kind]
    ratio = target_ohm / r_source
    if math.isclose(ratio, 1, rel_tol=1e-9):
        return list(elements), 1.0, None
    runs = element_runs(elements)

    def holds_part(run):
        return any(
            elements[position].kind == part_kind and not elements[position].on_chip
            for position in run
        )

    # step down towards the source: series part outside a shunt resonator
    if ratio < 1:
        choices = [
            index for index in range(1, len(runs))
            if elements[runs[index][0]].placement == "series"
            and elements[runs[index - 1][0]].placement == "shunt"
            and holds_part(runs[index])
        ]
        if not choices:
            raise ValueError(
                f"the source wants {r_source:.4g} ohm, above {target_ohm:g} ohm, so the "
                f"Norton must step down towards the source; {ARTICLE[kind]} {kind} Norton "
                f"needs a series {part_kind} on the source side of a shunt resonator and "
                f"order {len(g) - 2} has none"
            )
        series_index = choices[-1]
        shunt_index = series_index - 1
    # step up towards the source: series part inside a shunt resonator
    else:
        choices = [
            index for index in range(len(runs) - 1)
            if elements[runs[index][0]].placement == "series"
            and elements[runs[index + 1][0]].placement == "shunt"
            and holds_part(runs[index])
        ]
        if not choices:
            raise ValueError(
                f"the source wants {r_source:.4g} ohm, below {target_ohm:g} ohm, so the "
                f"Norton must step up towards the source; {ARTICLE[kind]} {kind} Norton "
                f"needs a series {part_kind} on the gate side of a shunt resonator and "
                f"order {len(g) - 2} has none off chip"
            )
        series_index = choices[0]
        shunt_index = series_index + 1

    series_run = [elements[position] for position in runs[series_index]]
    shunt_run = [elements[position] for position in runs[shunt_index]]
    turned = next(e for e in series_run if e.kind == part_kind and not e.on_chip)
    others = [e for e in series_run if e is not turned]
    absorber = next(e for e in shunt_run if e.kind == part_kind)

    # Apel, section 8.4.2.1, eq. 36
    n_max = 1 + q_t ** 2 * g[turned.prototype] * g[absorber.prototype]
    turns = math.sqrt(max(ratio, 1 / ratio))
    if turns > n_max:
        raise ValueError(
            f"Norton turns ratio N = {turns:.4g} exceeds N_max = {n_max:.4g} "
            f"(1 + Q_T^2 g{min(turned.prototype, absorber.prototype)} "
            f"g{max(turned.prototype, absorber.prototype)})"
        )

    if ratio < 1:
        before = [elements[p] for run in runs[:shunt_index] for p in run]
        after = [_scaled(elements[p], ratio) for run in runs[series_index + 1:] for p in run]
        outer_shunt, series_value, inner_shunt = norton_section(part_kind, turned.value, 1 / turns)
        absorbed_value = _parallel(part_kind, absorber.value, inner_shunt)
        shunt_new = [replace(e, value=absorbed_value) if e is absorber else e for e in shunt_run]
        others_new = [
            replace(_scaled(e, ratio), label=f"series {PART_NAME[e.kind]}") for e in others
        ]
        new = (
            before + shunt_new
            + [replace(turned, value=series_value, label=f"Norton series {PART_NAME[part_kind]}")]
            + [Element("shunt", part_kind, outer_shunt, f"Norton shunt {PART_NAME[part_kind]}",
                       turned.prototype)]
            + others_new + after
        )
    else:
        before = [elements[p] for run in runs[:series_index] for p in run]
        after = [_scaled(elements[p], ratio) for run in runs[shunt_index + 1:] for p in run]
        outer_shunt, series_value, inner_shunt = norton_section(
            part_kind, _scaled(turned, ratio).value, 1 / turns
        )
        absorbed_value = _parallel(part_kind, _scaled(absorber, ratio).value, inner_shunt)
        shunt_new = [
            replace(e, value=absorbed_value) if e is absorber else _scaled(e, ratio)
            for e in shunt_run
        ]
        new = (
            before + others
            + [Element("shunt", part_kind, outer_shunt, f"Norton shunt {PART_NAME[part_kind]}",
                       turned.prototype)]
            + [replace(turned, value=series_value, label=f"Norton series {PART_NAME[part_kind]}")]
            + shunt_new + after
        )

    # the gate's own L leaves less series L to turn than eq. 36 counts
    if not absorbed_value > 0:
        raise ValueError(
            f"Norton turns ratio N = {turns:.4g} leaves the shunt resonator's {part_kind} "
            f"negative; the off-chip series {part_kind} of "
            f"{format_value(part_kind, turned.value)} allows less than N_max = {n_max:.4g}"
        )
    return new, turns, n_max


def format_value(kind, value):
    if kind == "L":
        return f"{value * 1e9:.4g}n"
    return f"{value * 1e12:.4g}p"


# Synthesis

@dataclass(frozen=True)
class Synthesis:
    order: int
    norton: str
    gate: object
    module_c: float
    q_bp: float
    fano: FanoMatch
    g: np.ndarray
    r_source: float
    turns: float
    n_max: float
    elements: tuple


def synthesize(gate, order, norton, band=FIT_BAND_HZ, source_ohm=SOURCE_OHM, module_c=None):
    """Network from the source to the gate's fitted series RLC.

    module_c is an off-chip share of the gate's series C; it adds to the gate's
    Q and gives a capacitive Norton a series C to turn on the gate side.
    """
    _check_order(order)
    if module_c is not None:
        _check_positive("module series C", module_c)
    q_t = transform_q(*band)
    omega_0 = 2 * math.pi * center_frequency(*band)
    q_bp = 1 / (omega_0 * gate.resistance * series_capacitance(gate.capacitance, module_c))

    # the series RC gate is the lowpass series L g1 = Q_BP / Q_T
    fano = fano_parameters(q_bp / q_t, order)
    g = levy_g_values(order, fano.a, fano.b)
    elements, r_source = bandpass_ladder(g, gate.resistance, *band)
    elements = absorb_gate(elements, gate, module_c)
    elements, turns, n_max = apply_norton(elements, r_source, norton, g, q_t, source_ohm)
    return Synthesis(int(order), norton, gate, module_c, q_bp, fano, g, r_source, turns, n_max,
                     tuple(elements))
