# ============================================================================
# logic_bench.py    Logic bench: rx_logic closed around the model
# ============================================================================

import os
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from godar import closedloop, prbs, tx
from godar.closedloop import ClosedLoopError, SlicerTable, Stimulus, held_thresholds
from godar.model.pulse import nominal_cursors

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "logic"
RESET_IMAGE = Path("build/logic/rx_logic_reset_tb.vvp")

UI            = tx.UI
NOISE_RMS     = 2e-3        # V at the slicer input
DAC_STEP      = 4e-3
OFFSET_SIGMA  = 8e-3        # raw slicer offset before trim
STEP_SPREAD   = 0.01        # DAC step, relative sigma
CURVATURE     = 0.3e-6      # V per code squared, sigma
TAU_CM        = 137e-6      # s, worst start-up time constant of the pad common mode
SLICERS_SHAPE = (1, 8)
EVERY         = 4096        # symbols a slicer-table and trace row


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def channel_signal(levels, cursors, main):
    x = (2 * np.asarray(levels, dtype=float) - 3) / 3
    return np.convolve(x, cursors)[main:main + x.size]


def level_means(signal, levels, every):
    """(rows, 2, 4) mean signal of each level on each phase, per table row."""
    rows = -(-signal.size // every)
    means = np.full((rows, 2, 4), np.nan)
    index = np.arange(signal.size)
    for r in range(rows):
        part = slice(r * every, min((r + 1) * every, signal.size))
        for phase in range(2):
            for level in range(4):
                chosen = (levels[part] == level) & (index[part] % 2 == phase)
                if chosen.any():
                    means[r, phase, level] = signal[part][chosen].mean()
    return means


# ----------------------------------------------------------------------------
# Slicer table
# ----------------------------------------------------------------------------

def slicer_table(rows, every, rng, offset_drift=0.0, step_drift=0.0, step_spread=STEP_SPREAD):
    """Seeded offsets, DAC steps and curvature, drifting linearly over the rows."""
    ramp = np.linspace(0.0, 1.0, rows)[:, None]
    offset = rng.normal(0.0, OFFSET_SIGMA, SLICERS_SHAPE) + offset_drift * ramp * rng.choice((-1, 1), SLICERS_SHAPE)
    step = DAC_STEP * (1 + rng.normal(0.0, step_spread, SLICERS_SHAPE)) * (1 + step_drift * ramp)
    curvature = np.broadcast_to(rng.normal(0.0, CURVATURE, SLICERS_SHAPE), (rows, 8)).copy()
    return SlicerTable(every=every, offset=np.broadcast_to(offset, (rows, 8)).copy(),
                       step=np.broadcast_to(step, (rows, 8)).copy(), curvature=curvature)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CASE_KEYS   = {"about", "kind", "symbols", "seed", "length_m", "boost", "outer_mv", "cm_offset",
               "step_spread", "registers", "segment", "drift", "expect"}
EXPECT_KEYS = {"state", "flags_set", "flags_clear", "trained_before", "never", "settled_after",
               "threshold_mv", "trim_after", "ser_min"}
PATTERNS    = ("prbs7", "random")


class CaseError(ValueError):
    pass


@dataclass
class Case:
    name: str
    about: str
    kind: str = "closedloop"
    symbols: int = 0
    seed: int = 0
    length_m: float = 0.25
    boost: int = 11
    outer_mv: float | None = None
    cm_offset: float = 0.0
    step_spread: float = STEP_SPREAD
    registers: dict = field(default_factory=dict)
    segments: list = field(default_factory=list)
    drift: dict = field(default_factory=dict)
    expect: dict = field(default_factory=dict)


def load_case(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path.name}: {error}") from error
    unknown = set(data) - CASE_KEYS
    if unknown:
        raise CaseError(f"{path.name}: unknown keys {sorted(unknown)}")
    if "about" not in data:
        raise CaseError(f"{path.name}: no 'about'")
    case = Case(name=path.stem, about=data["about"], kind=data.get("kind", "closedloop"))
    if case.kind == "reset":
        return case
    if case.kind != "closedloop":
        raise CaseError(f"{path.name}: kind must be closedloop or reset, got {case.kind!r}")

    case.symbols = data.get("symbols", 0)
    if not isinstance(case.symbols, int) or case.symbols < 8 * EVERY or case.symbols % 8:
        raise CaseError(f"{path.name}: symbols must be a multiple of 8 of at least {8 * EVERY}")
    case.seed = data.get("seed", 0)
    case.length_m = float(data.get("length_m", 0.25))
    case.boost = data.get("boost", 11)
    case.outer_mv = data.get("outer_mv")
    case.cm_offset = float(data.get("cm_offset", 0.0))
    case.step_spread = float(data.get("step_spread", STEP_SPREAD))
    if not 0.0 <= case.step_spread < 0.2:
        raise CaseError(f"{path.name}: step_spread must be a relative sigma of 0 to 0.2")
    case.registers = dict(data.get("registers", {}))
    case.drift = dict(data.get("drift", {}))
    if set(case.drift) - {"level", "offset", "step"}:
        raise CaseError(f"{path.name}: drift takes level, offset and step")
    case.expect = dict(data.get("expect", {}))
    if set(case.expect) - EXPECT_KEYS:
        raise CaseError(f"{path.name}: unknown expect keys {sorted(set(case.expect) - EXPECT_KEYS)}")

    starts = []
    for segment in data.get("segment", []):
        if set(segment) - {"start", "pattern", "amplitude"} or segment.get("pattern") not in PATTERNS:
            raise CaseError(f"{path.name}: a segment holds start, pattern ({'/'.join(PATTERNS)}), amplitude")
        starts.append(segment.get("start", 0))
        case.segments.append((segment.get("start", 0), segment["pattern"], float(segment.get("amplitude", 1.0))))
    if not starts or starts[0] != 0 or starts != sorted(set(starts)) or starts[-1] >= case.symbols:
        raise CaseError(f"{path.name}: segments must start at 0 and rise within the run")
    return case


def load_cases(folder=CASES):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise CaseError(f"no case files in {folder}")
    return paths


# ----------------------------------------------------------------------------
# Stimulus of a case
# ----------------------------------------------------------------------------

def case_stimulus(case):
    rng = np.random.default_rng(case.seed)
    count = case.symbols
    index = np.arange(count)
    period = np.array(prbs.pam4_symbols(prbs.PRBS7_PERIOD))

    levels = np.empty(count, dtype=int)
    amplitude = np.empty(count)
    bounds = [start for start, _, _ in case.segments] + [count]
    for (start, pattern, gain), stop in zip(case.segments, bounds[1:]):
        part = slice(start, stop)
        if pattern == "prbs7":
            levels[part] = period[index[part] % prbs.PRBS7_PERIOD]
        else:
            levels[part] = rng.integers(0, 4, stop - start)
        amplitude[part] = gain

    cursors, main = nominal_cursors(case.length_m, case.boost)
    signal = channel_signal(levels, cursors, main)
    if case.outer_mv is not None:
        signal *= case.outer_mv * 1e-3 / cursors[main]
    signal *= amplitude * (1 + case.drift.get("level", 0.0) * index / count)

    noise = rng.normal(0.0, NOISE_RMS, count)
    noise += case.cm_offset * np.exp(-index * UI / TAU_CM)

    rows = -(-count // EVERY)
    table = slicer_table(rows, EVERY, rng, case.drift.get("offset", 0.0), case.drift.get("step", 0.0),
                         case.step_spread)
    return Stimulus(symbols=levels, signal=signal, noise=noise, slicers=table, boost=case.boost)


def ideal_symbol_error_rate(stimulus):
    """Symbol error rate with thresholds at the midpoints of the level means."""
    total = stimulus.signal + stimulus.noise
    means = np.array([stimulus.signal[stimulus.symbols == level].mean() for level in range(4)])
    decided = (total[:, None] > (means[:-1] + means[1:]) / 2).sum(axis=1)
    return float(np.mean(decided != stimulus.symbols))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def closedloop_checks(case, stimulus, result):
    """(check name, passed, detail) for every expectation of a case."""
    training = result.training
    expect = case.expect
    checks = []

    def check(name, passed, detail):
        checks.append((f"{case.name}.{name}", bool(passed), detail))

    if "state" in expect:
        check("state", training.state == expect["state"], f"final state {training.state}")
    for flag in expect.get("flags_set", []):
        check(f"flag_{flag}", training.flags[flag], f"{flag} flag not raised")
    for flag in expect.get("flags_clear", []):
        check(f"no_{flag}", not training.flags[flag], f"{flag} flag raised")
    if "trained_before" in expect:
        check("trained", 0 <= training.trained_symbol < expect["trained_before"],
              f"first MISSION symbol {training.trained_symbol}")
    if "never" in expect:
        seen = [s for s, state in zip(training.trace_symbol, training.trace_state) if state == expect["never"]]
        reached = seen or (expect["never"] == "MISSION" and training.trained_symbol >= 0)
        check(f"never_{expect['never'].lower()}", not reached,
              f"{expect['never']} reached at symbol {seen[0] if seen else training.trained_symbol}")
    if "trim_after" in expect:
        trims = [s for s, state in zip(training.trace_symbol, training.trace_state) if state == "TRIM"]
        check("trim_waits", trims and trims[0] >= expect["trim_after"],
              f"first TRIM row at symbol {trims[0] if trims else 'never'}")
    if "ser_min" in expect:
        rate = ideal_symbol_error_rate(stimulus)
        check("channel_marginal", rate >= expect["ser_min"], f"ideal symbol error rate {rate:.2e}")

    if "settled_after" in expect:
        rows = np.flatnonzero(training.trace_symbol >= expect["settled_after"])
        states = {training.trace_state[r] for r in rows}
        check("mission_held", rows.size > 0 and states == {"MISSION"}, f"states {sorted(states)} when settled")
        errors = int(result.trace_errors[rows].sum())
        check("decisions", rows.size > 0 and errors == 0, f"{errors} decision errors when settled")
        if "threshold_mv" in expect and rows.size:
            means = level_means(stimulus.signal, stimulus.symbols, stimulus.slicers.every)
            midpoints = (means[:, :, :-1] + means[:, :, 1:]) / 2
            held = held_thresholds(stimulus.slicers, rows, training.trace_codes[rows])
            data = np.stack([held[:, 4 * p:4 * p + 3] for p in range(2)], axis=1)
            worst = float(np.nanmax(np.abs(data - midpoints[rows]))) * 1e3
            check("thresholds", worst <= expect["threshold_mv"],
                  f"threshold {worst:.1f} mV from a level midpoint")
    return checks


def reset_checks(case, folder):
    checks = []
    done = subprocess.run(["make", "-s", str(RESET_IMAGE)], cwd=REPO, capture_output=True, text=True)
    if done.returncode != 0:
        return [(f"{case.name}.build", False, (done.stdout + done.stderr).strip()[-500:])]
    image = str(REPO / RESET_IMAGE)
    clean = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    passed = clean.returncode == 0 and "rx_logic_reset_tb: PASS" in clean.stdout
    checks.append((f"{case.name}.known_outputs", passed, (clean.stdout + clean.stderr).strip()[-300:]))
    # Without a reset the outputs must come out unknown and stop the testbench
    bare = subprocess.run(["vvp", "-n", image, "+reset=0"], cwd=folder, capture_output=True, text=True)
    caught = "unknown output" in bare.stdout + bare.stderr
    checks.append((f"{case.name}.catches_unknown", caught, "no unknown output seen without a reset"))
    return checks


def summary(result):
    training = result.training
    raised = ", ".join(name for name, value in training.flags.items() if value) or "none"
    return (f"final {training.state}, first MISSION symbol {training.trained_symbol}, flags {raised}, "
            f"final codes {training.codes.ravel().tolist()}")


def run_case(path, folder):
    """Checks of one case file and a line that describes its run."""
    name = Path(path).stem
    try:
        case = load_case(path)
        if case.kind == "reset":
            return reset_checks(case, folder), "Icarus, with and without a reset"
        stimulus = case_stimulus(case)
        result = closedloop.simulate(stimulus, folder / case.name, case.registers)
        return closedloop_checks(case, stimulus, result), summary(result)
    except (CaseError, ClosedLoopError, OSError, ValueError, KeyError) as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        return [(f"{name}.run", False, message)], "did not run"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figure(name, value):
    print(f"{name} = {value}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", REPO / "build" / "work" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        paths = load_cases()
    except CaseError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures = 0
    for path in paths:
        start = time.monotonic()
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        checks, described = run_case(path, folder)
        wall = time.monotonic() - start
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
        missed = [(name, detail) for name, passed, detail in checks if not passed]
        failures += len(missed)
        print(f"case {path.stem}: {len(checks)} checks, {len(missed)} failed, "
              f"{wall:.1f} s wall, {cpu:.1f} s simulator CPU; {described}", flush=True)
        for name, detail in missed:
            print(f"miss {name}: {detail}", flush=True)
        for name, passed, detail in checks:
            if passed and name.endswith(".thresholds"):
                print(f"held {name}: {detail}", flush=True)

    figure("failures", failures)
    figure("cases", len(paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
