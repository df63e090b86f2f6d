# ============================================================================
# figures.py    Bathtub and training trace of the model
# ============================================================================

import numpy as np

from godar.model import stateye

FLOOR = 1e-18


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def bathtub(instants, rates, jittered, centre, title, path):
    """Worst-eye symbol error rate over the sampling instant, before and
    after the jitter budget, with the 1e-12 line."""
    plt = _pyplot()
    offset = (np.asarray(instants) - centre) / stateye.UI
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    axes.semilogy(offset, np.clip(np.max(rates, axis=1), FLOOR, 1), label="ISI and 2 mV rms noise")
    axes.semilogy(offset, np.clip(np.max(jittered, axis=1), FLOOR, 1), label="with clock and random jitter")
    axes.axhline(stateye.TARGET_SER, color="black", linewidth=0.8, linestyle="--")
    axes.text(offset[0], 3e-17, "below 1e-15: numerical floor of the convolution", fontsize=7, color="gray")
    axes.set_xlabel("Sampling instant from the chosen one (UI)")
    axes.set_ylabel("Symbol error rate, worst eye")
    axes.set_ylim(FLOOR, 1)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, "make figures", fontsize=6, ha="right", color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def training_trace(runs, title, path):
    """Data slicer codes against time for each ramp.

    runs maps a ramp name to (ramp, training)."""
    plt = _pyplot()
    figure, panes = plt.subplots(len(runs), 1, figsize=(5.5, 2.2 * len(runs) + 0.6), dpi=90, sharex=True)
    panes = np.atleast_1d(panes)
    for pane, (name, (ramp, training)) in zip(panes, runs.items()):
        time = np.asarray(training.trace_symbol) * stateye.UI * 1e3
        codes = np.asarray(training.trace_codes)
        for j in range(8):
            if j % 4 < 3:
                pane.plot(time, codes[:, j], "-" if j < 4 else "--", linewidth=0.8, color=f"C{j % 4}")
        if training.trained_symbol >= 0:
            pane.axvline(training.trained_symbol * stateye.UI * 1e3, color="black", linewidth=0.6)
        end_temp, end_vdd = ramp.temps[-1], ramp.vdds[-1]
        pane.set_ylabel("DAC code")
        pane.set_title(f"ramp to {end_temp:.0f} degC, {end_vdd:.2f} V (solid phase 0, dashed phase 180)",
                       fontsize=8)
        pane.grid(True, alpha=0.3)
    panes[-1].set_xlabel("Time (ms)")
    figure.suptitle(title, fontsize=9)
    figure.text(0.99, 0.01, "make figures", fontsize=6, ha="right", color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
