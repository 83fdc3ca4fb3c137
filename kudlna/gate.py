"""Gate impedance from the gate bench: ngspice wrdata in, CSV and series RLC fit out."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kudlna import fano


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
    lines = [fano.CSV_HEADER] + [f"{f:.6e},{z.real:.6e},{z.imag:.6e}" for f, z in zip(freq_hz, z_ohm)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("kudlna.gate: SIGNOFF_DIR is not set (run as the gate bench's post)", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        freq_hz, z_ohm = read_wrdata(folder / "gate_z.txt")
        write_csv(folder / "gate.csv", freq_hz, z_ohm)
        fit = fano.fit_gate(freq_hz, z_ohm, source=str(folder / "gate_z.txt"))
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
