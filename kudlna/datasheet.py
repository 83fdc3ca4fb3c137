"""Datasheet of kudlna (doc/datasheet.md and its plots) from one signoff run of signoff/kudlna.toml."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from kudlna.datasheet_inputs import (
    LINEARITY_LOADS, TARGET_MA, TYPICAL_CORNER, DatasheetError, Row, curve_files, gate_resistances, load_model,
    model_at_centre, model_call, model_corners, model_parameters_path, model_temperature, model_trim,
    noise_share_columns, nominal, package_conditions, read_config, read_curves, read_figures, read_linearity,
    read_pending, read_report, read_sizes, read_toml, read_values, run_identity, typical_point, worst_points,
)
from kudlna.datasheet_plots import PLOTS, plot_nf, plot_sparams, plot_temperature, plot_trim
from kudlna.datasheet_tables import (
    check_worst, extraction_note, goal_lines, join_names, limit_text, number, row_status, source_label, summary,
    transistor_source,
)
from kudlna.lef import LefError, pin_table, read_lef
from kudlna.noise_shares import BUCKETS
from kudlna.trimmed import TRIM_TEMP, TRIM_VDD

CONFIG = "signoff/kudlna.toml"
PENDING = "signoff/pending"
LINEARITY = "doc/linearity.csv"
SIZES = "build/datasheet/layout_size.json"
BLOCK_RUNS = "build/signoff"
MACRO = "kudlna_macro"
MACRO_LEF = "build/layout/kudlna_macro.lef"
MACRO_ROW = "macro_gain_db"

IREF_UA = 50.0
TRIM_AT = f"{TRIM_TEMP} C and {TRIM_VDD} V"
RESET_CODE = 8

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

GOAL_ABOUT = {
    "gain_spread_db": "spread of S21 at 2.44 GHz over the five corners and IREF, after trim",
    "gain_spread_untrimmed_db": f"spread of S21 at 2.44 GHz over corners and IREF at the reset code {RESET_CODE}",
}


# ---- text ---------------------------------------------------------------------------

def _offset(difference_db):
    return f"{abs(difference_db):.2f} dB {'above' if difference_db >= 0 else 'below'}"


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


@dataclass
class Facts:
    when: object
    commit: str
    typical: object
    corner: dict
    vdd: tuple
    temp: tuple
    iref: tuple
    run_name: str
    caption_run: str
    transistors: str
    schematic: list
    worst: list


def _run_name(report, config_path, identity):
    when, commit, changed = identity
    name = f"signoff {report['version']} run of {config_path} on {when:%Y-%m-%d}, commit {commit}"
    if changed:
        name += f" with uncommitted changes in {', '.join(changed)}"
    return name


def page_facts(data):
    """What several sections of the page quote: the run, the typical corner and the ranges."""
    config, report = data["config"], data["report"]
    when, commit, _ = data["identity"]
    typical = data["curves"][0]
    corner = _typical_corner(config.corners)
    vdd = _corner_range(config.corners, "vdd")
    temp = _corner_range(config.corners, "temp")
    iref = _iref_range(config)
    run_name = _run_name(report, data["config_path"], data["identity"])
    caption_run = f"Signoff run of {when:%Y-%m-%d} on commit {commit}."
    transistors = transistor_source(config)
    schematic = [cell for cell in config.cells if cell not in config.drawn]
    if schematic:
        transistors += f" ({join_names(schematic)} schematic)"
    worst = [entry for entry in data["curves"] if entry.reasons]
    return Facts(when, commit, typical, corner, vdd, temp, iref, run_name, caption_run, transistors, schematic,
                 worst)


def _heading(data, facts):
    return [
        f"<!-- generated by python3 -m kudlna.datasheet (make datasheet) from {data['run']} "
        f"(signoff run of {facts.when:%Y-%m-%d}, commit {facts.commit}) and kudlna.model; do not edit -->",
        "# kudlna datasheet",
        "",
        "kudlna is a low-noise amplifier hard macro for 2.36-2.5 GHz in SKY130, for the receiver of a "
        "body-area radio. A cascode stage with inductive source degeneration drives a resistive "
        "shunt-feedback second stage, which drives the mixer input. A bias mirror sets both stages from "
        "a reference current, and a 4-bit DAC on that reference is trimmed in production to 5.5 mA of "
        f"supply current at {TRIM_AT}. The input match is an off-chip Fano-Chebyshev band-pass "
        "network on the module (module/match.sp). The coils are lumped models with a Q of 12 outside the core.",
        "",
        "## Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
    ]


def _row_high(data, name):
    rows = {row.name: row for row in data["config"].rows}
    if name not in rows or not rows[name].values:
        raise DatasheetError(f"the run has no values of {name}")
    return max(value.value for value in rows[name].values)


def _pins(data, facts):
    vdd_low, vdd_high = facts.vdd
    iref_low, iref_high = facts.iref
    return [
        "## Pins",
        "",
        "| pin | kind | function | min | typ | max | unit |",
        "|---|---|---|---|---|---|---|",
        f"| VDD | supply | supply, fed through the bond wire | {number(vdd_low)} | {number(facts.corner['vdd'])} "
        f"| {number(vdd_high)} | V |",
        "| VSS | ground | ground of the load, the bias and stage 2, and of the substrate outside M1's ring; "
        "to the exposed pad | | 0 | | V |",
        "| VSSRF | ground | ground of the input: the pad's ESD, the bleed, the damping and M1's substrate ring; "
        "bonded on its own beside LS | | 0 | | V |",
        "| RFIN | RF input | from the module network through the pad; DC-blocked on chip and held at 0 V "
        "by 20 kohm | | | | |",
        "| RFOUT | RF output | to the mixer input (250 fF // 2 kohm); DC-blocked on chip | | | | |",
        f"| IREF | current input | reference current into the pin. Its range is the spread between parts, "
        f"which the trim at {TRIM_AT} takes out, and IREF must then hold its trimmed value over supply "
        f"and temperature, because the gain follows it. The pin sits at "
        f"{number(_row_high(data, 'iref_pin_voltage'))} V at most (iref_pin_voltage) "
        f"| {number(IREF_UA * iref_low)} | {number(IREF_UA)} | {number(IREF_UA * iref_high)} | uA |",
        "| EN | digital input | 1 turns the amplifier on; CMOS levels at VDD | | | | |",
        f"| TRIM3..TRIM0 | digital inputs | trim code, TRIM3 the MSB; reset code {RESET_CODE} "
        f"| 0 | {facts.typical.code} | 15 | |",
        "",
        f"The typical trim code is the one that the production trim picks at tt with 50 uA of IREF. Every "
        f"part is trimmed at {TRIM_AT} to the code nearest {TARGET_MA} mA, and keeps that code over "
        f"supply and temperature.",
        "",
    ]


def _conditions(data, facts):
    corner = facts.corner
    vdd_low, vdd_high = facts.vdd
    temp_low, temp_high = facts.temp
    iref_low, iref_high = facts.iref
    corners = [f"| {entry['name']} | {entry['process']} | {number(entry['vdd'])} | {number(entry['temp'])} "
               f"| {entry.get('res', 'typical')} | {entry.get('cap', 'typical')} |"
               for entry in data["config"].corners]
    return [
        "## Default conditions",
        "",
        "Unless a figure says otherwise it is taken under these conditions.",
        "",
        "| condition | value |",
        "|---|---|",
        f"| process | {corner['process']} |",
        f"| supply | {number(corner['vdd'])} V (range {number(vdd_low)} to {number(vdd_high)} V) |",
        f"| temperature | {number(corner['temp'])} C (range {number(temp_low)} to {number(temp_high)} C) |",
        f"| IREF | {number(IREF_UA)} uA (x{number(iref_low)} to x{number(iref_high)} between parts, which the trim "
        f"at {TRIM_AT} takes out; IREF must then hold its trimmed value over supply and temperature) |",
        f"| trim code | the trimmed code ({facts.typical.code} at tt) |",
        "| source | 50 ohm through the module network and the package below |",
        "| load | mixer model 250 fF // 2 kohm, plus the 50 ohm port in S-parameter and noise benches |",
        "",
        f"Minimum and maximum are taken over these corners and IREF from x{number(iref_low)} to "
        f"x{number(iref_high)}, each at its own trimmed code:",
        "",
        "| corner | process | VDD (V) | temperature (C) | resistors | capacitors |",
        "|---|---|---|---|---|---|",
        *corners,
        "",
        "These corners do not hold every crossing of the supply and temperature ranges, and fast transistors "
        f"with low passives at {number(temp_high)} C and {number(vdd_low)} V give less gain than any of them, "
        "so the gain spread and the least gain over the whole ranges are larger than the tables below give.",
        "",
    ]


def _package(data, facts):
    return [
        "## Package",
        "",
        "Every figure on this page holds with the amplifier in this package, which every bench holds. "
        "The chip's VSS reaches the module ground only through the downbonds, and the 50 ohm source, the "
        "module network and the degeneration coil return to the module ground. The return's crossings at "
        "zero and at twice its figure are recorded in doc/crossings.rst.",
        "",
        "| part | model |",
        "|---|---|",
        *(f"| {part} | {value} |" for part, value in data["package"]),
        "",
    ]


def _gate_resistance(data, facts):
    return [
        "## Gate resistance",
        "",
        "The kit's nfet_01v8 has no gate resistance and the extraction is capacitance only, so "
        "kudlna.gate_resistance computes the gate poly's resistance of M1, M2 and stage 2's gain device from "
        "the drawn fingers and puts it between the gate net and the fingers in the netlist of every RF bench (sp, noise, rf_tran, "
        "trimmed, model and gate). Each finger is fed from one end, since the kit's generator contacts the "
        "fingers of a short gate at the top and the bottom in turn, so a finger adds Rsh W / 3L and one poly "
        "contact. Rsh and the contact come from the extract section of the kit's Magic technology file at "
        "the corner's resistor setting. The start-up, DAC and loop benches run without it.",
        "",
        "| corner | poly | M1 (ohm) | M2 (ohm) | stage 2 (ohm) |",
        "|---|---|---|---|---|",
        *(f"| {corner} | {res} | {m1:.2f} | {m2:.2f} | {stage2:.2f} |"
          for corner, res, m1, m2, stage2 in data["gate_resistance"]),
        "",
    ]


def _row_line(row, data):
    low, typ, high = summary(row)
    label = row.name + (" (stretch)" if row.stretch else "")
    return (f"| {label} | {row.about} | {number(low)} | {number(typ)} | {number(high)} | {row.unit} "
            f"| {limit_text(row.minimum, row.maximum, row.unit)} | {data['status'][row.name]} "
            f"| {source_label(row, data['config'])} |")


def _goal_line(name, goal, value, status, data):
    about = GOAL_ABOUT.get(name, goal.get("value", ""))
    return (f"| {name} | {about} | | {number(value)} | | dB | {limit_text(goal.get('min'), goal.get('max'), 'dB')} "
            f"| {status} | {source_label(Row(name, name, ''), data['config'])} |")


def _electrical(data, facts):
    config = data["config"]
    return [
        "## Electrical characteristics",
        "",
        "| row | description | min | typ | max | unit | limit | status | source |",
        "|---|---|---|---|---|---|---|---|---|",
        *(_row_line(row, data) for row in config.rows),
        *(_goal_line(*goal, data) for goal in data["goals"]),
        "",
        extraction_note(config),
        "",
        "Typical is tt at IREF x1.0, or tt alone for a row without IREF points. Rows over mismatch samples "
        "(dac_monotonic, trim_cover_mismatch) have no typical value. The bounds of gain_2g44_high and "
        "gain_2g44_untrimmed_high only order the values for the spreads. A pending row is still open in "
        "signoff/pending.",
        "",
    ]


def _curves(data, facts):
    transistors, caption_run, code = facts.transistors, facts.caption_run, facts.typical.code
    worst_text = "; ".join(f"{entry.point.label()} at code {entry.code} ({', '.join(entry.reasons)})"
                           for entry in facts.worst)
    temperature_text = " ".join(f"At {corner} the model reads S21 {_offset(gain)} and NF {_offset(noise)} the "
                                f"transistors." for corner, gain, noise in data["temperature_errors"])
    return [
        "## Curves",
        "",
        f"![S21 and S11 against frequency]({PLOTS['sparams']})",
        "",
        f"S21 and S11 from the module input to RFOUT at the trimmed code, from the {transistors}, at tt with "
        f"IREF x1.0 (code {code}) and at the worst points of the run: {worst_text}. The band is "
        f"shaded and the dashed lines are the limits. {caption_run}",
        "",
        f"![Noise figure against frequency]({PLOTS['nf']})",
        "",
        f"Noise figure from .noise with the source at 290 K, from the {transistors}, at the same points. "
        f"The dots are the band sweep that the nf_band row judges. {caption_run}",
        "",
        f"![Supply current and gain against trim code]({PLOTS['trim']})",
        "",
        f"Supply current and S21 at 2.44 GHz against trim code at tt, {TRIM_AT}, from the model with "
        f"the parameters of the run's model bench. The circles are the run's transistor points at IREF x1.0 "
        f"from the {transistors}: the current of the trimmed code {code} in the trim search, and S21 "
        f"at that code and at the reset code {RESET_CODE}. {caption_run}",
        "",
        f"![Gain and noise figure against temperature]({PLOTS['temperature']})",
        "",
        f"S21 and NF at 2.44 GHz against temperature, from the model at {join_names(data['model_corners'])} with "
        f"each corner's process, supply and passives and its trimmed code. The circles are the trimmed bench's "
        f"transistor points at each corner's own temperature with IREF x1.0, from the {transistors}. "
        f"{temperature_text} {caption_run}",
        "",
    ]


def _noise_shares(data, facts):
    columns = data["noise_shares"]
    heads = [point.label() + (" (greatest NF)" if greatest else "") for point, greatest, _ in columns]
    return [
        "## Noise by block",
        "",
        f"Shares of the output noise power at 2.44 GHz, from the trimmed bench's noise deck on the "
        f"{facts.transistors}, at tt with IREF x1.0 and at the point of greatest NF. kudlna.noise_shares gives "
        "each device's total noise to one block by its place in the netlist, and the blocks add up to the "
        "output noise. Unlike the NF, the shares take the 50 ohm source at the corner's temperature. The gate "
        f"poly rows are the resistors of the gate resistance section above. {facts.caption_run}",
        "",
        "| block | " + " | ".join(f"{head} (%)" for head in heads) + " |",
        "|---|" + "---|" * len(columns),
        *(f"| {bucket.label} | " + " | ".join(f"{shares[index]:.2f}" for _, _, shares in columns) + " |"
          for index, bucket in enumerate(BUCKETS)),
        "",
    ]


def _linearity(data, facts):
    meta, linearity = data["linearity"]
    commit = f" (commit {meta['commit']})" if meta.get("commit") else ""
    table = {}
    for entry in linearity:
        cell = number(entry["value"]) if entry["status"] == "measured" else f"failed: {entry['note']}"
        table.setdefault((entry["corner"], entry["load"]), {})[entry["figure"]] = cell
    return [
        "## Linearity",
        "",
        f"Input-referred 1 dB compression and third-order intercept at 2.44 GHz, recorded by "
        f"`{meta['command']}` on {meta['date']}{commit} into {data['linearity_path']}. They are transient runs "
        f"on the {facts.transistors} at each corner's trimmed code with IREF x1.0; no linearity figure comes "
        f"from the model. These runs are too long for the signoff run and are not part of it.",
        "",
        "| corner | load | P1dB in (dBm) | IIP3 in (dBm) | gain (dB) |",
        "|---|---|---|---|---|",
        *(f"| {corner_name} | {LINEARITY_LOADS[load]} | {cells.get('p1db_in_dbm', 'not run')} "
          f"| {cells.get('iip3_in_dbm', 'not run')} | {cells.get('gain_db', 'not run')} |"
          for (corner_name, load), cells in table.items()),
        "",
    ]


def _size_line(block, size):
    checks = ", ".join(size["checks"].get(name, "not run") for name in ("drc", "lvs", "pex"))
    return (f"| {block} | {size['width_um']:.2f} x {size['height_um']:.2f} | {size['area_um2']:.0f} | {checks} "
            f"| {size['verdict'].lower()} |")


def _layout(data, facts):
    sizes = data["sizes"]
    text = (f"Sizes are the bounding boxes of the GDS that each block's own signoff run extracted "
            f"({BLOCK_RUNS}/BLOCK/cells/BLOCK/flat.gds), measured with KLayout by kudlna.layout_size and held "
            f"to the area that the run reports.")
    if facts.schematic:
        text += f" {join_names(facts.schematic)} {'is' if len(facts.schematic) == 1 else 'are'} not drawn yet."
    if all(kind == "c" for kind in data["config"].drawn.values()):
        text += " The extraction is capacitance only, so gate and wiring resistance are not simulated."
    return [
        "## Layout",
        "",
        "| block | width x height (um) | area (um2) | drc, lvs, pex | own run |",
        "|---|---|---|---|---|",
        *(_size_line(block, size) for block, size in sizes.items()),
        "",
        text,
        "",
        "| " + " | ".join(sizes) + " |",
        "|" + "---|" * len(sizes),
        "| " + " | ".join(f"![{block}]({data['pictures'][block]})" for block in sizes) + " |",
        "",
    ]


def _macro(data, facts):
    macro = data["macro"]
    lef = macro["lef"]
    lines = [
        "## The macro",
        "",
        f"{MACRO} holds the four blocks in {lef.width:.2f} x {lef.height:.2f} um, the SIZE of its LEF abstract "
        f"({data['macro_lef']}, written by Magic's `lef write -hide` in `make layout`). lna_cascode is placed on "
        "the left with its coil pins on the bottom edge. lna_fb, lna_bias (turned upside down, so that VBP and "
        "EN face lna_fb) and lna_trimdac are stacked on the right. Two met5 stripes between the columns carry "
        "VSS and VDD, and the signals between blocks run on met3 risers and met2 stubs beside them. LD reaches "
        "lna_fb over lna_cascode on met5. The coils stay outside the macro, on LS and LD. The pins, from the LEF:",
        "",
        *pin_table(lef),
        "",
        f"The macro's own run ({macro['run_name']}, verdict SIGNOFF {macro['report']['verdict']}) passes drc, "
        f"lvs, pex and lef on the flat macro, and holds one row, {MACRO_ROW}: S21 at 2.44 GHz of the extracted "
        "macro with the coils, the module network and the package, at the code that the production trim picks "
        "on the macro itself, with the gate resistance of M1, M2 and stage 2's gain device.",
        "",
        "| corner | trim code | S21 at 2.44 GHz (dB) | limit | status |",
        "|---|---|---|---|---|",
    ]
    row = macro["row"]
    for value in row["values"]:
        lines.append(f"| {value.point.label()} | {macro['codes'][value.point]} | {number(value.value)} "
                     f"| {limit_text(row['min'], None, 'dB')} | {'met' if value.value >= row['min'] else 'missed'} |")
    lines += ["", f"![{MACRO}]({data['pictures'][MACRO]})", ""]
    return lines


def _touchstone(data, facts):
    return [
        "## Touchstone files",
        "",
        "`make touchstone` writes build/touchstone/kudlna_CORNER.s2p for every corner at its trimmed code, "
        f"from the module input to RFOUT, from the {facts.transistors}. They are not committed.",
        "",
    ]


def _run(data, facts):
    report = data["report"]
    pending = [f"- {key}: {reason}" for key, reason in data["pending"].items()]
    lines = [
        "## The run",
        "",
        f"Every transistor figure above comes from one {facts.run_name}, folder {data['run']}, whose own table "
        f"is spec/table.md there. The model figures use the parameters that its model bench wrote "
        f"(spec/model/CORNER/params.json). Its verdict is SIGNOFF {report['verdict']}.",
        "",
        "| check | status |",
        "|---|---|",
        *(f"| {name} | {check['status']} |" for name, check in report["checks"].items()),
        "",
    ]
    if pending:
        lines += ["These items are open in signoff/pending:", "", *pending, ""]
    return lines


SECTIONS = (_heading, _pins, _conditions, _package, _gate_resistance, _electrical, _curves, _noise_shares, _linearity,
            _layout, _macro, _touchstone, _run)


def render(data):
    facts = page_facts(data)
    return "\n".join(line for section in SECTIONS for line in section(data, facts))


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
        (args.macro_lef, "make layout"),
        (Path(args.block_runs) / MACRO / "report.json", f"{MACRO}'s own run"),
        (Path(args.block_runs) / MACRO / "spec" / "values.csv", f"{MACRO}'s own run"),
        (out / f"layout_{MACRO}.png", "make pictures"),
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


def _temperature(run, config, model, parameters, corners):
    """Model lines and transistor points against temperature, and the model's offset from those points."""
    lines = [(corner,) + model_temperature(model, parameters[corner]) for corner in corners]
    points = []
    for corner in corners:
        figures = read_figures(curve_files(run, nominal(corner))["figures"])
        temp = next(entry["temp"] for entry in config.corners if entry["name"] == corner)
        points.append((corner, temp, figures["s21_2g44_db"], figures["nf_2g44_db"]))

    # model minus transistors at each corner's own temperature, for the caption
    errors = []
    for corner, temp, gain, noise in points:
        model_gain_db, model_nf_db = model_at_centre(model, parameters[corner], f"at {temp:g} C", temp_c=float(temp))
        errors.append((corner, model_gain_db - gain, model_nf_db - noise))
    return lines, points, errors


def _trim_points(typical, rows):
    untrimmed = [value.value for value in rows["gain_2g44_untrimmed_low"].values if value.point == typical.point]
    if len(untrimmed) != 1:
        raise DatasheetError("values.csv: no single gain_2g44_untrimmed_low at tt iref_scale=1.0")
    return {
        "current": [(typical.code, typical.figures["idd_trim_ma"])],
        "gain": [(typical.code, typical.figures["s21_2g44_db"]), (RESET_CODE, untrimmed[0])],
    }


def read_macro(run, lef_path, config_path):
    """The macro's LEF, its own run's row by corner with the trimmed codes, and which run it was."""
    try:
        lef = read_lef(lef_path)
    except LefError as error:
        raise DatasheetError(str(error)) from None
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv").get(MACRO_ROW)
    if not values:
        raise DatasheetError(f"{run}: no values of {MACRO_ROW}")
    specs = [spec for spec in read_toml(config_path).get("spec", []) if spec.get("name") == MACRO_ROW]
    if len(specs) != 1 or "min" not in specs[0]:
        raise DatasheetError(f"{config_path}: no row {MACRO_ROW} with a min")
    codes = {}
    for value in values:
        figures = read_figures(run / "spec" / "macro" / value.point.folder() / "command.log")
        if "code" not in figures:
            raise DatasheetError(f"{run}: the macro bench at {value.point.label()} printed no code")
        codes[value.point] = int(figures["code"])
    run_name = _run_name(report, config_path, run_identity(run / "report.json", report))
    return {"lef": lef, "report": report, "row": {"values": values, "min": specs[0]["min"]}, "codes": codes,
            "run_name": run_name}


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
        parameters[corner] = model_call(model.load_parameters, model_parameters_path(run, corner))
    temperature_lines, temperature_points, temperature_errors = _temperature(run, config, model, parameters, corners)
    model_current, model_gain = model_trim(model, parameters[TYPICAL_CORNER])
    trim_points = _trim_points(typical, rows)

    pictures = {block: os.path.relpath(out / f"layout_{block}.png", out) for block in [*config.drawn, MACRO]}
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
        "package": package_conditions(model),
        "gate_resistance": gate_resistances(run, config),
        "noise_shares": noise_share_columns(run, config),
        "macro": read_macro(Path(args.block_runs) / MACRO, args.macro_lef, args.macro_config),
        "macro_lef": args.macro_lef,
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
    parser.add_argument("--macro-lef", default=MACRO_LEF)
    parser.add_argument("--macro-config", default=f"signoff/{MACRO}.toml")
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
