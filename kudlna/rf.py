"""S-parameter figures and the mu stability factors from ngspice Touchstone files."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

BAND_HZ = (2.36e9, 2.5e9)
CENTRE_HZ = 2.44e9
STABILITY_HZ = (0.1e9, 20e9)
REFERENCE_OHM = 50.0

# grid points that print a hair off a band edge still count as on it
EDGE_TOLERANCE = 1e-9


def _layout_rows(path, text):
    """Check the raw file line by line and return the frequencies of its data rows.

    scikit-rf reshapes whatever numbers it finds, so a short last line or a
    missing option line can slip through it. We check those here first.
    """
    option_lines = 0
    declared_rows = None
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue

        if body.startswith("#"):
            option_lines += 1
            if frequencies:
                raise ValueError(f"{path}: line {number}: option line after the data")
            continue

        if body.startswith("["):
            match = re.match(r"\[number of frequencies\]\s+(\d+)", body, re.IGNORECASE)
            if match:
                declared_rows = int(match.group(1))
            continue

        tokens = body.split()
        if len(tokens) != 9:
            raise ValueError(
                f"{path}: line {number}: {len(tokens)} fields where a 2-port row has 9 "
                "(a truncated file, or not a 2-port)"
            )
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}: line {number}: garbled number in {body!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number}: NaN or inf entry")
        if frequencies and values[0] <= frequencies[-1]:
            raise ValueError(f"{path}: line {number}: frequency {tokens[0]} does not increase")
        frequencies.append(values[0])

    if option_lines != 1:
        raise ValueError(f"{path}: {option_lines} option lines (# ...), expected exactly one")
    if not frequencies:
        raise ValueError(f"{path}: no data rows")
    if declared_rows is not None and declared_rows != len(frequencies):
        raise ValueError(
            f"{path}: header declares {declared_rows} frequencies, file holds {len(frequencies)}"
        )
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no end of line (truncated file)")
    return frequencies


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file (garbled)") from None
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    rows = _layout_rows(path, text)

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: scikit-rf cannot read it ({error})") from error

    if network.nports != 2:
        raise ValueError(f"{path}: a {network.nports}-port, expected a 2-port")
    if len(network.f) != len(rows):
        raise ValueError(f"{path}: {len(rows)} data rows but {len(network.f)} frequencies read")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: NaN or inf S-parameters")
    if not np.allclose(network.z0, REFERENCE_OHM):
        raise ValueError(
            f"{path}: reference impedance {network.z0.flat[0]} ohm, expected {REFERENCE_OHM:g} "
            "(let Rbase = 50 before wrs2p)"
        )
    return network


# Stability factors of Edwards and Sinsky, as in "Microwave Amplifiers"
# (encyclopedia article), section Stability: mu is the distance from the
# Smith chart centre to the load stability circle, mu' to the source one.

def _parts(s):
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise ValueError(f"S-parameters of shape {s.shape}, expected (..., 2, 2)")
    s11, s12 = s[..., 0, 0], s[..., 0, 1]
    s21, s22 = s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return s11, s12, s21, s22, delta


def mu(s):
    s11, s12, s21, s22, delta = _parts(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    s11, s12, s21, s22, delta = _parts(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))


def _in_range(frequencies, low, high):
    return (frequencies >= low * (1 - EDGE_TOLERANCE)) & (frequencies <= high * (1 + EDGE_TOLERANCE))


def _band_db(network, row, column):
    frequencies = network.f
    low, high = BAND_HZ
    if frequencies[0] > low * (1 + EDGE_TOLERANCE) or frequencies[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"sweep {frequencies[0] / 1e9:g}-{frequencies[-1] / 1e9:g} GHz does not cover "
            f"{low / 1e9:g}-{high / 1e9:g} GHz"
        )
    db = 20 * np.log10(abs(network.s[:, row, column]))

    # band edges that fall between grid points are interpolated in dB
    inside = db[_in_range(frequencies, low, high)]
    edges = np.interp([low, high], frequencies, db)
    return np.concatenate([inside, edges]), np.interp(CENTRE_HZ, frequencies, db)


def band_figures(net_band):
    s21_db, s21_centre_db = _band_db(net_band, 1, 0)
    s11_db, _ = _band_db(net_band, 0, 0)
    figures = {
        "s21_min_db": float(np.min(s21_db)),
        "s21_2g44_db": float(s21_centre_db),
        "s11_max_db": float(np.max(s11_db)),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return figures


def _least_over_range(network, function, name="network"):
    inside = _in_range(network.f, *STABILITY_HZ)
    if not inside.any():
        raise ValueError(
            f"{name}: no frequency in {STABILITY_HZ[0] / 1e9:g}-{STABILITY_HZ[1] / 1e9:g} GHz"
        )
    values = function(network.s[inside])
    if np.isnan(values).any():
        raise ValueError(f"{name}: {function.__name__} is undefined (0/0) at some frequency")
    return float(np.min(values))


def mu_min(nets):
    if isinstance(nets, dict):
        items = list(nets.items())
    else:
        items = [(f"network {index}", net) for index, net in enumerate(nets)]
    if not items:
        raise ValueError("no network given")
    return min(_least_over_range(net, mu, name) for name, net in items)


def _parse_wide(entries):
    wide = {}
    for entry in entries:
        name, separator, file_name = entry.partition("=")
        if not separator or not re.fullmatch(r"\w+", name) or not file_name:
            raise ValueError(f"--wide {entry!r}: expected NAME=FILE")
        if name in wide:
            raise ValueError(f"--wide {name} given twice")
        wide[name] = file_name
    return wide


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = _Parser(prog="python3 -m kudlna.rf")
    parser.add_argument("--band", metavar="FILE")
    parser.add_argument("--wide", metavar="NAME=FILE", action="append", default=[])
    args = parser.parse_args(argv)

    # defaults for the sp bench's post step
    if not argv:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            print("kudlna.rf: no arguments and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        args.band = os.path.join(directory, "band.s2p")
        args.wide = [
            f"module={os.path.join(directory, 'module.s2p')}",
            f"core={os.path.join(directory, 'core.s2p')}",
        ]
    if not args.band or not args.wide:
        print("kudlna.rf: give --band FILE and at least one --wide NAME=FILE", file=sys.stderr)
        return 1
    try:
        wide = _parse_wide(args.wide)
    except ValueError as error:
        print(f"kudlna.rf: {error}", file=sys.stderr)
        return 1

    failed = False
    try:
        for name, value in band_figures(read_touchstone(args.band)).items():
            print(f"{name} = {value:.4f}")
    except ValueError as error:
        print(f"kudlna.rf: band: {error}", file=sys.stderr)
        failed = True

    least = {}
    for name, file_name in wide.items():
        try:
            network = read_touchstone(file_name)
            least_load = _least_over_range(network, mu, file_name)
            least_source = _least_over_range(network, mu_prime, file_name)
        except ValueError as error:
            print(f"kudlna.rf: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        least[name] = least_load
        print(f"mu_{name}_min = {least_load:.4f}")
        print(f"mu_prime_{name}_min = {least_source:.4f}")

    # mu_min only over a complete set, since a missing network could hide the worst
    if len(least) == len(wide):
        print(f"mu_min = {min(least.values()):.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
