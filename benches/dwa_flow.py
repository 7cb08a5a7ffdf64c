#!/usr/bin/env python3
"""Averaging logic through the OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
FIGURES_TCL = ROOT / "flow" / "figures.tcl"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "therm_to_sel_ns", "clk_to_sel_ns", "antenna_nets")
DRC_METRIC = "detailedroute__route__drc_errors"

# Safety nets only: the flow takes a few minutes and one corner's timing a few seconds.
FLOW_TIMEOUT_S = 1500
TIMING_TIMEOUT_S = 300

# OpenSTA reports a missing check as a huge slack.
LARGEST_NS = 1e6

FIGURE_LINE = re.compile(r"^figure (\S+) (\S+) (\S+)$")
VARIABLE_LINE = re.compile(r"^([A-Z_]+): (.*)$")


class FlowError(Exception):
    pass


def progress(message):
    print(f"dwa_flow: {message}", flush=True)


def parse_figures(text, corner):
    """Return the figures that figures.tcl printed for one corner."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unparsed line in the {corner} timing: {line!r}")
        where, name, text_value = match.groups()
        if where != corner:
            raise FlowError(f"the {corner} timing printed a figure of corner {where}: {line!r}")
        if name not in FIGURES:
            raise FlowError(f"unknown figure in the {corner} timing: {line!r}")
        if name in found:
            raise FlowError(f"{name} printed twice in the {corner} timing")
        try:
            value = float(text_value)
        except ValueError:
            raise FlowError(f"unparsed value in the {corner} timing: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_NS:
            raise FlowError(f"{name} at {corner} is {text_value}, so the check found no path")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"the {corner} timing printed no {', '.join(missing)}")
    if found["antenna_nets"] < 0 or found["antenna_nets"] != int(found["antenna_nets"]):
        raise FlowError(f"antenna_nets at {corner} is not a count: {found['antenna_nets']}")
    return found


def parse_drc(text):
    """Return the detailed router's final violation count from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"the route metrics hold no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {count!r}")
    return count


def combine(corners, drc):
    """Return the bench's figures from each corner's figures and the DRC count."""
    if set(corners) != set(CORNERS):
        raise FlowError(f"timing of corners {sorted(corners)}, expected {list(CORNERS)}")
    slow = corners["slow"]
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "violations": drc + int(slow["antenna_nets"]),
        "therm_to_sel_ns": slow["therm_to_sel_ns"],
        "clk_to_sel_ns": slow["clk_to_sel_ns"],
    }


def run(command, log, timeout, env=None):
    """Run a command into a log file, and stop with the log's tail when it fails."""
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {timeout} s; see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}; end of {log}:\n{tail}")


def flow_variables(make, names):
    """Ask the flow for the values of some of its variables."""
    command = make + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow can't print its variables:\n{result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        match = VARIABLE_LINE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    return found


def require(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def main():
    # check the tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    require(flow_home / "Makefile")
    for path in (CONFIG, SDC, FIGURES_TCL):
        require(path)

    # start from an empty work folder, so that no stage of an earlier run is reused
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dwa_flow").resolve()
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "NUM_CORES=1"]

    # run the flow from synthesis to the routed and filled design
    progress(f"running the flow into {work}")
    run(make, folder / "flow.log", FLOW_TIMEOUT_S)
    progress("flow finished")

    variables = flow_variables(make, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(variables["RESULTS_DIR"])
    odb = require(results / "6_final.odb")
    spef = require(results / "6_final.spef")
    drc = parse_drc(require(Path(variables["LOG_DIR"]) / "5_2_route.json").read_text())
    progress(f"detailed routing left {drc} DRC violations")

    # time each corner in a session of its own
    corners = {}
    for corner in CORNERS:
        progress(f"timing the routed design at the {corner} corner")
        log = folder / f"timing_{corner}.log"
        env = dict(os.environ, DWA_CORNER=corner, DWA_ODB=str(odb), DWA_SPEF=str(spef),
                   DWA_SDC=str(SDC), DWA_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FIGURES_TCL)], log,
            TIMING_TIMEOUT_S, env)
        figures = parse_figures(Path(log).read_text(errors="replace"), corner)
        progress(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, hold slack "
                 f"{figures['hold_slack_ns']:.3f} ns, {int(figures['antenna_nets'])} antenna nets")
        corners[corner] = figures

    # print the bench's figures
    result = combine(corners, drc)
    for name, value in result.items():
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"dwa_flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
