#!/usr/bin/env python3
"""Slope bench: sensor output from 0 to 110 C at every trim code, here and at typical."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, fit, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402

SWEEP = "dc temp 0 110 5"


def code_slopes(session, vdd, codes=trim.CODES):
    core = trimsearch.Core(session, vdd)
    core.set(p_aen=1, p_ben=0)
    core.select_monitor(-1)
    core.select_reference(0)
    slopes, curves = {}, {}
    for code in codes:
        core.select_code(code)
        session.command(SWEEP)
        temps = session.vector("temp-sweep")
        volts = session.vector("v(xcore.vtemp)")
        if len(temps) != 23 or temps[0] != 0 or abs(temps[-1] - 110) > 1e-9:
            raise RuntimeError(f"temperature sweep came back with {len(temps)} points")
        slopes[code] = 1e3 * fit.slope(temps, volts)
        curves[code] = (temps, volts)
        session.command("destroy all")
    return slopes, curves


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    header = env["SIGNOFF_HEADER"]
    typical = decks.write(os.path.join(work, "typical_header.spice"),
                          corner.typical_header(open(header).read()))
    session = Session(os.path.join(work, "ngspice.log"))

    # THIS CORNER
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(header, env["SIGNOFF_NETLIST"], work)))
    slopes, curves = code_slopes(session, float(env["SIGNOFF_VDD"]))

    # TYPICAL, SAME RUN: code 0000 only, the one the rows compare
    session.load(decks.write(os.path.join(work, "core_typical.sp"),
                             decks.core_deck(typical, env["SIGNOFF_NETLIST"], work)))
    typical_slopes, _ = code_slopes(session, 1.8, codes=[0])

    temps, volts = curves[0]
    line = [volts[0] + slopes[0] * 1e-3 * (t - temps[0]) for t in temps]
    print(f"slope_mv_per_c = {slopes[0]:.4f}")
    print(f"typical_slope_mv_per_c = {typical_slopes[0]:.4f}")
    print(f"vs_typical_pct = {100.0 * (slopes[0] / typical_slopes[0] - 1.0):.3f}")
    print(f"trim_change_pct = {fit.spread_pct(list(slopes.values()), slopes[0]):.3f}")
    print(f"vtemp_0c_v = {volts[0]:.5f}")
    print(f"vtemp_110c_v = {volts[-1]:.5f}")
    deviation = [v - l for v, l in zip(volts, line)]
    print(f"bow_mv = {1e3 * (max(deviation) - min(deviation)):.3f}")


if __name__ == "__main__":
    main()
