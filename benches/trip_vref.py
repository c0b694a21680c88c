#!/usr/bin/env python3
"""Reference bench: trim once at 60 C with the corner's VREF, keep the code, then find every trip
with VREF moved by -10 and +10 mV."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402

STEP = 0.01


def shifts(low, high):
    """Shift of each trip for one step of VREF, from trips found one step below and one above."""
    if set(low) != set(high) or not low:
        raise ValueError(f"trips {sorted(low)} and {sorted(high)} differ")
    return {trip_c: (high[trip_c] - low[trip_c]) / 2 for trip_c in low}


def trim_steps(readings):
    """Smallest and largest rise of the ATEST reading from one trim code to the next."""
    codes = sorted(readings)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"trim readings of codes {codes} are not a run of adjacent codes")
    steps = [readings[code + 1] - readings[code] for code in codes[:-1]]
    if min(steps) <= 0:
        raise ValueError("the reading does not rise at every code, so the search cannot work")
    return min(steps), max(steps)


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    if not os.environ.get("SIGNOFF_VREF"):
        raise corner.CornerError("the corner sets no vref")
    vref = float(os.environ["SIGNOFF_VREF"])
    deck = decks.write(os.path.join(work, "core.sp"),
                       decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work))
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(deck)
    core = trimsearch.Core(session, float(env["SIGNOFF_VDD"]))

    # TRIM AT THE CORNER'S VREF
    code, reading = trimsearch.tester_trim(core)
    print(f"trim_code = {code}")
    smallest, largest = trim_steps(reading["readings"])
    print(f"trim_step_min_mv = {1e3 * smallest:.3f}")
    print(f"trim_step_max_mv = {1e3 * largest:.3f}")

    # TRIPS WITH VREF MOVED AFTER TRIM
    found = {}
    for volts in (vref - STEP, vref, vref + STEP):
        session.command(f"alter vvref dc={volts:g}")
        found[volts] = trimsearch.trip_temperatures(core, code)
        for trip_c, celsius in found[volts].items():
            print(f"err{int(trip_c)}_at_{int(round(volts * 1000))}mv_c = {celsius - trip_c:.3f}")
    for trip_c, shift in shifts(found[vref - STEP], found[vref + STEP]).items():
        print(f"shift{int(trip_c)}_c_per_10mv = {shift:.3f}")


if __name__ == "__main__":
    main()
