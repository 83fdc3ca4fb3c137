"""Gate impedance: the gate bench's wrdata, the CSV that the match reads, and the series RLC fit."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kudlna import deck, gate_resistance
from kudlna.fano import FIT_BAND_HZ, _check_band, center_frequency
from kudlna.trimmed import BenchError

CSV_HEADER = "freq_hz,re_ohm,im_ohm"
MIN_FIT_POINTS = 5
EDGE_TOLERANCE = 1e-9


# Gate model

@dataclass(frozen=True)
class GateFit:
    resistance: float
    inductance: float
    capacitance: float
    q_bp: float
    rms_error_ohm: float

    def impedance(self, freq_hz):
        omega = 2 * math.pi * np.asarray(freq_hz, dtype=float)
        return self.resistance + 1j * omega * self.inductance + 1 / (1j * omega * self.capacitance)


@dataclass(frozen=True)
class GateData:
    name: str
    freq_hz: np.ndarray
    z_ohm: np.ndarray

    def impedance(self, freq_hz):
        freq_hz = np.asarray(freq_hz, dtype=float)
        if freq_hz.min() < self.freq_hz[0] * (1 - EDGE_TOLERANCE) or \
                freq_hz.max() > self.freq_hz[-1] * (1 + EDGE_TOLERANCE):
            raise ValueError(f"gate model {self.name}: asked outside its sweep")
        real = np.interp(freq_hz, self.freq_hz, self.z_ohm.real)
        imaginary = np.interp(freq_hz, self.freq_hz, self.z_ohm.imag)
        return real + 1j * imaginary


def _check_sweep(freq_hz, z_ohm, band, source):
    freq_hz = np.asarray(freq_hz, dtype=float)
    z_ohm = np.asarray(z_ohm, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.shape != z_ohm.shape:
        raise ValueError(f"{source}: frequencies and impedances must be 1-D and of equal length")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(z_ohm))):
        raise ValueError(f"{source}: NaN or inf value")
    if len(freq_hz) < 2 or np.any(np.diff(freq_hz) <= 0):
        raise ValueError(f"{source}: frequencies must increase")
    low, high = band
    if freq_hz[0] > low * (1 + EDGE_TOLERANCE) or freq_hz[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"{source}: sweep {freq_hz[0] / 1e9:g}-{freq_hz[-1] / 1e9:g} GHz does not cover "
            f"{low / 1e9:g}-{high / 1e9:g} GHz"
        )
    inside = (freq_hz >= low * (1 - EDGE_TOLERANCE)) & (freq_hz <= high * (1 + EDGE_TOLERANCE))
    if inside.sum() < MIN_FIT_POINTS:
        raise ValueError(
            f"{source}: {inside.sum()} frequencies in {low / 1e9:g}-{high / 1e9:g} GHz, "
            f"need at least {MIN_FIT_POINTS}"
        )
    return freq_hz, z_ohm, inside


def fit_gate(freq_hz, z_ohm, band=FIT_BAND_HZ, source="gate impedance"):
    """Series R + L + C fitted to a simulated input impedance over the band.

    R is the mean real part; X = wL - 1/(wC) is linear in L and 1/C, so those
    come from one least-squares solve.
    """
    _check_band(*band)
    freq_hz, z_ohm, inside = _check_sweep(freq_hz, z_ohm, band, source)
    omega = 2 * math.pi * freq_hz[inside]
    z_band = z_ohm[inside]

    omega_0 = 2 * math.pi * center_frequency(*band)
    resistance = float(np.mean(z_band.real))

    # columns normalised to the centre, else lstsq drops the 1/w one as noise
    columns = np.column_stack([omega / omega_0, -omega_0 / omega])
    (inductive_ohm, capacitive_ohm), *_ = np.linalg.lstsq(columns, z_band.imag, rcond=None)
    if resistance <= 0:
        raise ValueError(f"{source}: mean real part {resistance:.4g} ohm is not positive")
    if capacitive_ohm <= 0:
        raise ValueError(f"{source}: the reactance does not fall with frequency like a series C")

    inductance = inductive_ohm / omega_0
    capacitance = 1 / (omega_0 * capacitive_ohm)
    fit = GateFit(resistance, float(inductance), float(capacitance), 0.0, 0.0)
    error = fit.impedance(freq_hz[inside]) - z_band
    return replace(
        fit,
        q_bp=1 / (omega_0 * resistance * capacitance),
        rms_error_ohm=float(np.sqrt(np.mean(abs(error) ** 2))),
    )


def read_gate_csv(path, name=None, band=FIT_BAND_HZ):
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")
    if lines[0].strip() != CSV_HEADER:
        raise ValueError(f"{path}: header {lines[0].strip()!r}, expected {CSV_HEADER!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}: line {number}: {len(fields)} fields, expected 3")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number}: garbled number in {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    z_ohm = table[:, 1] + 1j * table[:, 2]
    freq_hz, z_ohm, _ = _check_sweep(table[:, 0], z_ohm, band, str(path))
    return GateData(name, freq_hz, z_ohm)


# Gate bench

def read_wrdata(path):
    """Frequencies and complex impedance from `wrdata FILE re_ohm im_ohm`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}: line {number}: {len(fields)} fields, expected 4 (f re f im)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number}: garbled number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number}: NaN or inf")
        if values[0] != values[2]:
            raise ValueError(f"{path}: line {number}: the two frequency columns differ")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def write_csv(path, freq_hz, z_ohm):
    lines = [CSV_HEADER] + [f"{f:.6e},{z.real:.6e},{z.imag:.6e}" for f, z in zip(freq_hz, z_ohm)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.gate")
    parser.add_argument("bench", help="the deck benches/BENCH.sp, which writes gate_z.txt")
    gate_resistance.add_sites_argument(parser)
    args = parser.parse_args(argv)
    try:
        folder, lines = deck.run(args.bench, args.gates)
    except BenchError as error:
        print(f"kudlna.gate: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    try:
        freq_hz, z_ohm = read_wrdata(folder / "gate_z.txt")
        write_csv(folder / "gate.csv", freq_hz, z_ohm)
        fit = fit_gate(freq_hz, z_ohm, source=str(folder / "gate_z.txt"))
    except ValueError as error:
        print(f"kudlna.gate: {error}", file=sys.stderr)
        return 1
    print(f"gate_r_ohm = {fit.resistance:.3f}")
    print(f"gate_l_nh = {fit.inductance * 1e9:.4f}")
    print(f"gate_c_pf = {fit.capacitance * 1e12:.4f}")
    print(f"q_bp = {fit.q_bp:.4f}")
    print(f"fit_rms_ohm = {fit.rms_error_ohm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
