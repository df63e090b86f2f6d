# ============================================================================
# drift.py    Temperature and supply ramps around the training logic
# ============================================================================

import dataclasses

import numpy as np
import scipy.signal

from godar import prbs
from godar.closedloop import SlicerTable, Stimulus, held_thresholds
from godar.model import corner as corner_model
from godar.model import pulse, stateye

TRAIN_POINT    = (27.0, 1.80)
RAMP_ENDS      = {"hot": (100.0, 1.71), "cold": (0.0, 1.89)}
RAMP_SYMBOLS   = 2_000_000      # 1 ms at 2 GBd
TRAIN_SYMBOLS  = 400_000
TABLE_EVERY    = 4096
NOISE_SEED     = 20261219
DATA_SLICERS   = [4 * phase + k for phase in range(2) for k in range(3)]
# The model has no start-up transient, so the common-mode wait is cut short
# to keep the run near the 1 ms ramp.
REGISTERS      = {"wait_cm": 1024}


class DriftError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def ramp(end, train_symbols=TRAIN_SYMBOLS, ramp_symbols=RAMP_SYMBOLS, start=TRAIN_POINT):
    """Temperature and supply of every symbol: held at start while training,
    then a straight ramp to end."""
    total = train_symbols + ramp_symbols
    share = np.clip((np.arange(total) - train_symbols) / ramp_symbols, 0, 1)
    temps = start[0] + share * (end[0] - start[0])
    vdds = start[1] + share * (end[1] - start[1])
    return temps, vdds


def symbol_weights(model, temps, vdds):
    """(points, N) bilinear weights of every grid point for every symbol."""
    points = [(t, v) for t in model.data.temps for v in model.data.vdds]
    weights = np.zeros((len(points), len(temps)))
    # A straight ramp stays in one grid cell here, so weights are found for
    # a coarse set of symbols and interpolated between them.
    marks = np.unique(np.linspace(0, len(temps) - 1, 257).astype(int))
    for column, n in enumerate(marks):
        weights[:, n] = model.weights(temps[n], vdds[n]).ravel()
    for row in range(len(points)):
        weights[row] = np.interp(np.arange(len(temps)), marks, weights[row, marks])
    return weights


# ----------------------------------------------------------------------------
# Slicer input samples
# ----------------------------------------------------------------------------

def grid_signal(model, symbols, boost, instant, temp, vdd, start=TRAIN_POINT):
    """Samples of the symbol stream at one grid point as the slicers see
    them: both phases with their own clock arrival drift and skew, through
    the sampling function and the DC curve."""
    reference = model.clock(*start)
    clock = model.clock(temp, vdd)
    values = stateye.LEVELS[np.asarray(symbols, int)]
    through = model.levels_function(temp, vdd)
    time, volts = model.decision_response(temp, vdd, boost)
    samples = np.empty(len(symbols))
    for phase in range(2):
        shift = clock["arrival"][phase] - reference["arrival"][phase] + phase * reference["skew"]
        cursors = pulse.cursors_at(time, volts, instant + shift)
        linear = scipy.signal.fftconvolve(values, cursors)[pulse.PRE_CURSORS:pulse.PRE_CURSORS + len(values)]
        samples[phase::2] = through(linear[phase::2])
    return samples


def level_midpoints(samples, symbols):
    symbols = np.asarray(symbols)
    means = np.array([samples[symbols == level].mean() for level in range(4)])
    return (means[:-1] + means[1:]) / 2


@dataclasses.dataclass
class Ramp:
    stimulus: object
    temps: np.ndarray
    vdds: np.ndarray
    midpoints: np.ndarray    # (N, 3) level midpoints along the ramp
    start: int               # first symbol of the ramp


def slicer_table(grid, temps, vdds, every=TABLE_EVERY):
    rows = (len(temps) + every - 1) // every
    offset = np.zeros((rows, 8))
    step = np.zeros((rows, 8))
    curvature = np.zeros((rows, 8))
    for row in range(rows):
        n = row * every
        weights = corner_model.grid_weights(grid.temps, grid.vdds, temps[n], vdds[n])
        offset[row] = corner_model.interpolate(grid.offset, weights)
        step[row] = corner_model.interpolate(grid.step, weights)
        curvature[row] = corner_model.interpolate(grid.curvature, weights)
    trim_shift = np.broadcast_to(np.asarray(grid.trim_shift, float), (rows, 8)).copy()
    return SlicerTable(every=every, offset=offset, step=step, curvature=curvature, trim_shift=trim_shift)


def build_ramp(model, grid, boost, instant, end, train_symbols=TRAIN_SYMBOLS, ramp_symbols=RAMP_SYMBOLS,
               seed=NOISE_SEED, every=TABLE_EVERY, start=TRAIN_POINT):
    """Stimulus of one ramp with its level midpoints along the way."""
    temps, vdds = ramp(end, train_symbols, ramp_symbols, start)
    symbols = np.array(prbs.pam4_symbols(127 * 4), dtype=np.int8)
    symbols = np.resize(symbols, len(temps))
    weights = symbol_weights(model, temps, vdds)
    points = [(t, v) for t in model.data.temps for v in model.data.vdds]
    signal = np.zeros(len(temps))
    midpoints = np.zeros((len(temps), 3))
    for row, (t, v) in enumerate(points):
        if not np.any(weights[row]):
            continue
        samples = grid_signal(model, symbols, boost, instant, t, v, start)
        signal += weights[row] * samples
        midpoints += weights[row][:, None] * level_midpoints(samples, symbols)[None, :]
    noise = np.random.default_rng(seed).normal(0.0, stateye.NOISE_RMS, len(temps))
    stimulus = Stimulus(symbols=symbols, signal=signal, noise=noise,
                        slicers=slicer_table(grid, temps, vdds, every), boost=int(boost))
    return Ramp(stimulus=stimulus, temps=temps, vdds=vdds, midpoints=midpoints, start=train_symbols)


# ----------------------------------------------------------------------------
# Threshold error after training
# ----------------------------------------------------------------------------

def drift_error(ramp_run, training):
    """Worst distance of a data threshold from its level midpoint, over the
    trace rows from the start of the ramp on. Training must have reached
    MISSION before the ramp starts."""
    if training.trained_symbol < 0:
        raise DriftError(f"training never reached MISSION (state {training.state})")
    if training.trained_symbol > ramp_run.start:
        raise DriftError(f"training reached MISSION at symbol {training.trained_symbol}, "
                         f"after the ramp started at {ramp_run.start}")
    table = ramp_run.stimulus.slicers
    symbols = np.asarray(training.trace_symbol, int)
    keep = symbols >= ramp_run.start
    if not np.any(keep):
        raise DriftError("no trace row after training")
    symbols = symbols[keep]
    if symbols.max() >= len(ramp_run.midpoints):
        raise DriftError("trace runs past the stimulus")
    codes = np.asarray(training.trace_codes)[keep]
    rows = symbols // table.every
    held = held_thresholds(table, rows, codes)
    worst = 0.0
    for j in DATA_SLICERS:
        distance = np.abs(held[:, j] - ramp_run.midpoints[symbols, j % 4])
        worst = max(worst, float(distance.max()))
    return worst


# ----------------------------------------------------------------------------
# Training at one corner
# ----------------------------------------------------------------------------

def corner_stimulus(model, grid, setting, symbols=TRAIN_SYMBOLS, seed=NOISE_SEED, every=TABLE_EVERY):
    """Stimulus held at the corner's own temperature and supply."""
    point = (model.temp, model.vdd)
    return build_ramp(model, grid, setting.boost, setting.instant, point, train_symbols=symbols - every,
                      ramp_symbols=every, seed=seed, every=every, start=point)


def ideal_slicers(model):
    """Eight slicers with no offset or curvature and the DAC's own step."""
    steps = np.array([[model.dac(t, v)[0] for v in model.data.vdds] for t in model.data.temps])
    shape = (len(model.data.temps), len(model.data.vdds), 8)
    return IdealSlicers(model.data.temps, model.data.vdds, np.zeros(shape),
                        np.repeat(steps[:, :, None], 8, axis=2), np.zeros(shape), np.zeros(8))


@dataclasses.dataclass
class IdealSlicers:
    temps: np.ndarray
    vdds: np.ndarray
    offset: np.ndarray
    step: np.ndarray
    curvature: np.ndarray
    trim_shift: np.ndarray
