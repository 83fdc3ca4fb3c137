"""Command bench `model`: block runs, the model's parameters, and the model against the whole amplifier."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from kudlna import gate_resistance, model, rf, trim
from kudlna.trimmed import (BENCHES, TRIM_TEMP, TRIM_VDD, BenchError, NgspiceTester, bench_inputs, deck_body,
                            figures, header_params, run_bench, run_ngspice, write_deck)

BLOCK_FIGURES = ["idd_dac_ma", "idd_bias_ma", "idd_stage1_ma", "idd_stage2_ma", "ibias_ua"]
DRIVES = 4
COLUMNS = 8
NOISE_FILES = ("noise1.txt", "noise2.txt")

# a step in each of code, temperature and supply from the corner's own point
CODE_STEP = 4
TEMP_STEPS = {True: 58.0, False: -47.0}
SUPPLY_STEPS = {True: 0.18, False: -0.18}

# 50 ohm ports of the block deck, port 2 behind 1 uF
PORT_OHM = 50.0
COUPLING_F = 1e-6


def coil_and_wire_params(around):
    items = {"ls": around.ls, "rls": around.coil_r(around.ls), "ld": around.ld, "rld": around.coil_r(around.ld)}
    items |= around.wires
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in items.items())


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path}: missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def read_drive(path):
    """Frequency and the 8 complex port quantities (v1 i1 v2 i2 v3 i3 v4 i4) of one drive."""
    data = read_columns(path, 3 * COLUMNS)
    freq_hz = data[:, 0]
    for column in range(COLUMNS):
        if not np.allclose(data[:, 3 * column], freq_hz):
            raise BenchError(f"{path}: frequency columns disagree")
    return freq_hz, np.stack([data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(COLUMNS)], -1)


def four_port_y(drives):
    """Y of the block deck's four ports from four drives: Y = I V^-1, columns being the drives."""
    voltages = np.stack([quantities[:, 0::2] for quantities in drives], -1)
    currents = np.stack([quantities[:, 1::2] for quantities in drives], -1)
    return currents @ np.linalg.inv(voltages)


def block_run(folder, header, netlist, around, code, temp_c=None, vdd=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "blocks.sp"
    tail = header_params(header) + [coil_and_wire_params(around), f".param code={code}"]
    if temp_c is not None:
        tail.append(f".temp {temp_c:g}")
    if vdd is not None:
        tail.append(f".param vdd={vdd:g}")
    for name in ["drive1.txt", "drive2.txt", "drive3.txt", "drive4.txt", *NOISE_FILES]:
        (folder / name).unlink(missing_ok=True)
    write_deck(deck, f"kudlna block runs at code {code}", header, netlist, deck_body(BENCHES / "model_blocks.sp"), tail)
    values = figures(run_ngspice(deck), BLOCK_FIGURES, deck)

    drives = []
    for index in range(1, DRIVES + 1):
        freq_hz, quantities = read_drive(folder / f"drive{index}.txt")
        if drives and not np.allclose(freq_hz, drives[0][0]):
            raise BenchError(f"{folder}: drives ran at different frequencies")
        drives.append((freq_hz, quantities))
    freq_hz = drives[0][0]
    noise = []
    for name in NOISE_FILES:
        data = read_columns(folder / name, 2)
        if not np.allclose(data[:, 0], freq_hz):
            raise BenchError(f"{folder / name}: frequencies differ from the drives'")
        noise.append(data[:, 1] ** 2)
    y = four_port_y([quantities for _, quantities in drives])
    return {
        "figures": values,
        "freq_hz": freq_hz,
        "stage1_y": y[:, 0:2, 0:2],
        "stage2_y": y[:, 2:4, 2:4],
        "cross_y": (y[:, 3, 1] + y[:, 1, 3]) / 2,
        "stage1_noise": noise[0],
        "stage2_noise": noise[1],
    }


def _at_report(freq_hz, values):
    index = int(np.argmin(abs(freq_hz - model.REPORT_HZ)))
    if abs(freq_hz[index] - model.REPORT_HZ) > 1e3:
        raise BenchError(f"the block runs hold no point at {model.REPORT_HZ:g} Hz")
    return values[index]


def parameters_of(run, around, temp_k, anchor=None):
    """Block parameters from one block run: fits of Y, then each stage's drain noise, then the bias ratios."""
    freq_hz = run["freq_hz"]
    stage1, errors = model.fit_stage1(freq_hz, run["stage1_y"], around, temp_k, anchor)
    stage2, more_errors = model.fit_stage2(freq_hz, run["stage2_y"], around, temp_k, anchor)
    errors |= more_errors
    supply, more_errors = model.fit_supply(freq_hz, run["cross_y"], around, anchor)
    errors |= more_errors

    point = np.array([model.REPORT_HZ])
    source = PORT_OHM
    load = PORT_OHM + 1 / (2j * math.pi * model.REPORT_HZ * COUPLING_F)
    stage1["g_nd"] = float(model.drain_noise(
        lambda g: model.from_y(*model.stage1(stage1 | {"g_nd": g}, point, around, temp_k)),
        _at_report(freq_hz, run["stage1_noise"]), source, load)[0])
    stage2["g_nd2"] = float(model.drain_noise(
        lambda g: model.stage2(stage2 | {"g_nd2": g}, point, around, temp_k),
        _at_report(freq_hz, run["stage2_noise"]), source, PORT_OHM)[0])

    bias = run["figures"]
    ibias = bias["ibias_ua"]
    if not ibias > 0:
        raise BenchError(f"IBIAS is {ibias} uA")
    values = stage1 | stage2 | supply | {
        "ibias_ua": ibias,
        "k_stage1": bias["idd_stage1_ma"] * 1e3 / ibias,
        "k_stage2": bias["idd_stage2_ma"] * 1e3 / ibias,
        "k_bias": (bias["idd_bias_ma"] + bias["idd_dac_ma"]) * 1e3 / ibias,
    }
    return values, errors


def build_parameters(folder, header, netlist, around, corner, temp_c, vdd, code, iref_ua):
    """The corner's parameters at the trimmed code, and their laws from one step in code, temperature and supply."""
    code_step = CODE_STEP if code + CODE_STEP <= 15 else -CODE_STEP
    temp_step = TEMP_STEPS[temp_c < 40]
    supply_step = SUPPLY_STEPS[vdd < 1.9]
    runs = {
        "base": block_run(folder / "base", header, netlist, around, code),
        "code": block_run(folder / "code", header, netlist, around, code + code_step),
        "temp": block_run(folder / "temp", header, netlist, around, code, temp_c=temp_c + temp_step),
        "supply": block_run(folder / "supply", header, netlist, around, code, vdd=vdd + supply_step),
    }
    temps = {"base": temp_c, "code": temp_c, "temp": temp_c + temp_step, "supply": temp_c}
    fitted = {"base": parameters_of(runs["base"], around, temp_c + model.KELVIN)}
    for name in ("code", "temp", "supply"):
        fitted[name] = parameters_of(runs[name], around, temps[name] + model.KELVIN, anchor=fitted["base"][0])

    values = fitted["base"][0]
    current_ratio = fitted["code"][0]["ibias_ua"] / values["ibias_ua"]
    steps = (current_ratio, (temp_c + temp_step + model.KELVIN) / (temp_c + model.KELVIN), temp_step, supply_step)
    laws = {name: model.law_coefficients(values[name], fitted["code"][0][name], fitted["temp"][0][name],
                                         fitted["supply"][0][name], steps, model.law_floor(name))
            for name in model.PARAMETERS}
    parameters = model.Parameters(corner, temp_c, vdd, code, iref_ua, values, laws)
    errors = {name: max(fit[1][name] for fit in fitted.values()) for name in fitted["base"][1]}
    return parameters, errors, current_ratio / model.dac_ratio(code + code_step, code)


def reference(folder, header, netlist, code):
    """The whole amplifier at the code: S21 and S11 at 2.44 GHz from sp.sp, NF from noise.sp."""
    values = {}

    start = time.perf_counter()
    deck, _ = run_bench(folder / "sp", "sp", header, netlist, code)
    values["sp_seconds"] = time.perf_counter() - start
    try:
        band = rf.read_touchstone(deck.parent / "band.s2p")
    except ValueError as error:
        raise BenchError(f"{deck}: {error}") from None
    index = int(np.argmin(abs(band.f - model.REPORT_HZ)))
    if abs(band.f[index] - model.REPORT_HZ) > 1e3:
        raise BenchError(f"{deck}: band.s2p holds no point at 2.44 GHz")
    values["gain_db"] = float(20 * np.log10(abs(band.s[index, 1, 0])))
    values["s11_db"] = float(20 * np.log10(abs(band.s[index, 0, 0])))
    values["band_hz"] = band.f

    deck, text = run_bench(folder / "noise", "noise", header, netlist, code)
    values["nf_db"] = figures(text, ["nf_2g44_db"], deck)["nf_2g44_db"]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.modelbench")
    gate_resistance.add_sites_argument(parser)
    args = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        header, netlist, folder = bench_inputs(args.gates)
    except KeyError as missing:
        print(f"kudlna.modelbench: {missing.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"kudlna.modelbench: {error}", file=sys.stderr)
        return 1
    iref_ua = 50.0 * float(os.environ.get("SIGNOFF_IREF_SCALE", "1"))

    overrides = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in model.RETURN_PARAMETERS
                 if f"SIGNOFF_{name.upper()}" in os.environ}
    try:
        around = model.surroundings(return_overrides=overrides)
        trim_folder = folder / "trim"
        trim_folder.mkdir(exist_ok=True)
        result = trim.search(NgspiceTester(trim_folder, header, netlist))
        print(result.report(), file=sys.stderr)

        parameters, errors, dac_law_ratio = build_parameters(
            folder / "blocks", header, netlist, around, corner, temp_c, vdd, result.code, iref_ua)
        model.save_parameters(parameters, folder / "params.json")
        transistors = reference(folder, header, netlist, result.code)

        start = time.perf_counter()
        response = model.evaluate(parameters, transistors["band_hz"], around=around)
        model_seconds = time.perf_counter() - start
        at_report = model.evaluate(parameters, [model.REPORT_HZ], around=around)
    except (BenchError, trim.TrimError, model.ModelError) as error:
        print(f"kudlna.modelbench: {error}", file=sys.stderr)
        return 1

    printed = {
        "code": result.code,
        "trim_measurements": result.measurements,
        "model_gain_db": float(at_report.s21_db[0]),
        "gain_db": transistors["gain_db"],
        "gain_error_db": abs(float(at_report.s21_db[0]) - transistors["gain_db"]),
        "model_s11_db": float(at_report.s11_db[0]),
        "s11_db": transistors["s11_db"],
        "model_nf_db": float(at_report.nf_db[0]),
        "nf_db": transistors["nf_db"],
        "nf_error_db": abs(float(at_report.nf_db[0]) - transistors["nf_db"]),
        "model_idd_trim_ma": model.supply_current_ma(parameters, result.code, TRIM_TEMP, TRIM_VDD),
        "idd_trim_ma": result.current_ma,
        "dac_law_ratio": dac_law_ratio,
        "model_time_ratio": model_seconds / transistors["sp_seconds"],
    }
    printed |= {f"fit_{name}_pct": 100 * value for name, value in errors.items()}
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"kudlna.modelbench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model evaluation of {len(response.freq_hz)} points took {model_seconds:.4g} s, "
          f"the transistor sp run {transistors['sp_seconds']:.4g} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
