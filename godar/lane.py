# ============================================================================
# lane.py    Transistor lane bench: PRBS7 through channel to RTL
# ============================================================================

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from godar import measure, plots, prbs, rtl, tx
from godar.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

UI            = tx.UI
CLOCK_PERIOD  = 2 * UI
DAC_STEP      = 4e-3
DAC_CENTRE    = 63.5
TX_LEAD       = 2e-9        # idle line before the first symbol, a whole number of UI
PULSE_LEAD    = 16          # level-0 symbols before the front end's test pulse
PULSE_TAIL    = 16
FRONT_STOP    = 46e-9
CLOCK_STOP    = 8e-9
LANE_STOP     = 94e-9
SETTLE        = 16e-9       # from the operating point to the first compared symbol
STEP_MAX      = 10e-12
SAVE_STEP     = 2e-12
BOOST_CODES   = (15, 11, 7)
SPICE_LEVELS  = ("rx_demux4", "rx_retime", "rx_clkdiv", "rx_phase", "rx_afe")


class LaneError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise LaneError("not started by signoff: " + " ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def includes(corner, levels):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in levels]
    lines.append(f".include {ROOT / 'spice' / 'channel.sp'}")
    return "\n".join(lines) + "\n"


def bench_common(corner, channel=True):
    """Supply, bandgap voltage, bench clocks and the channel with its board capacitors."""
    vdd = corner.vdd
    edge = 50e-12
    high = CLOCK_PERIOD / 2 - edge
    return f"""
vsupply vdd 0 {vdd}
vbandgap vref_src 0 1.2
rbandgap vref_src vref 1k
vclk0 clk0_src 0 pulse(0 {vdd} 0 {edge} {edge} {high} {CLOCK_PERIOD})
rclk0 clk0_src clk0 50
vclk180 clk180_src 0 pulse(0 {vdd} {CLOCK_PERIOD / 2} {edge} {edge} {high} {CLOCK_PERIOD})
rclk180 clk180_src clk180 50
""" + ("""xchannel txp txn chp chn channel
cboardp chp padp 100n
cboardn chn padn 100n
""" if channel else "")


def logic_drivers(values):
    """Static logic inputs: each bit driven through 200 ohm from a rail."""
    lines = []
    for name, bit in values.items():
        lines.append(f"r_{name} {name} {'vdd' if bit else '0'} 200")
    return "\n".join(lines) + "\n"


def control(save, stop, out, alters=()):
    """Transient runs, one per alter set, each linearised and written out."""
    # Gear integration: the trapezoidal rule rang on the CTLE under slicer
    # kickback and took three times the iterations. Bypass skips the static
    # DAC devices.
    text = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7 method=gear maxord=2 bypass=1", "save " + " ".join(save)]
    runs = list(alters) or [("", [])]
    for tag, lines in runs:
        text += lines
        text += [f"tran {SAVE_STEP} {stop} 0 {STEP_MAX}", "rusage all",
                 "linearize " + " ".join(save),
                 f"wrdata {out}{tag}.txt " + " ".join(save),
                 "destroy all"]
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def run_ngspice(deck_text, path, log):
    path.write_text(deck_text)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    fatal = [line for line in text.splitlines()
             if "aborted" in line.lower() or "timestep too small" in line.lower()
             or line.lower().startswith("error")]
    if result.returncode != 0 or fatal:
        raise LaneError(f"ngspice failed on {path.name} (exit {result.returncode}): " + " | ".join(fatal[-4:]))


# ----------------------------------------------------------------------------
# Front end alone: pulse response, levels and boost code
# ----------------------------------------------------------------------------

def front_end(corner, symbols):
    """Term, CTLE and bias loaded by eight idle slicers, driven through the
    channel by a single level-3 pulse and then PRBS7, once per boost code."""
    pattern = [0] * PULSE_LEAD + [3] + [0] * PULSE_TAIL + list(symbols)
    pattern = pattern[:int(FRONT_STOP / UI)]
    deck = ["* godar lane: front end with slicer loads", includes(corner, ()), bench_common(corner),
            tx.spice_sources(pattern, TX_LEAD)]
    deck.append("xterm padp padn vcm_in vdd 0 rx_term")
    deck.append("xctle padp padn outp outn boost3 boost2 boost1 boost0 ctle_off ibias_ctle vdd 0 rx_ctle")
    deck.append("xbias vref vcm_in vcm_ref ibias_ctle " + " ".join(f"ib{i}" for i in range(8)) + " vdd 0 rx_bias")
    for i in range(8):
        deck.append(f"xdiode{i} ib{i} ib{i} 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2")
    for slicer in range(8):
        deck.append(f"xslicer{slicer} outp outn vcm_ref vcm_ref 0 q{slicer} qb{slicer} vdd 0 rx_slicer")
    deck.append("cw_outp outp 0 40f\ncw_outn outn 0 40f")
    deck.append(logic_drivers({"ctle_off": 0}))
    alters = []
    for code in BOOST_CODES:
        lines = [f"alter vboost{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(4)]
        alters.append((f"_{code}", lines))
    for bit in range(4):
        deck.append(f"vboost{bit} boost{bit}_src 0 0\nr_boost{bit} boost{bit}_src boost{bit} 200")
    save = ["v(outp)", "v(outn)"]
    deck.append(control(save, FRONT_STOP, "front", alters))
    run_ngspice("\n".join(deck), corner.folder / "front.sp", corner.folder / "front.log")

    results = {}
    for code in BOOST_CODES:
        wave = measure.read_wrdata(corner.folder / f"front_{code}.txt", save)
        results[code] = analyse_front(wave, pattern)
    return results


def clock_arrival(corner):
    """Rising crossing of each slicer clock within the 1 ns period, with the
    slicer clock buffers loaded by their four slicers each."""
    deck = ["* godar lane: slicer clock arrival", includes(corner, ()), bench_common(corner, channel=False)]
    deck.append("vinput_p sp 0 {0}\nvinput_n sn 0 {0}".format(corner.vdd - 0.5))
    deck.append("xclkbuf0 clk0 clks0 vdd 0 rx_clkbuf")
    deck.append("xclkbuf1 clk180 clks1 vdd 0 rx_clkbuf")
    for phase in range(2):
        for slicer in range(4):
            deck.append(f"xslicer{phase}{slicer} sp sn sp sn clks{phase} q{phase}{slicer} qb{phase}{slicer} "
                        f"vdd 0 rx_slicer")
    deck.append("cw_clks0 clks0 0 20f\ncw_clks1 clks1 0 20f")
    save = ["v(clks0)", "v(clks1)"]
    deck.append(control(save, CLOCK_STOP, "clock"))
    run_ngspice("\n".join(deck), corner.folder / "clock.sp", corner.folder / "clock.log")
    wave = measure.read_wrdata(corner.folder / "clock.txt", save)
    arrival = []
    for name in save:
        edges = measure.crossings(wave["time"], wave[name], corner.vdd / 2, True)
        edges = edges[edges > 3e-9]
        if edges.size < 3:
            raise LaneError(f"{name} does not toggle in the clock run")
        arrival.append(float(np.median(edges % CLOCK_PERIOD)))
    return arrival


def analyse_front(wave, pattern):
    time = wave["time"]
    diff = wave["v(outp)"] - wave["v(outn)"]

    # pulse response: level-3 symbol on a level-0 line
    launch = TX_LEAD + PULSE_LEAD * UI
    window = (time > launch) & (time < launch + 8e-9)
    baseline = np.median(diff[(time > launch - 4e-9) & (time < launch)])
    peak_index = np.argmax(diff[window] - baseline)
    peak_delay = time[window][peak_index] - launch
    peak_height = (diff[window] - baseline)[peak_index]
    if peak_height < 0.02:
        raise LaneError(f"front end pulse response only {peak_height * 1e3:.1f} mV high")

    # PRBS eye sampled at the pulse peak phase
    first = PULSE_LEAD + 1 + PULSE_TAIL + 8
    indices = np.arange(first, len(pattern))
    instants = TX_LEAD + indices * UI + peak_delay
    keep = (instants > 20e-9) & (instants < time[-1] - 1e-9)
    indices, instants = indices[keep], instants[keep]
    levels = np.asarray(pattern)[indices]
    samples = measure.sample(time, diff, instants)
    openings = measure.eye_openings(samples, levels)
    means = [float(samples[levels == level].mean()) for level in range(4)]
    return {"peak_delay": peak_delay, "peak_height": peak_height, "levels": means, "openings": openings}


def dac_code(volts):
    return int(np.clip(np.round(volts / DAC_STEP + DAC_CENTRE), 0, 127))


# ----------------------------------------------------------------------------
# Whole lane
# ----------------------------------------------------------------------------

def lane_deck(corner, symbols, delay, boost, codes):
    inputs = {"ctle_off": 0}
    for bit in range(4):
        inputs[f"boost{bit}"] = boost >> bit & 1
    for phase in range(2):
        for slicer in range(4):
            for bit in range(7):
                inputs[f"p{phase}s{slicer}c{bit}"] = codes[phase][slicer] >> bit & 1
    ports = (["padp", "padn", "vref", "clk0", "clk180",
             "boost3", "boost2", "boost1", "boost0", "ctle_off"]
             + [f"p{p}s{s}c{b}" for p in range(2) for s in range(4) for b in range(6, -1, -1)]
             + [f"th{i}" for i in range(24)] + ["err0", "err1", "clk250", "clk125", "vdd", "0"])
    instance = "xafe " + " ".join(ports) + " rx_afe"
    loads = "\n".join(f"cload_th{i} th{i} 0 5f" for i in range(24))
    loads += "\ncload_err0 err0 0 5f\ncload_err1 err1 0 5f\ncload_clk250 clk250 0 20f\ncload_clk125 clk125 0 20f"
    save = (["v(xafe.outp)", "v(xafe.outn)", "v(xafe.clks0)", "v(xafe.clks1)", "v(clk250)", "v(clk125)",
             "i(vsupply)"] + [f"v(th{i})" for i in range(24)] + ["v(err0)", "v(err1)"])
    deck = ["* godar lane: transistor receiver through channel and pads", includes(corner, SPICE_LEVELS),
            bench_common(corner), tx.spice_sources(symbols, delay), instance, loads, logic_drivers(inputs),
            control(save, LANE_STOP, "lane")]
    return "\n".join(deck), save


def capture_words(wave, vdd):
    """Demux words at 250 MHz, sampled 2 ns after each clk250 rising edge."""
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk250)"], vdd / 2, True)
    edges = edges[(edges > SETTLE + 5e-9) & (edges + 2.5e-9 < time[-1])]
    if edges.size < 16:
        raise LaneError(f"only {edges.size} clk250 edges after settling")
    instants = edges + 2e-9
    therm = np.zeros(edges.size, dtype=np.int64)
    for index in range(24):
        bits = measure.digital(time, wave[f"v(th{index})"], instants, vdd)
        therm |= bits.astype(np.int64) << index
    err = np.zeros(edges.size, dtype=np.int64)
    for phase in range(2):
        err |= measure.digital(time, wave[f"v(err{phase})"], instants, vdd).astype(np.int64) << phase
    return edges, [(int(t), int(e)) for t, e in zip(therm, err)]


def slicer_eye(wave, symbols, delay, peak_delay, stop, vdd):
    """Eye at the slicer inputs at each phase's own clock crossings."""
    time = wave["time"]
    diff = wave["v(xafe.outp)"] - wave["v(xafe.outn)"]
    instants, levels = [], []
    for name in ("v(xafe.clks0)", "v(xafe.clks1)"):
        edges = measure.crossings(time, wave[name], vdd / 2, True)
        edges = edges[(edges > SETTLE) & (edges < stop)]
        index = np.round((edges - delay - peak_delay) / UI).astype(int)
        good = (index >= 0) & (index < len(symbols))
        instants.append(edges[good])
        levels.append(np.asarray(symbols)[index[good]])
    instants = np.concatenate(instants)
    levels = np.concatenate(levels)
    samples = measure.sample(time, diff, instants)
    height = measure.eye_height(samples, levels)
    width = measure.eye_width(time, diff, instants, levels, UI, 2e-12)
    return height, width, instants, levels


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    corner = Corner.from_environment()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    total = int(LANE_STOP / UI) + 8
    symbols = prbs.pam4_symbols(max(total, 127 * 2))

    # front end: boost code, levels and sampling phase
    front = front_end(corner, symbols)
    boost = max(front, key=lambda code: min(front[code]["openings"]))
    chosen = front[boost]
    levels = chosen["levels"]
    midpoints = [(levels[k] + levels[k + 1]) / 2 for k in range(3)]
    codes_data = [dac_code(m) for m in midpoints]
    # Error slicers sit on data midpoints here so that every error bit has a
    # known expected value: phase 0 at the upper midpoint, phase 180 at the lower.
    codes = [codes_data + [codes_data[2]], codes_data + [codes_data[0]]]
    arrival = clock_arrival(corner)
    delay = TX_LEAD + (arrival[0] - chosen["peak_delay"]) % UI

    # whole lane
    deck, save = lane_deck(corner, symbols, delay, boost, codes)
    lane_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, corner.folder / "lane.sp", corner.folder / "lane.log")
    lane_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - lane_start
    wave = measure.read_wrdata(corner.folder / "lane.txt", save)

    edges, words = capture_words(wave, corner.vdd)
    result = rtl.run_rxpath(words, corner.folder / "rtl")
    received = result.symbols[result.lag:result.lag + 8 * len(words)]
    if len(received) != 8 * len(words):
        raise LaneError(f"RTL gave {len(received)} symbols for {len(words)} words")
    sent = prbs.pam4_symbols(len(symbols) + 3 * 127)
    errors, compared, lag = measure.compare_symbols(received, sent, len(symbols) + 127)

    # error bits against the data decisions of the same symbol
    mismatches = 0
    for therm, err in words:
        decided = prbs.demux_levels(therm)
        mismatches += int((err & 1) != (decided[6] >= 3)) + int((err >> 1 & 1) != (decided[7] >= 1))

    eye_stop = edges[-1] - 1e-9
    height, width, instants, _ = slicer_eye(wave, symbols, delay, chosen["peak_delay"], eye_stop,
                                            corner.vdd)
    plots.eye_diagram(wave["time"], wave["v(xafe.outp)"] - wave["v(xafe.outn)"], instants, UI,
                      corner.folder / "eye.png",
                      f"GODAR slicer inputs, transistor lane (schematic), {corner.name}, PRBS7")
    volts = corner.vdd
    energy = measure.supply_energy(wave["time"], -wave["i(vsupply)"], volts, SETTLE, eye_stop)
    bits_in_window = 2 * (eye_stop - SETTLE) / UI
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu
    bits_simulated = 2 * LANE_STOP / UI

    figure("symbol_errors", errors)
    figure("symbols", compared)
    figure("checker_symbol_errors", result.symbol_errors)
    figure("checker_locked", int(result.locked))
    figure("error_bit_mismatches", mismatches)
    figure("error_bits", 2 * len(words))
    figure("eye_height_mv", height * 1e3)
    figure("eye_width_ui", width)
    figure("energy_pj_per_bit", energy / bits_in_window * 1e12)
    figure("outer_level_mv", (levels[3] - levels[0]) / 2 * 1e3)
    figure("boost_code", boost)
    figure("sampling_delay_ps", delay * 1e12)
    figure("bits_simulated", int(round(bits_simulated)))
    figure("cpu_seconds", round(cpu, 1))
    figure("lane_cpu_seconds", round(lane_cpu, 1))
    figure("cpu_s_per_bit", lane_cpu / bits_simulated)
    for k, code in enumerate(codes_data):
        figure(f"data_code_{k}", code)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasureError, rtl.RtlError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
