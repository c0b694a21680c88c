#!/usr/bin/env python3
"""Extracted sensor against its schematic: VTEMP side by side at 0, 60 and 110 C."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib.ngspice import run_batch  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCHEMATIC = os.path.join(ROOT, "cells", "sensor.spice")
TEMPERATURES = (0.0, 60.0, 110.0)


def renamed_schematic(text, name="sensor_schematic"):
    """The schematic under another subcircuit name, so that it can sit beside the extracted one."""
    text, opened = re.subn(r"^\.subckt sensor\b", f".subckt {name}", text, flags=re.M | re.I)
    text, closed = re.subn(r"^\.ends sensor\b", f".ends {name}", text, flags=re.M | re.I)
    if opened != 1 or closed != 1:
        raise ValueError("the schematic has no single sensor subcircuit")
    return text


def deck(header, netlist, schematic):
    lines = ["* extracted and schematic sensor side by side",
             f".include {header}", f".include {netlist}", f".include {schematic}", "",
             "VDD vdd 0 {vdd}"]
    # each copy has its own sources, so neither loads the other
    for copy, cell in (("e", "sensor"), ("s", "sensor_schematic")):
        lines += [f"VLT{copy} vlts_{copy} 0 1.4",
                  f"RLT{copy} vlts_{copy} vlt_{copy} 100",
                  f"VIN{copy} vins_{copy} 0 1.243",
                  f"RIN{copy} vins_{copy} vin_{copy} 5k",
                  f"X{copy} vdd 0 vlt_{copy} vin_{copy} vdd 0 vtemp_{copy} {cell}",
                  f"CLOAD{copy} vtemp_{copy} 0 2p"]
    lines += ["", ".control", "set num_threads=1", "dc temp 0 110 10",
              "set wr_singlescale", "wrdata vtemp.txt v(vtemp_e) v(vtemp_s)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(text):
    """Temperature -> (extracted, schematic) VTEMP from the wrdata file."""
    rows = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = [float(field) for field in line.split()]
        if len(fields) != 3 or not all(math.isfinite(value) for value in fields):
            raise ValueError(f"bad row: {line!r}")
        rows[fields[0]] = (fields[1], fields[2])
    return rows


def at(rows, celsius):
    found = [key for key in rows if abs(key - celsius) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"no single row at {celsius:g} C")
    return rows[found[0]]


def worst_mv(rows):
    """Extracted minus schematic VTEMP of largest magnitude over TEMPERATURES, signed, in mV."""
    differences = [1000.0 * (at(rows, celsius)[0] - at(rows, celsius)[1]) for celsius in TEMPERATURES]
    return max(differences, key=abs)


def main():
    work = os.environ["SIGNOFF_DIR"]
    schematic = os.path.join(work, "sensor_schematic.spice")
    with open(schematic, "w") as handle:
        handle.write(renamed_schematic(open(SCHEMATIC).read()))
    path = os.path.join(work, "sensor_match.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], schematic))
    run_batch(path, os.path.join(work, "sensor_match.log"))

    rows = read_table(open(os.path.join(work, "vtemp.txt")).read())
    for celsius in TEMPERATURES:
        extracted, schematic = at(rows, celsius)
        print(f"{celsius:g} C: extracted {extracted:.6f} V, schematic {schematic:.6f} V")
    print(f"worst_mv = {worst_mv(rows):.5f}")


if __name__ == "__main__":
    main()
