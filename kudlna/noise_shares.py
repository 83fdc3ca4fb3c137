"""Shares of the output noise at 2.44 GHz by block, from the noise deck's raw file."""

import argparse
import fnmatch
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from kudlna.rf import CENTRE_HZ

RAW_FILE = "noise_2g44.raw"
PLOT_NAME = "Noise Spectral Density Curves"
SUM_TOLERANCE_PCT = 1.0
CHILD_TOLERANCE = 1e-6

# Each device has a total vector beside its own sources. A MOSFET's are
# onoise.NAME.SOURCE, a resistor's and a diode's onoise_NAME_SOURCE.
MOS_SOURCES = ("id", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "igs", "igd", "igb", "corl", "1overf")
SOURCES = {"m": MOS_SOURCES, "r": ("thermal", "1overf"), "d": ("id", "rs", "1overf")}
SEPARATORS = {"m": ".", "r": "_", "d": "_"}
PLOT_VECTORS = ("frequency", "inoise_spectrum", "onoise_spectrum")


class NoiseShareError(ValueError):
    pass


@dataclass(frozen=True)
class Bucket:
    name: str
    label: str


@dataclass(frozen=True)
class Rule:
    bucket: str
    kinds: str
    pattern: str


BUCKETS = (
    Bucket("source", "50 ohm source"),
    Bucket("module_l", "module network, inductors"),
    Bucket("module_c", "module network, capacitors"),
    Bucket("pad", "RFIN bond wire and ESD diodes"),
    Bucket("package", "ground returns and VDD feed"),
    Bucket("fixture", "IREF source and pin drivers"),
    Bucket("stage1", "stage 1, MOSFETs"),
    Bucket("m1_gate", "M1's gate poly"),
    Bucket("m2_gate", "M2's gate poly"),
    Bucket("stage2_gate", "stage 2's gate poly"),
    Bucket("stage1_r", "stage 1, resistors"),
    Bucket("ls", "LS coil"),
    Bucket("ld", "LD coil"),
    Bucket("stage2", "stage 2, MOSFETs"),
    Bucket("rf", "Rf"),
    Bucket("bias", "bias and DAC"),
)

# First match wins. The inserted gate resistors come before their block's rule,
# and a block's resistors are the two elements of the kit's res_high_po.
RULES = (
    Rule("source", "r", "rsrc"),
    Rule("module_l", "r", "xmatch.rl*"),
    Rule("module_c", "r", "xmatch.rc*"),
    Rule("pad", "r", "xpkg.xpad.rbond"),
    Rule("pad", "d", "xpkg.xpad.xesd.*"),
    Rule("package", "r", "xpkg.xreturn.rreturn"),
    Rule("package", "r", "xpkg.xrfreturn.rreturn"),
    Rule("package", "r", "xpkg.xfeed.rbond"),
    Rule("fixture", "r", "xiref.rout"),
    Rule("fixture", "r", "xpins.*.rout"),
    Rule("fixture", "r", "xgain.*.rout"),
    Rule("m1_gate", "r", "xdut.xcore.xcas.rm1_poly"),
    Rule("m2_gate", "r", "xdut.xcore.xcas.rm2_poly"),
    Rule("stage1_r", "r", "xdut.xcore.xcas.*.rbody"),
    Rule("stage1_r", "r", "xdut.xcore.xcas.*.rhead"),
    Rule("stage1", "m", "xdut.xcore.xcas.*"),
    Rule("stage2_gate", "r", "xdut.xcore.xfb.rstage2_poly"),
    Rule("rf", "r", "xdut.xcore.xfb.*.rbody"),
    Rule("rf", "r", "xdut.xcore.xfb.*.rhead"),
    Rule("stage2", "m", "xdut.xcore.xfb.*"),
    Rule("ls", "r", "xdut.xcore.rls"),
    Rule("ld", "r", "xdut.xcore.rld"),
    Rule("bias", "mr", "xdut.xcore.xbias.*"),
    Rule("bias", "mr", "xdut.xcore.xdac.*"),
)


def figure_name(bucket):
    return f"noise_share_{bucket}_pct"


# ---- raw file ---------------------------------------------------------------------

def read_raw(path):
    """The one plot of an ascii raw file: names in order and one list of values a point."""
    path = Path(path)
    if not path.is_file():
        raise NoiseShareError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseShareError(f"{path}: unreadable ({error})") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() not in ("Variables:", "Values:", "Binary:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines) or lines[index].strip() != "Variables:":
        raise NoiseShareError(f"{path}: no Variables: line (not an ascii raw file)")
    if header.get("Plotname") != PLOT_NAME:
        raise NoiseShareError(f"{path}: plot {header.get('Plotname')!r}, expected {PLOT_NAME!r}")
    if header.get("Flags") != "real":
        raise NoiseShareError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseShareError(f"{path}: no readable No. Variables and No. Points") from None

    names = []
    for number in range(count):
        fields = lines[index + 1 + number].split() if index + 1 + number < len(lines) else []
        if len(fields) < 2 or fields[0] != str(number):
            raise NoiseShareError(f"{path}: variable {number} is missing or garbled")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise NoiseShareError(f"{path}: no Values: line after {count} variables")
    if len(set(names)) != count:
        raise NoiseShareError(f"{path}: a variable is named twice")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseShareError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)} "
                              f"for {points} points of {count} variables (a truncated file?)")
    values = []
    for point in range(points):
        start = point * (count + 1)
        if tokens[start] != str(point):
            raise NoiseShareError(f"{path}: point {point} is numbered {tokens[start]!r}")
        try:
            row = [float(token) for token in tokens[start + 1:start + 1 + count]]
        except ValueError:
            raise NoiseShareError(f"{path}: garbled number at point {point}") from None
        if not all(math.isfinite(value) for value in row):
            raise NoiseShareError(f"{path}: NaN or inf at point {point}")
        values.append(row)
    return names, values


def at_frequency(names, values, frequency_hz, source):
    """Every vector's value at the point of the sweep that sits on frequency_hz."""
    if not names or names[0] != "frequency":
        raise NoiseShareError(f"{source}: the first vector is not frequency")
    found = [row for row in values if math.isclose(row[0], frequency_hz, rel_tol=1e-9)]
    if len(found) != 1:
        raise NoiseShareError(f"{source}: {len(found)} points at {frequency_hz / 1e9:g} GHz, expected one")
    return dict(zip(names, found[0]))


# ---- device totals -----------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    vector: str
    kind: str
    path: str


def _device(vector):
    """Kind and subcircuit path of a device total, e.g. onoise.m.xdut.xcore.xfb.x9.msky130_fd_pr__pfet_01v8."""
    if vector.startswith("onoise."):
        element = vector[len("onoise."):]
    elif vector.startswith("onoise_"):
        element = vector[len("onoise_"):]
    else:
        return None
    kind = element[:1].lower()
    if kind not in SOURCES or SEPARATORS[kind] != vector[len("onoise")]:
        return None
    # ngspice writes a device inside a subcircuit as KIND.PATH and one at the top as its own name
    path = element[2:] if element[1:2] == "." else element
    return Device(vector, kind, path.lower())


def device_totals(point, source):
    """The device totals among a point's vectors, each source vector checked against its total."""
    totals = {}
    sources = {}
    for vector in point:
        if vector in PLOT_VECTORS:
            continue
        device = _device(vector)
        if device is None:
            raise NoiseShareError(f"{source}: {vector} is not a device's noise vector")
        parent = next((vector[:-len(suffix) - 1] for suffix in SOURCES[device.kind]
                       if vector.endswith(SEPARATORS[device.kind] + suffix)), None)
        if parent is None:
            totals[vector] = device
        else:
            sources.setdefault(parent, []).append(vector)

    # A source that is not in SOURCES would pass for a device of its own and be
    # counted a second time, inside its device's total.
    for vector, device in totals.items():
        separator = SEPARATORS[device.kind]
        for index in range(len("onoise_"), len(vector)):
            if vector[index] == separator and vector[:index] in totals:
                raise NoiseShareError(f"{source}: {vector} would be counted twice, as a device and inside "
                                      f"{vector[:index]}")

    for parent, children in sources.items():
        if parent not in totals:
            raise NoiseShareError(f"{source}: {children[0]} has no device total {parent}")
        power = sum(point[child] ** 2 for child in children)
        if not math.isclose(power, point[parent] ** 2, rel_tol=CHILD_TOLERANCE):
            raise NoiseShareError(f"{source}: {parent} is not the total of its {len(children)} sources")

    return list(totals.values())


# ---- shares ------------------------------------------------------------------------

def bucket_of(device, rules=RULES):
    for rule in rules:
        if device.kind in rule.kinds and fnmatch.fnmatchcase(device.path, rule.pattern):
            return rule.bucket
    return None


def shares(point, source, rules=RULES, buckets=BUCKETS):
    """Percent of the output noise power in each bucket, in the order of buckets."""
    if "onoise_spectrum" not in point:
        raise NoiseShareError(f"{source}: no onoise_spectrum")
    total = point["onoise_spectrum"] ** 2
    if not total > 0:
        raise NoiseShareError(f"{source}: onoise_spectrum is {point['onoise_spectrum']}")

    found = {bucket.name: 0.0 for bucket in buckets}
    members = {bucket.name: 0 for bucket in buckets}
    unassigned = []
    for device in device_totals(point, source):
        bucket = bucket_of(device, rules)
        if bucket is None:
            unassigned.append(device.vector)
            continue
        found[bucket] += 100 * point[device.vector] ** 2 / total
        members[bucket] += 1

    if unassigned:
        raise NoiseShareError(f"{source}: no rule takes {len(unassigned)} vectors: {', '.join(sorted(unassigned)[:5])}")
    empty = [name for name, count in members.items() if not count]
    if empty:
        raise NoiseShareError(f"{source}: no vector in {', '.join(empty)}")
    summed = sum(found.values())
    if abs(summed - 100) > SUM_TOLERANCE_PCT:
        raise NoiseShareError(f"{source}: the shares sum to {summed:.2f}%, not 100%")
    return found


def figures(path, frequency_hz=CENTRE_HZ, rules=RULES, buckets=BUCKETS):
    """Figures noise_share_BUCKET_pct of a raw file, at frequency_hz."""
    names, values = read_raw(path)
    found = shares(at_frequency(names, values, frequency_hz, path), path, rules, buckets)
    return {figure_name(name): value for name, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.noise_shares")
    parser.add_argument("raw", help=f"the noise deck's {RAW_FILE}")
    args = parser.parse_args(argv)
    try:
        found = figures(args.raw)
    except NoiseShareError as error:
        print(f"kudlna.noise_shares: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
