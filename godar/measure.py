# ============================================================================
# measure.py    Waveform measurements of the transistor lane
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict with 'time' and every requested vector. Raises MeasureError
    on a missing file, a missing column or a line that does not parse.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if len(fields) != len(header):
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
                try:
                    row = [float(field) for field in fields]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
                if not all(np.isfinite(row)):
                    raise MeasureError(f"{path}:{number}: value not finite: {line.strip()[:60]}")
                rows.append(row)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")

    lower = [name.lower() for name in header]
    columns = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    return columns


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def crossings(time, value, threshold, rising=True):
    """Interpolated times at which value crosses threshold in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def digital(time, value, instants, vdd):
    """Logic values at the instants; a level between 30 % and 70 % of vdd is an error."""
    volts = sample(time, value, instants)
    undecided = (volts > 0.3 * vdd) & (volts < 0.7 * vdd)
    if np.any(undecided):
        first = np.asarray(instants)[undecided][0]
        raise MeasureError(f"logic level undecided at {first * 1e9:.3f} ns")
    return (volts >= 0.5 * vdd).astype(int)


# ----------------------------------------------------------------------------
# Eye at the slicer inputs
# ----------------------------------------------------------------------------

def eye_openings(samples, levels):
    """Height of each of the three PAM4 eyes: lowest sample of the upper level
    minus highest sample of the lower level. Negative means closed."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.shape != levels.shape:
        raise MeasureError("samples and levels differ in length")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("eye sample not finite")
    stray = levels[(levels < 0) | (levels > 3) | (levels != np.round(levels))]
    if stray.size:
        raise MeasureError(f"level {stray[0]} is not a PAM4 level 0 to 3")
    openings = []
    for lower in range(3):
        below = samples[levels == lower]
        above = samples[levels == lower + 1]
        if below.size == 0 or above.size == 0:
            raise MeasureError(f"no sample of level {lower if below.size == 0 else lower + 1}")
        openings.append(above.min() - below.max())
    return openings


def eye_height(samples, levels):
    return min(eye_openings(samples, levels))


def eye_width(time, value, instants, levels, ui, step):
    """Width in UI of the window around the instants over which all three eyes
    stay open. The window must contain offset zero."""
    offsets = np.arange(-ui / 2, ui / 2 + step / 2, step)
    heights = np.array([eye_height(sample(time, value, np.asarray(instants) + offset), levels)
                        for offset in offsets])
    centre = int(np.argmin(np.abs(offsets)))
    if heights[centre] <= 0:
        return 0.0
    left = centre
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(offsets) - 1 and heights[right + 1] > 0:
        right += 1
    return (right - left + 1) * step / ui


# ----------------------------------------------------------------------------
# Supply energy
# ----------------------------------------------------------------------------

def supply_energy(time, current, volts, start, stop):
    """Energy drawn from a supply between start and stop (trapezoid rule).

    current is the current out of the supply's positive terminal into the
    circuit; ngspice reports a source's branch current with the opposite sign,
    so the caller negates it."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("energy window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = volts * np.interp(grid, time, current)
    if not np.all(np.isfinite(power)):
        raise MeasureError("supply current not finite")
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
    if energy <= 0:
        raise MeasureError(f"supply delivered {energy:.3g} J, a receiver must draw energy")
    return energy


# ----------------------------------------------------------------------------
# Symbol comparison
# ----------------------------------------------------------------------------

def compare_symbols(received, sent, max_lag):
    """Aligns the received symbols with the sent ones.

    Tries every lag from 0 to max_lag (received[i] against sent[i + lag]) and
    keeps the one with the fewest differences. Returns (errors, compared, lag).
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0:
        raise MeasureError("no received symbols")
    best = None
    for lag in range(max_lag + 1):
        overlap = min(received.size, sent.size - lag)
        if overlap < received.size:
            break
        errors = int(np.count_nonzero(received != sent[lag:lag + received.size]))
        if best is None or errors < best[0]:
            best = (errors, received.size, lag)
    if best is None:
        raise MeasureError("sent sequence shorter than the received one")
    return best
