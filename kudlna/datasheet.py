"""Datasheet of kudlna (doc/datasheet.md and its plots) from one signoff run of signoff/kudlna.toml."""

import argparse
import csv
import fnmatch
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from kudlna import rf

CONFIG = "signoff/kudlna.toml"
PENDING = "signoff/pending"
LINEARITY = "doc/linearity.csv"
SIZES = "build/datasheet/layout_size.json"
BLOCK_RUNS = "build/signoff"

TYPICAL_CORNER = "tt"
TYPICAL_IREF = 1.0
IREF_UA = 50.0
TARGET_MA = 5.5
RESET_CODE = 8
CODES = np.arange(16)
TEMPERATURES_C = np.linspace(-20, 85, 22)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LINEARITY_HEADER = ["corner", "load", "figure", "value", "unit", "status", "note"]
LINEARITY_FIGURES = ("p1db_in_dbm", "iip3_in_dbm", "gain_db")
LINEARITY_LOADS = {"port_and_mixer": "mixer and 50 ohm port", "mixer_alone": "mixer alone"}
LINEARITY_COMMENTS = {
    "command": r"^command:?\s+(.+)$",
    "date": r"\bdate:?\s+(\d{4}-\d{2}-\d{2})",
    "commit": r"\bcommit:?\s+([0-9a-f]{7,40})\b",
}
MODEL_FUNCTIONS = ("load_parameters", "evaluate", "supply_current_ma")
MODEL_SIGNATURES = (
    "load_parameters(path), evaluate(parameters, freq_hz, temp_c=None, vdd=None, code=None) "
    "returning s21_db, s11_db and nf_db, and supply_current_ma(parameters, code, temp_c=None, vdd=None)"
)

PLOTS = {
    "sparams": "datasheet_sparams.png",
    "nf": "datasheet_nf.png",
    "trim": "datasheet_trim.png",
    "temperature": "datasheet_temperature.png",
}
PLOT_SIZE_IN = (6.4, 4.0)
PLOT_DPI = 100
CURVE_COLOURS = ["black", "tab:red", "tab:blue", "tab:green"]
LIMIT_COLOUR = "0.45"

# figures printed by the trimmed bench that the curves must agree with
CURVE_TOLERANCE_DB = {"nf": 0.002, "s21": 0.1}

WHERE = re.compile(r"^(?P<corner>\w+)(?P<params>(?:\s+\w+=[^\s=]+)*)(?:\s+sample\s+(?P<sample>\d+))?$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


class DatasheetError(RuntimeError):
    pass


# ---- run and configuration --------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    params: tuple = ()
    sample: int | None = None

    @classmethod
    def parse(cls, text):
        match = WHERE.match(text.strip())
        if not match:
            raise ValueError(f"unreadable place {text!r}")
        params = []
        for item in match["params"].split():
            name, _, value = item.partition("=")
            params.append((name, float(value)))
        sample = int(match["sample"]) if match["sample"] else None
        return cls(match["corner"], tuple(params), sample)

    @property
    def iref_scale(self):
        return dict(self.params).get("iref_scale")

    def folder(self):
        """Run folder name as signoff writes it, e.g. ss_hot_iref_scale_0.8."""
        name = self.corner + "".join(f"_{key}_{value}" for key, value in self.params)
        return name + (f"_sample_{self.sample}" if self.sample is not None else "")

    def label(self):
        text = self.corner
        if self.iref_scale is not None:
            text += f", IREF x{self.iref_scale:.1f}"
        if self.sample is not None:
            text += f", sample {self.sample}"
        return text


@dataclass
class Value:
    point: Point
    value: float
    unit: str


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    values: list = field(default_factory=list)


@dataclass
class Config:
    name: str
    rows: list
    corners: list
    goals: list
    cells: list
    drawn: dict


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root="."):
    """Rows, corners, goals and cells of a configuration and the files it includes.

    Included paths are relative to the project's root, as signoff takes them.
    """
    path = Path(path)
    root = Path(root)
    top = _read_toml(path)
    includes = top.get("include", [])
    parts = [_read_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(top)

    rows, corners, goals, cells = [], [], [], []
    for part in parts:
        corners += part.get("corner", [])
        goals += part.get("goal", [])
        cells += part.get("cell", [])
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
            rows.append(Row(
                name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                stretch=bool(entry.get("stretch", False)),
            ))
    library = top.get("library", {}).get("cells", [])
    drawn = {cell["name"]: cell.get("parasitics", "") for cell in cells if cell.get("layout")}
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a [[spec]] row is named twice")
    return Config(top.get("name", path.stem), rows, corners, goals, library, drawn)


def read_values(path, config=None):
    """values.csv of a run: every row's values by row name, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {','.join(VALUES_HEADER)}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}: line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, where, text, unit, _ = fields
            try:
                value = float(text)
                point = Point.parse(where)
            except ValueError as error:
                raise DatasheetError(f"{path}: line {number}: {error}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number}: value {text}")
            values.setdefault(name, []).append(Value(point, value, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    if config is not None:
        known = {row.name for row in config.rows}
        unknown = sorted(set(values) - known)
        if unknown:
            raise DatasheetError(f"{path}: rows not in the configuration: {', '.join(unknown)}")
        for row in config.rows:
            row.values = values.get(row.name, [])
            units = {value.unit for value in row.values}
            if units and units != {row.unit}:
                raise DatasheetError(f"{path}: row {row.name} in {sorted(units)}, the configuration says {row.unit!r}")
    return values


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def is_pending(pending, config_name, row_name):
    return any(fnmatch.fnmatchcase(f"{config_name}:spec:{row_name}", key) for key in pending)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("version", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


# ---- electrical table -------------------------------------------------------------

def summary(row):
    """Least, typical and greatest value of a row over corners and reference spread.

    Typical is tt at iref_scale 1.0, or tt alone where the row has no reference
    points; rows over mismatch samples have none.
    """
    if not row.values:
        return None, None, None
    numbers = [value.value for value in row.values]
    typical = None
    if not any(value.point.sample is not None for value in row.values):
        swept = any(value.point.iref_scale is not None for value in row.values)
        wanted = [
            value.value for value in row.values
            if value.point.corner == TYPICAL_CORNER
            and (value.point.iref_scale == TYPICAL_IREF if swept else not value.point.params)
        ]
        if len(wanted) > 1:
            raise DatasheetError(f"row {row.name}: {len(wanted)} typical values")
        typical = wanted[0] if wanted else None
    return min(numbers), typical, max(numbers)


def worst(row):
    """The value that the limit judges, and where it was found."""
    if not row.values:
        return None
    if row.minimum is not None and row.maximum is None:
        return min(row.values, key=lambda value: value.value)
    if row.maximum is not None and row.minimum is None:
        return max(row.values, key=lambda value: value.value)
    raise DatasheetError(f"row {row.name}: a worst value needs exactly one of min and max")


def transistor_source(config):
    """How much of the IP the transistor rows simulate from extracted layouts."""
    if not config.drawn:
        return "schematic"
    if set(config.cells) <= set(config.drawn):
        return "extracted layout"
    return "extracted core"


def source_label(row, config):
    if row.figure.startswith("model."):
        return "model"
    source = transistor_source(config)
    return f"{source} [1]" if source == "extracted core" else source


def extraction_note(config):
    drawn = [cell for cell in config.cells if cell in config.drawn]
    schematic = [cell for cell in config.cells if cell not in config.drawn]
    if not drawn or not schematic:
        return ""
    only_c = all(config.drawn[cell] == "c" for cell in drawn)
    verb = "is" if len(drawn) == 1 else "are"
    text = (f"[1] Extracted core ({_join(schematic)} schematic): {_join(drawn)} {verb} simulated from "
            f"{'its' if len(drawn) == 1 else 'their'} extracted layout{'' if len(drawn) == 1 else 's'}")
    text += " with capacitance only, so gate and wiring resistance are left out" if only_c else ""
    text += (f". {_join(schematic)} is a schematic with estimated wire loads, and since one cell is a "
             f"schematic the run's values.csv says schematic in its netlist column for every row.")
    return text


def within(row, value):
    return ((row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum))


def row_status(row, report, pending, config_name):
    """met, unmet or pending as the run judged the row; stretch rows gate nothing, so they are judged here."""
    open_row = is_pending(pending, config_name, row.name)
    if row.stretch:
        if not row.values:
            return "pending (stretch)" if open_row else "not measured (stretch)"
        return ("met" if all(within(row, value.value) for value in row.values) else "unmet") + " (stretch)"

    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    if row.name not in items:
        if open_row:
            return "pending"
        raise DatasheetError(f"report.json: no spec item for row {row.name}")
    item = items[row.name]
    if item["status"] == "pass":
        return "met"
    if item.get("pending") or open_row:
        return "unmet, pending" if row.values else "pending"
    return "unmet"


def check_worst(row, report):
    """The run's own figure of a row must be the worst of values.csv, else the two files disagree."""
    found = worst(row)
    figure = report["figures"].get(f"spec.{row.name}")
    if found is None or figure is None:
        if (found is None) != (figure is None):
            raise DatasheetError(f"row {row.name}: values.csv and report.json disagree on whether it has a figure")
        return
    if not math.isclose(found.value, figure, rel_tol=1e-6, abs_tol=1e-9):
        raise DatasheetError(f"row {row.name}: worst of values.csv {found.value:g}, report.json says {figure:g}")


def goal_lines(config, report):
    items = {item["name"]: item for item in report["checks"].get("goals", {}).get("items", [])}
    lines = []
    for goal in config.goals:
        name = goal["figure"]
        if name not in report["figures"]:
            raise DatasheetError(f"report.json: no figure {name}")
        value = report["figures"][name]
        if "max" in goal or "min" in goal:
            if name not in items:
                raise DatasheetError(f"report.json: no goals item for {name}")
            status = "met" if items[name]["status"] == "pass" else "unmet"
        else:
            status = "printed"
        lines.append((name, goal, value, status))
    return lines


# ---- curves from the trimmed bench ------------------------------------------------

def worst_points(config):
    rows = {row.name: row for row in config.rows}
    picks = [("gain_band", min, "least gain"), ("s11_band", max, "greatest S11"), ("nf_band", max, "greatest NF")]
    found = {}
    for name, pick, reason in picks:
        if name not in rows or not rows[name].values:
            raise DatasheetError(f"values.csv: no values of {name}, so no worst corner")
        point = pick(rows[name].values, key=lambda value: value.value).point
        found.setdefault(point, []).append(reason)
    return found


def nominal(corner):
    return Point(corner, (("iref_scale", TYPICAL_IREF),))


def typical_point():
    return nominal(TYPICAL_CORNER)


def model_corners(points):
    """tt and the corner of least gain, where the model curves are drawn."""
    least_gain = next(point for point, reasons in points.items() if "least gain" in reasons)
    return list(dict.fromkeys([TYPICAL_CORNER, least_gain.corner]))


def read_figures(path):
    """name = value lines printed by a command bench."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for name, text in FIGURE_LINE.findall(path.read_text()):
        try:
            found[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {text} is not a number") from None
    return found


def read_nf(path):
    """Frequency and NF columns written by ngspice wrdata under a header line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "nf_db"]:
        raise DatasheetError(f"{path}: header {lines[0] if lines else 'missing'}, expected frequency nf_db")
    try:
        data = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: garbled number") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise DatasheetError(f"{path}: expected two columns and at least two rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: NaN, inf or a frequency that does not increase")
    return data[:, 0], data[:, 1]


@dataclass
class Curves:
    point: Point
    reasons: list
    code: int
    figures: dict
    wide: object
    nf_band: tuple
    nf_wide: tuple


def curve_files(run, point):
    folder = Path(run) / "spec" / "trimmed" / point.folder()
    return {
        "figures": folder / "command.log",
        "wide": folder / "sp" / "wide.s2p",
        "nf_band": folder / "noise" / "nf.csv",
        "nf_wide": folder / "noise" / "nf_wide.csv",
    }


def read_curves(run, point, reasons):
    files = curve_files(run, point)
    figures = read_figures(files["figures"])
    for name in ("code", "idd_trim_ma", "s21_2g44_db", "nf_max_db", "nf_2g44_db"):
        if name not in figures:
            raise DatasheetError(f"{files['figures']}: no {name}")
    try:
        wide = rf.read_touchstone(files["wide"])
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    curves = Curves(point, reasons, int(figures["code"]), figures, wide, read_nf(files["nf_band"]),
                    read_nf(files["nf_wide"]))

    nf_max = float(np.max(curves.nf_band[1]))
    if abs(nf_max - figures["nf_max_db"]) > CURVE_TOLERANCE_DB["nf"]:
        raise DatasheetError(f"{files['nf_band']}: greatest NF {nf_max:.4f} dB, the bench printed "
                             f"{figures['nf_max_db']:.4f} dB")
    s21_centre = float(np.interp(rf.CENTRE_HZ, wide.f, 20 * np.log10(abs(wide.s[:, 1, 0]))))
    if abs(s21_centre - figures["s21_2g44_db"]) > CURVE_TOLERANCE_DB["s21"]:
        raise DatasheetError(f"{files['wide']}: S21 at 2.44 GHz {s21_centre:.3f} dB, the bench printed "
                             f"{figures['s21_2g44_db']:.3f} dB")
    return curves


# ---- model ------------------------------------------------------------------------

def load_model():
    try:
        from kudlna import model
    except ModuleNotFoundError as error:
        if error.name != "kudlna.model":
            raise
        raise DatasheetError(f"kudlna/model.py does not exist; the datasheet needs {MODEL_SIGNATURES}") from None
    missing = [name for name in MODEL_FUNCTIONS if not callable(getattr(model, name, None))]
    if missing:
        raise DatasheetError(f"kudlna.model has no {', '.join(missing)}; the datasheet needs {MODEL_SIGNATURES}")
    return model


def model_parameters_path(run, corner):
    return Path(run) / "spec" / "model" / corner / "params.json"


def _finite(values, what):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if not np.all(np.isfinite(values)):
        raise DatasheetError(f"model: {what} is not finite")
    return values


def _model_call(function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except (ValueError, KeyError, OSError) as error:
        raise DatasheetError(f"kudlna.model.{function.__name__}: {error}") from None


def model_at_centre(model, parameters, what, **conditions):
    result = _model_call(model.evaluate, parameters, np.array([rf.CENTRE_HZ]), **conditions)
    return (float(_finite(result.s21_db, f"s21_db {what}")[0]), float(_finite(result.nf_db, f"nf_db {what}")[0]))


def model_temperature(model, parameters):
    gain, noise = zip(*(model_at_centre(model, parameters, f"at {temp:g} C", temp_c=float(temp))
                        for temp in TEMPERATURES_C))
    return np.array(gain), np.array(noise)


def model_trim(model, parameters):
    current = np.array([float(_model_call(model.supply_current_ma, parameters, int(code))) for code in CODES])
    _finite(current, "supply current")
    gain = np.array([model_at_centre(model, parameters, f"at code {code}", code=int(code))[0] for code in CODES])
    return current, gain


# ---- linearity and layout ---------------------------------------------------------

def read_linearity(path):
    """doc/linearity.csv: its comment lines as a dict, then its rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (make linearity writes it)")
    lines = path.read_text().splitlines()
    meta = {}
    while lines and lines[0].startswith("#"):
        comment = lines.pop(0).lstrip("#").strip()
        for key, pattern in LINEARITY_COMMENTS.items():
            match = re.search(pattern, comment)
            if match and key not in meta:
                meta[key] = match[1].strip()
    for key in ("date", "command"):
        if key not in meta:
            raise DatasheetError(f"{path}: no {key} in its comment lines")
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != LINEARITY_HEADER:
        raise DatasheetError(f"{path}: header {header}, expected {','.join(LINEARITY_HEADER)}")
    rows = []
    for number, fields in enumerate(reader, start=1):
        if not fields:
            continue
        if len(fields) != len(LINEARITY_HEADER):
            raise DatasheetError(f"{path}: data line {number}: {len(fields)} fields")
        entry = dict(zip(LINEARITY_HEADER, (text.strip() for text in fields)))
        if entry["figure"] not in LINEARITY_FIGURES or entry["load"] not in LINEARITY_LOADS:
            raise DatasheetError(f"{path}: data line {number}: unknown figure or load")
        if entry["status"] == "measured":
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}: data line {number}: value {entry['value']!r}") from None
            if not math.isfinite(entry["value"]):
                raise DatasheetError(f"{path}: data line {number}: value is not finite")
        elif entry["status"] == "failed":
            if entry["value"] or not entry["note"]:
                raise DatasheetError(f"{path}: data line {number}: a failed figure has no value and gives its reason")
            entry["value"] = None
        else:
            raise DatasheetError(f"{path}: data line {number}: status {entry['status']!r}")
        rows.append(entry)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return meta, rows


def read_sizes(path, blocks, block_runs):
    """Bounding boxes from kudlna.layout_size, held to the area that each block's run reports."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (kudlna.layout_size writes it with the klayout Python)")
    try:
        sizes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for block in blocks:
        if not isinstance(sizes.get(block), dict) or not {"width_um", "height_um"} <= set(sizes[block]):
            raise DatasheetError(f"{path}: no width_um and height_um of {block}")
        report = read_report(Path(block_runs) / block / "report.json")
        area = report["figures"].get(f"{block}.area_um2")
        size = sizes[block]
        if area is None:
            raise DatasheetError(f"{block_runs}/{block}/report.json: no {block}.area_um2")
        if not math.isclose(size["width_um"] * size["height_um"], area, rel_tol=1e-3):
            raise DatasheetError(f"{path}: {block} is {size['width_um']} x {size['height_um']} um, "
                                 f"its run reports {area:g} um2")
        size["area_um2"] = area
        size["verdict"] = report["verdict"]
        size["checks"] = {name: check["status"] for name, check in report["checks"].items()
                          if name in ("drc", "lvs", "pex")}
    return {block: sizes[block] for block in blocks}


# ---- which run ----------------------------------------------------------------------

def _git(*args):
    done = subprocess.run(["git", *args], capture_output=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def run_identity(report_path, report):
    """Date of the run (its report.json) and the commit whose files it read."""
    when = datetime.fromtimestamp(Path(report_path).stat().st_mtime, timezone.utc)
    inputs = {os.path.normpath(name): digest for name, digest in report["inputs"].items()}
    tracked = {name: digest for name, digest in inputs.items() if not name.startswith("build" + os.sep)}
    commits = _git("log", "--format=%H", f"--until={when.isoformat()}", "-n", "30").decode().split()
    if not commits:
        raise DatasheetError(f"git: no commit before {when:%Y-%m-%d %H:%M} UTC")

    def changed(commit):
        differ = []
        for name, digest in tracked.items():
            done = subprocess.run(["git", "show", f"{commit}:{name}"], capture_output=True)
            if done.returncode != 0 or hashlib.sha256(done.stdout).hexdigest() != digest:
                differ.append(name)
        return differ

    for commit in commits:
        if not changed(commit):
            return when, commit[:7], []
    return when, commits[0][:7], changed(commits[0])


# ---- plots --------------------------------------------------------------------------

def _figure(panels):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, panels, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    return plt, figure, np.atleast_1d(axes)


def _legend_below(figure, axis):
    handles, labels = axis.get_legend_handles_labels()
    columns = 1 if len(labels) < 4 else 2
    figure.legend(handles, labels, loc="lower center", ncol=columns, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.05 * math.ceil(len(labels) / columns) + 0.01, 1, 1))


def _png(plt, figure):
    from PIL import Image

    if not figure.legends:
        figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI)
    plt.close(figure)

    # a palette of 64 colours keeps a plot near 20 kB instead of 60
    image = Image.open(io.BytesIO(buffer.getvalue())).convert("RGB").quantize(colors=64)
    buffer = io.BytesIO()
    image.save(buffer, format="png", optimize=True)
    return buffer.getvalue()


def _band(axis):
    axis.axvspan(rf.BAND_HZ[0] / 1e9, rf.BAND_HZ[1] / 1e9, color="0.9", zorder=0)
    axis.grid(True, color="0.85", linewidth=0.5)


def _curve_label(curves):
    text = f"{curves.point.label()}, code {curves.code}"
    return text if not curves.reasons else f"{text} ({', '.join(curves.reasons)})"


def plot_sparams(curves, gain_min_db, s11_max_db):
    plt, figure, (gain_axis, match_axis) = _figure(2)
    for colour, entry in zip(CURVE_COLOURS, curves):
        ghz = entry.wide.f / 1e9
        gain_axis.plot(ghz, 20 * np.log10(abs(entry.wide.s[:, 1, 0])), color=colour, linewidth=1,
                       label=_curve_label(entry))
        match_axis.plot(ghz, 20 * np.log10(abs(entry.wide.s[:, 0, 0])), color=colour, linewidth=1)
    for axis, limit, name in ((gain_axis, gain_min_db, "S21 (dB)"), (match_axis, s11_max_db, "S11 (dB)")):
        _band(axis)
        axis.hlines(limit, *(edge / 1e9 for edge in rf.BAND_HZ), color=LIMIT_COLOUR, linestyle="--", linewidth=1.5)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(name)
    _legend_below(figure, gain_axis)
    return _png(plt, figure)


def plot_nf(curves, nf_max_db):
    plt, figure, (axis,) = _figure(1)
    for colour, entry in zip(CURVE_COLOURS, curves):
        axis.plot(entry.nf_wide[0] / 1e9, entry.nf_wide[1], color=colour, linewidth=1, label=_curve_label(entry))
        axis.plot(entry.nf_band[0] / 1e9, entry.nf_band[1], color=colour, linestyle="none", marker=".", markersize=3)
    _band(axis)
    axis.hlines(nf_max_db, *(edge / 1e9 for edge in rf.BAND_HZ), color=LIMIT_COLOUR, linestyle="--", linewidth=1.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    _legend_below(figure, axis)
    return _png(plt, figure)


def plot_trim(model_current, model_gain, points):
    plt, figure, (current_axis, gain_axis) = _figure(2)
    current_axis.plot(CODES, model_current, color="black", marker=".", linewidth=1, label="model, tt")
    current_axis.axhline(TARGET_MA, color=LIMIT_COLOUR, linestyle="--", linewidth=1)
    gain_axis.plot(CODES, model_gain, color="black", marker=".", linewidth=1, label="model, tt")
    current_axis.plot(*zip(*points["current"]), color="tab:red", linestyle="none", marker="o", fillstyle="none",
                      label="transistors, tt")
    gain_axis.plot(*zip(*points["gain"]), color="tab:red", linestyle="none", marker="o", fillstyle="none",
                   label="transistors, tt")
    for axis, name in ((current_axis, "supply current (mA)"), (gain_axis, "S21 at 2.44 GHz (dB)")):
        axis.grid(True, color="0.85", linewidth=0.5)
        axis.set_xlabel("trim code")
        axis.set_ylabel(name)
        axis.set_xticks(CODES[::3])
    _legend_below(figure, current_axis)
    return _png(plt, figure)


def plot_temperature(lines, points):
    plt, figure, (gain_axis, noise_axis) = _figure(2)
    for colour, (label, gain, noise) in zip(CURVE_COLOURS, lines):
        gain_axis.plot(TEMPERATURES_C, gain, color=colour, linewidth=1, label=f"model, {label}")
        noise_axis.plot(TEMPERATURES_C, noise, color=colour, linewidth=1)
    for colour, (label, temp, gain, noise) in zip(CURVE_COLOURS, points):
        gain_axis.plot(temp, gain, color=colour, marker="o", fillstyle="none", linestyle="none",
                       label=f"transistors, {label}")
        noise_axis.plot(temp, noise, color=colour, marker="o", fillstyle="none", linestyle="none")
    for axis, name in ((gain_axis, "S21 at 2.44 GHz (dB)"), (noise_axis, "NF at 2.44 GHz (dB)")):
        axis.grid(True, color="0.85", linewidth=0.5)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(name)
    _legend_below(figure, gain_axis)
    return _png(plt, figure)


# ---- text ---------------------------------------------------------------------------

DIAGRAM = """\
 module (off-chip)                   pad   kudlna macro, VDD 1.62-1.98 V
 50 ohm  +-----------------------+  1 nH  +------------------+ LD +------------------+ RFOUT
 source -| Fano-Chebyshev        |--------| lna_cascode      |----| lna_fb           |----> mixer
         | band-pass, capacitive |  RFIN  | Cblk 11 pF, M1,  |    | Cc, shunt-fb amp |      250 fF // 2 kohm
         | Norton, 0402 parts    | ESD,   | M2, Rg, de-Q,    |    | Co               |
         | module/match.sp       | 0.12pF | Rs-Cs, Rdc       |    |                  |
         +-----------------------+        +--LS---------LD---+    +--G==FB---VBP-----+
                                             |Ls 1.2 nH   |Ld 14.5 nH (Q 12, outside the core)
 IREF -> lna_trimdac -- IBIAS --> lna_bias --VB1--> lna_cascode (M1 gate, through Rg)
 TRIM[3:0], EN ^                   EN ^    --VBC--> lna_cascode (cascode gate, load compensation)
                                           --VBP--> lna_fb (p-channel load)"""


def _offset(difference_db):
    return f"{abs(difference_db):.2f} dB {'above' if difference_db >= 0 else 'below'}"


def _join(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def number(value):
    if value is None:
        return ""
    if value != 0 and abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(minimum, maximum, unit):
    unit = f" {unit}" if unit else ""
    parts = []
    if minimum is not None:
        parts.append(f">= {number(minimum)}{unit}")
    if maximum is not None:
        parts.append(f"<= {number(maximum)}{unit}")
    return ", ".join(parts) or "none"


def _corner_range(corners, key):
    values = [corner[key] for corner in corners]
    return min(values), max(values)


def _typical_corner(corners):
    for corner in corners:
        if corner["name"] == TYPICAL_CORNER:
            return corner
    raise DatasheetError(f"the configuration has no corner {TYPICAL_CORNER}")


def _iref_range(config):
    scales = sorted({value.point.iref_scale for row in config.rows for value in row.values
                     if value.point.iref_scale is not None})
    if not scales:
        raise DatasheetError("values.csv: no row at any iref_scale")
    return scales[0], scales[-1]


def render(data):
    config, report = data["config"], data["report"]
    when, commit, changed = data["identity"]
    typical = data["curves"][0]
    corner = _typical_corner(config.corners)
    vdd_low, vdd_high = _corner_range(config.corners, "vdd")
    temp_low, temp_high = _corner_range(config.corners, "temp")
    iref_low, iref_high = _iref_range(config)
    run_name = f"signoff {report['version']} run of {data['config_path']} on {when:%Y-%m-%d}, commit {commit}"
    if changed:
        run_name += f" with uncommitted changes in {', '.join(changed)}"
    caption_run = f"Signoff run of {when:%Y-%m-%d} on commit {commit}."
    transistors = transistor_source(config)
    schematic = [cell for cell in config.cells if cell not in config.drawn]
    if schematic:
        transistors += f" ({_join(schematic)} schematic)"
    worst = [entry for entry in data["curves"] if entry.reasons]

    out = []
    add = out.append
    add(f"<!-- generated by python3 -m kudlna.datasheet (make datasheet) from {data['run']} "
        f"(signoff run of {when:%Y-%m-%d}, commit {commit}) and kudlna.model; do not edit -->")
    add("# kudlna datasheet")
    add("")
    add("kudlna is a low-noise amplifier hard macro for 2.36-2.5 GHz in SKY130, for the receiver of a "
        "body-area radio. A cascode stage with inductive source degeneration drives a resistive "
        "shunt-feedback second stage, which drives the mixer input. A bias mirror sets both stages from "
        "a reference current, and a 4-bit DAC on that reference is trimmed in production to 5.5 mA of "
        "supply current at 27 C and 1.8 V. The input match is an off-chip Fano-Chebyshev band-pass "
        "network on the module (module/match.sp). The coils are lumped models with a Q of 12 outside the core.")
    add("")
    add("## Block diagram")
    add("")
    add("```")
    add(DIAGRAM)
    add("```")
    add("")
    add("## Pins")
    add("")
    add("| pin | kind | function | min | typ | max | unit |")
    add("|---|---|---|---|---|---|---|")
    add(f"| VDD | supply | supply, fed through the bond wire | {number(vdd_low)} | {number(corner['vdd'])} "
        f"| {number(vdd_high)} | V |")
    add("| VSS | ground | ground and substrate | | 0 | | V |")
    add("| RFIN | RF input | from the module network through the pad; DC-blocked on chip and held at 0 V "
        "by 20 kohm | | | | |")
    add("| RFOUT | RF output | to the mixer input (250 fF // 2 kohm); DC-blocked on chip | | | | |")
    add(f"| IREF | current input | reference current into the pin; the plan holds the pin at most 0.9 V, "
        f"which these runs do not measure "
        f"| {number(IREF_UA * iref_low)} | {number(IREF_UA)} | {number(IREF_UA * iref_high)} | uA |")
    add("| EN | digital input | 1 turns the amplifier on; CMOS levels at VDD | | | | |")
    add(f"| TRIM3..TRIM0 | digital inputs | trim code, TRIM3 the MSB; reset code {RESET_CODE} "
        f"| 0 | {typical.code} | 15 | |")
    add("")
    add(f"The typical trim code is the one that the production trim picks at tt with 50 uA of IREF. Every "
        f"part is trimmed at 27 C and 1.8 V to the code nearest {TARGET_MA} mA, and keeps that code over "
        f"supply and temperature.")
    add("")
    add("## Default conditions")
    add("")
    add("Unless a figure says otherwise it is taken under these conditions.")
    add("")
    add("| condition | value |")
    add("|---|---|")
    add(f"| process | {corner['process']} |")
    add(f"| supply | {number(corner['vdd'])} V (range {number(vdd_low)} to {number(vdd_high)} V) |")
    add(f"| temperature | {number(corner['temp'])} C (range {number(temp_low)} to {number(temp_high)} C) |")
    add(f"| IREF | {number(IREF_UA)} uA (range x{number(iref_low)} to x{number(iref_high)}) |")
    add(f"| trim code | the trimmed code ({typical.code} at tt) |")
    add("| source | 50 ohm through the module network, the 1 nH bond wire and the RFIN pad |")
    add("| load | mixer model 250 fF // 2 kohm, plus the 50 ohm port in S-parameter and noise benches |")
    add("")
    add(f"Minimum and maximum are taken over these corners and IREF from x{number(iref_low)} to "
        f"x{number(iref_high)}, each at its own trimmed code:")
    add("")
    add("| corner | process | VDD (V) | temperature (C) | resistors | capacitors |")
    add("|---|---|---|---|---|---|")
    for entry in config.corners:
        add(f"| {entry['name']} | {entry['process']} | {number(entry['vdd'])} | {number(entry['temp'])} "
            f"| {entry.get('res', 'typical')} | {entry.get('cap', 'typical')} |")
    add("")

    add("## Electrical characteristics")
    add("")
    add("| row | description | min | typ | max | unit | limit | status | source |")
    add("|---|---|---|---|---|---|---|---|---|")
    for row in config.rows:
        low, typ, high = summary(row)
        label = row.name + (" (stretch)" if row.stretch else "")
        add(f"| {label} | {row.about} | {number(low)} | {number(typ)} | {number(high)} | {row.unit} "
            f"| {limit_text(row.minimum, row.maximum, row.unit)} | {data['status'][row.name]} "
            f"| {source_label(row, config)} |")
    for name, goal, value, status in data["goals"]:
        about = ("spread of S21 at 2.44 GHz over corners and IREF, after trim" if name == "gain_spread_db" else
                 f"spread of S21 at 2.44 GHz over corners and IREF at the reset code {RESET_CODE}"
                 if name == "gain_spread_untrimmed_db" else goal.get("value", ""))
        add(f"| {name} | {about} | | {number(value)} | | dB | {limit_text(goal.get('min'), goal.get('max'), 'dB')} "
            f"| {status} | {source_label(Row(name, name, ''), config)} |")
    add("")
    add(extraction_note(config))
    add("")
    add("Typical is tt at IREF x1.0, or tt alone for a row without IREF points. Rows over mismatch samples "
        "(dac_monotonic, trim_cover_mismatch) have no typical value. The bounds of gain_2g44_high and "
        "gain_2g44_untrimmed_high only order the values for the spreads. A pending row is still open in "
        "signoff/pending.")
    add("")

    add("## Curves")
    add("")
    worst_text = "; ".join(f"{entry.point.label()} at code {entry.code} ({', '.join(entry.reasons)})"
                           for entry in worst)
    add(f"![S21 and S11 against frequency]({PLOTS['sparams']})")
    add("")
    add(f"S21 and S11 from the module input to RFOUT at the trimmed code, from the {transistors}, at tt with "
        f"IREF x1.0 (code {typical.code}) and at the worst points of the run: {worst_text}. The band is "
        f"shaded and the dashed lines are the limits. {caption_run}")
    add("")
    add(f"![Noise figure against frequency]({PLOTS['nf']})")
    add("")
    add(f"Noise figure from .noise with the source at 290 K, from the {transistors}, at the same points. "
        f"The dots are the band sweep that the nf_band row judges. {caption_run}")
    add("")
    add(f"![Supply current and gain against trim code]({PLOTS['trim']})")
    add("")
    add(f"Supply current and S21 at 2.44 GHz against trim code at tt, 27 C and 1.8 V, from the model with "
        f"the parameters of the run's model bench. The circles are the run's transistor points at IREF x1.0 "
        f"from the {transistors}: the current of the trimmed code {typical.code} in the trim search, and S21 "
        f"at that code and at the reset code {RESET_CODE}. {caption_run}")
    add("")
    add(f"![Gain and noise figure against temperature]({PLOTS['temperature']})")
    add("")
    add(f"S21 and NF at 2.44 GHz against temperature, from the model at {_join(data['model_corners'])} with each "
        f"corner's process, supply and passives and its trimmed code. The circles are the trimmed bench's "
        f"transistor points at each corner's own temperature with IREF x1.0, from the {transistors}. "
        + " ".join(f"At {corner} the model reads S21 {_offset(gain)} and NF {_offset(noise)} the transistors."
                   for corner, gain, noise in data["temperature_errors"])
        + f" {caption_run}")
    add("")

    meta, linearity = data["linearity"]
    add("## Linearity")
    add("")
    add(f"Input-referred 1 dB compression and third-order intercept at 2.44 GHz, recorded by "
        f"`{meta['command']}` on {meta['date']}" + (f" (commit {meta['commit']})" if meta.get("commit") else "")
        + f" into {data['linearity_path']}. They are transient runs on the {transistors} at each corner's "
        f"trimmed code with IREF x1.0; no linearity figure comes from the model. These runs are too long for "
        f"the signoff run and are not part of it.")
    add("")
    add("| corner | load | P1dB in (dBm) | IIP3 in (dBm) | gain (dB) |")
    add("|---|---|---|---|---|")
    table = {}
    for entry in linearity:
        cell = number(entry["value"]) if entry["status"] == "measured" else f"failed: {entry['note']}"
        table.setdefault((entry["corner"], entry["load"]), {})[entry["figure"]] = cell
    for (corner_name, load), cells in table.items():
        add(f"| {corner_name} | {LINEARITY_LOADS[load]} | {cells.get('p1db_in_dbm', 'not run')} "
            f"| {cells.get('iip3_in_dbm', 'not run')} | {cells.get('gain_db', 'not run')} |")
    add("")

    add("## Layout")
    add("")
    sizes = data["sizes"]
    add("| block | width x height (um) | area (um2) | drc, lvs, pex | own run |")
    add("|---|---|---|---|---|")
    for block, size in sizes.items():
        checks = ", ".join(size["checks"].get(name, "not run") for name in ("drc", "lvs", "pex"))
        add(f"| {block} | {size['width_um']:.2f} x {size['height_um']:.2f} | {size['area_um2']:.0f} | {checks} "
            f"| {size['verdict'].lower()} |")
    add("")
    text = (f"Sizes are the bounding boxes of the GDS that each block's own signoff run extracted "
            f"({BLOCK_RUNS}/BLOCK/cells/BLOCK/flat.gds), measured with KLayout by kudlna.layout_size and held "
            f"to the area that the run reports.")
    if schematic:
        text += f" {_join(schematic)} {'is' if len(schematic) == 1 else 'are'} not drawn yet."
    if all(kind == "c" for kind in config.drawn.values()):
        text += " The extraction is capacitance only, so gate and wiring resistance are not simulated."
    add(text)
    add("")
    add("| " + " | ".join(sizes) + " |")
    add("|" + "---|" * len(sizes))
    add("| " + " | ".join(f"![{block}]({data['pictures'][block]})" for block in sizes) + " |")
    add("")

    add("## Touchstone files")
    add("")
    add("`make touchstone` writes build/touchstone/kudlna_CORNER.s2p for every corner at its trimmed code, "
        f"from the module input to RFOUT, from the {transistors}. They are not committed.")
    add("")

    add("## The run")
    add("")
    add(f"Every transistor figure above comes from one {run_name}, folder {data['run']}, whose own table is "
        f"spec/table.md there. The model figures use the parameters that its model bench wrote "
        f"(spec/model/CORNER/params.json). Its verdict is SIGNOFF {report['verdict']}.")
    add("")
    add("| check | status |")
    add("|---|---|")
    for name, check in report["checks"].items():
        add(f"| {name} | {check['status']} |")
    add("")
    if data["pending"]:
        add("These items are open in signoff/pending:")
        add("")
        for key, reason in data["pending"].items():
            add(f"- {key}: {reason}")
        add("")
    return "\n".join(out)


# ---- generation ---------------------------------------------------------------------

def _missing(paths):
    return [f"{path} ({what})" for path, what in paths if not Path(path).is_file()]


def collect(args):
    run = Path(args.run)
    out = Path(args.out)
    required = [
        (run / "report.json", "run report"),
        (run / "spec" / "values.csv", "run values"),
        (run / "spec" / "table.md", "run table"),
        (args.config, "configuration"),
        (args.pending, "pending list"),
        (args.linearity, "make linearity"),
        (args.sizes, "kudlna.layout_size"),
    ]
    missing = _missing(required)
    config = read_config(args.config) if Path(args.config).is_file() else None
    if config is not None:
        required_blocks = [(Path(args.block_runs) / block / "report.json", f"{block}'s own run")
                           for block in config.drawn]
        required_blocks += [(out / f"layout_{block}.png", "make pictures") for block in config.drawn]
        missing += _missing(required_blocks)

    model = None
    try:
        model = load_model()
    except DatasheetError as error:
        missing.append(str(error))

    if config is not None and (run / "spec" / "values.csv").is_file():
        read_values(run / "spec" / "values.csv", config)
        points = {typical_point(): []} | worst_points(config)
        for point in points:
            missing += _missing((path, "trimmed bench") for path in curve_files(run, point).values())
        for corner in model_corners(points):
            missing += _missing([(model_parameters_path(run, corner), "model bench"),
                                 (curve_files(run, nominal(corner))["figures"], "trimmed bench")])
    if missing:
        raise DatasheetError("missing inputs:\n  " + "\n  ".join(missing))
    return run, out, config, points, model


def generate(args):
    run, out, config, points, model = collect(args)
    report = read_report(run / "report.json")
    pending = read_pending(args.pending)
    status = {row.name: row_status(row, report, pending, config.name) for row in config.rows}
    for row in config.rows:
        check_worst(row, report)

    curves = [read_curves(run, point, reasons) for point, reasons in points.items()]
    typical = curves[0]
    rows = {row.name: row for row in config.rows}

    corners = model_corners(points)
    parameters = {}
    for corner in corners:
        parameters[corner] = _model_call(model.load_parameters, model_parameters_path(run, corner))
    temperature_lines = [(corner,) + model_temperature(model, parameters[corner]) for corner in corners]
    temperature_points = []
    for corner in corners:
        figures = read_figures(curve_files(run, nominal(corner))["figures"])
        temp = next(entry["temp"] for entry in config.corners if entry["name"] == corner)
        temperature_points.append((corner, temp, figures["s21_2g44_db"], figures["nf_2g44_db"]))
    # model minus transistors at each corner's own temperature, for the caption
    temperature_errors = []
    for corner, temp, gain, noise in temperature_points:
        model_gain_db, model_nf_db = model_at_centre(model, parameters[corner], f"at {temp:g} C", temp_c=float(temp))
        temperature_errors.append((corner, model_gain_db - gain, model_nf_db - noise))
    model_current, model_gain = model_trim(model, parameters[TYPICAL_CORNER])
    untrimmed = [value.value for value in rows["gain_2g44_untrimmed_low"].values if value.point == typical.point]
    if len(untrimmed) != 1:
        raise DatasheetError("values.csv: no single gain_2g44_untrimmed_low at tt iref_scale=1.0")
    trim_points = {
        "current": [(typical.code, typical.figures["idd_trim_ma"])],
        "gain": [(typical.code, typical.figures["s21_2g44_db"]), (RESET_CODE, untrimmed[0])],
    }

    pictures = {block: os.path.relpath(out / f"layout_{block}.png", out) for block in config.drawn}
    data = {
        "run": args.run,
        "config_path": args.config,
        "config": config,
        "report": report,
        "identity": run_identity(run / "report.json", report),
        "status": status,
        "goals": goal_lines(config, report),
        "curves": curves,
        "model_corners": corners,
        "temperature_errors": temperature_errors,
        "linearity": read_linearity(args.linearity),
        "linearity_path": args.linearity,
        "sizes": read_sizes(args.sizes, list(config.drawn), args.block_runs),
        "pictures": pictures,
        "pending": pending,
    }
    images = {
        "sparams": plot_sparams(curves, rows["gain_band"].minimum, rows["s11_band"].maximum),
        "nf": plot_nf(curves, rows["nf_band"].maximum),
        "trim": plot_trim(model_current, model_gain, trim_points),
        "temperature": plot_temperature(temperature_lines, temperature_points),
    }
    text = render(data)

    out.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (out / PLOTS[name]).write_bytes(image)
    (out / "datasheet.md").write_text(text + "\n")
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.datasheet")
    parser.add_argument("--run", required=True, help="folder of one signoff run of the configuration")
    parser.add_argument("--out", required=True, help="folder for datasheet.md and its plots")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--linearity", default=LINEARITY)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--block-runs", default=BLOCK_RUNS, help="folder of the drawn blocks' own runs")
    args = parser.parse_args(argv)
    try:
        path = generate(args)
    except DatasheetError as error:
        print(f"kudlna.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"kudlna.datasheet: wrote {path} and {len(PLOTS)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
