#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"seq_flow: {message}")


# ENVIRONMENT
flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
if not (flow_home / "Makefile").is_file():
    fail(f"no OpenROAD-flow-scripts Makefile under {flow_home} (set FLOW_HOME)")
work = Path(os.environ["SIGNOFF_DIR"]) / "seq_flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
shutil.rmtree(work, ignore_errors=True)
work.mkdir(parents=True)

env = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
env.setdefault("PDK_ROOT", "/opt/pdk")
make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", "NUM_CORES=2"]


def make_vars(*names):
    run = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names], env=env, cwd=ROOT,
                         capture_output=True, text=True)
    found = dict(line.split(": ", 1) for line in run.stdout.splitlines() if ": " in line)
    if run.returncode or not all(found.get(name, "").strip() for name in names):
        fail(f"the flow's settings could not be read: {run.stderr.strip()}")
    return [found[name].strip() for name in names]


results, logs, openroad, slow_lib, fast_lib, sdc = make_vars(
    "RESULTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE")

# FLOW
flow_log = work / "flow.log"
with open(flow_log, "w") as log:
    if subprocess.run(make + ["finish"], env=env, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode:
        fail(f"the flow failed, see {flow_log}", flow_log)

# Detailed routing writes its final violation count to its metrics.
try:
    drc = int(json.loads(Path(logs, "5_2_route.json").read_text())["detailedroute__route__drc_errors"])
except (OSError, KeyError, ValueError) as error:
    fail(f"no detailed-route violation count: {error}")

# TIMING
figures = {}
for corner, lib in (("slow", slow_lib), ("fast", fast_lib)):
    sta_log = work / f"sta_{corner}.log"
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "seq_sta.tcl")],
                         env=dict(env, SEQ_RESULTS=results, SEQ_CORNER=corner, SEQ_LIB=lib, SEQ_SDC=sdc),
                         cwd=work, capture_output=True, text=True)
    sta_log.write_text(run.stdout + run.stderr)
    if run.returncode:
        fail(f"STA at {corner} failed, see {sta_log}", sta_log)
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))

expected = ["antenna_violations", "unrouted_nets", "cell_count", "core_area_um2"]
expected += [f"{corner}_{check}_slack_ns" for corner in ("slow", "fast")
             for check in ("setup", "hold", "recovery", "removal")]
pins = [f"{corner}_{name}" for corner in ("slow", "fast") for name in (
    "start_setup_ns", "start_hold_ns", "en_setup_ns", "en_hold_ns", "tm_setup_ns", "tm_hold_ns",
    "temp_delay_max_ns", "temp_delay_min_ns", "done_delay_max_ns", "done_delay_min_ns",
    "clk_cap_ff", "en_cap_ff", "start_cap_ff", "tm_cap_ff", "trim_cap_ff", "register_period_ns")]
missing = [name for name in expected + pins if name not in figures]
if missing:
    fail(f"STA printed no {', '.join(missing)}")
value = {name: max(figures[name]) for name in expected}

# FIGURES
print(f"violations = {drc + int(value['antenna_violations']) + int(value['unrouted_nets'])}")
print(f"setup_slack_ns = {min(value['slow_setup_slack_ns'], value['fast_setup_slack_ns']):.4f}")
print(f"hold_slack_ns = {min(value['slow_hold_slack_ns'], value['fast_hold_slack_ns']):.4f}")
for name in ("slow_setup_slack_ns", "slow_hold_slack_ns", "fast_setup_slack_ns", "fast_hold_slack_ns"):
    print(f"{name} = {value[name]:.4f}")
print(f"recovery_slack_ns = {min(value['slow_recovery_slack_ns'], value['fast_recovery_slack_ns']):.4f}")
print(f"removal_slack_ns = {min(value['slow_removal_slack_ns'], value['fast_removal_slack_ns']):.4f}")
print(f"cell_count = {int(value['cell_count'])}")
print(f"core_area_um2 = {value['core_area_um2']:.1f}")

# PINS FOR THE DATASHEET
for name in pins:
    print(f"{name} = {figures[name][0]:.4f}")
