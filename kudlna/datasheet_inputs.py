"""What the datasheet reads: the signoff run, its trimmed benches, the model and the linearity and size records."""

import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from kudlna import noise_shares, rf

TYPICAL_CORNER = "tt"
TYPICAL_IREF = 1.0
TARGET_MA = 5.5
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


def read_toml(path):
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
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [read_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)]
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

GATE_DEVICES = ("m1", "m2", "stage2")


def gate_resistances(run, config):
    """M1's, M2's and stage 2's gate resistance at each corner, as the trimmed bench printed them at nominal IREF."""
    names = [f"{device}_gate_ohm" for device in GATE_DEVICES]
    rows = []
    for corner in config.corners:
        path = curve_files(run, nominal(corner["name"]))["figures"]
        figures = read_figures(path)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{path}: no {' or '.join(missing)}")
        rows.append((corner["name"], corner.get("res", "typical"), *(figures[name] for name in names)))
    return rows


def noise_share_columns(run, config):
    """Noise shares by block at tt with IREF x1.0 and at the point of greatest NF, as the trimmed bench printed them."""
    greatest = next(point for point, reasons in worst_points(config).items() if "greatest NF" in reasons)
    names = [noise_shares.figure_name(bucket.name) for bucket in noise_shares.BUCKETS]
    columns = []
    for point in dict.fromkeys([typical_point(), greatest]):
        path = curve_files(run, point)["figures"]
        figures = read_figures(path)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        shares = [figures[name] for name in names]
        if abs(sum(shares) - 100) > noise_shares.SUM_TOLERANCE_PCT:
            raise DatasheetError(f"{path}: the noise shares sum to {sum(shares):.2f}%")
        columns.append((point, point == greatest, shares))
    return columns


def package_conditions(model, root=Path(".")):
    """The package and coils that every bench holds, as rows of the datasheet, read from the fixture and the top."""
    fixture = Path(root) / "benches" / "fixture.sp"
    try:
        around = model.surroundings(Path(root))
        text = fixture.read_text()
    except (OSError, ValueError) as error:
        raise DatasheetError(f"package conditions: {error}") from None
    pad = re.search(r"(?im)^cpad\s+\S+\s+\S+\s+(\S+)", text)
    diodes = re.findall(r"(?im)^xd\w*\s.*\barea=(\S+)", text)
    if not pad or len(diodes) != 2 or len(set(diodes)) != 1:
        raise DatasheetError(f"{fixture}: no pad metal or not two ESD diodes of one area")
    pad_pf = model.spice_number(pad[1]) * 1e12
    rf_ratio = around.rf_return_ratio
    return [
        ("RFIN bond wire", f"{around.bond_l * 1e9:g} nH, {around.bond_r:g} ohm"),
        ("RFIN pad", f"{pad_pf:g} pF of metal and the kit's ESD diodes of {diodes[0]} um^2 to VDD and to VSSRF"),
        ("VDD bond wire", f"{around.feed_l * 1e9:g} nH, {around.feed_r:g} ohm from the board's supply"),
        ("VSS return", f"the exposed pad's downbonds in parallel, {around.return_l * 1e9:g} nH and "
                       f"{around.return_r:g} ohm, to the module ground"),
        ("VSSRF return", f"one downbond of its own beside LS, {rf_ratio * around.return_l * 1e9:g} nH and "
                         f"{rf_ratio * around.return_r:g} ohm, to the module ground"),
        ("degeneration coil", f"{around.ls * 1e9:g} nH, Q 12, from LS to the module ground"),
        ("load coil", f"{around.ld * 1e9:g} nH, Q 12, from the chip's VDD to LD"),
        ("mixer input", f"{around.mixer_c * 1e15:g} fF // {around.mixer_r / 1e3:g} kohm on the chip's VSS"),
    ]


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


def model_call(function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except (ValueError, KeyError, OSError) as error:
        raise DatasheetError(f"kudlna.model.{function.__name__}: {error}") from None


def model_at_centre(model, parameters, what, **conditions):
    result = model_call(model.evaluate, parameters, np.array([rf.CENTRE_HZ]), **conditions)
    return (float(_finite(result.s21_db, f"s21_db {what}")[0]), float(_finite(result.nf_db, f"nf_db {what}")[0]))


def model_temperature(model, parameters):
    gain, noise = zip(*(model_at_centre(model, parameters, f"at {temp:g} C", temp_c=float(temp))
                        for temp in TEMPERATURES_C))
    return np.array(gain), np.array(noise)


def model_trim(model, parameters):
    current = np.array([float(model_call(model.supply_current_ma, parameters, int(code))) for code in CODES])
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
