# ============================================================================
# sampling.py    Slicer sampling function from level transitions
# ============================================================================

import dataclasses
from pathlib import Path

import numpy as np

from godar import measure
from godar.model import blocks, slicers

PERIOD        = 1e-9
CLOCK_EDGE    = 50e-12
CTLE_OHMS     = 140.0        # CTLE output resistance a side
DAC_OHMS      = 2e3          # rx_thdac output resistance a side
DAC_FARADS    = 1e-12        # rx_thdac output capacitor a side, 22 um square MIM
RAMP          = 10e-12       # 0-100 % time of every drive step
DC_STEPS      = np.array([-30, -10, 10, 30]) * 1e-3
WARM_PERIODS  = 1
RETURN_AT     = -0.45e-9     # the input goes back to the first level in the precharge half
DECIDE_AT     = slicers.DECIDE_AT
Y_FLIP        = 0.6          # V of latch imbalance still short of the rails
SLICERS       = 8
OFFSET_STEP   = 20e-12
OFFSET_COUNT  = 7
# Expected flip time against the share of weight after it, between the ss
# slicer at 100 degC, 1.71 V and faster ones; each transition is swept over
# OFFSET_COUNT steps around it.
SHARE_KNOTS   = np.array([1 / 6, 1 / 4, 1 / 2, 3 / 4, 5 / 6])
FLIP_GUESS    = np.array([175, 155, 110, 55, 15]) * 1e-12
# Slicer j of phase j // 4 serves threshold THRESHOLD_OF[j] and the
# transitions dealt to it, in level indices (first, second).
THRESHOLD_OF  = (0, 1, 1, 2, 0, 1, 1, 2)
TRANSITIONS   = {0: [(0, 1), (0, 2), (0, 3), (1, 0), (2, 0), (3, 0)],
                 1: [(0, 2), (0, 3), (1, 2), (1, 3), (2, 0), (3, 0), (2, 1), (3, 1)],
                 2: [(0, 3), (1, 3), (2, 3), (3, 0), (3, 1), (3, 2)]}
TAP_STEP      = 500e-12 / 64  # the pulse record's step
TAP_SPAN      = (-250e-12, 500e-12)


class SamplingError(RuntimeError):
    pass


def assignment():
    """Transitions of each slicer: those of a threshold are dealt out in
    turn to the slicers that serve it."""
    plan = {j: [] for j in range(SLICERS)}
    for threshold, pairs in TRANSITIONS.items():
        serving = [j for j in range(SLICERS) if THRESHOLD_OF[j] == threshold]
        for n, pair in enumerate(pairs):
            plan[serving[n % len(serving)]].append(pair)
    return plan


def offsets_for(share):
    """Transition times after the slicer clock crossing for one share."""
    guess = float(np.interp(share, SHARE_KNOTS, FLIP_GUESS))
    return guess + (np.arange(OFFSET_COUNT) - (OFFSET_COUNT - 1) / 2) * OFFSET_STEP


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    """What the decks need at one diagonal point."""
    index: int                 # into blocks.DIAGONAL
    common_mode: float         # V at the CTLE outputs in mission mode
    arrival: tuple             # s, slicer clock crossings of both phases within the period
    references: tuple          # V, each slicer's DAC output at its code
    levels: tuple              # V, the four sampled levels
    found: tuple = None        # V, each slicer's threshold from the DC steps


def first_edge(point, phase):
    """Slicer clock crossing that opens the first data period of a phase.

    Phase 180 is expected half a period after phase 0, because this deck
    drives its buffer from clk180 whatever rx_afe's clock tree does; a fault
    there shows in the model's skew, not here."""
    return (point.arrival[0] + phase * PERIOD / 2) % PERIOD + WARM_PERIODS * PERIOD


def levels_about(point, j):
    """The four levels moved so that slicer j's threshold midpoint sits on
    its own threshold."""
    levels = np.asarray(point.levels, float)
    k = THRESHOLD_OF[j]
    return levels - (levels[k] + levels[k + 1]) / 2 + point.found[j]


def schedule(point, j):
    """Periods of slicer j: ('dc', volts) or ('step', first, second, offset)."""
    if point.found is None:
        return [("dc", point.references[j] + step) for step in DC_STEPS]
    levels = levels_about(point, j)
    rows = []
    for first, second in assignment()[j]:
        share = (point.found[j] - levels[first]) / (levels[second] - levels[first])
        rows += [("step", levels[first], levels[second], offset) for offset in offsets_for(share)]
    return rows


def periods(point):
    return max(len(schedule(point, j)) for j in range(SLICERS))


def drive(point, j):
    """(time, differential volts) corner points of slicer j's input."""
    rows = schedule(point, j)
    start = first_edge(point, j // 4)
    value = rows[0][1]
    points = [(0.0, value)]

    def move(at, target):
        nonlocal value
        if target != value:
            points.extend([(at - RAMP / 2, value), (at + RAMP / 2, target)])
            value = target

    for n, row in enumerate(rows):
        edge = start + n * PERIOD
        move(edge + RETURN_AT, row[1])
        if row[0] == "step":
            move(edge + row[3], row[2])
    return points


def stop_time(point):
    return max(first_edge(point, phase) for phase in range(2)) + (periods(point) - 1) * PERIOD + DECIDE_AT + 20e-12


def pwl(points):
    return " ".join(f"{time:.6g} {value:.7g}" for time, value in points)


def circuit(header, netlist, vdd):
    """Bias, both slicer clock buffers each loaded by its four slicers, every
    slicer driven through the CTLE's output resistance, and its reference
    through the DAC's output resistance and capacitor at vcm_ref."""
    high = PERIOD / 2 - CLOCK_EDGE
    lines = ["* godar model: slicer sampling function from level transitions",
             blocks.includes(header, netlist),
             f"vsupply vdd 0 {vdd}",
             "vbandgap vref_src 0 1.2",
             "rbandgap vref_src vref 1k",
             "xbias vref vcm_in vcm_ref ibias_ctle " + " ".join(f"ibias{j}" for j in range(SLICERS))
             + " vdd 0 rx_bias",
             "xdiode_ctle ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w=4",
             f"vclk0 clk0_src 0 pulse(0 {vdd} 0 {CLOCK_EDGE} {CLOCK_EDGE} {high} {PERIOD})",
             "rclk0 clk0_src clk0 50",
             f"vclk180 clk180_src 0 pulse(0 {vdd} {PERIOD / 2} {CLOCK_EDGE} {CLOCK_EDGE} {high} {PERIOD})",
             "rclk180 clk180_src clk180 50",
             "xclkbuf0 clk0 clks0 vdd 0 rx_clkbuf",
             "xclkbuf1 clk180 clks1 vdd 0 rx_clkbuf",
             "cw_clks0 clks0 0 20f",
             "cw_clks1 clks1 0 20f"]
    for j in range(SLICERS):
        lines += [f"xdiode{j} ibias{j} ibias{j} 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2",
                  f"vinp{j} inp{j}_src 0 pwl(0 0 1 0)", f"vinn{j} inn{j}_src 0 pwl(0 0 1 0)",
                  f"rinp{j} inp{j}_src inp{j} {CTLE_OHMS:g}", f"rinn{j} inn{j}_src inn{j} {CTLE_OHMS:g}",
                  f"vrefp{j} refp{j}_src vcm_ref 0", f"vrefn{j} vcm_ref refn{j}_src 0",
                  f"rrefp{j} refp{j}_src refp{j} {DAC_OHMS:g}", f"rrefn{j} refn{j}_src refn{j} {DAC_OHMS:g}",
                  f"crefp{j} refp{j} 0 {DAC_FARADS:g}", f"crefn{j} refn{j} 0 {DAC_FARADS:g}",
                  f"xslicer{j} inp{j} inn{j} refp{j} refn{j} clks{j // 4} q{j} qb{j} vdd 0 rx_slicer",
                  f"cw_q{j} q{j} 0 5f",
                  f"cw_qb{j} qb{j} 0 5f"]
    return lines


def saved():
    names = ["v(clks0)", "v(clks1)"]
    return names + [f"v(xslicer{j}.{side})" for j in range(SLICERS) for side in ("outl", "outr")]


def deck(header, netlist, vdd, points, tag):
    """One transient for each of points (Point), written as {tag}_{index}.txt."""
    # Bypass and a 20 ps step limit took a fifth off the run and moved no
    # flip by more than 2 ps.
    control = [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"option method=gear maxord=2 bypass=1 {blocks.NO_OP_ITERATION}", "save " + " ".join(saved())]
    high = PERIOD / 2 - CLOCK_EDGE
    for point in points:
        temp, volts = blocks.DIAGONAL[point.index]
        control += [f"* grid point {point.index}: {temp:g} degC, {volts:g} V",
                    f"option temp={temp:g}", f"alter vsupply dc={volts}",
                    f"alter @vclk0[pulse] = [ 0 {volts} 0 {CLOCK_EDGE} {CLOCK_EDGE} {high} {PERIOD} ]",
                    f"alter @vclk180[pulse] = [ 0 {volts} {PERIOD / 2} {CLOCK_EDGE} {CLOCK_EDGE} {high} "
                    f"{PERIOD} ]"]
        for j in range(SLICERS):
            wave = drive(point, j)
            sides = [[(time, point.common_mode + sign * value / 2) for time, value in wave] for sign in (1, -1)]
            control += [f"alter @vinp{j}[pwl] = [ {pwl(sides[0])} ]",
                        f"alter @vinn{j}[pwl] = [ {pwl(sides[1])} ]",
                        f"alter vrefp{j} dc={point.references[j] / 2:.7g}",
                        f"alter vrefn{j} dc={point.references[j] / 2:.7g}"]
        control += [f"tran 2p {stop_time(point):.6g} 0 20p",
                    "linearize " + " ".join(saved()),
                    f"wrdata {tag}_{point.index}.txt " + " ".join(saved()),
                    "destroy all"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(circuit(header, netlist, vdd) + control) + "\n"


# ----------------------------------------------------------------------------
# Decisions of a run
# ----------------------------------------------------------------------------

def period_edges(time, clock, vdd, start, count):
    """Rising crossing of the slicer clock in each period, from the one
    nearest start on."""
    edges = measure.crossings(time, clock, vdd / 2, True)
    found = []
    for n in range(count):
        near = edges[np.abs(edges - (start + n * PERIOD)) < PERIOD / 4]
        if near.size != 1:
            raise SamplingError(f"{near.size} slicer clock edges near period {n}")
        found.append(near[0])
    return np.array(found)


@dataclasses.dataclass
class Flip:
    threshold: int             # index of the data threshold
    first: float               # V before the transition
    second: float              # V after it
    offset: float              # s after the slicer clock crossing where the decision flips
    found: float               # V, the slicer's own threshold

    @property
    def share(self):
        """Weight that the decision puts after the flip time."""
        return (self.found - self.first) / (self.second - self.first)


def read_growth(folder, tag, point):
    """Latch imbalance of every slicer in every period, (8, periods, delays),
    with the slicer clock crossings."""
    volts = blocks.DIAGONAL[point.index][1]
    wave = measure.read_wrdata(Path(folder) / f"{tag}_{point.index}.txt", saved())
    time = wave["time"]
    if time[-1] < stop_time(point) - 30e-12:
        raise SamplingError(f"{tag}_{point.index}.txt ends early")
    growth, edges = [], []
    for j in range(SLICERS):
        own = period_edges(time, wave[f"v(clks{j // 4})"], volts, first_edge(point, j // 4), periods(point))
        growth.append(slicers.imbalance(time, wave[f"v(xslicer{j}.outl)"], wave[f"v(xslicer{j}.outr)"], own))
        edges.append(own)
    return np.array(growth), np.array(edges)


def found_thresholds(point, growth):
    """Each slicer's threshold from its DC steps."""
    found = []
    for j in range(SLICERS):
        try:
            found.append(slicers.threshold(point.references[j] + DC_STEPS, growth[j][:len(DC_STEPS)])[0])
        except slicers.SlicerError as failure:
            raise SamplingError(f"slicer {j} DC steps: {failure}") from None
    return tuple(found)


def flips(point, growth, edges):
    """Flip time of every transition of every slicer."""
    found = []
    for j in range(SLICERS):
        rows = schedule(point, j)
        base = first_edge(point, j // 4)
        for m in range(len(rows) // OFFSET_COUNT):
            chosen = range(m * OFFSET_COUNT, (m + 1) * OFFSET_COUNT)
            first, second = rows[chosen[0]][1], rows[chosen[0]][2]
            offsets = np.array([base + n * PERIOD + rows[n][3] for n in chosen]) - edges[j][list(chosen)]
            # A rising transition decides high while it comes early, so the
            # offset is negated to give decisions that rise with it.
            sign = -1.0 if second > first else 1.0
            try:
                value = flip_time(sign * offsets, growth[j][list(chosen)])
            except SamplingError as failure:
                raise SamplingError(f"slicer {j}, step {first * 1e3:.0f} to {second * 1e3:.0f} mV: "
                                    f"{failure}") from None
            found.append(Flip(THRESHOLD_OF[j], first, second, sign * value, point.found[j]))
    return found


def flip_time(times, growth):
    """Time at which the decision turns from low to high, with decisions
    that rise with time. growth is the (periods, delays) latch imbalance.

    The two neighbouring periods where the last imbalance changes sign
    bracket the flip. It is interpolated between them at the latest delay
    where both already have the sign of their decisions and neither has
    grown past Y_FLIP, and at their middle where there is no such delay."""
    times, growth = slicers.sorted_periods(times, growth, "time", SamplingError)
    decisions = growth[:, -1] > 0
    if np.any(decisions[:-1] & ~decisions[1:]):
        raise SamplingError("decisions do not rise with the time")
    ones = np.flatnonzero(decisions)
    if ones.size == 0 or ones.size == times.size:
        raise SamplingError(f"the decision does not flip between {times[0] * 1e12:.0f} and "
                            f"{times[-1] * 1e12:.0f} ps")
    b = ones[0]
    a = b - 1
    for delay in range(growth.shape[1] - 1, -1, -1):
        low, high = growth[a, delay], growth[b, delay]
        if low < 0 < high and max(-low, high) <= Y_FLIP:
            return float(times[a] + (times[b] - times[a]) * -low / (high - low))
    return float((times[a] + times[b]) / 2)


# ----------------------------------------------------------------------------
# Weighting fit
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Weighting:
    """Cumulative weight of the input against time after the slicer clock
    crossing, piecewise linear through its knots (weight 0 to 1)."""
    times: np.ndarray
    weights: np.ndarray

    def cumulative(self, time):
        return np.interp(time, self.times, self.weights, left=0.0, right=1.0)

    def quantile(self, weight):
        return float(np.interp(weight, self.weights, self.times))

    @property
    def delay(self):
        """Median of the weighting: where a decision flips for a step centred
        on the threshold."""
        return self.quantile(0.5)

    @property
    def aperture(self):
        """Span that holds the middle two thirds of the weight."""
        return self.quantile(5 / 6) - self.quantile(1 / 6)

    def taps(self, step=TAP_STEP, span=TAP_SPAN):
        """(times, weights) of the weighting on a grid of step."""
        if self.times[0] < span[0] or self.times[-1] > span[1]:
            raise SamplingError(f"the weighting spans {self.times[0] * 1e12:.0f} to {self.times[-1] * 1e12:.0f} ps, "
                                f"beyond the taps' {span[0] * 1e12:.0f} to {span[1] * 1e12:.0f} ps")
        times = np.arange(round(span[0] / step), round(span[1] / step) + 1) * step
        edges = np.concatenate([times - step / 2, [times[-1] + step / 2]])
        return times, np.diff(self.cumulative(edges))


SHARE_CLUSTER = 0.04         # shares closer than this to a cluster's mean are one knot


def clusters(weights):
    """Indices of weights grouped from the lowest up: a weight joins the
    cluster before it while it lies within SHARE_CLUSTER of its mean."""
    order = np.argsort(weights)
    groups = [[order[0]]]
    for index in order[1:]:
        if weights[index] - np.mean(weights[groups[-1]]) < SHARE_CLUSTER:
            groups[-1].append(index)
        else:
            groups.append([index])
    return [np.array(group) for group in groups]


def fit(offsets, shares):
    """Weighting through flip points: a decision flips at offset when the
    weight after it equals share.

    Points whose shares lie within SHARE_CLUSTER are averaged into one knot,
    because levels that are not evenly spaced give the same transition a
    slightly other share at each threshold. The flip times are made to rise
    with the weight before them, and the ends run on to weights 0 and 1 at
    the mean slope between the outer knots and the median."""
    offsets = np.asarray(offsets, float)
    shares = np.asarray(shares, float)
    if offsets.ndim != 1 or offsets.shape != shares.shape or offsets.size < 3:
        raise SamplingError("a weighting needs three or more flip points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shares))):
        raise SamplingError("flip points must be finite")
    if np.any((shares <= 0) | (shares >= 1)):
        raise SamplingError("a share of weight must lie between 0 and 1")
    before = 1 - shares
    groups = clusters(before)
    if len(groups) < 3:
        raise SamplingError("the flip points hold fewer than three distinct shares")
    weights = np.array([before[group].mean() for group in groups])
    times = np.array([offsets[group].mean() for group in groups])
    counts = np.array([group.size for group in groups], float)
    if np.any(np.diff(times) < 0):
        # Pool adjacent violators. Shares that pool to one time are kept a
        # femtosecond apart, so the weighting holds a narrow peak there.
        if times[-1] - times[0] < 0 or np.count_nonzero(np.diff(times) < 0) > len(groups) // 2:
            raise SamplingError("flip times do not rise with the weight before them")
        times = isotonic(times, counts) + np.arange(len(groups)) * 1e-15
    median = float(np.interp(0.5, weights, times))
    if not weights[0] < 0.5 < weights[-1]:
        raise SamplingError("the flip points do not straddle half the weight")
    start = times[0] - weights[0] * (median - times[0]) / (0.5 - weights[0])
    end = times[-1] + (1 - weights[-1]) * (times[-1] - median) / (weights[-1] - 0.5)
    return Weighting(np.concatenate([[start], times, [end]]), np.concatenate([[0.0], weights, [1.0]]))


def isotonic(values, counts):
    """Values made to rise by pooling adjacent ones into weighted means."""
    pools = [[value, count, 1] for value, count in zip(values, counts)]
    merged = []
    for pool in pools:
        merged.append(pool)
        while len(merged) > 1 and merged[-2][0] > merged[-1][0]:
            value_b, count_b, size_b = merged.pop()
            value_a, count_a, size_a = merged.pop()
            total = count_a + count_b
            merged.append([(value_a * count_a + value_b * count_b) / total, total, size_a + size_b])
    return np.concatenate([[value] * size for value, _, size in merged])


# ----------------------------------------------------------------------------
# Both decks at the three diagonal points
# ----------------------------------------------------------------------------

def points_of(front, dac, clock, vdd_own, levels, codes):
    """Point of each diagonal index. The CTLE's output common mode is taken
    from the corner's own point and moved with the supply, because the CTLE
    drop I R_L is constant."""
    drop = vdd_own - front["common_mode"]
    return [Point(index, volts - drop, tuple(clock["diagonal"]["arrival"][index]),
                  tuple(float(dac["diagonal"][index][code]) for code in codes), tuple(levels))
            for index, (_, volts) in enumerate(blocks.DIAGONAL)]


def codes_for(levels, dac_volts):
    """DAC code of each slicer nearest its level midpoint."""
    levels = np.asarray(levels, float)
    midpoints = (levels[:-1] + levels[1:]) / 2
    return [int(np.argmin(np.abs(np.asarray(dac_volts) - midpoints[THRESHOLD_OF[j]]))) for j in range(SLICERS)]


def simulate(header, netlist, folder, vdd, points, own):
    """DC steps at the corner's own point (index own), then the transitions
    about each slicer's own threshold at every point, in two decks with the
    same devices in the same order. A slicer's offset from its reference
    moves by a fraction of a millivolt over temperature and supply, so the
    DC steps of the own point serve all three. Returns {index: [Flip]}."""
    folder = Path(folder)
    for stale in folder.glob("sampling_*"):
        stale.unlink()
    home = next(point for point in points if point.index == own)
    blocks.run_ngspice(deck(header, netlist, vdd, [home], "sampling_dc"), folder / "sampling_dc.sp")
    growth, _ = read_growth(folder, "sampling_dc", home)
    offsets = np.array(found_thresholds(home, growth)) - np.array(home.references)
    stepped = [dataclasses.replace(point, found=tuple(np.array(point.references) + offsets)) for point in points]
    blocks.run_ngspice(deck(header, netlist, vdd, stepped, "sampling_step"), folder / "sampling_step.sp")
    result = {}
    for point in stepped:
        growth, edges = read_growth(folder, "sampling_step", point)
        result[point.index] = flips(point, growth, edges)
    return result


def weightings(flip_list):
    """One weighting for each threshold, and one through all flips."""
    fitted = {}
    for threshold in range(3):
        own = [flip for flip in flip_list if flip.threshold == threshold]
        fitted[threshold] = fit([flip.offset for flip in own], [flip.share for flip in own])
    fitted["all"] = fit([flip.offset for flip in flip_list], [flip.share for flip in flip_list])
    return fitted
