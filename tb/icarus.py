#!/usr/bin/env python3
"""Decimator testbenches in Icarus"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = "model/tt.params"

BENCHES = {
    "decimator": {
        "top": "decimator_tb",
        "sources": ["tb/decimator_tb.sv", "rtl/sinc3_decimator.sv", "model/drum_gauge_model.sv"],
        "inputs": [PARAMS],
        "plusargs": [f"+params={os.path.join(ROOT, PARAMS)}"],
        "figure": "failures",
    },
    "reset": {
        "top": "reset_tb",
        "sources": ["tb/reset_tb.sv", "rtl/sinc3_decimator.sv"],
        "inputs": [],
        "plusargs": [],
        "figure": "unknown_outputs",
    },
}


class BenchError(RuntimeError):
    pass


def work_folder(name):
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb")
    folder = os.path.join(base, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def check_inputs(name, bench):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{name}: {tool} is not installed")
    for path in bench["sources"] + bench["inputs"]:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchError(f"{name}: {path} is missing")


def read_figure(name, figure, output):
    """The one integer that the testbench printed as its figure."""
    pattern = re.compile(rf"^{figure} = (\S+)$")
    values = [match.group(1) for match in map(pattern.match, output) if match]
    if len(values) != 1:
        raise BenchError(f"{name}: expected one '{figure} = N' line, found {len(values)}")
    if not values[0].isdigit():
        raise BenchError(f"{name}: {figure} is {values[0]!r}, not a count")
    return int(values[0])


def run(command, folder, log_name):
    """Run a tool in the folder, echo and log its output, and return its status and lines."""
    lines = []
    with open(os.path.join(folder, log_name), "w") as log:
        child = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True)
        for line in child.stdout:
            log.write(line)
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
        status = child.wait()
    return status, lines


def simulate(name):
    bench = BENCHES[name]
    check_inputs(name, bench)
    folder = work_folder(name)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Compile
    sources = [os.path.join(ROOT, path) for path in bench["sources"]]
    print(f"{name}: compiling {', '.join(bench['sources'])}", flush=True)
    status, _ = run(["iverilog", "-g2012", "-s", bench["top"], "-o", "sim.vvp"] + sources, folder,
                    "iverilog.log")
    if status != 0:
        raise BenchError(f"{name}: iverilog failed with status {status}, see {folder}/iverilog.log")

    # Simulate
    print(f"{name}: simulating {bench['top']}", flush=True)
    status, output = run(["vvp", "-n", "sim.vvp"] + bench["plusargs"], folder, "vvp.log")
    if status != 0:
        raise BenchError(f"{name}: vvp failed with status {status}, see {folder}/vvp.log")
    count = read_figure(name, bench["figure"], output)

    # Report the cost
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: {time.monotonic() - started:.2f} s of wall time, {cpu:.2f} CPU seconds", flush=True)
    return count


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: icarus.py {'|'.join(BENCHES)}")
        return 2
    try:
        simulate(arguments[0])
    except BenchError as error:
        print(error, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
