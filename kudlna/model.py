"""kudlna's small-signal model: S21, S11 and noise figure from block parameters."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kudlna import fano, match

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
T0 = 290.0
PORT_OHM = 50.0
REPORT_HZ = 2.44e9

# coils of the first stage, Q 12 at 2.44 GHz
COIL_Q = 12.0
COIL_Q_HZ = 2.44e9

# DAC: IBIAS = IREF (N0 + code) / NR
DAC_BASE_UNITS = 17
DAC_REFERENCE_UNITS = 24

STAGE1_INPUT = ("g_pad", "g_pad2", "c_pad", "c_blk", "c_g1", "r_gate", "c_gs", "w_t", "c_sb", "tau")
STAGE1_OUTPUT = ("c_load", "c_q", "r_q", "g_out")
STAGE1 = STAGE1_INPUT + ("c_rev",) + STAGE1_OUTPUT + ("g_nd",)
STAGE2_Y = ("c_c", "c_g", "g_f", "c_gd", "g_m", "g_d", "c_d", "c_o", "r_o")
STAGE2 = STAGE2_Y + ("g_nd2",)
SUPPLY = ("c_dd", "r_dd", "c_x")
BIAS = ("ibias_ua", "k_stage1", "k_stage2", "k_bias")
PARAMETERS = STAGE1 + STAGE2 + SUPPLY + BIAS


class ModelError(ValueError):
    pass


# Two-ports: ABCD matrices with the noise correlation matrix of their input
# sources (series u, shunt i), single-sided, so a resistor R gives 4 k T R

def _omega(freq_hz):
    return 2 * math.pi * np.atleast_1d(np.asarray(freq_hz, dtype=float))


def _stack(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(*(np.asarray(x, dtype=complex) for x in (a, b, c, d)))
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def series(z, temp_k=None):
    """A series impedance; with temp_k, its real part is thermal noise."""
    z = np.asarray(z, dtype=complex)
    abcd = _stack(np.ones_like(z), z, np.zeros_like(z), np.ones_like(z))
    noise = np.zeros_like(abcd)
    if temp_k is not None:
        noise[..., 0, 0] = 4 * BOLTZMANN * temp_k * z.real
    return abcd, noise


def shunt(y, temp_k=None):
    y = np.asarray(y, dtype=complex)
    abcd = _stack(np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))
    noise = np.zeros_like(abcd)
    if temp_k is not None:
        noise[..., 1, 1] = 4 * BOLTZMANN * temp_k * y.real
    return abcd, noise


def cascade(*stages):
    """Chain of (abcd, noise) pairs: C = C1 + A1 C2 A1^H."""
    abcd, noise = stages[0]
    for next_abcd, next_noise in stages[1:]:
        noise = noise + abcd @ next_noise @ np.conj(np.swapaxes(abcd, -1, -2))
        abcd = abcd @ next_abcd
    return abcd, noise


def y_to_abcd(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    det = y11 * y22 - y12 * y21
    return _stack(-y22 / y21, -1 / y21, -det / y21, -y11 / y21)


def abcd_to_y(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    det = a * d - b * c
    return _stack(d / b, -det / b, -1 / b, a / b)


def from_y(y, noise_y):
    """(abcd, noise) of a two-port given as Y with short-circuit noise currents."""
    abcd = y_to_abcd(y)
    transform = _stack(np.zeros_like(abcd[..., 0, 0]), abcd[..., 0, 1],
                       np.ones_like(abcd[..., 0, 0]), abcd[..., 1, 1])
    return abcd, transform @ noise_y @ np.conj(np.swapaxes(transform, -1, -2))


def s_parameters(abcd, z0=PORT_OHM):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    return (a + b / z0 - c * z0 - d) / denominator, 2 / denominator


def noise_figure_db(noise, z_source=PORT_OHM):
    """Noise figure of a two-port's input sources against a source at 290 K."""
    u2, ui, ii = noise[..., 0, 0], noise[..., 0, 1], noise[..., 1, 1]
    excess = u2.real + 2 * (ui * np.conj(z_source)).real + ii.real * abs(z_source) ** 2
    return 10 * np.log10(1 + excess / (4 * BOLTZMANN * T0 * np.real(z_source)))


def output_noise(abcd, noise, z_source, z_load):
    """Output voltage noise density (V^2/Hz) of a two-port between two noiseless terminations."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    gain = z_load / (a * z_load + b + z_source * (c * z_load + d))
    u2, ui, ii = noise[..., 0, 0], noise[..., 0, 1], noise[..., 1, 1]
    source = u2.real + 2 * (ui * np.conj(z_source)).real + ii.real * abs(z_source) ** 2
    return abs(gain) ** 2 * source


def _outer(vector):
    return vector[..., :, None] * np.conj(vector[..., None, :])


# Circuit around the blocks

@dataclass(frozen=True)
class Surroundings:
    """Parts that the model takes from the netlists rather than from the blocks."""
    ls: float
    ld: float
    wires: dict
    bond_l: float
    bond_r: float
    feed_l: float
    feed_r: float
    mixer_c: float
    mixer_r: float
    module: tuple
    return_l: float = 0.0
    return_r: float = 0.0
    rf_return_ratio: float = 4.0

    def coil_r(self, inductance):
        return 2 * math.pi * COIL_Q_HZ * inductance / COIL_Q

    def z_return(self, freq_hz):
        return self.return_r + 1j * _omega(freq_hz) * self.return_l

    def z_rf_return(self, freq_hz):
        return self.rf_return_ratio * self.z_return(freq_hz)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match_ = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match_:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match_[1]) * SUFFIX.get(match_[2], 1.0)


def _subckt_lines(path, name):
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text)
    if not found:
        raise ModelError(f"{path}: no subcircuit {name}")
    return [line.split() for line in found[0].split("\n")[1:-1] if line.strip() and line[0] not in "*+."]


def _values(path, name, wanted):
    values = {}
    for fields in _subckt_lines(path, name):
        if fields[0].lower() in wanted:
            values[fields[0].lower()] = spice_number(fields[3])
    missing = [item for item in wanted if item not in values]
    if missing:
        raise ModelError(f"{path}: {name} has no {', '.join(missing)}")
    return values


def module_elements(path):
    """The module network as fano.Element values, listed gate outwards as kudlna.match wants."""
    lines = _subckt_lines(path, "match_network")
    far_of = {fields[0]: fields[2] for fields in lines if fields[0].upper().startswith("R")}
    elements = []
    for fields in lines:
        kind = fields[0][0].upper()
        if kind not in "LC" or fields[0].upper().startswith("CW"):
            continue
        far = far_of.get("R" + fields[0])
        if far is None:
            raise ModelError(f"{path}: part {fields[0]} has no loss resistor")
        placement = "shunt" if far == "0" else "series"
        elements.append(fano.Element(placement, kind, spice_number(fields[3]), "module", 0))
    if not elements:
        raise ModelError(f"{path}: no module parts")
    return tuple(reversed(elements))


RETURN_PARAMETERS = ("l_return", "r_return")


def ground_return(path, overrides=None):
    """The package's ground return (L, R) from the fixture's .param defaults, with overrides by name,
    and the ratio of VSSRF's own downbond to it."""
    text = Path(path).read_text()
    values = {}
    for name in RETURN_PARAMETERS:
        found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", text)
        if not found:
            raise ModelError(f"{path}: no .param {name}")
        values[name] = spice_number(found[-1])
    for name, value in (overrides or {}).items():
        if name not in RETURN_PARAMETERS:
            raise ModelError(f"unknown return parameter {name}")
        values[name] = spice_number(str(value))
    ratios = {}
    for fields in _subckt_lines(path, "rf_ground_return"):
        for name in RETURN_PARAMETERS:
            found = re.fullmatch(rf"\{{(?:max\()?([0-9.]+)\*{name}(?:,\s*\S+\))?\}}", " ".join(fields[3:]))
            if found:
                ratios[name] = float(found[1])
    if set(ratios) != set(RETURN_PARAMETERS) or len(set(ratios.values())) != 1:
        raise ModelError(f"{path}: rf_ground_return does not scale both return parameters by one ratio")
    if values["l_return"] < 0 or values["r_return"] < 0:
        raise ModelError(f"ground return {values} is negative")
    return values["l_return"], values["r_return"], ratios["l_return"]


def surroundings(root=ROOT, return_overrides=None):
    top = _values(root / "cells/kudlna.sp", "kudlna_core",
                  ["lls", "lld", "cw_rfin", "cw_ibias", "cw_vb1", "cw_vbc", "cw_vbp", "cw_ld", "cw_rfout"])
    pad = _values(root / "benches/fixture.sp", "rfin_pad", ["lbond", "rbond"])
    mixer = _values(root / "benches/fixture.sp", "mixer_load", ["cin", "rin"])
    feed = _values(root / "benches/fixture.sp", "vdd_feed", ["lbond", "rbond"])
    return_l, return_r, rf_ratio = ground_return(root / "benches/fixture.sp", return_overrides)
    return Surroundings(
        ls=top["lls"], ld=top["lld"],
        wires={name: value for name, value in top.items() if name.startswith("cw_")},
        bond_l=pad["lbond"], bond_r=pad["rbond"],
        feed_l=feed["lbond"], feed_r=feed["rbond"],
        mixer_c=mixer["cin"], mixer_r=mixer["rin"],
        module=module_elements(root / "module/match.sp"),
        return_l=return_l, return_r=return_r, rf_return_ratio=rf_ratio,
    )


# Stage 1: degenerated cascode from RFIN to LD, pad and coils included
#
# RFIN holds the pad, bleed and damping (g_pad, its f^2 part from the damping's
# Rs-Cs, and c_pad), then Cblk to G1, where c_g1 stands for Cgd's Miller share
# and the plates' parasitics. The gate loop is the gate's series RC and the
# source node Zs (Ls with its Q, beside c_sb), which the drain current lifts
# by (1 + w_t / jw):
#   z_gate = r_gate + 1/(jw c_gs) + (1 + w_t/(jw)) Zs
# The drain current is w_t/(jw) times the gate current, less the cascode's
# pole tau. LD holds the coil, the drain and wire C (c_load), and the de-Q
# (c_q in series with r_q, which is Rq beside Mq in triode).

def stage1(p, freq_hz, around, temp_k):
    w = _omega(freq_hz)
    jw = 1j * w
    z_coil = jw * around.ls + around.coil_r(around.ls)
    z_rf = around.z_rf_return(freq_hz)
    y_sb = jw * p["c_sb"]
    z_s = 1 / (1 / z_coil + y_sb / (1 + y_sb * z_rf))
    z_gate = p["r_gate"] + 1 / (jw * p["c_gs"]) + (1 + p["w_t"] / jw) * z_s
    z_block = 1 / (jw * p["c_blk"])
    z_g1 = 1 / (jw * p["c_g1"] + 1 / z_gate)
    alpha = 1 / (1 + jw * p["tau"])
    beta = alpha * p["w_t"] / jw

    y_pad = p["g_pad"] + p["g_pad2"] * (w / (2 * math.pi * REPORT_HZ)) ** 2 + jw * p["c_pad"]
    y_pad = y_pad / (1 + y_pad * z_rf)
    y_load = (1 / (jw * around.ld + around.coil_r(around.ld)) + jw * p["c_load"]
              + 1 / (p["r_q"] + 1 / (jw * p["c_q"])) + p["g_out"])
    gate_per_volt = z_g1 / (z_block + z_g1) / z_gate
    y = _stack(y_pad + 1 / (z_block + z_g1), -jw * p["c_rev"], beta * gate_per_volt, y_load)

    # With RFIN shorted, G1 sees Cblk beside c_g1 (z_outer). A drain noise
    # current i_d^2 = 4kT g_nd and a gate loop resistor's voltage each drive
    # a gate current through that loop.
    z_outer = 1 / (1 / z_block + jw * p["c_g1"])
    loop = z_outer + z_gate
    drain = _stack_vector(-z_s / loop * z_outer / z_block, alpha * (1 - p["w_t"] / jw * z_s / loop))
    resistor = _stack_vector(-z_outer / (z_block * loop), -beta / loop)
    loop_r = p["r_gate"] + around.coil_r(around.ls) * abs(z_s / z_coil) ** 2
    four_kt = 4 * BOLTZMANN * temp_k
    noise = four_kt * (p["g_nd"] * _outer(drain) + loop_r[..., None, None] * _outer(resistor)
                       + _diagonal(y_pad.real, y_load.real))
    return y, noise


def _stack_vector(first, second):
    first, second = np.broadcast_arrays(np.asarray(first, dtype=complex), np.asarray(second, dtype=complex))
    return np.stack([first, second], -1)


def _diagonal(first, second):
    zero = np.zeros_like(first)
    return _stack(first, zero, zero, second)


# Stage 2: shunt feedback between G and D, with Cc before and Co after
#   Y = [[jw c_g + g_f, -(g_f + jw c_gd)], [g_m - g_f - jw c_gd, g_f + g_d + jw (c_gd + c_d)]]
# RFOUT's wire C sits behind Co.

def stage2_core(p, freq_hz, temp_k):
    jw = 1j * _omega(freq_hz)
    y = _stack(jw * p["c_g"] + p["g_f"], -(p["g_f"] + jw * p["c_gd"]),
               p["g_m"] - p["g_f"] - jw * p["c_gd"], p["g_f"] + p["g_d"] + jw * (p["c_gd"] + p["c_d"]))
    four_kt = 4 * BOLTZMANN * temp_k
    ones = np.ones_like(jw)
    noise = four_kt * (p["g_f"] * _stack(ones, -ones, -ones, ones) + p["g_nd2"] * _diagonal(0 * ones, ones))
    return y, noise


def stage2(p, freq_hz, around, temp_k):
    jw = 1j * _omega(freq_hz)
    return cascade(series(1 / (jw * p["c_c"])),
                   from_y(*stage2_core(p, freq_hz, temp_k)),
                   series(p["r_o"] + 1 / (jw * p["c_o"]), temp_k),
                   shunt(jw * around.wires["cw_rfout"]))


# Supply coupling: both stages hang on the chip's VDD node, which the supply bond
# wire and the decaps hold (r_dd, c_dd). LD's coil current moves that node, and
# the node reaches RFOUT through stage 2's p-channel drain and Co (c_x), and
# back, so a parallel two-port from LD to RFOUT carries
#   y_x = -y_coil z_vdd jw c_x
# Its noise is left out.

def supply_coupling(p, freq_hz, around):
    jw = 1j * _omega(freq_hz)
    y_coil = 1 / (jw * around.ld + around.coil_r(around.ld))
    z_feed = around.feed_r + jw * around.feed_l + around.z_return(freq_hz)
    z_vdd = 1 / (1 / z_feed + 1 / (p["r_dd"] + 1 / (jw * p["c_dd"])))
    return -y_coil * z_vdd * jw * p["c_x"]


def noise_y(abcd, noise):
    """Short-circuit noise currents of a two-port from its input sources: C_Y = M C_A M^H."""
    y = abcd_to_y(abcd)
    zero = np.zeros_like(y[..., 0, 0])
    transform = _stack(-y[..., 0, 0], np.ones_like(zero), -y[..., 1, 0], zero)
    return transform @ noise @ np.conj(np.swapaxes(transform, -1, -2))


def stage2_with_supply(p, freq_hz, around, temp_k):
    abcd, noise = stage2(p, freq_hz, around, temp_k)
    y_x = supply_coupling(p, freq_hz, around)
    zero = np.zeros_like(y_x)
    return from_y(abcd_to_y(abcd) + _stack(zero, y_x, y_x, zero), noise_y(abcd, noise))


# Whole amplifier: module, bond wire, stage 1, stage 2, mixer; port 2 is 50 ohm

@dataclass
class Response:
    freq_hz: np.ndarray
    s11_db: np.ndarray
    s21_db: np.ndarray
    nf_db: np.ndarray


def amplifier(p, freq_hz, around, temp_k):
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    jw = 1j * _omega(freq_hz)
    module = []
    for element in reversed(around.module):
        z = match.part_impedance(element.kind, element.value, freq_hz)
        module.append(series(z, temp_k) if element.placement == "series" else shunt(1 / z, temp_k))
    return cascade(
        *module,
        series(around.bond_r + jw * around.bond_l, temp_k),
        from_y(*stage1(p, freq_hz, around, temp_k)),
        stage2_with_supply(p, freq_hz, around, temp_k),
        shunt(jw * around.mixer_c + 1 / around.mixer_r),
    )


def respond(p, freq_hz, around, temp_k):
    abcd, noise = amplifier(p, freq_hz, around, temp_k)
    s11, s21 = s_parameters(abcd)
    return Response(np.atleast_1d(np.asarray(freq_hz, dtype=float)), 20 * np.log10(abs(s11)),
                    20 * np.log10(abs(s21)), noise_figure_db(noise))


# Laws: each parameter against bias current, temperature and supply, a power
# law where it is clear of zero in every run and a linear one where it is not
#   power:  p = p0 (I/I0)^a (T/T0)^b exp(c (V - V0))
#   linear: p = p0 + a (I/I0 - 1) + b (T - T0) + c (V - V0)
# The bias current follows the DAC, IBIAS = IREF (17 + code)/24.

def dac_ratio(code, code_0):
    return (DAC_BASE_UNITS + code) / (DAC_BASE_UNITS + code_0)


def law_coefficients(base, current, temperature, supply, steps, floor=0.0):
    """Sensitivities of one parameter from the base run and one run a step away in each."""
    current_ratio, temp_ratio, temp_step, supply_step = steps
    values = np.array([base, current, temperature, supply])
    if np.any(values <= floor):
        return ("linear",
                (current - base) / (current_ratio - 1),
                (temperature - base) / temp_step,
                (supply - base) / supply_step)
    return ("power",
            math.log(current / base) / math.log(current_ratio),
            math.log(temperature / base) / math.log(temp_ratio),
            math.log(supply / base) / supply_step)


def apply_law(value, law, current_ratio, temp_k, temp_0_k, vdd, vdd_0):
    kind, by_current, by_temp, by_supply = law
    if kind == "linear":
        return value + by_current * (current_ratio - 1) + by_temp * (temp_k - temp_0_k) + by_supply * (vdd - vdd_0)
    return (value * current_ratio ** by_current * (temp_k / temp_0_k) ** by_temp
            * math.exp(by_supply * (vdd - vdd_0)))


@dataclass
class Parameters:
    corner: str
    temp_c: float
    vdd: float
    code: int
    iref_ua: float
    values: dict
    laws: dict

    def at(self, temp_c=None, vdd=None, code=None):
        temp_c = self.temp_c if temp_c is None else temp_c
        vdd = self.vdd if vdd is None else vdd
        code = self.code if code is None else code
        ratio = dac_ratio(code, self.code)
        return {name: apply_law(value, self.laws[name], ratio, temp_c + KELVIN, self.temp_c + KELVIN, vdd, self.vdd)
                for name, value in self.values.items()}


def evaluate(parameters, freq_hz, temp_c=None, vdd=None, code=None, around=None):
    around = around or surroundings()
    temp_c = parameters.temp_c if temp_c is None else temp_c
    return respond(parameters.at(temp_c, vdd, code), freq_hz, around, temp_c + KELVIN)


def supply_current_ma(parameters, code, temp_c=None, vdd=None):
    p = parameters.at(temp_c, vdd, code)
    return 1e-3 * p["ibias_ua"] * (p["k_stage1"] + p["k_stage2"] + p["k_bias"])


# Parameter files

def save_parameters(parameters, path):
    Path(path).write_text(json.dumps({
        "corner": parameters.corner, "temp_c": parameters.temp_c, "vdd": parameters.vdd,
        "code": parameters.code, "iref_ua": parameters.iref_ua,
        "values": parameters.values, "laws": parameters.laws}, indent=1) + "\n")


def load_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no parameter file") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        values = {name: float(data["values"][name]) for name in PARAMETERS}
        laws = {}
        for name in PARAMETERS:
            kind, *coefficients = data["laws"][name]
            if kind not in ("power", "linear") or len(coefficients) != 3:
                raise ModelError(f"{path}: law of {name} is {data['laws'][name]!r}")
            laws[name] = (kind, *(float(item) for item in coefficients))
        parameters = Parameters(str(data["corner"]), float(data["temp_c"]), float(data["vdd"]),
                                int(data["code"]), float(data["iref_ua"]), values, laws)
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"{path}: missing or garbled entry ({type(error).__name__}: {error})") from None
    numbers = list(values.values()) + [c for law in laws.values() for c in law[1:]]
    if not all(math.isfinite(number) for number in numbers):
        raise ModelError(f"{path}: a parameter or law is not finite")
    return parameters


# Fitting the block equations to the block measurements

STAGE1_INPUT_START = {"g_pad": 2e-4, "g_pad2": 1e-4, "c_pad": 0.3e-12, "c_blk": 11e-12, "c_g1": 0.15e-12,
                      "r_gate": 3.0, "c_gs": 0.3e-12, "w_t": 1.5e11, "c_sb": 0.1e-12, "tau": 5e-12}
STAGE1_OUTPUT_START = {"c_load": 0.2e-12, "c_q": 2e-12, "r_q": 200.0, "g_out": 1e-4}
STAGE2_START = {"c_c": 0.67e-12, "c_g": 60e-15, "g_f": 1 / 1700, "c_gd": 15e-15, "g_m": 10e-3,
                "g_d": 1e-3, "c_d": 0.3e-12, "c_o": 5e-12, "r_o": 0.5}


def _relative(measured, model):
    error = (model - measured) / (np.abs(measured) + 1e-30)
    return np.concatenate([error.real.ravel(), error.imag.ravel()])


# A run away from the corner starts from the corner's fit and is held near it
# by a small penalty, since some parameters trade against each other (c_pad
# against c_blk and c_g1) and would otherwise wander between runs and give
# their laws exponents of tens.
ANCHOR_WEIGHT = 1e-2


def _fit(start, residual_of, anchor=None):
    """Least squares on relative errors, every parameter kept at zero or above."""
    names = list(start)
    scale = np.array([start[name] for name in names])
    origin = np.ones(len(names)) if anchor is None else np.array([anchor[name] for name in names]) / scale

    def residual(x):
        errors = residual_of({name: value * size for name, value, size in zip(names, x, scale)})
        if anchor is None:
            return errors
        return np.concatenate([errors, ANCHOR_WEIGHT * (x - origin)])

    result = least_squares(residual, origin, bounds=(0, np.inf), x_scale="jac", max_nfev=20000)
    if not result.success:
        raise ModelError(f"fit of {', '.join(names)} did not converge: {result.message}")
    fitted = {name: float(value * size) for name, value, size in zip(names, result.x, scale)}
    worst = residual_of(fitted)
    return fitted, float(np.max(np.abs(worst)))


def fit_stage1(freq_hz, measured_y, around, temp_k, anchor=None):
    """Stage 1's parameters from its Y over frequency, with the worst relative error of each part."""
    neutral = {"c_rev": 0.0, "g_nd": 0.0} | STAGE1_OUTPUT_START
    input_part, input_error = _fit(STAGE1_INPUT_START, lambda p: _relative(
        measured_y[:, :, 0], stage1(neutral | p, freq_hz, around, temp_k)[0][:, :, 0]), anchor)
    output_part, output_error = _fit(STAGE1_OUTPUT_START, lambda p: _relative(
        measured_y[:, 1, 1], stage1(neutral | input_part | p, freq_hz, around, temp_k)[0][:, 1, 1]), anchor)

    # reverse coupling, Y12 = -jw c_rev, a least-squares C from the imaginary part
    w = _omega(freq_hz)
    c_rev = float(-np.sum(w * measured_y[:, 0, 1].imag) / np.sum(w ** 2))
    errors = {"stage1_input": input_error, "stage1_output": output_error}
    return input_part | output_part | {"c_rev": c_rev}, errors


def fit_stage2(freq_hz, measured_y, around, temp_k, anchor=None):
    fitted, error = _fit(STAGE2_START, lambda p: _relative(
        measured_y, abcd_to_y(stage2(p | {"g_nd2": 0.0}, freq_hz, around, temp_k)[0])), anchor)
    return fitted, {"stage2": error}


SUPPLY_START = {"c_dd": 18e-12, "r_dd": 16.0, "c_x": 1e-12}

# below a thousandth of its starting value a fitted parameter counts as zero for its law
LAW_FLOOR = 1e-3


def law_floor(name):
    for start in (STAGE1_INPUT_START, STAGE1_OUTPUT_START, STAGE2_START, SUPPLY_START):
        if name in start:
            return LAW_FLOOR * start[name]
    return 0.0


def fit_supply(freq_hz, measured_cross, around, anchor=None):
    """Supply coupling from the cross admittance between LD and RFOUT (the mean of both ways)."""
    fitted, error = _fit(SUPPLY_START, lambda p: _relative(measured_cross, supply_coupling(p, freq_hz, around)),
                         anchor)
    return fitted, {"supply": error}


def drain_noise(noise_of, measured_v2, z_source, z_load):
    """The drain noise conductance that gives the measured output noise, which is linear in it."""
    abcd, without = noise_of(0.0)
    _, with_one = noise_of(1.0)
    floor = output_noise(abcd, without, z_source, z_load)
    per_siemens = output_noise(abcd, with_one, z_source, z_load) - floor
    return (measured_v2 - floor) / per_siemens
