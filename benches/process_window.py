#!/usr/bin/env python3
"""Process-window bench: the tester's trim on the nominal die and on each main term at one sigma."""
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, die, trimsearch, window  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402


def run_die(name, draws, header_path, netlist, work, vdd):
    """One die in a process of its own, since the shared library holds one circuit a process."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    header, values = die.write_header(open(header_path).read(), draws, folder)
    session = Session(os.path.join(folder, "ngspice.log"))
    session.load(decks.write(os.path.join(folder, "core.sp"), decks.core_deck(header, netlist, folder)))
    result = window.read_die(trimsearch.Core(session, vdd))
    result["values"] = values
    return name, result


def dies(names):
    found = {"nominal": {}}
    for name in names:
        found[f"{name}_plus"] = {name: 1.0}
        found[f"{name}_minus"] = {name: -1.0}
    return found


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    plan = dies(die.MAIN_TERMS)

    # one die a worker, one ngspice thread each
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=len(plan), mp_context=context) as pool:
        jobs = [pool.submit(run_die, name, draws, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work, vdd)
                for name, draws in plan.items()]
        results = dict(job.result() for job in jobs)

    for name in plan:
        result = results[name]
        print(f"die {name}: code {result['code']:+d}, untrimmed {result['untrimmed_c']:+.3f} C, "
              f"slope {1e3 * result['slope_v_per_c']:.4f} mV/C")
    found = window.window(results, die.MAIN_TERMS)
    for name, value in found["terms"].items():
        print(f"term_{name}_c = {value:.3f}")
    print(f"nominal_code = {found['code']}")
    print(f"mean_c = {found['mean_c']:.3f}")
    print(f"sigma_c = {found['sigma_c']:.3f}")
    print(f"step_c = {found['step_c']:.4f}")
    print(f"window_cold_sigma = {found['window_cold_sigma']:.3f}")
    print(f"window_hot_sigma = {found['window_hot_sigma']:.3f}")


if __name__ == "__main__":
    main()
