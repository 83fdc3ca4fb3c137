"""The datasheet's four plots, as PNG bytes."""

import io
import math

import numpy as np

from kudlna import rf
from kudlna.datasheet_inputs import CODES, TARGET_MA, TEMPERATURES_C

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
