#!/usr/bin/env python3
# ==========================================================================
# flow.py  stock OpenROAD flow on the controller, slack and violations
# ==========================================================================

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flucap import flowreport  # noqa: E402
from flucap.measure import MeasureError  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
FLOW_VARIABLES = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

def make_command(flow_home, *targets):
    # One thread, as signoff gives each run one core
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1",
            *targets]


def flow_variables(flow_home):
    done = subprocess.run(make_command(flow_home, "-s", *(f"print-{name}" for name in FLOW_VARIABLES)),
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if done.returncode != 0 or missing:
        raise RuntimeError(f"the flow gave no value for {', '.join(missing) or 'its variables'}")
    return values


def run_flow(flow_home, log):
    # Every run starts from synthesis
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    with log.open("w") as out:
        done = subprocess.run(make_command(flow_home), stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"the flow stopped with exit code {done.returncode}, see {log}")


def run_report(variables, out):
    env = os.environ | {"FLOW_RESULTS": variables["RESULTS_DIR"], "FLOW_SDC": str(SDC),
                        "SLOW_LIB_FILES": variables["SLOW_LIB_FILES"],
                        "FAST_LIB_FILES": variables["FAST_LIB_FILES"]}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_SCRIPT)],
                          capture_output=True, text=True, env=env)
    out.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the timing report stopped with exit code {done.returncode}, see {out}")
    return done.stdout


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(report, route_log):
    paths = flowreport.corner_paths(report)
    _, setup = flowreport.worst_over_corners(paths, "setup")
    _, hold = flowreport.worst_over_corners(paths, "hold")
    drc = flowreport.route_violations(route_log)
    antenna_nets, antenna_pins = flowreport.antenna_violations(route_log)
    unrouted = flowreport.unrouted_nets(report)
    cells, area = flowreport.size(report)
    lines = [f"worst {check} path at {corner}: {path.start} to {path.end}, {path.slack:.3f} ns"
             for (check, corner), path in paths.items()]
    values = {
        "setup_slack_ns": f"{setup.slack:.3f}",
        "hold_slack_ns": f"{hold.slack:.3f}",
        "violations": drc + antenna_nets + unrouted,
        **{f"{check}_slack_{corner}_ns": f"{path.slack:.3f}" for (check, corner), path in paths.items()},
        "route_drc": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        "unrouted_nets": unrouted,
        "cells": cells,
        "area_um2": f"{area:.1f}",
    }
    return lines, values


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    folder.mkdir(parents=True, exist_ok=True)
    flow_log = folder / "flow.log"

    try:
        run_flow(flow_home, flow_log)
        variables = flow_variables(flow_home)
        report = run_report(variables, folder / "timing.rpt")
        route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
        if not route_log.is_file():
            raise MeasureError(f"no detailed-route log at {route_log}")
        lines, values = figures(report, route_log.read_text())
    except (RuntimeError, MeasureError, OSError) as error:
        fail(str(error))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
