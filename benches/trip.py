#!/usr/bin/env python3
"""Trip bench: tester trim at 60 C, then every trip temperature with the comparator clocked."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, fit, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    deck = decks.write(os.path.join(work, "core.sp"),
                       decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work))
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(deck)
    core = trimsearch.Core(session, vdd)

    # TRIM
    code, reading = trimsearch.tester_trim(core)
    print(f"trim_code = {code}")
    print(f"trim_target_v = {reading['target']:.6f}")
    print(f"trim_at_extreme = {int(code in (trim.CODES[0], trim.CODES[-1]))}")
    print(f"trim_margin_codes = {trim.margin(code)}")

    # TRIPS AFTER TRIM
    errors = {}
    for trip_c, found in trimsearch.trip_temperatures(core, code, tolerance=0.05).items():
        errors[trip_c] = found - trip_c
        print(f"err{int(trip_c)}_c = {errors[trip_c]:.3f}")
    print(f"err_worst_c = {fit.worst(list(errors.values())):.3f}")

    # BEFORE TRIM
    untrimmed = trimsearch.trip_temperatures(core, 0, span=30.0, tolerance=0.1)
    print(f"pretrim_worst_c = {fit.worst([t - c for c, t in untrimmed.items()]):.3f}")


if __name__ == "__main__":
    main()
