# ============================================================================
# ibis.py    IBIS data of the receiver pin and its file
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from godar.model import blocks

ROOT = Path(__file__).resolve().parent.parent

PINS          = ("inp", "inn")
VCM_RATIO     = 0.65          # vcm_in of rx_bias, as a share of vdd
AC_LOW        = 1e6
AC_HIGH       = 1e9
SWEEP_START   = -2.10
SWEEP_STOP    = 3.80
SWEEP_STEP    = 0.01
CHECK_FLOOR   = 1e-9          # A, least reference current compared
CHECK_LIMIT   = 1.0           # %, tables against the kit junctions
IDEALITY_AT   = (-0.5, -0.6)  # V on the table axis, forward bias below high injection
TABLE_NAME    = "ibis_tables.txt"
COLUMNS       = ("voltage", "gnd_clamp", "power_clamp", "termination")
HEADER_KEYS   = ("corner", "vdd_v", "temp_c", "rdiff_ohm", "c_comp_p_f", "c_comp_n_f", "vtt_v")

# Emission coefficient n of the kit junction models (models_diodes.spice)
KIT_IDEALITY = {
    "sky130_fd_pr__diode_pw2nd_05v5": 1.2928,
    "sky130_fd_pr__diode_pd2nw_05v5": 1.3632,
}

# Both clamp tables share one voltage axis, -vdd to 2 vdd at the highest
# supply. The GND clamp reads it as the pin voltage and the POWER clamp as
# vdd less the pin voltage, so the fine steps cover both junctions' knees.
GRID = np.round(np.concatenate([np.arange(-1.90, -0.40 + 1e-9, 0.05),
                                np.arange(-0.30, 3.80 + 1e-9, 0.10)]), 2)


class IbisError(RuntimeError):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Corner tables
# ----------------------------------------------------------------------------

def write_table(path, header, voltage, gnd_clamp, power_clamp, termination):
    """Writes one corner's figures and I-V tables (A, into the pin)."""
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise IbisError("table header lacks " + " ".join(missing))
    lines = [f"# GODAR receiver pin, IBIS data of {header['corner']}"]
    lines += [f"{key:<12} {header[key]}" for key in HEADER_KEYS]
    lines.append("# " + "  ".join(f"{name:>13}" for name in COLUMNS))
    for row in zip(voltage, gnd_clamp, power_clamp, termination):
        lines.append("  " + "  ".join(f"{value:13.6e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """(header, columns) of a corner table; any missing key, short or
    garbled row or non-finite value fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise IbisError(f"cannot read {path}: {error}") from None
    header, rows = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in HEADER_KEYS:
            if len(words) != 2:
                raise IbisError(f"{path}:{number}: {words[0]} needs one value")
            header[words[0]] = words[1]
            continue
        if len(words) != len(COLUMNS):
            raise IbisError(f"{path}:{number}: {len(words)} fields, {len(COLUMNS)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise IbisError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise IbisError(f"{path}: no " + " ".join(missing))
    for key in HEADER_KEYS[1:]:
        try:
            header[key] = float(header[key])
        except ValueError:
            raise IbisError(f"{path}: {key} is not a number") from None
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)) or not all(np.isfinite(list(header.values())[1:])):
        raise IbisError(f"{path}: fewer than two rows or a value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise IbisError(f"{path}: voltages do not increase")
    return header, {name: data[:, index] for index, name in enumerate(COLUMNS)}


# ----------------------------------------------------------------------------
# Clamp separation
# ----------------------------------------------------------------------------

def diode_lines(netlist, pin):
    """Junction instances of rx_term on pin: [(words, rail)]."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "rx_term"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 3 and "diode" in words[3]:
            nodes = words[1:3]
            if pin in nodes:
                rail = nodes[1 - nodes.index(pin)]
                if rail not in ("vdd", "vss"):
                    raise IbisError(f"junction {words[0]} on {pin} goes to {rail}, not a rail")
                lines.append((words, rail))
    return lines


def split_rails(netlist, path):
    """Copy of rx_term with each pad's junctions on their own rails
    (vdd_inp, vss_inp, vdd_inn, vss_inn) and every other device of the pad
    on inp_core or inn_core, so that a source on each rail reads one clamp
    alone and a source between pad and core reads the termination."""
    out, inside, found = [], False, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "rx_term":
            inside = True
            rails = [f"{rail}_{pin}" for pin in PINS for rail in ("vdd", "vss")]
            out.append(" ".join([line] + rails + [f"{pin}_core" for pin in PINS]))
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0][0] in "xX" and len(words) > 3 and "diode" in words[3]:
            nodes = words[1:3]
            pins = [pin for pin in PINS if pin in nodes]
            if len(pins) == 1:
                rail = nodes[1 - nodes.index(pins[0])]
                nodes[nodes.index(rail)] = f"{rail}_{pins[0]}"
                words[1:3] = nodes
                line = " ".join(words)
                found += 1
        elif inside and words and words[0][0] in "xXrRcC":
            line = " ".join([words[0]] + [f"{word}_core" if word in PINS else word for word in words[1:]])
        out.append(line)
    if not found:
        raise IbisError(f"{netlist}: rx_term has no pad junction")
    Path(path).write_text("\n".join(out) + "\n")


def clamp_deck(header, cells, pin, vdd, references):
    """DC sweep of one pad, the other mirrored about vcm_in so that the
    centre tap stays put. The kit junctions of that pad, copied alone onto a
    node that follows the pad, are the reference for the check."""
    other = PINS[1 - PINS.index(pin)]
    rails = "\n".join(f"V{rail}{side} {rail}_{side} 0 {vdd if rail == 'vdd' else 0}"
                      for side in PINS for rail in ("vdd", "vss"))
    copies = []
    for index, (words, rail) in enumerate(references):
        nodes = ["ref_pin" if node == pin else f"ref_{rail}" for node in words[1:3]]
        copies.append(" ".join([f"Xref{index}"] + nodes + words[3:]))
    vcm = VCM_RATIO * vdd
    return f"""* godar ibis: clamp sweep of {pin}
.include {header}
.include {cells}
Vdd      vdd      0  {vdd}
Vss      vss      0  0
{rails}
Vcm      vcm_in   0  {vcm:.6g}
Vtwice   twice    0  {2 * vcm:.6g}
Vsweep   {pin}    0  0
Emirror  {other}  0  twice {pin} 1
Vcoreinp inp      inp_core  0
Vcoreinn inn      inn_core  0
Xterm    inp inn vcm_in vdd vss vdd_inp vss_inp vdd_inn vss_inn inp_core inn_core rx_term

* kit junctions alone
Vrefdd   ref_vdd  0  {vdd}
Vrefss   ref_vss  0  0
Eref     ref_pin  0  {pin} 0 1
{chr(10).join(copies)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
let gnd_clamp = i(vvss{pin})
let power_clamp = i(vvdd{pin})
let termination = i(vcore{pin})
let ref_gnd = i(vrefss)
let ref_power = i(vrefdd)
wrdata clamp_{pin}.txt gnd_clamp power_clamp termination ref_gnd ref_power
.endc
.end
"""


def ac_deck(header, netlist, vdd):
    """Differential current drive of 1 A with the pad estimate, so the tap is a
    virtual ground. The termination is read at AC_LOW and each pad's
    capacitance at AC_HIGH, where the coupling between the pads counts twice,
    as the differential signal sees it."""
    return f"""* godar ibis: termination and pin capacitance
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'rx_pad.sp'}
Vdd      vdd      0  {vdd}
Vcm      vcm_in   0  {VCM_RATIO * vdd:.6g}
Ip       0        inp  dc 0 ac 1 0
In       0        inn  dc 0 ac 1 180
Xterm    inp inn vcm_in vdd 0 rx_term
Xpadp    inp 0 rx_pad
Xpadn    inn 0 rx_pad

.control
set num_threads=1
op
let vtt = v(inp)
echo "ibis_value vtt_v $&vtt"
ac lin 1 {AC_LOW:g} {AC_LOW:g}
let rdiff = real(v(inp) - v(inn))
echo "ibis_value rdiff_ohm $&rdiff"
ac lin 1 {AC_HIGH:g} {AC_HIGH:g}
let cp = imag(1 / v(inp)) / (2 * pi * {AC_HIGH:g})
let cn = imag(-1 / v(inn)) / (2 * pi * {AC_HIGH:g})
echo "ibis_value c_comp_p_f $&cp"
echo "ibis_value c_comp_n_f $&cn"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_ngspice(text, path):
    try:
        return blocks.run_ngspice(text, path)
    except blocks.BlockError as error:
        raise IbisError(str(error)) from None


def echoed(log, names):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ibis_value":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise IbisError(f"echoed {words[1]} is not a number: {words[2]}") from None
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise IbisError("simulation gave no " + " ".join(missing))
    return values


def read_sweep(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise IbisError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise IbisError(f"{path}: fewer than two rows")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise IbisError(f"{path}: a row does not parse") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise IbisError(f"{path}: rows do not match the header or are not finite")
    columns = {"sweep": data[:, 0]}
    for name in names:
        if name not in header:
            raise IbisError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def at_points(sweep, values, points):
    """Values of the sweep at points that lie on its step; a point off the
    sweep fails."""
    index = np.round((np.asarray(points) - SWEEP_START) / SWEEP_STEP).astype(int)
    if np.any(index < 0) or np.any(index >= len(sweep)):
        raise IbisError("table voltage outside the sweep")
    if np.max(np.abs(sweep[index] - points)) > SWEEP_STEP / 100:
        raise IbisError("table voltage off the sweep step")
    return values[index]


def clamp_tables(sweep, vdd):
    """IBIS tables on GRID from one pad's sweep. GND clamp and termination
    take GRID as the pin voltage, the POWER clamp as vdd less it. Each clamp
    is the current of its own rail's source and the termination that of the
    source between pad and core, so no table holds another's current. The
    pin current less both clamps would not do, because at both ends of the
    range the clamps carry amperes and the solver's tolerance swamps the
    termination."""
    pin = sweep["sweep"]
    return {
        "gnd_clamp": at_points(pin, sweep["gnd_clamp"], GRID),
        "power_clamp": at_points(pin, sweep["power_clamp"], np.round(vdd - GRID, 2)),
        "termination": at_points(pin, sweep["termination"], GRID),
        "ref_gnd": at_points(pin, sweep["ref_gnd"], GRID),
        "ref_power": at_points(pin, sweep["ref_power"], np.round(vdd - GRID, 2)),
    }


def deviation_pct(table, reference, floor=CHECK_FLOOR):
    """Worst relative difference (%) where the reference current exceeds floor."""
    table, reference = np.asarray(table, float), np.asarray(reference, float)
    used = np.abs(reference) > floor
    if not np.any(used):
        raise IbisError("no reference current above the floor")
    return float(np.max(np.abs(table[used] - reference[used]) / np.abs(reference[used])) * 100)


def ideality(voltage, current, temp):
    """Emission coefficient of an exponential clamp table between the two
    points of IDEALITY_AT (the current grows towards the second)."""
    first, second = (float(np.interp(volts, voltage, current)) for volts in IDEALITY_AT)
    if first == 0 or second / first <= 1:
        raise IbisError("clamp current does not grow into forward bias")
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    return abs(IDEALITY_AT[0] - IDEALITY_AT[1]) / (thermal * np.log(second / first))


def kit_ideality(references, rail):
    models = {words[3] for words, each in references if each == rail}
    if len(models) != 1 or next(iter(models)) not in KIT_IDEALITY:
        raise IbisError(f"no emission coefficient known for the {rail} junction {sorted(models)}")
    return KIT_IDEALITY[next(iter(models))]


def leg_resistance(voltage, termination, vtt, span=0.2):
    """Slope resistance of the termination within span of its bias."""
    near = np.abs(np.asarray(voltage) - vtt) <= span
    if np.count_nonzero(near) < 2:
        raise IbisError("too few termination points near the bias")
    slope = np.polyfit(np.asarray(voltage)[near], np.asarray(termination)[near], 1)[0]
    if slope <= 0:
        raise IbisError("termination current does not rise with the pin voltage")
    return 1 / slope


def table_value(tables, name, voltage):
    index = np.flatnonzero(np.isclose(GRID, voltage))
    if len(index) != 1:
        raise IbisError(f"{voltage} V is not on the table grid")
    return float(tables[name][index[0]])


def bench():
    keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise IbisError("not started by signoff: " + " ".join(missing) + " unset")
    corner, vdd, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    if vdd - GRID[-1] < SWEEP_START - 1e-9 or vdd - GRID[0] > SWEEP_STOP + 1e-9:
        raise IbisError(f"vdd {vdd} V puts the POWER clamp table outside the sweep")

    # termination and pin capacitance
    log = run_ngspice(ac_deck(header, netlist, vdd), folder / "ibis_ac.sp")
    values = echoed(log, ("vtt_v", "rdiff_ohm", "c_comp_p_f", "c_comp_n_f"))

    # clamp sweeps of both pads
    cells = folder / "rx_term_rails.spice"
    split_rails(netlist, cells)
    tables = {}
    for pin in PINS:
        references = diode_lines(netlist, pin)
        rails = sorted({rail for _, rail in references})
        if rails != ["vdd", "vss"]:
            raise IbisError(f"{pin} has junctions to {rails}, both rails expected")
        run_ngspice(clamp_deck(header, cells, pin, vdd, references), folder / f"ibis_clamp_{pin}.sp")
        sweep = read_sweep(folder / f"clamp_{pin}.txt",
                           ("gnd_clamp", "power_clamp", "termination", "ref_gnd", "ref_power"))
        tables[pin] = clamp_tables(sweep, vdd)
        if pin == "inp":
            expected = {"gnd_clamp": kit_ideality(references, "vss"),
                        "power_clamp": kit_ideality(references, "vdd")}

    # known answer and pad match
    padp = tables["inp"]
    gnd_check = deviation_pct(padp["gnd_clamp"], padp["ref_gnd"])
    power_check = deviation_pct(padp["power_clamp"], padp["ref_power"])
    mismatch = max(deviation_pct(tables["inn"][name], padp[name]) for name in ("gnd_clamp", "power_clamp"))
    leg = leg_resistance(GRID, padp["termination"], values["vtt_v"])
    emission = {name: ideality(GRID, padp[name], temp) for name in expected}
    law = max(abs(emission[name] / expected[name] - 1) * 100 for name in expected)

    figure("rdiff_ohm", values["rdiff_ohm"])
    figure("term_leg_dc_ohm", leg)
    figure("vtt_v", values["vtt_v"])
    figure("c_comp_p_ff", values["c_comp_p_f"] * 1e15)
    figure("c_comp_n_ff", values["c_comp_n_f"] * 1e15)
    figure("c_comp_ff", (values["c_comp_p_f"] + values["c_comp_n_f"]) / 2 * 1e15)
    for volts in (0.6, 0.8, 1.0):
        tag = f"{volts:.1f}".replace(".", "v")
        figure(f"gnd_clamp_m{tag}_ma", table_value(padp, "gnd_clamp", -volts) * 1e3)
        figure(f"power_clamp_p{tag}_ma", table_value(padp, "power_clamp", -volts) * 1e3)
    figure("gnd_clamp_at_minus_vdd_a", float(np.interp(-vdd, GRID, padp["gnd_clamp"])))
    figure("clamp_check_gnd_pct", gnd_check)
    figure("clamp_check_power_pct", power_check)
    figure("clamp_pad_mismatch_pct", mismatch)
    figure("gnd_clamp_ideality", emission["gnd_clamp"])
    figure("power_clamp_ideality", emission["power_clamp"])

    if law > CHECK_LIMIT:
        raise IbisError(f"clamp tables follow an emission coefficient {law:.3g} % off that of the kit junctions")
    if gnd_check > CHECK_LIMIT or power_check > CHECK_LIMIT:
        raise IbisError(f"clamp tables differ from the kit junctions alone by {gnd_check:.3g} % (GND) "
                        f"and {power_check:.3g} % (POWER)")

    write_table(folder / TABLE_NAME,
                {"corner": corner, "vdd_v": vdd, "temp_c": temp, "rdiff_ohm": values["rdiff_ohm"],
                 "c_comp_p_f": values["c_comp_p_f"], "c_comp_n_f": values["c_comp_n_f"],
                 "vtt_v": values["vtt_v"]},
                GRID, padp["gnd_clamp"], padp["power_clamp"], padp["termination"])


# ----------------------------------------------------------------------------
# IBIS file
# ----------------------------------------------------------------------------

MODEL_NAME    = "godar_rx"
TERM_NAME     = "godar_rx_term"
# IBIS names the platform as OS_compiler_bits with bits 32 or 64; pyibis-ami
# reads no executable from a line that gives x86_64 there.
AMI_LINE      = "Executable Linux_gcc_64 godar_rx_ami.so godar_rx.ami"
CORNER_ORDER  = ("typ", "min", "max")


def number(value):
    return f"{value:.4e}"


def iv_rows(voltage, columns):
    rows = ["| voltage      I(typ)        I(min)        I(max)"]
    for index, volts in enumerate(voltage):
        rows.append(f"{volts:7.2f}    " + "  ".join(f"{number(column[index]):>12}" for column in columns))
    return rows


def ibis_text(corners):
    """IBIS file text from the typ, min and max corner tables, each a
    (header, columns) pair of read_table."""
    if set(corners) != set(CORNER_ORDER):
        raise IbisError("typ, min and max corner tables are needed")
    headers = [corners[name][0] for name in CORNER_ORDER]
    tables = [corners[name][1] for name in CORNER_ORDER]
    for table in tables[1:]:
        if len(table["voltage"]) != len(tables[0]["voltage"]) or \
                np.max(np.abs(table["voltage"] - tables[0]["voltage"])) > 1e-6:
            raise IbisError("corner tables do not share one voltage axis")
    voltage = tables[0]["voltage"]
    if len(voltage) > 100:
        raise IbisError(f"{len(voltage)} table rows, IBIS allows 100")

    # C_comp is listed smallest and largest, as IBIS orders it, not by corner.
    c_comp = [(header["c_comp_p_f"] + header["c_comp_n_f"]) / 2 for header in headers]
    c_order = [c_comp[0], min(c_comp), max(c_comp)]
    vdds = [header["vdd_v"] for header in headers]
    temps = [header["temp_c"] for header in headers]
    names = ", ".join(f"{label} {header['corner']}" for label, header in zip(CORNER_ORDER, headers))
    rdiff = ", ".join(f"{header['rdiff_ohm']:.1f}" for header in headers)

    lines = [
        "| Generated by godar/ibis.py through make ibis, do not edit. Made from",
        "| signoff sim signoff/rx_term.toml ibis --corner C at the three corners",
        "| below, on the extracted rx_term (Magic, C only) with the pad estimate",
        "| of rx_pad.",
        "|",
        "[IBIS Ver]        7.2",
        "[File Name]       godar_rx.ibs",
        "[File Rev]        1.0",
        "[Source]          Transistor runs of the extracted GODAR termination",
        "                  in ngspice with the SKY130 models.",
        "[Notes]           Receiver pins of the GODAR PAM4 slice. Corners:",
        f"                  {names}.",
        "                  The on-die termination of each pin is the Dynamic_clamp",
        f"                  submodel {TERM_NAME}, measured in differential drive",
        "                  about the centre tap, and the clamp tables hold the ESD",
        "                  junctions alone. Differential resistance (ohm):",
        f"                  {rdiff}. C_comp is read at 1 GHz in differential",
        "                  drive with the pad estimate, min and max being the",
        "                  smallest and largest values. The termination holds",
        "                  the differential mode only. Common mode also sees the",
        "                  centre tap's feed from vcm_in and its bypass, which",
        "                  are not in this file, nor is the package. Past about",
        "                  0.9 V of forward bias the clamp currents follow the",
        "                  kit junction model, which has no series resistance,",
        "                  and are far above what the junctions could carry.",
        "|",
        "[Component]       godar_rx",
        "[Manufacturer]    GODAR receiver project",
        "[Package]",
        "| variable        typ           min           max",
        "R_pkg             0             NA            NA",
        "L_pkg             0             NA            NA",
        "C_pkg             0             NA            NA",
        "|",
        "[Pin]  signal_name  model_name",
        f"padp   inp          {MODEL_NAME}",
        f"padn   inn          {MODEL_NAME}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "padp        padn     NA     0           NA          NA",
        "|",
        f"[Model]           {MODEL_NAME}",
        "Model_type        Input",
        "| variable        typ           min           max",
        "C_comp            " + "  ".join(f"{number(value):<12}" for value in c_order).rstrip(),
        "|",
        "[Voltage Range]     " + "  ".join(f"{value:<12.2f}" for value in vdds).rstrip(),
        "[Temperature Range] " + "  ".join(f"{value:<12.0f}" for value in temps).rstrip(),
        "|",
        "[Add Submodel]",
        f"{TERM_NAME}     Non-Driving",
        "|",
        "[GND Clamp]",
        *iv_rows(voltage, [table["gnd_clamp"] for table in tables]),
        "|",
        "[POWER Clamp]",
        *iv_rows(voltage, [table["power_clamp"] for table in tables]),
        "|",
        "[Algorithmic Model]",
        AMI_LINE,
        "[End Algorithmic Model]",
        "|",
        f"[Submodel]        {TERM_NAME}",
        "Submodel_type     Dynamic_clamp",
        "|",
        "[GND Clamp]",
        *iv_rows(voltage, [table["termination"] for table in tables]),
        "|",
        "[End]",
    ]
    long = [line for line in lines if len(line) > 80]
    if long:
        raise IbisError(f"line over 80 characters: {long[0]}")
    return "\n".join(lines) + "\n"


def assemble(typ, minimum, maximum, out):
    corners = {"typ": read_table(typ), "min": read_table(minimum), "max": read_table(maximum)}
    Path(out).write_text(ibis_text(corners))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m godar.ibis")
    commands = parser.add_subparsers(dest="command")
    files = commands.add_parser("assemble", help="write the IBIS file from three corner tables")
    for name in CORNER_ORDER:
        files.add_argument(f"--{name}", required=True, help=f"{TABLE_NAME} of the {name} corner")
    files.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "assemble":
            assemble(arguments.typ, arguments.min, arguments.max, arguments.out)
        else:
            bench()
    except IbisError as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
