"""Command bench `linearity`: input P1dB and IIP3 at the trimmed code, into the port and into the mixer alone."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kudlna import gate_resistance, record, trim
from kudlna.trimmed import BenchError, NgspiceTester, bench_inputs, run_bench

SOURCE_OHM = 50.0

# wrdata columns of each load's copy in benches/p1db.sp and benches/iip3.sp
LOADS = {
    "port_and_mixer": ("v(src1)", "vout1"),
    "mixer_alone": ("v(src2)", "vout2"),
}

# single tone: read over the last 20 cycles of a 40 ns transient, settled against the 20 before
TONE_HZ = 2.44e9
P1DB_STOP_S = 40e-9
P1DB_CYCLES = 20

# Two tones 20 MHz apart, so both third-order products (2.41 and 2.47 GHz) stay in
# the band. Every mixing product lies on a 10 MHz grid, so the last 100 ns of the
# transient holds whole cycles of each of them and no window is needed.
TONES_HZ = (2.43e9, 2.45e9)
IM3_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
IIP3_STOP_S = 120e-9
IIP3_WINDOW_S = 100e-9

# No product of the two tones below order 244 falls on 2.44 GHz, so that bin
# reads the simulation's own floor.
FLOOR_HZ = 2.44e9

SMALL_SIGNAL_DBM = (-60, -50)
SWEEP_DBM = tuple(range(-40, 1, 2))
IIP3_DBM = (-50, -45, -40)

DROP_DB = 1.0
FLAT_DB = 0.1
REFINE_DB = 0.25
SETTLED_DB = 0.05
EMF_TOLERANCE_DB = 0.02
SLOPE_TOLERANCE = (0.05, 0.3)
FLOOR_MARGIN_DB = 20
# IM3 further than this below the tones is past what the 4 ps transient resolves: at
# tt, 65 dB down, IM3 moved 2.8 dB between steps of 4, 2 and 1 ps, and 52 dB down
# it moved 0.5 dB (doc/note_iip3_accuracy.rst).
RESOLVED_DB = 60

FIGURES = {"p1db_in_dbm": "dBm", "iip3_in_dbm": "dBm", "gain_db": "dB"}
COLUMNS = ["corner", "load", "figure", "value", "unit", "status", "note"]


class MeasureError(ValueError):
    pass


# ---- levels and gain ---------------------------------------------------------------------

def emf_amplitude(dbm):
    """Source EMF amplitude that makes dbm available from 50 ohm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def available_dbm(emf):
    if not (math.isfinite(emf) and emf > 0):
        raise MeasureError(f"EMF amplitude {emf} is not a positive number")
    return 10 * math.log10(emf**2 / (8 * SOURCE_OHM) / 1e-3)


def transducer_gain_db(output, emf):
    """20 log(2 V_out / V_emf): the transducer gain when the output is a 50 ohm port."""
    if not (math.isfinite(output) and output > 0):
        raise MeasureError(f"output amplitude {output} is not a positive number")
    if not (math.isfinite(emf) and emf > 0):
        raise MeasureError(f"EMF amplitude {emf} is not a positive number")
    return 20 * math.log10(2 * output / emf)


# ---- waveforms -----------------------------------------------------------------------------

def tone(time, value, frequency, start, stop):
    """Complex amplitude (peak) of one frequency over [start, stop], which must hold whole half cycles."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError(f"time and value must be equal 1-D arrays, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("NaN or inf in the waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not a positive number")

    slack = 1e-6 * (stop - start)
    if not stop > start:
        raise MeasureError(f"empty window {start}-{stop} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g}-{stop:g} s lies outside the waveform {time[0]:g}-{time[-1]:g} s")
    # half cycles will do, since they cancel the tone's own image at -frequency
    half_cycles = 2 * (stop - start) * frequency
    if half_cycles < 2 or abs(half_cycles - round(half_cycles)) > 1e-6 * half_cycles:
        raise MeasureError(f"window holds {half_cycles / 2:.6f} cycles of {frequency:g} Hz, not a whole number of half cycles")

    inside = (time > start) & (time < stop)
    if np.any(np.diff(time[inside]) > 0.1 / frequency):
        raise MeasureError(f"fewer than 10 points a cycle of {frequency:g} Hz")

    # The window's ends are interpolated, so a window off the time grid still sees
    # every sample it spans.
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    phasor = np.exp(-2j * np.pi * frequency * points)
    return 2 * np.trapezoid(samples * phasor, points) / (stop - start)


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line {lines[0][:60]!r} does not name the vectors")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(fields) != len(header) for fields in rows):
        raise MeasureError(f"{path}: rows do not all hold {len(header)} columns")
    try:
        data = np.array([[float(field) for field in fields] for fields in rows])
    except ValueError:
        raise MeasureError(f"{path}: garbled number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or inf")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def _end_of(time, expected, path):
    if abs(time[-1] - expected) > 1e-3 * expected:
        raise MeasureError(f"{path}: transient ends at {time[-1]:g} s, expected {expected:g} s")
    return time[-1]


def _check_emf(emf, level_dbm, where):
    measured = available_dbm(emf)
    if abs(measured - level_dbm) > EMF_TOLERANCE_DB:
        raise MeasureError(f"{where}: source reads {measured:.3f} dBm, expected {level_dbm:g} dBm")


def _settled(before, after, where):
    change = 20 * math.log10(after / before)
    if abs(change) > SETTLED_DB:
        raise MeasureError(f"{where}: output moved {change:+.3f} dB between the last two windows (not settled)")


def one_tone_gains(path, level_dbm):
    """Transducer gain of every load at one level, or the error that voids that load."""
    names = [name for pair in LOADS.values() for name in pair]
    time, columns = read_waveforms(path, names)
    stop = _end_of(time, P1DB_STOP_S, path)
    window = P1DB_CYCLES / TONE_HZ

    gains = {}
    for load, (source, output) in LOADS.items():
        where = f"{load} at {level_dbm:g} dBm"
        try:
            emf = abs(tone(time, columns[source], TONE_HZ, stop - window, stop))
            _check_emf(emf, level_dbm, where)
            before = abs(tone(time, columns[output], TONE_HZ, stop - 2 * window, stop - window))
            after = abs(tone(time, columns[output], TONE_HZ, stop - window, stop))
            _settled(before, after, where)
            gains[load] = transducer_gain_db(after, emf)
        except MeasureError as error:
            gains[load] = error
    return gains


@dataclass
class TwoTone:
    level_dbm: float
    fundamental_db: tuple
    im3_db: tuple
    floor_db: float
    gain_db: float


def _db(amplitude):
    return 20 * math.log10(max(abs(amplitude), 1e-30))


def two_tone_products(time, source, output, level_dbm, stop, where="two tones"):
    """Output tones and third-order products in dB of 1 V amplitude over the last 100 ns."""
    start = stop - IIP3_WINDOW_S
    middle = stop - IIP3_WINDOW_S / 2

    for frequency in TONES_HZ:
        _check_emf(abs(tone(time, source, frequency, start, stop)), level_dbm, f"{where}, {frequency / 1e9:g} GHz")
        before = abs(tone(time, output, frequency, start, middle))
        after = abs(tone(time, output, frequency, middle, stop))
        _settled(before, after, f"{where}, {frequency / 1e9:g} GHz")

    fundamental = tuple(_db(tone(time, output, frequency, start, stop)) for frequency in TONES_HZ)
    im3 = tuple(_db(tone(time, output, frequency, start, stop)) for frequency in IM3_HZ)
    floor = _db(tone(time, output, FLOOR_HZ, start, stop))
    gain = float(np.mean(fundamental)) - _db(emf_amplitude(level_dbm) / 2)
    return TwoTone(level_dbm, fundamental, im3, floor, gain)


def two_tone_levels(path, level_dbm):
    names = [name for pair in LOADS.values() for name in pair]
    time, columns = read_waveforms(path, names)
    stop = _end_of(time, IIP3_STOP_S, path)

    found = {}
    for load, (source, output) in LOADS.items():
        try:
            found[load] = two_tone_products(time, columns[source], columns[output], level_dbm, stop,
                                            f"{load} at {level_dbm:g} dBm")
        except MeasureError as error:
            found[load] = error
    return found


# ---- figures -------------------------------------------------------------------------------

def compression_point(levels_dbm, gains_db, drop_db=DROP_DB):
    """Input level where the gain falls drop_db below its value at the lowest level, and that value."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 3:
        raise MeasureError(f"need at least 3 levels with a gain each, got {levels.shape} and {gains.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasureError("NaN or inf in the sweep")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("a level repeats in the sweep")

    small_signal = gains[0]
    if abs(gains[1] - small_signal) > FLAT_DB:
        raise MeasureError(
            f"gain moves {gains[1] - small_signal:+.2f} dB between {levels[0]:g} and {levels[1]:g} dBm, "
            "so the sweep starts above small signal"
        )
    target = small_signal - drop_db
    below = np.nonzero(gains <= target)[0]
    if not len(below):
        raise MeasureError(f"gain never falls {drop_db:g} dB up to {levels[-1]:g} dBm (least {gains.min() - small_signal:+.2f} dB)")

    index = below[0]
    low, high = levels[index - 1], levels[index]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(low + fraction * (high - low)), float(small_signal)


@dataclass
class Compression:
    p1db_dbm: float
    gain_db: float
    levels_dbm: tuple


def p1db_sweep(measure, loads, small_signal_dbm=SMALL_SIGNAL_DBM, sweep_dbm=SWEEP_DBM, drop_db=DROP_DB):
    """Step the level until every load has compressed, refine once near each compression, and
    return each load's Compression or the MeasureError that stopped it."""
    gains = {load: {} for load in loads}
    failures = {}
    done = []

    def run(level):
        done.append(level)
        for load, value in measure(level).items():
            if load not in gains:
                continue
            if isinstance(value, Exception):
                failures.setdefault(load, MeasureError(str(value)))
            else:
                gains[load][level] = value

    def compressed(load):
        points = gains[load]
        if len(points) < 2:
            return False
        return min(points.values()) <= points[min(points)] - drop_db

    def estimate(load):
        levels = sorted(gains[load])
        return compression_point(levels, [gains[load][level] for level in levels], drop_db)[0]

    for level in small_signal_dbm:
        run(level)
    for level in sweep_dbm:
        if all(load in failures or compressed(load) for load in loads):
            break
        run(level)

    # one more level at each first estimate, then the final interpolation
    for load in loads:
        if load in failures or not compressed(load):
            continue
        try:
            level = round(estimate(load), 1)
        except MeasureError:
            continue
        if all(abs(level - earlier) > REFINE_DB for earlier in done):
            run(level)

    results = {}
    for load in loads:
        if load in failures:
            results[load] = failures[load]
            continue
        levels = sorted(gains[load])
        try:
            p1db, small_signal = compression_point(levels, [gains[load][level] for level in levels], drop_db)
        except MeasureError as error:
            results[load] = error
            continue
        results[load] = Compression(p1db, small_signal, tuple(levels))
    return results


def intercept_point(level_dbm, fundamental_db, im3_db):
    """Input intercept from one point: the 1:1 and 3:1 lines meet (fundamental - IM3) / 2 above it."""
    values = (level_dbm, fundamental_db, im3_db)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"intercept needs three finite numbers, got {values}")
    if im3_db >= fundamental_db:
        raise MeasureError(f"IM3 {im3_db:.2f} dB is not below the fundamental {fundamental_db:.2f} dB")
    return level_dbm + (fundamental_db - im3_db) / 2


@dataclass
class Intercept:
    iip3_dbm: float
    level_dbm: float
    im3_slope: float
    sides_dbm: tuple


def clean_intercept(points):
    """IIP3 from the lowest level whose step to the next level shows slopes of 1 and 3
    and whose products stand clear of the floor and within what the transient resolves."""
    points = sorted(points, key=lambda point: point.level_dbm)
    if len(points) < 2:
        raise MeasureError(f"need at least 2 levels, got {len(points)}")
    levels = [point.level_dbm for point in points]
    if len(set(levels)) != len(levels):
        raise MeasureError("a level repeats")

    reasons = []
    for low, high in zip(points, points[1:]):
        step = high.level_dbm - low.level_dbm
        fundamental_slope = (np.mean(high.fundamental_db) - np.mean(low.fundamental_db)) / step
        im3_slope = (max(high.im3_db) - max(low.im3_db)) / step
        clear = min(min(low.im3_db) - low.floor_db, min(high.im3_db) - high.floor_db)
        if clear < FLOOR_MARGIN_DB:
            reasons.append(f"{low.level_dbm:g} dBm: IM3 only {clear:.1f} dB over the floor")
            continue
        below = max(np.mean(point.fundamental_db) - min(point.im3_db) for point in (low, high))
        if below > RESOLVED_DB:
            reasons.append(f"{low.level_dbm:g} dBm: IM3 {below:.1f} dB below the tones, past what the "
                           f"transient resolves ({RESOLVED_DB} dB)")
            continue
        fundamental = float(np.mean(low.fundamental_db))
        if abs(fundamental_slope - 1) > SLOPE_TOLERANCE[0] or abs(im3_slope - 3) > SLOPE_TOLERANCE[1]:
            # the intercept that this level alone would give, for the record
            alone = (f", alone {intercept_point(low.level_dbm, fundamental, max(low.im3_db)):.2f} dBm"
                     if max(low.im3_db) < fundamental else "")
            reasons.append(f"{low.level_dbm:g} dBm: slopes {fundamental_slope:.2f} and {im3_slope:.2f}{alone}")
            continue

        sides = tuple(intercept_point(low.level_dbm, fundamental, im3) for im3 in low.im3_db)
        iip3 = intercept_point(low.level_dbm, fundamental, max(low.im3_db))
        return Intercept(iip3, low.level_dbm, float(im3_slope), sides)
    raise MeasureError("no clean small-signal point (" + ", ".join(reasons) + ")")


# ---- the bench -----------------------------------------------------------------------------

def level_name(level_dbm):
    return f"pin_{'m' if level_dbm < 0 else 'p'}{abs(level_dbm):.1f}"


def run_deck(folder, name, header, netlist, code, level_dbm):
    deck, _ = run_bench(Path(folder) / name / level_name(level_dbm), name, header, netlist, code,
                        [f".param pin_dbm={level_dbm:g}"], f", {level_dbm:g} dBm")
    return deck.parent / f"{name}.data"


def row(corner, load, figure, value=None, note="", error=None):
    if error is not None:
        return {"corner": corner, "load": load, "figure": figure, "value": "", "unit": FIGURES[figure],
                "status": "failed", "note": str(error)}
    return {"corner": corner, "load": load, "figure": figure, "value": f"{value:.2f}", "unit": FIGURES[figure],
            "status": "measured", "note": note}


def expected_rows(corner, with_iip3):
    figures = ["p1db_in_dbm", "gain_db"] + (["iip3_in_dbm"] if with_iip3 else [])
    return [(corner, load, figure) for load in LOADS for figure in figures]


def measure_corner(folder, header, netlist, corner, with_iip3, log=print):
    result = trim.search(NgspiceTester(folder, header, netlist))
    code = result.code
    log(f"code = {code}")
    rows = []

    def one_tone(level):
        log(f"p1db level {level:g} dBm", file=sys.stderr)
        try:
            return one_tone_gains(run_deck(folder, "p1db", header, netlist, code, level), level)
        except (BenchError, MeasureError) as error:
            return {load: error for load in LOADS}

    for load, found in p1db_sweep(one_tone, list(LOADS)).items():
        if isinstance(found, Exception):
            rows += [row(corner, load, "p1db_in_dbm", error=found), row(corner, load, "gain_db", error=found)]
            continue
        rows.append(row(corner, load, "p1db_in_dbm", found.p1db_dbm,
                        f"code {code}, {len(found.levels_dbm)} levels {found.levels_dbm[0]:g} to {found.levels_dbm[-1]:g} dBm"))
        rows.append(row(corner, load, "gain_db", found.gain_db,
                        f"code {code}, 2.44 GHz at {found.levels_dbm[0]:g} dBm, 20 log(2 V_out/V_emf)"))
        log(f"p1db_in_dbm_{load} = {found.p1db_dbm:.3f}")
        log(f"gain_db_{load} = {found.gain_db:.3f}")

    if with_iip3:
        points = {load: [] for load in LOADS}
        failures = {}
        for level in IIP3_DBM:
            log(f"iip3 level {level:g} dBm", file=sys.stderr)
            try:
                found = two_tone_levels(run_deck(folder, "iip3", header, netlist, code, level), level)
            except (BenchError, MeasureError) as error:
                found = {load: error for load in LOADS}
            for load, value in found.items():
                if isinstance(value, Exception):
                    failures.setdefault(load, value)
                else:
                    points[load].append(value)
        for load in LOADS:
            try:
                if load in failures:
                    raise failures[load]
                found = clean_intercept(points[load])
            except (BenchError, MeasureError) as error:
                rows.append(row(corner, load, "iip3_in_dbm", error=error))
                continue
            low, high = found.sides_dbm
            rows.append(row(corner, load, "iip3_in_dbm", found.iip3_dbm,
                            f"code {code}, 2.43 and 2.45 GHz at {found.level_dbm:g} dBm a tone, IM3 slope "
                            f"{found.im3_slope:.2f}, from 2.41/2.47 GHz {low:.2f}/{high:.2f} dBm"))
            log(f"iip3_in_dbm_{load} = {found.iip3_dbm:.3f}")
    return rows


def write_rows(path, rows, comments=()):
    record.write_rows(path, COLUMNS, rows, comments)


def read_rows(path):
    try:
        rows = record.read_rows(path, COLUMNS)
    except record.RecordError as error:
        raise MeasureError(str(error)) from None
    for number, found in enumerate(rows, start=1):
        if found["load"] not in LOADS or found["figure"] not in FIGURES or found["status"] not in ("measured", "failed"):
            raise MeasureError(f"{path}: row {number} is garbled: {found}")
        if found["status"] == "measured":
            try:
                if not math.isfinite(float(found["value"])):
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}: row {number} has value {found['value']!r}") from None
    return rows


def run(args):
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist, folder = bench_inputs(args.gates)
    except KeyError as missing:
        print(f"kudlna.linearity: {missing.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"kudlna.linearity: {error}", file=sys.stderr)
        return 1
    with_iip3 = corner in args.iip3_corners.split(",")

    try:
        rows = measure_corner(Path(folder), header, netlist, corner, with_iip3)
    except (BenchError, trim.TrimError) as error:
        print(f"kudlna.linearity: {error}", file=sys.stderr)
        rows = [row(*key, error=f"trim: {error}") for key in expected_rows(corner, with_iip3)]
    write_rows(Path(folder) / "linearity.csv", rows)

    failed = [found for found in rows if found["status"] == "failed"]
    for found in failed:
        print(f"kudlna.linearity: {found['load']} {found['figure']}: {found['note']}", file=sys.stderr)
    return 1 if failed else 0


def table(args):
    corners = args.corners.split(",")
    iip3_corners = args.iip3_corners.split(",")
    rows = []
    for corner in corners:
        folder = Path(args.runs) / f"{corner}_{args.suffix}" if args.suffix else Path(args.runs) / corner
        try:
            found = {(item["corner"], item["load"], item["figure"]): item for item in read_rows(folder / "linearity.csv")}
            reason = f"no row in {folder / 'linearity.csv'}"
        except MeasureError as error:
            found, reason = {}, f"{error}, see {folder / 'command.log'}"
        for key in expected_rows(corner, corner in iip3_corners):
            rows.append(found.get(key) or row(*key, error=reason))

    comments = record.header("linearity", "kudlna/linearity.py", args.command)
    write_rows(args.out, rows, comments)

    failed = [found for found in rows if found["status"] == "failed"]
    for found in failed:
        print(f"kudlna.linearity: {found['corner']} {found['load']} {found['figure']} failed: {found['note']}",
              file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.linearity")
    commands = parser.add_subparsers(dest="step", required=True)

    bench = commands.add_parser("run", help="measure one corner under signoff")
    bench.add_argument("--iip3-corners", default="tt", help="corners, with commas, that also run the two tones")
    gate_resistance.add_sites_argument(bench)

    table_step = commands.add_parser("table", help="gather the corners' rows into one record")
    table_step.add_argument("--runs", required=True, help="the bench's folder of corner runs")
    table_step.add_argument("--suffix", default="", help="what follows CORNER_ in a run folder's name")
    table_step.add_argument("--corners", required=True)
    table_step.add_argument("--iip3-corners", required=True)
    table_step.add_argument("--command", required=True, help="the command line to record")
    table_step.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    return run(args) if args.step == "run" else table(args)


if __name__ == "__main__":
    sys.exit(main())
