"""Command bench `stability`: least mu and mu' to 60 GHz at the trimmed code, of the module and the bare core."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kudlna import gate_resistance, record, rf, trim
from kudlna.trimmed import BenchError, NgspiceTester, bench_inputs, run_bench

TOP_HZ = 60e9

# benches/sp.sp sweeps at 40 points a decade, so its last point may lie up to
# one step under the top asked for (59.57 GHz for 60 GHz)
GRID_STEP = 10 ** (1 / 40)

NETWORKS = ("module", "core")
FACTORS = {"mu": rf.mu, "mu_prime": rf.mu_prime}
COLUMNS = ["corner", "iref_scale", "code", "network", "factor", "least", "frequency_ghz", "s21_db", "s22_mag",
           "status", "note"]
VALUES = ("least", "frequency_ghz", "s21_db", "s22_mag")


class StabilityError(ValueError):
    pass


def least_point(network, factor, top_hz=TOP_HZ):
    """The least of mu or mu' over the whole sweep, with its frequency, S21 (dB) and |S22| there."""
    frequencies = network.f
    if frequencies[-1] * GRID_STEP < top_hz * (1 - rf.EDGE_TOLERANCE):
        raise StabilityError(f"the sweep ends at {frequencies[-1] / 1e9:g} GHz, short of {top_hz / 1e9:g} GHz")
    values = FACTORS[factor](network.s)
    if not np.all(np.isfinite(values)):
        raise StabilityError(f"{factor} is undefined at some frequency")

    index = int(np.argmin(values))
    s21 = abs(network.s[index, 1, 0])
    if s21 == 0:
        raise StabilityError(f"S21 is zero at {frequencies[index] / 1e9:g} GHz")

    # a least value on an end of the sweep may fall further beyond it
    edges = {0: "at the first point of the sweep", len(frequencies) - 1: "at the last point of the sweep"}
    return {
        "least": float(values[index]),
        "frequency_ghz": float(frequencies[index] / 1e9),
        "s21_db": float(20 * math.log10(s21)),
        "s22_mag": float(abs(network.s[index, 1, 1])),
        "note": edges.get(index, ""),
    }


def iref_name(value):
    try:
        return f"{float(value):.1f}"
    except ValueError:
        raise StabilityError(f"IREF scale {value!r} is not a number") from None


def row(corner, iref_scale, code, network, factor, found=None, error=None):
    entry = {"corner": corner, "iref_scale": iref_scale, "code": "" if code is None else str(code),
             "network": network, "factor": factor}
    if error is not None:
        return entry | {name: "" for name in VALUES} | {"status": "failed", "note": str(error)}
    return entry | {
        "least": f"{found['least']:.4f}",
        "frequency_ghz": f"{found['frequency_ghz']:.2f}",
        "s21_db": f"{found['s21_db']:.2f}",
        "s22_mag": f"{found['s22_mag']:.4f}",
        "status": "measured",
        "note": found.get("note", ""),
    }


def expected_rows(corner, iref_scale):
    return [(corner, iref_scale, network, factor) for network in NETWORKS for factor in FACTORS]


def measure(folder, header, netlist, corner, iref_scale, top_hz, log=print):
    result = trim.search(NgspiceTester(folder, header, netlist))
    code = result.code
    log(f"code = {code}")
    deck, _ = run_bench(folder / "sp", "sp", header, netlist, code, [f".param sp_top_hz={top_hz:g}"],
                        f", swept to {top_hz / 1e9:g} GHz")

    rows = []
    for network_name in NETWORKS:
        try:
            network = rf.read_touchstone(deck.parent / f"{network_name}.s2p")
        except ValueError as error:
            rows += [row(corner, iref_scale, code, network_name, factor, error=error) for factor in FACTORS]
            continue
        for factor in FACTORS:
            try:
                found = least_point(network, factor, top_hz)
            except StabilityError as error:
                rows.append(row(corner, iref_scale, code, network_name, factor, error=error))
                continue
            rows.append(row(corner, iref_scale, code, network_name, factor, found))
            for name in VALUES:
                log(f"{factor}_{network_name}_{name} = {found[name]:.4f}")
    return rows


def write_rows(path, rows, comments=()):
    record.write_rows(path, COLUMNS, rows, comments)


def read_rows(path):
    try:
        rows = record.read_rows(path, COLUMNS)
    except record.RecordError as error:
        raise StabilityError(str(error)) from None
    for number, found in enumerate(rows, start=1):
        if (found["network"] not in NETWORKS or found["factor"] not in FACTORS
                or found["status"] not in ("measured", "failed")):
            raise StabilityError(f"{path}: row {number} is garbled: {found}")
        if found["status"] == "measured":
            try:
                if not all(math.isfinite(float(found[name])) for name in VALUES):
                    raise ValueError
            except (TypeError, ValueError):
                raise StabilityError(f"{path}: row {number} has a value that is not a number: {found}") from None
    return rows


def run(args):
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        iref_scale = iref_name(os.environ.get("SIGNOFF_IREF_SCALE", "1"))
        header, netlist, folder = bench_inputs(args.gates)
    except KeyError as missing:
        print(f"kudlna.stability: {missing.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    except (BenchError, StabilityError) as error:
        print(f"kudlna.stability: {error}", file=sys.stderr)
        return 1

    try:
        rows = measure(Path(folder), header, netlist, corner, iref_scale, args.top_ghz * 1e9)
    except (BenchError, trim.TrimError) as error:
        print(f"kudlna.stability: {error}", file=sys.stderr)
        rows = [row(*key[:2], None, *key[2:], error=error) for key in expected_rows(corner, iref_scale)]
    write_rows(Path(folder) / "stability.csv", rows)

    failed = [found for found in rows if found["status"] == "failed"]
    for found in failed:
        print(f"kudlna.stability: {found['network']} {found['factor']}: {found['note']}", file=sys.stderr)
    return 1 if failed else 0


def table(args):
    try:
        irefs = [iref_name(value) for value in args.irefs.split(",")]
    except StabilityError as error:
        print(f"kudlna.stability: {error}", file=sys.stderr)
        return 1

    rows = []
    for corner in args.corners.split(","):
        for iref_scale in irefs:
            folder = Path(args.runs) / f"{corner}_iref_scale_{iref_scale}"
            try:
                found = {(item["corner"], item["iref_scale"], item["network"], item["factor"]): item
                         for item in read_rows(folder / "stability.csv")}
                reason = f"no row in {folder / 'stability.csv'}"
            except StabilityError as error:
                found, reason = {}, f"{error}, see {folder / 'command.log'}"
            for key in expected_rows(corner, iref_scale):
                rows.append(found.get(key) or row(*key[:2], None, *key[2:], error=reason))

    comments = record.header(
        "stability", "kudlna/stability.py", args.command,
        "benches/sp.sp at the trimmed code, swept from 0.1 GHz at 40 points a decade, on the extracted "
        "lna_cascode, lna_bias, lna_trimdac and lna_fb (capacitance only) with the gate resistance of the devices in signoff/kudlna.toml's gates",
        "module: module input to RFOUT, with the network and the package; core: RFIN behind the pad to RFOUT",
    )
    write_rows(args.out, rows, comments)

    failed = [found for found in rows if found["status"] == "failed"]
    for found in failed:
        print(f"kudlna.stability: {found['corner']} IREF x{found['iref_scale']} {found['network']} "
              f"{found['factor']} failed: {found['note']}", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.stability")
    commands = parser.add_subparsers(dest="step", required=True)

    bench = commands.add_parser("run", help="one corner and IREF under signoff")
    bench.add_argument("--top-ghz", type=float, default=TOP_HZ / 1e9, help="top of the sweep")
    gate_resistance.add_sites_argument(bench)

    table_step = commands.add_parser("table", help="gather the runs' rows into one record")
    table_step.add_argument("--runs", required=True, help="the bench's folder of runs")
    table_step.add_argument("--corners", required=True)
    table_step.add_argument("--irefs", required=True, help="IREF scales, with commas")
    table_step.add_argument("--command", required=True, help="the command line to record")
    table_step.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    return run(args) if args.step == "run" else table(args)


if __name__ == "__main__":
    sys.exit(main())
