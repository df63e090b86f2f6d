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
