# ============================================================================
# closedloop.py    rx_logic closed around model slicer samples
# ============================================================================

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
BINARY = Path("build/logic/closedloop/rx_logic_closedloop")

SLICERS = 8
DAC_CENTRE = 63.5     # code at which the DAC output is zero, as in the testbench
STATES = ("RESET", "WAIT_CM", "TRIM", "SETTLE", "ACQUIRE", "MISSION", "REACQUIRE", "FAIL")
FLAGS = ("trim_timeout", "acquire_timeout", "reacquire_timeout", "rail", "lock_lost", "trim_rail")

# Writable registers by name
REGISTERS = {
    "control":           0x00,
    "flags":             0x02,
    "boost":             0x03,
    "wait_cm":           0x04,
    "settle":            0x05,
    "trim_timeout":      0x06,
    "acquire_timeout":   0x07,
    "reacquire_timeout": 0x08,
    "gain":              0x09,
    "swing":             0x0A,
    "eye_limit":         0x0B,
    "occupancy_min":     0x0C,
}

ROW = re.compile(r"ROW" + r" (\d+)" * 12)
FINAL = re.compile(r"FINAL" + r" (-?\d+)" * 12)
END = re.compile(r"END rows=(\d+) symbols=(\d+)")


class ClosedLoopError(RuntimeError):
    pass


@dataclass
class SlicerTable:
    every: int               # symbols per row
    offset: np.ndarray       # (rows, 8) V
    step: np.ndarray         # (rows, 8) V per code
    curvature: np.ndarray    # (rows, 8) V per code squared
    trim_shift: np.ndarray = None   # (rows, 8) V added while ctle_off is asserted; None is zero


def held_thresholds(table, rows, codes):
    """(rows, 8) mission thresholds in V of the codes held at the given table
    rows, as the testbench forms them with ctle_off released."""
    centred = np.asarray(codes, dtype=float) - DAC_CENTRE
    return table.offset[rows] + table.step[rows] * centred + table.curvature[rows] * centred ** 2


@dataclass
class Stimulus:
    symbols: np.ndarray      # (N,) PAM4 levels sent
    signal: np.ndarray       # (N,) V at the slicer input with the CTLE on: ISI, level drift, no noise
    noise: np.ndarray        # (N,) V, seeded, added to every decision; with ctle_off the signal is 0
    slicers: SlicerTable
    boost: int


@dataclass
class Training:
    state: str               # final sequencer state
    flags: dict              # name -> bool (timeouts, rail, loss of lock ...)
    codes: np.ndarray        # (2, 4) final DAC codes
    trace_symbol: np.ndarray # (rows,) symbol index of each trace row (one per SlicerTable row)
    trace_codes: np.ndarray  # (rows, 8) codes held at that row
    trace_state: list        # state name at that row
    trained_symbol: int      # first symbol in MISSION, -1 if never


@dataclass
class ClosedLoopRun:
    training: Training
    trace_errors: np.ndarray # (rows,) data decisions that differ from the symbol sent
    boost: int               # boost code that the RTL drove at the end


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def _check_stimulus(stimulus):
    symbols = np.asarray(stimulus.symbols)
    signal = np.asarray(stimulus.signal, dtype=float)
    noise = np.asarray(stimulus.noise, dtype=float)
    count = symbols.shape[0] if symbols.ndim == 1 else -1
    if count < 8 or count % 8:
        raise ClosedLoopError(f"stimulus needs a whole number of 8-symbol words, got shape {symbols.shape}")
    if signal.shape != (count,) or noise.shape != (count,):
        raise ClosedLoopError(f"signal {signal.shape} and noise {noise.shape} must match symbols ({count},)")
    if not np.all(np.isin(symbols, (0, 1, 2, 3))):
        raise ClosedLoopError("symbols must be PAM4 levels 0..3")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(noise))):
        raise ClosedLoopError("signal and noise must be finite")
    if not isinstance(stimulus.boost, (int, np.integer)) or not 0 <= stimulus.boost <= 15:
        raise ClosedLoopError(f"boost must be a code 0..15, got {stimulus.boost!r}")

    table = stimulus.slicers
    every = table.every
    if not isinstance(every, (int, np.integer)) or every < 1:
        raise ClosedLoopError(f"SlicerTable.every must be a positive number of symbols, got {every!r}")
    shift = np.zeros_like(np.asarray(table.offset, dtype=float)) if table.trim_shift is None else table.trim_shift
    arrays = [np.asarray(a, dtype=float) for a in (table.offset, table.step, table.curvature, shift)]
    rows = arrays[0].shape[0] if arrays[0].ndim == 2 else -1
    for name, array in zip(("offset", "step", "curvature", "trim_shift"), arrays):
        if array.shape != (rows, SLICERS) or rows < 1:
            raise ClosedLoopError(f"SlicerTable.{name} must be (rows, 8), got {array.shape}")
        if not np.all(np.isfinite(array)):
            raise ClosedLoopError(f"SlicerTable.{name} must be finite")
    if not np.all(arrays[1] > 0):
        raise ClosedLoopError("SlicerTable.step must be positive")
    needed = -(-count // every)
    if rows < needed:
        raise ClosedLoopError(f"{count} symbols need {needed} SlicerTable rows of {every}, got {rows}")
    return symbols.astype(int), signal, noise, arrays, needed


def write_inputs(stimulus, folder, registers=None):
    """Stimulus, slicer table and register writes for the testbench."""
    symbols, signal, noise, arrays, rows = _check_stimulus(stimulus)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    writes = {"boost": int(stimulus.boost)}
    for name, value in (registers or {}).items():
        if name not in REGISTERS:
            raise ClosedLoopError(f"unknown or read-only register {name!r}")
        if not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << 32:
            raise ClosedLoopError(f"register {name} needs a 32-bit value, got {value!r}")
        writes[name] = int(value)

    lines = [f"STIMULUS symbols={symbols.size}\n"]
    lines += [f"{level} {s:.7e} {n:.7e}\n" for level, s, n in zip(symbols.tolist(), signal.tolist(), noise.tolist())]
    (folder / "stimulus.txt").write_text("".join(lines))

    table = [f"SLICERS rows={rows} every={stimulus.slicers.every}\n"]
    for r in range(rows):
        table.append(" ".join(f"{v:.7e}" for a in arrays for v in a[r]) + "\n")
    (folder / "slicers.txt").write_text("".join(table))

    (folder / "registers.txt").write_text("".join(f"{REGISTERS[n]:02x} {v:08x}\n" for n, v in writes.items()))


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def build():
    """Make the Verilator testbench if any source is newer than it."""
    done = subprocess.run(["make", "-s", str(BINARY)], cwd=REPO, capture_output=True, text=True)
    if done.returncode != 0:
        raise ClosedLoopError(f"closed-loop testbench build failed:\n{(done.stdout + done.stderr).strip()}")
    return REPO / BINARY


def parse_output(text, every, symbols):
    rows = text.splitlines()
    if len(rows) < 3:
        raise ClosedLoopError("closed-loop output is empty or cut short")
    end = END.fullmatch(rows[-1])
    if end is None:
        raise ClosedLoopError(f"closed-loop output does not end in an END line: {rows[-1]!r}")
    count, sent = int(end.group(1)), int(end.group(2))
    if sent != symbols or count != -(-symbols // every):
        raise ClosedLoopError(f"END reports {count} rows of {sent} symbols, expected {symbols} symbols")
    final = FINAL.fullmatch(rows[-2])
    if final is None:
        raise ClosedLoopError(f"closed-loop output has no FINAL line: {rows[-2]!r}")
    if len(rows) - 2 != count:
        raise ClosedLoopError(f"closed-loop output holds {len(rows) - 2} trace rows, END reports {count}")

    trace = []
    for number, row in enumerate(rows[:-2]):
        match = ROW.fullmatch(row)
        if match is None:
            raise ClosedLoopError(f"closed-loop trace row {number} not understood: {row!r}")
        values = [int(v) for v in match.groups()]
        if values[0] != number or values[1] != number * every:
            raise ClosedLoopError(f"closed-loop trace row {number} out of order: {row!r}")
        if values[2] >= len(STATES) or max(values[3:11]) > 127:
            raise ClosedLoopError(f"closed-loop trace row {number} out of range: {row!r}")
        trace.append(values)
    trace = np.array(trace, dtype=int)

    state, flags, boost, trained_symbol, *codes = (int(v) for v in final.groups())
    if not 0 <= state < len(STATES) or not 0 <= flags < 1 << len(FLAGS) or not 0 <= boost <= 15 \
            or not -1 <= trained_symbol < symbols or not all(0 <= c <= 127 for c in codes):
        raise ClosedLoopError(f"closed-loop FINAL line out of range: {rows[-2]!r}")

    training = Training(
        state=STATES[state],
        flags={name: bool(flags >> bit & 1) for bit, name in enumerate(FLAGS)},
        codes=np.array(codes, dtype=int).reshape(2, 4),
        trace_symbol=trace[:, 1].copy(),
        trace_codes=trace[:, 3:11].copy(),
        trace_state=[STATES[s] for s in trace[:, 2]],
        trained_symbol=trained_symbol,
    )
    return ClosedLoopRun(training, trace[:, 11].copy(), boost)


def execute(folder, every, symbols):
    """Run the testbench on the input files already in folder."""
    folder = Path(folder)
    binary = build()
    output = folder / "closedloop_out.txt"
    output.unlink(missing_ok=True)
    command = [str(binary)] + [f"+{name}={(folder / f'{name}.txt').resolve()}"
                               for name in ("stimulus", "slicers", "registers")]
    command.append(f"+out={output.resolve()}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "closedloop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ClosedLoopError(f"closed-loop testbench failed (exit {done.returncode}):\n"
                              f"{(done.stdout + done.stderr).strip()[-2000:]}")
    if not output.is_file():
        raise ClosedLoopError(f"closed-loop testbench wrote no output file {output}")
    return parse_output(output.read_text(), every, symbols)


def simulate(stimulus, folder, registers=None):
    """Closed-loop run with the decision-error trace and the final boost code."""
    write_inputs(stimulus, folder, registers)
    result = execute(folder, stimulus.slicers.every, len(stimulus.symbols))
    if result.boost != stimulus.boost:
        raise ClosedLoopError(f"RTL drove boost code {result.boost}, the stimulus was made at {stimulus.boost}")
    return result


def run(stimulus, folder, registers=None):
    return simulate(stimulus, folder, registers).training
