#!/usr/bin/env python3
"""Die-level process Monte Carlo: every term drawn at once, mismatch on top, trim and trips per die."""
import argparse
import json
import math
import multiprocessing
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, die, fit, trim, trimsearch, window  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIMITS = os.path.join(ROOT, "signoff", "tcsr.limits.toml")

# process draws and mismatch seeds both start here; seeds 1 to 30 are the trip bench's samples
FIRST_SEED = 1


def trip_limits(path=LIMITS):
    """The trip rows' limits from the locked file, by trip temperature."""
    rows = {row["name"]: row for row in tomllib.load(open(path, "rb"))["spec"]}
    limits = {}
    for trip_c in trimsearch.TRIP_INDEX:
        row = rows.get(f"trip{int(trip_c)}")
        if row is None or "min" not in row or "max" not in row:
            raise KeyError(f"no limits for the {trip_c:g} C trip in {path}")
        limits[trip_c] = (row["min"], row["max"])
    return limits


def run_die(seed, header_path, netlist, work, vdd):
    folder = os.path.join(work, f"die_{seed:03d}")
    os.makedirs(folder, exist_ok=True)
    header, values = die.write_header(open(header_path).read(), die.draw(seed), folder, seed=seed)
    session = Session(os.path.join(folder, "ngspice.log"))
    session.load(decks.write(os.path.join(folder, "core.sp"), decks.core_deck(header, netlist, folder)))
    core = trimsearch.Core(session, vdd)
    result = window.read_die(core)
    trips = trimsearch.trip_temperatures(core, result["code"], span=40.0, tolerance=0.1)
    result["errors_c"] = {f"{trip_c:g}": found - trip_c for trip_c, found in trips.items()}
    result["seed"] = seed
    result["draws"] = die.draw(seed)
    return result


def summary(results, limits):
    """Counts and spreads over the dies; a die fails where any trip leaves its row's limits."""
    if len(results) < 2:
        raise ValueError("a spread needs two or more dies")
    untrimmed = [r["untrimmed_c"] for r in results]
    mean = sum(untrimmed) / len(untrimmed)
    sigma = math.sqrt(sum((u - mean) ** 2 for u in untrimmed) / (len(untrimmed) - 1))
    failing = [r["seed"] for r in results
               if any(not limits[float(t)][0] <= e <= limits[float(t)][1] for t, e in r["errors_c"].items())]
    end = [r["seed"] for r in results if r["code"] in (trim.CODES[0], trim.CODES[-1])]
    worst = fit.worst([e for r in results for e in r["errors_c"].values()])
    return {"dies": len(results), "mean_c": mean, "sigma_c": sigma, "end_code_dies": end,
            "failing_dies": failing, "worst_err_c": worst}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dies", type=int, default=200)
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args()
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    limits = trip_limits()

    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=args.workers, mp_context=context, max_tasks_per_child=1) as pool:
        jobs = [pool.submit(run_die, seed, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work,
                            float(env["SIGNOFF_VDD"]))
                for seed in range(FIRST_SEED, FIRST_SEED + args.dies)]
        results = [job.result() for job in jobs]
    with open(os.path.join(work, "dies.json"), "w") as handle:
        json.dump(results, handle, indent=1)

    found = summary(results, limits)
    print(f"dies = {found['dies']}")
    print(f"mean_c = {found['mean_c']:.3f}")
    print(f"sigma_c = {found['sigma_c']:.3f}")
    print(f"end_code_dies = {len(found['end_code_dies'])}")
    print(f"failing_dies = {len(found['failing_dies'])}")
    print(f"worst_err_c = {found['worst_err_c']:.3f}")
    print("dies on an end code: " + (" ".join(map(str, found["end_code_dies"])) or "none"))
    print("dies with a trip outside its limit: " + (" ".join(map(str, found["failing_dies"])) or "none"))


if __name__ == "__main__":
    main()
