#!/usr/bin/env python3
"""Sequencer testbench: rtl/seq.sv around the real-number model in Icarus, and its three counts."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import seqparams  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ("benches/seq_tb.sv", "rtl/seq.sv", "rtl/tcsr_model.sv")
FIT = "tests/cases/model_fit_typical.txt"
FIGURES = ("failures", "checks", "unknown_outputs")
TIMEOUT = 600  # s, the run takes a few


class BenchError(Exception):
    pass


def cell_models(pdk_root):
    folder = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [os.path.join(folder, "primitives.v"), os.path.join(folder, "sky130_fd_sc_hd.v")]


def read_figures(text):
    """The three counts from the simulation output; each must appear once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled line: {line.strip()}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    if found["checks"] == 0:
        raise BenchError("no check passed, so the bench did not run")
    return found


def check_log(text):
    """A fatal or error message from Icarus or the model voids the run."""
    match = re.search(r"^.*\b(FATAL|ERROR)\b.*$", text, flags=re.M)
    if match:
        raise BenchError(match.group(0).strip())


def run(work):
    vvp = os.path.join(work, "seq_tb.vvp")
    log_path = os.path.join(work, "seq_tb.log")
    models = cell_models(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for path in models + [os.path.join(ROOT, FIT)]:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    # COMPILE
    # the bench expects the wake and slot lengths that the sequencer itself declares
    try:
        wake, slot = seqparams.lengths()
    except ValueError as error:
        raise BenchError(str(error)) from error
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "seq_tb",
                       f"-Pseq_tb.WakeEdges={wake}", f"-Pseq_tb.SlotEdges={slot}",
                       "-o", vvp] + [os.path.join(ROOT, source) for source in SOURCES] + models
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIMEOUT)
    with open(os.path.join(work, "seq_tb_compile.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[-500:]}")

    # SIMULATE
    result = subprocess.run(["vvp", "-N", vvp, f"+fit={os.path.join(ROOT, FIT)}"],
                            capture_output=True, text=True, timeout=TIMEOUT, cwd=work)
    output = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(output)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log_path}")
    check_log(output)
    return read_figures(output)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_tb"))
    os.makedirs(work, exist_ok=True)
    try:
        figures = run(work)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"seq_tb: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
