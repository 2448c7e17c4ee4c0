#!/usr/bin/env python3
"""Decimator through the stock OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "sky130hd/sinc3_decimator/base"
CORES = 2


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return os.path.realpath(home)


def clock_arrival_script():
    signoff = shutil.which("signoff")
    if signoff is None:
        fail("signoff is not installed, and its sdc.tcl budgets the ports")
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(signoff))), "sdc.tcl")
    if not os.path.isfile(script):
        fail(f"{script} is missing")
    return script


def work_folder(home):
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    folder = os.path.realpath(os.path.join(base, "flow"))

    # Keep the run out of the flow's own tree, which is writable
    if folder == home or folder.startswith(home + os.sep):
        fail(f"{folder} lies under FLOW_HOME")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def main():
    # Check the tools
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    home = flow_home()
    environment = dict(os.environ, CLOCK_ARRIVAL_TCL=clock_arrival_script())
    folder = work_folder(home)
    work = os.path.join(folder, "work")
    command = ["make", "-f", os.path.join(home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]

    # Run the flow, printing each stage as it starts
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: log in {folder}/flow.log", flush=True)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "flow.log"), "w") as log:
        child = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True)
        for line in child.stdout:
            log.write(line)
            if "scripts/synth.sh " in line:
                line = f"Running {os.path.basename(line.split()[1])}, synthesis"
            if line.startswith("Running "):
                print(f"flow: {time.monotonic() - started:6.0f} s  {line.strip()}", flush=True)
        status = child.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"flow: {wall / 60:.2f} minutes of wall time, {cpu / 60:.2f} CPU minutes", flush=True)
    if status != 0:
        fail(f"make stopped with status {status}, see {folder}/flow.log")

    # Read the figures
    try:
        result = figures.read_figures(os.path.join(work, "logs", DESIGN), os.path.join(work, "results", DESIGN))
    except figures.FlowError as error:
        fail(str(error))
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {wall / 60:.2f}")


if __name__ == "__main__":
    main()
