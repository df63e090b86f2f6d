# ============================================================================
# rtl.py    Icarus driver for the receive-path RTL
# ============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from godar.prbs import SYMBOLS_PER_OUTPUT_WORD, SYMBOLS_PER_WORD, demux_levels, output_levels

REPO = Path(__file__).resolve().parent.parent
TESTBENCH = REPO / "tests" / "rtl" / "rx_rxpath_tb.sv"

# clk125 lines from a word on the output to the counts that include it
CHECK_LATENCY = 3

LINE = re.compile(r"([0-9a-f]{8}) (\d+) ([01]) (\d+) (\d+)")
END = re.compile(r"END words=(\d+)")


class RtlError(RuntimeError):
    pass


@dataclass
class OutputLine:
    word: int
    err_bits: int
    locked: bool
    bit_errors: int
    symbol_errors: int


@dataclass
class RxpathResult:
    lines: list
    words: list
    err_bits: list
    symbols: list
    lag: int
    locked: bool
    bit_errors: int
    symbol_errors: int


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} not found on PATH (Icarus Verilog is needed for the RTL)")
    return path


# The testbench stops after its input file and tail, so runs are bounded by
# the word count and need no wall-clock limit.
def _run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        log = (done.stdout + done.stderr).strip()
        raise RtlError(f"{Path(command[0]).name} failed (exit {done.returncode}):\n{log}")
    return done


def compile_rxpath(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "rx_rxpath_tb.vvp"
    sources = sorted((REPO / "rtl").glob("*.sv")) + [TESTBENCH]
    _run([_tool("iverilog"), "-g2012", "-Wall", "-s", "rx_rxpath_tb", "-o", str(image)]
         + [str(s) for s in sources], cwd=workdir)
    return image


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def write_stimulus(words, path):
    """One line per clk250 word: therm as six hex digits, err as one."""
    Path(path).write_text("".join(f"{therm:06x} {err:x}\n" for therm, err in words))


def parse_output(text):
    lines = []
    rows = text.splitlines()
    if not rows:
        raise RtlError("testbench output is empty")
    for number, row in enumerate(rows[:-1], start=1):
        match = LINE.fullmatch(row)
        if match is None:
            raise RtlError(f"testbench output line {number} not understood: {row!r}")
        word, err_bits, locked, bit_errors, symbol_errors = match.groups()
        line = OutputLine(int(word, 16), int(err_bits), locked == "1",
                          int(bit_errors), int(symbol_errors))
        if line.err_bits > 0xF or line.bit_errors > 0xFFFF or line.symbol_errors > 0xFFFF:
            raise RtlError(f"testbench output line {number} out of range: {row!r}")
        lines.append(line)

    end = END.fullmatch(rows[-1])
    if end is None:
        raise RtlError(f"testbench output does not end in an END line: {rows[-1]!r}")
    if int(end.group(1)) != len(lines):
        raise RtlError(f"END reports {end.group(1)} words, the output holds {len(lines)}")
    return lines


def simulate(stimulus_path, workdir, reset_cycles=4):
    """Run the testbench on an input file and return its parsed output lines."""
    workdir = Path(workdir)
    image = compile_rxpath(workdir)
    output = workdir / "rx_rxpath_out.txt"
    output.unlink(missing_ok=True)
    _run([_tool("vvp"), "-n", str(image), f"+in={Path(stimulus_path).resolve()}",
          f"+out={output.resolve()}", f"+reset={reset_cycles}"],
         cwd=workdir)
    if not output.is_file():
        raise RtlError(f"testbench wrote no output file {output}")
    return parse_output(output.read_text())


def _best_lag(received, sent):
    """Output symbol index of the first sent symbol, on a word boundary."""
    if len(received) < len(sent):
        raise RtlError(f"output holds {len(received)} symbols, fewer than the {len(sent)} sent")
    best, best_score = 0, -1
    for lag in range(0, len(received) - len(sent) + 1, SYMBOLS_PER_WORD):
        score = sum(r == s for r, s in zip(received[lag:lag + len(sent)], sent))
        if score > best_score:
            best, best_score = lag, score
    return best


def run_rxpath(words, workdir, reset_cycles=4):
    """Run (therm, err) demux words through rx_rxpath in Icarus.

    The counts returned are those once the last output word made of input
    words alone has passed the checker, before the idle tail reaches it.
    """
    if not words:
        raise ValueError("run_rxpath needs at least one demux word")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stimulus = workdir / "rx_rxpath_in.txt"
    write_stimulus(words, stimulus)
    lines = simulate(stimulus, workdir, reset_cycles)

    symbols = [level for line in lines for level in output_levels(line.word)]
    sent = [level for therm, _ in words for level in demux_levels(therm)]
    lag = _best_lag(symbols, sent)

    last_data_line = (lag + len(sent)) // SYMBOLS_PER_OUTPUT_WORD - 1
    count_line = max(last_data_line, 0) + CHECK_LATENCY
    if count_line >= len(lines):
        raise RtlError("testbench ended before the last input word reached the checker counts")
    final = lines[count_line]

    return RxpathResult(
        lines=lines,
        words=[line.word for line in lines],
        err_bits=[line.err_bits for line in lines],
        symbols=symbols,
        lag=lag,
        locked=final.locked,
        bit_errors=final.bit_errors,
        symbol_errors=final.symbol_errors,
    )
