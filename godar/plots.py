# ============================================================================
# plots.py    Small figures for the datasheet
# ============================================================================

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def eye_diagram(time, diff, instants, ui, path, title):
    """Overlaid traces two UI wide, centred on the sampling instants."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    span = np.linspace(-ui, ui, 201)
    for instant in instants:
        trace = np.interp(instant + span, time, diff)
        axes.plot(span * 1e12, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axvline(0, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def margin_scan(scans, path):
    """Symbol errors against the clock offset of each scanned corner, with
    the model's edges. scans maps corner to ((offset, errors, compared,
    model eye), ...) and (early edge, late edge), all in seconds and volts."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    colours = ("tab:red", "tab:blue", "tab:green")
    for colour, (corner, (points, edges)) in zip(colours, scans.items()):
        offsets = np.array([point[0] for point in points]) * 1e12
        errors = np.array([point[1] for point in points])
        axes.plot(offsets, errors, "o", color=colour, label=f"{corner}, transistor lane")
        for edge in edges:
            axes.axvline(edge * 1e12, color=colour, linestyle="--", linewidth=0.9)
    axes.plot([], [], "k--", linewidth=0.9, label="model edges")
    axes.set_xlabel("both bench clocks moved from the trained phase (ps)")
    axes.set_ylabel("symbol errors (272 compared)")
    axes.set_title("GODAR sampling phase scan, transistor lane", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
