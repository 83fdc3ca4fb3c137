"""Rows of the datasheet's tables: summaries, worst values, status and source."""

import math

from kudlna.datasheet_inputs import TYPICAL_CORNER, TYPICAL_IREF, DatasheetError, is_pending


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
    text = (f"[1] Extracted core ({join_names(schematic)} schematic): {join_names(drawn)} {verb} simulated "
            f"from {'its' if len(drawn) == 1 else 'their'} extracted layout{'' if len(drawn) == 1 else 's'}")
    text += " with capacitance only, so gate and wiring resistance are left out" if only_c else ""
    text += (f". {join_names(schematic)} is a schematic with estimated wire loads, and since one cell is a "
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


# text of cells and captions
def join_names(names):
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
