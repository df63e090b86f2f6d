# ============================================================================
# flow.py    rx_logic through the stock OpenROAD flow
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO     = Path(__file__).resolve().parent.parent
DESIGN   = "rx_logic"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")
SEED     = 1
CORES    = os.cpu_count() or 1   # routing takes most of the run; the other benches have mostly ended by then

FLOW_FILES = ("config.mk", "rx_logic.sdc", "post_cts.tcl", "fastroute.tcl")
STAGES     = ("results", "logs", "reports", "objects")

# Metrics of the finish stage, as the flow names them
CELLS_KEY       = "finish__design__instance__count__stdcell"
AREA_KEY        = "finish__design__instance__area__stdcell"
UTILISATION_KEY = "finish__design__instance__utilization"
DIE_KEY         = "finish__design__die__area"
VIOLATIONS_KEY  = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return REPO / "build" / "flow"


def stage_inputs(run):
    """Copy the design configuration and the RTL into the run folder."""
    run.mkdir(parents=True, exist_ok=True)
    for name in STAGES + ("rtl",):
        shutil.rmtree(run / name, ignore_errors=True)
    for name in FLOW_FILES:
        source = REPO / "flow" / name
        if not source.is_file():
            raise FlowError(f"{source} is missing")
        shutil.copy(source, run / name)
    sources = sorted((REPO / "rtl").glob("*.sv"))
    if not sources:
        raise FlowError("rtl/ holds no SystemVerilog")
    (run / "rtl").mkdir()
    for source in sources:
        shutil.copy(source, run / "rtl" / source.name)


def folders(run):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: run / name / tail for name in STAGES}


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def make_command(run, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}", *arguments]


def run_flow(run, cores):
    command = make_command(run, f"NUM_CORES={cores}", f"OR_SEED={SEED}")
    start = time.monotonic()
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = (run / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit {result.returncode}:\n" + "\n".join(tail))
    return seconds


# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{what} is not a number: {value!r}")
    return float(value)


def read_metrics(path, keys):
    """The named figures of one stage's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} can't be read: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    found = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        found[key] = number(metrics[key], f"{key} in {path}")
    return found


# ----------------------------------------------------------------------------
# Slack, one corner a session
# ----------------------------------------------------------------------------

# The routed database with the flow's extracted parasitics, and the SDC read
# as it is after the tree. The SPEF is read again after the SDC because a
# load set after it is timed wrongly until then.
SLACK_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {report}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > {report}_hold.rpt
puts "flow_slack setup [worst_slack -max]"
puts "flow_slack hold [worst_slack -min]"
exit
"""

UNCONSTRAINED_NS = 1e6
SLACK_LINE       = re.compile(r"^flow_slack (setup|hold) (\S+)$")


def parse_slack(text):
    """Setup and hold slack in ns from one session's output."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, value = match.groups()
        if check in found:
            raise FlowError(f"{check} slack is reported twice")
        try:
            found[check] = number(float(value), f"{check} slack")
        except ValueError:
            raise FlowError(f"{check} slack is not a number: {value!r}") from None
        # OpenSTA gives a huge slack where no path is constrained
        if abs(found[check]) >= UNCONSTRAINED_NS:
            raise FlowError(f"{check} slack {value} means no constrained path")
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"the session reported no {check} slack")
    return found


def corner_slack(run, corner, liberty):
    final = folders(run)["results"]
    odb, spef = final / "6_final.odb", final / "6_final.spef"
    for path in (odb, spef, liberty):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    script = run / f"slack_{corner}.tcl"
    script.write_text(SLACK_SCRIPT.format(odb=odb, liberty=liberty, spef=spef,
                                          sdc=run / "rx_logic.sdc",
                                          report=run / f"slack_{corner}"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=run, capture_output=True, text=True)
    (run / f"slack_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing session stopped with exit {result.returncode}")
    return parse_slack(result.stdout)


def liberty_files(run):
    """Each corner's Liberty, as the flow reads the design configuration."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(run, "-s", *[f"print-{name}" for name in names]),
                            cwd=run, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("the flow can't print its Liberty files")
    files = {}
    for corner, name in zip(CORNERS, names):
        match = re.search(rf"^{name}: (\S+)$", result.stdout, re.MULTILINE)
        if not match:
            raise FlowError(f"the design configuration names no single {name}")
        files[corner] = Path(match.group(1))
    return files


def worst(values):
    """The least value of a {corner: value} map, with its corner."""
    if not values:
        raise FlowError("no corner to take the worst of")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def summary(finish_path, route_path, slack):
    """The bench's figures from the finish and route metrics and each corner's slack."""
    finish = read_metrics(finish_path, (CELLS_KEY, AREA_KEY, UTILISATION_KEY, DIE_KEY))
    route = read_metrics(route_path, (VIOLATIONS_KEY,))
    setup = {corner: values["setup"] for corner, values in slack.items()}
    hold = {corner: values["hold"] for corner, values in slack.items()}

    result = {
        "setup_slack_ns":   worst(setup)[0],
        "hold_slack_ns":    worst(hold)[0],
        "route_violations": route[VIOLATIONS_KEY],
        "cells":            finish[CELLS_KEY],
        "area_um2":         finish[AREA_KEY],
        "utilisation_pct":  100 * finish[UTILISATION_KEY],
        "die_area_um2":     finish[DIE_KEY],
    }
    for corner in slack:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    return result


def main():
    run = run_folder()
    cores = int(os.environ.get("NUM_CORES", CORES))
    try:
        stage_inputs(run)
        seconds = run_flow(run, cores)
        slack = {corner: corner_slack(run, corner, liberty)
                 for corner, liberty in liberty_files(run).items()}
        logs = folders(run)["logs"]
        result = summary(logs / "6_report.json", logs / "5_2_route.json", slack)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    result["run_seconds"] = seconds
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if "slack" in name else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
