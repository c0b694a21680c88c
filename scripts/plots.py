#!/usr/bin/env python3
"""Datasheet plots from the model bench's sweeps and the model's trip transfer."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tcsrlib import transfer  # noqa: E402

CORNERS = (("typical", "tt, 1.8 V"), ("slow", "ss, 1.62 V"), ("fast", "ff, 1.98 V"))
COLORS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LIMITS = {10.0: 4, 35.0: 3, 85.0: 3, 95.0: 3, 105.0: 4}


def read_rows(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing; run make transfer")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def vtemp_plot(fits, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, label in CORNERS:
        rows = [row for row in read_rows(os.path.join(fits, "spec", "model", corner, "sweep.csv"))
                if int(row["code"]) == 0]
        temps = [float(row["temp_c"]) for row in rows]
        axes.plot(temps, [float(row["model_v"]) for row in rows], color=COLORS[corner],
                  label=f"{corner} ({label}), model")
        axes.plot(temps, [float(row["transistor_v"]) for row in rows], "o", markersize=3,
                  color=COLORS[corner], label=f"{corner}, extracted sensor")
    axes.set_xlabel("junction temperature (C)")
    axes.set_ylabel("VTEMP at code 0000 (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def trip_plot(out, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    trips = transfer.TRIPS_C
    for shift, (corner, label) in zip((-1.2, 0.0, 1.2), CORNERS):
        with open(os.path.join(out, f"{corner}.log")) as handle:
            scans, code = transfer.read_scans(handle.read())
        found, _ = transfer.trip_points(scans)
        axes.plot([t + shift for t in trips], [found[t] - t for t in trips], "o",
                  color=COLORS[corner], label=f"{corner} ({label}), code {code & 15:04b}")
    for trip, limit in LIMITS.items():
        axes.plot([trip - 3, trip + 3], [limit, limit], color="gray", linewidth=1)
        axes.plot([trip - 3, trip + 3], [-limit, -limit], color="gray", linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xticks(trips)
    axes.set_xlabel("trip (C)")
    axes.set_ylabel("error after trim at 60 C (C)")
    axes.set_ylim(-5, 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fits", help="run folder of the model bench at the three corners")
    parser.add_argument("transfer", help="folder of scripts/model_transfer.py")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    vtemp_plot(args.fits, os.path.join(args.out, "vtemp.png"))
    trip_plot(args.transfer, os.path.join(args.out, "trip_errors.png"))


if __name__ == "__main__":
    main()
