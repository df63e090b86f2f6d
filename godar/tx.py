# ============================================================================
# tx.py    Bench PAM4 transmitter as seeded PWL sources
# ============================================================================

import numpy as np

UI           = 500e-12   # 2 GBd
EDGE_10_90   = 80e-12
OPEN_SWING   = 1.6       # V differential peak to peak, open circuit
SOURCE_OHMS  = 50.0      # per side
COMMON_MODE  = 0.9       # V, removed by the board coupling capacitors


def open_circuit_volts(levels):
    """Differential open-circuit voltage of PAM4 levels 0..3."""
    return (2 * np.asarray(levels, dtype=float) - 3) / 3 * OPEN_SWING / 2


def differential_pwl(levels, delay, ui=UI, edge=EDGE_10_90):
    """Corner points of the differential open-circuit waveform.

    Symbol k occupies [delay + k ui, delay + (k + 1) ui). A linear ramp whose
    10-90 % time is edge is centred on each boundary, so the ramp lasts
    edge / 0.8. Before delay the line idles at zero differential, the mean of
    the four levels: the operating point then charges the board coupling
    capacitors to the stream's own average.
    """
    volts = open_circuit_volts(levels)
    ramp = edge / 0.8
    if ramp >= ui:
        raise ValueError("edge longer than a symbol")
    if delay < ramp / 2:
        raise ValueError("delay shorter than half an edge")
    points = [(0.0, 0.0), (delay - ramp / 2, 0.0), (delay + ramp / 2, volts[0])]
    for k in range(1, len(volts)):
        if volts[k] == volts[k - 1]:
            continue
        boundary = delay + k * ui
        points.append((boundary - ramp / 2, volts[k - 1]))
        points.append((boundary + ramp / 2, volts[k]))
    points.append((delay + len(volts) * ui, volts[-1]))
    return points


def spice_sources(levels, delay, node_p="txp", node_n="txn", ui=UI, edge=EDGE_10_90):
    """Two PWL sources behind 50 ohm each, driving node_p and node_n."""
    points = differential_pwl(levels, delay, ui, edge)
    lines = []
    for side, node, sign in (("p", node_p, 1), ("n", node_n, -1)):
        body = " ".join(f"{t * 1e12:.3f}p {COMMON_MODE + sign * v / 2:.6f}" for t, v in points)
        words = body.split(" ")
        chunks = [" ".join(words[i:i + 16]) for i in range(0, len(words), 16)]
        lines.append(f"vtx{side} {node}_src 0 pwl(")
        lines.extend(f"+ {chunk}" for chunk in chunks)
        lines.append("+ )")
        lines.append(f"rtx{side} {node}_src {node} {SOURCE_OHMS:g}")
    return "\n".join(lines) + "\n"
