#!/usr/bin/env python3
"""Extracted trim ladder against its schematic: the sixteen taps side by side at 0, 60 and 110 C."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib.ngspice import run_batch  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCHEMATIC = os.path.join(ROOT, "cells", "trim_ladder.spice")
TEMPERATURES = (0.0, 60.0, 110.0)
TAPS = 16


def renamed_schematic(text, name="trim_ladder_schematic"):
    """The schematic under another subcircuit name, so that it can sit beside the extracted one."""
    text, opened = re.subn(r"^\.subckt trim_ladder\b", f".subckt {name}", text, flags=re.M | re.I)
    text, closed = re.subn(r"^\.ends trim_ladder\b", f".ends {name}", text, flags=re.M | re.I)
    if opened != 1 or closed != 1:
        raise ValueError("the schematic has no single trim_ladder subcircuit")
    return text


def tap_nodes(copy):
    return [f"t{k}_{copy}" for k in range(TAPS)]


def deck(header, netlist, schematic):
    lines = ["* extracted and schematic trim ladder side by side",
             f".include {header}", f".include {netlist}", f".include {schematic}", ""]
    # each copy has its own source, so neither loads the other
    for copy, cell in (("e", "trim_ladder"), ("s", "trim_ladder_schematic")):
        lines += [f"VLT{copy} vlt_{copy} 0 1.4",
                  f"X{copy} vlt_{copy} 0 {' '.join(tap_nodes(copy))} {cell}"]
    vectors = " ".join(f"v({node})" for copy in ("e", "s") for node in tap_nodes(copy))
    lines += ["", ".control", "set num_threads=1", "dc temp 0 110 10",
              "set wr_singlescale", f"wrdata taps.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(text):
    """Temperature -> (extracted taps, schematic taps) from the wrdata file."""
    rows = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = [float(field) for field in line.split()]
        if len(fields) != 1 + 2 * TAPS or not all(math.isfinite(value) for value in fields):
            raise ValueError(f"bad row: {line!r}")
        rows[fields[0]] = (fields[1:1 + TAPS], fields[1 + TAPS:])
    return rows


def at(rows, celsius):
    found = [key for key in rows if abs(key - celsius) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"no single row at {celsius:g} C")
    return rows[found[0]]


def worst_mv(rows):
    """Extracted minus schematic tap of largest magnitude over the taps and TEMPERATURES, signed, in mV."""
    differences = []
    for celsius in TEMPERATURES:
        extracted, schematic = at(rows, celsius)
        differences += [1000.0 * (e - s) for e, s in zip(extracted, schematic)]
    return max(differences, key=abs)


def main():
    work = os.environ["SIGNOFF_DIR"]
    schematic = os.path.join(work, "trim_ladder_schematic.spice")
    with open(schematic, "w") as handle:
        handle.write(renamed_schematic(open(SCHEMATIC).read()))
    path = os.path.join(work, "trim_ladder_match.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], schematic))
    run_batch(path, os.path.join(work, "trim_ladder_match.log"))

    rows = read_table(open(os.path.join(work, "taps.txt")).read())
    for celsius in TEMPERATURES:
        extracted, schematic = at(rows, celsius)
        print(f"{celsius:g} C: T0 extracted {extracted[0]:.6f} V, schematic {schematic[0]:.6f} V; "
              f"T15 extracted {extracted[-1]:.6f} V, schematic {schematic[-1]:.6f} V")
    print(f"worst_mv = {worst_mv(rows):.5f}")


if __name__ == "__main__":
    main()
