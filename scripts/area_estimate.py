#!/usr/bin/env python3
"""Area estimate of an undrawn cell from its schematic, scaled by the drawn sensor."""
import argparse
import os
import re
import sys

# DEVICE FOOTPRINTS
# Drawn size with the spacing to a neighbour of the same kind (um): a gate with its contacted
# diffusion on both sides, a resistor body with its heads, a MIM plate with its enclosure.
MOS_EXTRA_W, MOS_EXTRA_L = 0.8, 1.2
RES_EXTRA_W, RES_EXTRA_L = 1.4, 4.0
CAP_EXTRA = 1.4

PARAM = re.compile(r"(\w+)=([-+0-9.eE]+)")


class AreaError(ValueError):
    pass


def device_area(model, params):
    try:
        w, length = float(params["w"]), float(params["l"])
    except KeyError as missing:
        raise AreaError(f"{model} has no {missing}") from None
    if w <= 0 or length <= 0:
        raise AreaError(f"{model} has a size of zero")
    if "fet" in model:
        return (w + MOS_EXTRA_W) * (length + MOS_EXTRA_L)
    if "res_" in model:
        return (w + RES_EXTRA_W) * (length + RES_EXTRA_L)
    if "cap_mim" in model:
        return (w + CAP_EXTRA) * (length + CAP_EXTRA)
    raise AreaError(f"no footprint for {model}")


def subcircuits(text):
    cells, name = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            cells[name].append(words)
    return cells


def cell_area(cells, name, depth=0):
    """Summed device footprints of a cell, through its subcircuits in the same file."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    if depth > 10:
        raise AreaError("subcircuits nest too deep")
    total = 0.0
    for words in cells[name]:
        params = dict(PARAM.findall(" ".join(words)))
        model = next((w for w in words[1:] if "=" not in w and w.startswith("sky130_fd_pr__")), None)
        if model:
            total += device_area(model, params)
            continue
        child = [w for w in words[1:] if "=" not in w][-1]
        total += cell_area(cells, child, depth + 1)
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drawn", nargs=2, metavar=("CELL", "AREA_UM2"), required=True,
                        help="a drawn cell and its area from signoff, which sets the layout factor")
    parser.add_argument("cells", nargs="+", help="undrawn cells under cells/")
    args = parser.parse_args()
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")

    def estimate(cell):
        return cell_area(subcircuits(open(os.path.join(root, f"{cell}.spice")).read()), cell)

    drawn, drawn_area = args.drawn[0], float(args.drawn[1])
    factor = drawn_area / estimate(drawn)
    print(f"layout factor {factor:.2f} from {drawn} ({drawn_area:.0f} um2 drawn)")
    total = 0.0
    for cell in args.cells:
        area = factor * estimate(cell)
        total += area
        print(f"{cell} {area:.0f}")
    print(f"total {total:.0f}")


if __name__ == "__main__":
    sys.exit(main())
