#!/usr/bin/env python3
"""Trip errors after trim where transistors and resistors, or nfet and pfet, go separate ways."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, fit, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402

CASES = {"ss_low": ("ss", "low", 1.62), "ff_high": ("ff", "high", 1.98),
         "sf": ("sf", "typical", 1.62), "fs": ("fs", "typical", 1.62)}
OUTER_TRIPS = (10.0, 105.0)  # the specification holds these to 4 C, the others to 3 C

# the crossings read up to about 20 C off before trim, so the search brackets are wider than trip's
SPAN_C = 35.0
TOLERANCE_C = 0.05


def split_errors(errors):
    """Worst error of the outer trips and of the inner ones."""
    outer = [error for trip_c, error in errors.items() if trip_c in OUTER_TRIPS]
    inner = [error for trip_c, error in errors.items() if trip_c not in OUTER_TRIPS]
    if not outer or not inner:
        raise ValueError(f"trips missing: {sorted(errors)}")
    return fit.worst(outer), fit.worst(inner)


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    base = open(env["SIGNOFF_HEADER"]).read()
    session = Session(os.path.join(work, "ngspice.log"))
    for name, (process, res, vdd) in CASES.items():
        header = decks.write(os.path.join(work, f"header_{name}.spice"),
                             corner.header_for(base, process, res, trimsearch.TRIM_TEMPERATURE, vdd))
        session.load(decks.write(os.path.join(work, f"core_{name}.sp"),
                                 decks.core_deck(header, env["SIGNOFF_NETLIST"], work)))
        core = trimsearch.Core(session, vdd)

        # TRIM
        code, reading = trimsearch.tester_trim(core)
        print(f"{name}_code = {code}")
        print(f"{name}_extreme = {int(code in (trim.CODES[0], trim.CODES[-1]))}")

        # RESIDUAL AT 60 C
        # read through the buffer before the trip search turns it off
        core.select_code(0)
        core.temperature(50.0)
        cold = core.read_atest()
        core.temperature(70.0)
        slope = (core.read_atest() - cold) / 20.0
        if slope >= 0:
            raise RuntimeError(f"{name}: sensor slope {slope} is not negative")
        goal = reading["target"]
        print(f"{name}_pretrim_c = {(reading['readings'][0] - goal) / slope:.2f}")
        print(f"{name}_residual_c = {(reading['readings'][code] - goal) / slope:.2f}")

        # TRIPS AFTER TRIM
        found = trimsearch.trip_temperatures(core, code, span=SPAN_C, tolerance=TOLERANCE_C)
        errors = {trip_c: value - trip_c for trip_c, value in found.items()}
        for trip_c, error in errors.items():
            print(f"{name}_err{int(trip_c)}_c = {error:.2f}")
        outer, inner = split_errors(errors)
        print(f"{name}_outer_c = {outer:.2f}")
        print(f"{name}_inner_c = {inner:.2f}")


if __name__ == "__main__":
    main()
