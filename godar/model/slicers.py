# ============================================================================
# slicers.py    Eight slicers of one sample at the ramp points
# ============================================================================

import dataclasses
from pathlib import Path

import numpy as np

from godar import measure
from godar.closedloop import DAC_CENTRE
from godar.model import blocks

SLICERS       = 8
PERIOD        = 1e-9
EDGE          = 60e-12
# Phase 0 evaluates first. The drive steps this long after each phase-180
# slicer clock edge (a buffer delay of about 250 ps after its source), so
# phase 0 integrates 300 ps later and phase 180 800 ps later, both on a
# settled input.
STEP_AFTER    = 0.2e-9
BUFFER_DELAY  = 0.25e-9
STOP_AFTER    = 0.35e-9      # last phase-180 decision plus DECIDE_AT, with room
WARM_PERIODS  = 1
DECIDE_AT     = 460e-12      # the decision as the output latch takes it
Y_LINEAR      = 0.15         # V of latch imbalance that still grows in proportion to the input
SAMPLE_STEP   = 5e-12
LEVEL         = 0.2
LEVELS        = {"low": 14, "mid": 64, "high": 114}
# The first deck knows neither raw offsets nor gains, so its staircases span
# four sigma of the slicer offset, and the gain spread too at +-200 mV. The
# second one puts every slicer's threshold near a shared level by its own
# code and only follows the drift to either ramp end.
WIDE          = {"low": np.arange(-50, 51, 10) * 1e-3,
                 "mid": np.arange(-40, 41, 10) * 1e-3,
                 "high": np.arange(-50, 51, 10) * 1e-3}
NARROW        = np.array([-8, 0, 8]) * 1e-3
TRIM_STEPS    = (-1, 0, 1)
DRIVE_OHMS    = 25.0         # first guess of slicer input over pad Norton current
START_TOLERANCE = 2e-3
TRAIN, HOT, COLD = 1, 2, 0   # indices of blocks.DIAGONAL


class SlicerError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    name: str
    point: int                  # index into blocks.DIAGONAL
    codes: tuple                # eight DAC codes
    targets: np.ndarray         # slicer input levels of the data periods, V
    ctle_off: bool = False


@dataclasses.dataclass
class SlicerGrid:
    temps: np.ndarray
    vdds: np.ndarray
    offset: np.ndarray          # (3, 3, 8) V at code DAC_CENTRE
    step: np.ndarray            # (3, 3, 8) V per code
    curvature: np.ndarray       # (3, 3, 8) V per code squared
    trim_shift: np.ndarray      # (8,) V, trim-mode threshold less the mission one at the same code


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_lines(index, code, vdd):
    return [blocks.logic_source(f"code{index}_{bit}", f"code{index}_{bit}", vdd if code >> bit & 1 else 0)
            for bit in range(7)]


def circuit(header, netlist, vdd):
    """Bias, termination, CTLE and both phases' slicers with their own DACs
    and clock buffers, as in rx_afe. The transmitter and channel are a
    Norton source of 100 ohm across the pads, so the termination sets the
    common mode."""
    lines = ["* godar model: eight slicers of one sample at the ramp points",
             blocks.includes(header, netlist, ("rx_pad",)),
             f"vsupply vdd 0 {vdd}",
             "vbandgap vref_src 0 1.2",
             "rbandgap vref_src vref 1k",
             "xbias vref vcm_in vcm_ref ibias_ctle " + " ".join(f"ibias{j}" for j in range(SLICERS))
             + " vdd 0 rx_bias",
             "itx padn padp pwl(0 0 1 0)",
             "rtx padp padn 100",
             "xterm padp padn vcm_in vdd 0 rx_term",
             "xpadp padp 0 rx_pad",
             "xpadn padn 0 rx_pad",
             blocks.logic_source("ctle_off", "ctle_off", 0),
             "xctle padp padn outp outn 0 0 0 0 ctle_off ibias_ctle vdd 0 rx_ctle",
             "cw_outp outp 0 40f",
             "cw_outn outn 0 40f",
             f"vclk0 clk0_src 0 pulse(0 {vdd} 0 50p 50p 450p {PERIOD:g})",
             "rclk0 clk0_src clk0 50",
             f"vclk180 clk180_src 0 pulse(0 {vdd} {PERIOD / 2:g} 50p 50p 450p {PERIOD:g})",
             "rclk180 clk180_src clk180 50",
             "xclkbuf0 clk0 clks0 vdd 0 rx_clkbuf",
             "xclkbuf1 clk180 clks1 vdd 0 rx_clkbuf",
             "cw_clks0 clks0 0 20f",
             "cw_clks1 clks1 0 20f"]
    for j in range(SLICERS):
        bits = " ".join(f"code{j}_{bit}" for bit in range(6, -1, -1))
        lines += code_lines(j, LEVELS["mid"], vdd)
        lines += [f"xdac{j} {bits} vcm_ref refp{j} refn{j} ibias{j} vdd 0 rx_thdac",
                  f"xslicer{j} outp outn refp{j} refn{j} clks{j // 4} q{j} qb{j} vdd 0 rx_slicer",
                  f"cw_q{j} q{j} 0 5f",
                  f"cw_qb{j} qb{j} 0 5f"]
    return lines


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def staircase(drives, first):
    """PWL of the drives: the warm-up drive drives[0] from time zero, then
    drives[1 + k] from first + k periods, each reached over EDGE."""
    points = [(0.0, drives[0])]
    for k in range(1, len(drives)):
        at = first + (k - 1) * PERIOD
        points += [(at, drives[k - 1]), (at + EDGE, drives[k])]
    return points


def first_step():
    """Time of the first step after the warm-up periods."""
    return PERIOD / 2 + BUFFER_DELAY + STEP_AFTER + (WARM_PERIODS - 1) * PERIOD


def measure_lines(tag, index, expressions):
    lines = [f"let {name}_{k} = {expression}" for k, (name, expression) in enumerate(expressions)]
    values = " ".join(f"$&{name}_{k}" for k, (name, _) in enumerate(expressions))
    return lines + [f"echo \"{tag} {index} {values}\" >> slicer_points.txt"]


def point_lines(point):
    temp, volts = blocks.DIAGONAL[point]
    return [f"option temp={temp:g}",
            f"alter vsupply dc={volts}",
            f"alter @vclk0[pulse] = [ 0 {volts} 0 50p 50p 450p {PERIOD:g} ]",
            f"alter @vclk180[pulse] = [ 0 {volts} {PERIOD / 2:g} 50p 50p 450p {PERIOD:g} ]"]


def codes_lines(codes, volts):
    return [f"alter vcode{j}_{bit} dc={volts if code >> bit & 1 else 0}"
            for j, code in enumerate(codes) for bit in range(7)]


def fingerprint_lines():
    """Input and DAC outputs at the deck's own operating point: equal in
    every deck of a sample, because the draw follows the device order."""
    expressions = [("x", "v(outp) - v(outn)")]
    expressions += [("r", f"v(refp{j}) - v(refn{j})") for j in range(SLICERS)]
    return ["op"] + measure_lines("fingerprint", 0, expressions) + ["destroy all"]


def calibration_lines(point, drives):
    """Slicer input at a few pad drives, by operating points."""
    lines = ["* drive to slicer input"] + point_lines(point)
    for k, drive in enumerate(drives):
        lines += [f"alter @itx[pwl] = [ {pwl([(0.0, drive), (1.0, drive)])} ]", "op"]
        lines += measure_lines("calibration", 10 * point + k, [("d", f"{drive:.6g}"), ("x", "v(outp) - v(outn)")])
        lines += ["destroy all"]
    return lines


def trim_input_lines():
    """Slicer input at the training point with ctle_off asserted."""
    volts = blocks.DIAGONAL[TRAIN][1]
    lines = ["* input in trim mode"] + point_lines(TRAIN)
    lines += [f"alter vctle_off dc={volts}", "alter @itx[pwl] = [ 0 0 1 0 ]", "op"]
    lines += measure_lines("trim_input", 0, [("x", "v(outp) - v(outn)")])
    return lines + ["destroy all", "alter vctle_off dc=0"]


def run_lines(index, run, drives):
    """The staircase of one run in transient."""
    volts = blocks.DIAGONAL[run.point][1]
    names = ["v(outp)", "v(outn)", "v(clks0)", "v(clks1)"]
    names += [f"v(xslicer{j}.{side})" for j in range(SLICERS) for side in ("outl", "outr")]
    stop = first_step() + (len(drives) - 1) * PERIOD + STOP_AFTER
    lines = [f"* run {index}: {run.name}"] + point_lines(run.point)
    lines += [f"alter vctle_off dc={volts if run.ctle_off else 0}"] + codes_lines(run.codes, volts)
    lines += [f"alter @itx[pwl] = [ {pwl(staircase(drives, first_step()))} ]",
              "save " + " ".join(names),
              f"tran 2p {stop:.6g} 0 10p",
              "linearize " + " ".join(names),
              f"wrdata slicer_run_{index}.txt " + " ".join(names),
              "destroy all"]
    return lines


def deck(header, netlist, vdd, calibrations, runs):
    """calibrations: (point, drives); runs: (run, drives)."""
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"option method=gear maxord=2 {blocks.NO_OP_ITERATION}"]
    control += fingerprint_lines()
    for point, drives in calibrations:
        control += calibration_lines(point, drives)
    if calibrations:
        control += trim_input_lines()
    for index, (run, drives) in enumerate(runs):
        control += run_lines(index, run, drives)
    control += ["quit", ".endc", ".end"]
    return "\n".join(circuit(header, netlist, vdd) + [".options klu"] + control) + "\n"


# ----------------------------------------------------------------------------
# Thresholds from the latch imbalance
# ----------------------------------------------------------------------------

def data_edges(time, clock, vdd, count):
    """Rising slicer clock edge in each data period."""
    edges = measure.crossings(time, clock, vdd / 2, True)
    found = []
    for k in range(count):
        after = edges[edges >= first_step() + k * PERIOD]
        if after.size == 0 or after[0] > first_step() + (k + 1) * PERIOD:
            raise SlicerError(f"no slicer clock edge in data period {k}")
        found.append(after[0])
    return np.array(found)


def imbalance(time, outl, outr, edges):
    """(periods, delays) latch imbalance outr - outl from each edge to
    DECIDE_AT; positive means the input is above the threshold."""
    delays = np.arange(0.0, DECIDE_AT + SAMPLE_STEP / 2, SAMPLE_STEP)
    if time[-1] < edges[-1] + DECIDE_AT:
        raise SlicerError("the run ends before the last decision")
    instants = edges[:, None] + delays[None, :]
    return np.interp(instants, time, outr) - np.interp(instants, time, outl)


def sorted_periods(values, growth, name, error):
    """Periods sorted by the value that each ran at, with their (periods,
    delays) latch imbalance; values must be finite and distinct."""
    values = np.asarray(values, float)
    growth = np.asarray(growth, float)
    if values.ndim != 1 or growth.ndim != 2 or growth.shape[0] != values.size or values.size < 2:
        raise error("need two or more periods with one imbalance trace each")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(growth))):
        raise error(f"{name}s and imbalance must be finite")
    order = np.argsort(values)
    values, growth = values[order], growth[order]
    if np.any(np.diff(values) <= 0):
        raise error(f"two periods share one {name}")
    return values, growth


def threshold(inputs, growth):
    """Input at which the latch stays balanced. growth is the (periods,
    delays) imbalance of periods at the given inputs.

    The decisions bracket the threshold. Within Y_LINEAR the imbalance grows
    in proportion to the input less the threshold, except close to balance,
    where a common term of either sign still dominates it. So the threshold
    is interpolated between the nearest periods on either side whose
    imbalance is that small and already has the sign of their decision, at
    the latest delay where there are such periods, and is then held inside
    the bracket. A threshold outside the staircase is extrapolated from the
    two nearest such periods, by at most one step. Returns (threshold, delay
    index, slope)."""
    inputs, growth = sorted_periods(inputs, growth, "input", SlicerError)
    spacing = float(np.min(np.diff(inputs)))
    decisions = growth[:, -1] > 0
    if np.any(decisions[:-1] & ~decisions[1:]):
        raise SlicerError("decisions do not rise with the input")
    signs = np.where(decisions, 1.0, -1.0)
    ones = np.flatnonzero(decisions)
    straddled = 0 < ones.size < inputs.size

    for delay in range(growth.shape[1] - 1, -1, -1):
        values = growth[:, delay]
        usable = (np.abs(values) <= Y_LINEAR) & (values * signs > 0)
        if straddled:
            below = np.flatnonzero(usable & ~decisions)
            above = np.flatnonzero(usable & decisions)
            if below.size == 0 or above.size == 0:
                continue
            a, b = below[-1], above[0]
        else:
            picks = np.flatnonzero(usable)
            if picks.size < 2:
                continue
            a, b = (picks[0], picks[1]) if ones.size else (picks[-2], picks[-1])
        slope = (values[b] - values[a]) / (inputs[b] - inputs[a])
        if slope <= 0:
            continue
        found = inputs[a] - values[a] / slope
        if straddled:
            low, high = inputs[ones[0] - 1], inputs[ones[0]]
            if not low - spacing <= found <= high + spacing:
                raise SlicerError(f"threshold {found * 1e3:.2f} mV lies far from its decisions")
            found = min(max(found, low), high)
        elif not inputs[0] - spacing <= found <= inputs[-1] + spacing:
            raise SlicerError(f"threshold {found * 1e3:.1f} mV lies outside the staircase")
        return found, delay, slope
    raise SlicerError("the latch imbalance never grows in proportion to the input")


# ----------------------------------------------------------------------------
# Results of a deck
# ----------------------------------------------------------------------------

def read_points(folder, tag, width):
    return blocks.read_echo(Path(folder) / "slicer_points.txt", tag, width)


def drive_curve(rows):
    """Slicer input against pad drive at one point, a quadratic through its
    calibration operating points, and the drive for a level from it."""
    drives, inputs = rows[:, 1], rows[:, 2]
    fit = np.polynomial.Polynomial.fit(drives, inputs, 2)
    dense = np.linspace(drives.min(), drives.max(), 4001)
    levels = fit(dense)
    if np.any(np.diff(levels) <= 0):
        raise SlicerError("the slicer input does not rise with the pad drive")

    def drive_of(level):
        if not levels[0] <= level <= levels[-1]:
            raise SlicerError(f"{level * 1e3:.0f} mV lies outside the calibrated drive")
        return float(np.interp(level, levels, dense))
    return drive_of, fit


@dataclasses.dataclass
class RunResult:
    inputs: np.ndarray         # (periods,) slicer input of each data period, V
    growth: np.ndarray         # (8, periods, delays) latch imbalance
    start_input: float         # V at the start, before any clock edge


def read_run(folder, index, drives, fit, volts, expected=None):
    """Input of every data period and every slicer's imbalance traces. The
    start is an operating point at drives[0], and the calibration fit gives
    the change from there. expected is the input that the start must show,
    by default the fit's own at drives[0]."""
    names = ["v(outp)", "v(outn)", "v(clks0)", "v(clks1)"]
    names += [f"v(xslicer{j}.{side})" for j in range(SLICERS) for side in ("outl", "outr")]
    wave = measure.read_wrdata(Path(folder) / f"slicer_run_{index}.txt", names)
    time = wave["time"]
    start_input = float(wave["v(outp)"][0] - wave["v(outn)"][0])
    data = np.asarray(drives[1:], float)
    # The operating point at the start must lie on the calibration curve of
    # its point. One that does not has settled into another state of the
    # circuit, and its run says nothing about the thresholds.
    expected = fit(drives[0]) if expected is None else expected
    if abs(start_input - expected) > START_TOLERANCE:
        raise SlicerError(f"run {index} starts at {start_input * 1e3:.1f} mV, off its calibration "
                          f"({expected * 1e3:.1f} mV)")
    inputs = start_input + fit(data) - fit(drives[0])
    growth = []
    for j in range(SLICERS):
        edges = data_edges(time, wave[f"v(clks{j // 4})"], volts, data.size)
        growth.append(imbalance(time, wave[f"v(xslicer{j}.outl)"], wave[f"v(xslicer{j}.outr)"], edges))
    return RunResult(inputs, np.array(growth), start_input)


def run_ngspice(text, path):
    try:
        blocks.run_ngspice(text, path)
    except blocks.BlockError as failure:
        raise SlicerError(str(failure)) from None


# ----------------------------------------------------------------------------
# Both decks of a sample
# ----------------------------------------------------------------------------

def clip_code(code):
    return int(min(max(round(code), 0), 127))


def first_runs():
    """Training point, every slicer at the codes of -200, 0 and +200 mV."""
    return [Run(level, TRAIN, (code,) * SLICERS, LEVEL_OF[level] + WIDE[level]) for level, code in LEVELS.items()]


LEVEL_OF = {"low": -LEVEL, "mid": 0.0, "high": LEVEL}


def code_for(fit, level):
    """Code whose threshold on a slicer's fitted curve lies nearest level."""
    codes = np.arange(128)
    return clip_code(codes[np.argmin(np.abs(fit(codes) - level))])


def second_runs(fits, trim_input=0.0):
    """Both ramp ends with every slicer's code chosen from its curve at the
    training point, so that its threshold sits near the level that all of
    them share, and the trim-mode runs at the training point, about the
    code whose mission threshold equals the trim-mode input."""
    codes, targets = {}, {}
    for level in LEVELS:
        centre = float(np.mean([fit(LEVELS[level]) for fit in fits]))
        codes[level] = tuple(code_for(fit, centre) for fit in fits)
        targets[level] = np.mean([fit(code) for fit, code in zip(fits, codes[level])]) + NARROW
    # runs of one point follow each other, so supply and temperature change
    # twice in the deck
    runs = [Run(level, point, codes[level], targets[level]) for point in (HOT, COLD) for level in LEVELS]
    trim = [code_for(fit, trim_input) for fit in fits]
    for step in TRIM_STEPS:
        runs.append(Run(f"trim {step}", TRAIN, tuple(clip_code(code + step) for code in trim), np.zeros(1),
                        ctle_off=True))
    return runs, codes


def quadratic(codes, thresholds):
    """Threshold against code through three points, in powers of code less
    DAC_CENTRE: (curvature, step, offset)."""
    centred = np.asarray(codes, float) - DAC_CENTRE
    if len(set(centred.tolist())) < 3:
        raise SlicerError("a slicer needs three distinct codes")
    return np.polyfit(centred, np.asarray(thresholds, float), 2)


def staged(run, curve):
    drives = [curve(level) for level in [run.targets[0]] + list(run.targets)]
    return run, drives


def check_fingerprint(first, second):
    if first.shape != second.shape or not np.allclose(first, second, rtol=0, atol=1e-6):
        raise SlicerError("the second slicer deck holds another mismatch draw than the first")


def fresh_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("slicer*"):
        stale.unlink()
    return folder


def simulate(header, netlist, folder, vdd):
    """Thresholds of the eight slicers at the training point and both ramp
    ends, from two decks with the same devices in the same order."""
    folder = Path(folder)

    # first deck: drive calibration at each point, thresholds at the training point
    guesses = np.array([-0.26, 0.0, 0.26]) / DRIVE_OHMS
    calibrations = [(point, guesses) for point in (COLD, TRAIN, HOT)]
    runs = first_runs()
    guess = [(run, [float(level / DRIVE_OHMS) for level in [run.targets[0]] + list(run.targets)]) for run in runs]
    first = fresh_folder(folder / "first")
    run_ngspice(deck(header, netlist, vdd, calibrations, guess), first / "slicers_first.sp")
    rows = read_points(first, "calibration", 3)
    curves = {}
    for point in (COLD, TRAIN, HOT):
        own = rows[(rows[:, 0] // 10).astype(int) == point]
        if len(own) != guesses.size:
            raise SlicerError(f"calibration of point {point} has {len(own)} rows")
        curves[point] = drive_curve(own)
    results = [read_run(first, index, drives, curves[TRAIN][1], blocks.DIAGONAL[TRAIN][1])
               for index, (_, drives) in enumerate(guess)]

    # second deck: both ramp ends near the same thresholds, and trim mode
    found = {(TRAIN, run.name): (run.codes, thresholds(result)) for run, result in zip(runs, results)}
    fits = [np.poly1d(quadratic([LEVELS[level] for level in LEVELS],
                                [found[(TRAIN, level)][1][0][j] for level in LEVELS]))
            for j in range(SLICERS)]
    shifted = [lambda code, fit=fit: fit(np.asarray(code, float) - DAC_CENTRE) for fit in fits]
    trim_input = float(read_points(first, "trim_input", 2)[0, 1])
    runs, _ = second_runs(shifted, trim_input)
    staged_runs = [staged(run, curves[run.point][0]) for run in runs]
    second = fresh_folder(folder / "second")
    run_ngspice(deck(header, netlist, vdd, [], staged_runs), second / "slicers_second.sp")
    check_fingerprint(read_points(first, "fingerprint", 10), read_points(second, "fingerprint", 10))
    results = [read_run(second, index, drives, curves[run.point][1], blocks.DIAGONAL[run.point][1],
                        trim_input if run.ctle_off else None)
               for index, (run, drives) in enumerate(staged_runs)]
    trim = []
    for run, result in zip(runs, results):
        if run.ctle_off:
            trim.append((run.codes, result))
        else:
            found[(run.point, run.name)] = (run.codes, thresholds(result))
    return assemble(found, trim)


def thresholds(result):
    """(thresholds, delay indices, slopes) of the eight slicers of a run."""
    values = [threshold(result.inputs, result.growth[j]) for j in range(SLICERS)]
    return tuple(np.array(column) for column in zip(*values))


def assemble(found, trim):
    """Quadratic threshold against code at each point, plane-filled over the
    grid, and the trim-mode shift at the training point.

    found maps (point, level) to (codes, (thresholds, delays, slopes)); trim
    lists (codes, RunResult) of the trim-mode runs."""
    shape = (3, SLICERS)
    offset, step, curvature = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for point in (COLD, TRAIN, HOT):
        for j in range(SLICERS):
            codes = [found[(point, level)][0][j] for level in LEVELS]
            values = [found[(point, level)][1][0][j] for level in LEVELS]
            curvature[point, j], step[point, j], offset[point, j] = quadratic(codes, values)
    if np.any(step <= 0):
        raise SlicerError("a slicer threshold does not rise with its code")

    trim_shift = trim_shifts(trim, offset[TRAIN], step[TRAIN], curvature[TRAIN])
    return SlicerGrid(blocks.TEMPS.copy(), blocks.VDDS.copy(), blocks.plane_fill(offset),
                      blocks.plane_fill(step), blocks.plane_fill(curvature), trim_shift)


def trim_shifts(trim, offset, step, curvature):
    """Trim-mode threshold less the mission one of each slicer, at the
    training point. With ctle_off asserted the input cannot move, so the
    runs step the code instead: balance falls where the mission threshold of
    the code, negated, reaches the shift."""
    shifts = np.zeros(SLICERS)
    for j in range(SLICERS):
        centred = np.array([codes[j] for codes, _ in trim], float) - DAC_CENTRE
        mission = offset[j] + step[j] * centred + curvature[j] * centred ** 2
        growth = np.array([result.growth[j][-1] for _, result in trim])
        shifts[j] = threshold(-mission, growth)[0]
    return shifts


def summary(grid):
    """Figures of one sample's slicers: raw offset at the training point, its
    drift to either ramp end, the spread of the step and the trim shift."""
    offset = grid.offset[1, 1]
    drift_hot = grid.offset[2, 0] - offset
    drift_cold = grid.offset[0, 2] - offset
    return {"slicer_offset_max_mv": float(np.max(np.abs(offset))) * 1e3,
            "slicer_offset_drift_hot_mv": float(np.max(np.abs(drift_hot))) * 1e3,
            "slicer_offset_drift_cold_mv": float(np.max(np.abs(drift_cold))) * 1e3,
            "slicer_step_min_mv": float(np.min(grid.step[1, 1])) * 1e3,
            "slicer_step_max_mv": float(np.max(grid.step[1, 1])) * 1e3,
            "slicer_trim_shift_max_mv": float(np.max(np.abs(grid.trim_shift))) * 1e3}
