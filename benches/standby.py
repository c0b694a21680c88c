#!/usr/bin/env python3
"""Standby: one trimmed scan, then EN low with the clock running; sequencer gates on transistors."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import codes, corner, gatelevel, seqparams, trim, trimsearch  # noqa: E402

EN_RISE = 1.6e-6
START_RISE = 3.6e-6
START_FALL = 5.6e-6
SETTLE = 5e-6  # after EN falls, before the window
WINDOW = 5e-6  # five whole clock periods


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    celsius = float(env["SIGNOFF_TEMP"])
    wake, slot = seqparams.lengths()

    code = trimsearch.corner_code(env, work)
    print(f"trim_code = {code}")
    en_fall = START_RISE + (wake + 5 * slot + 4) * 1e-6
    stop = en_fall + SETTLE + WINDOW
    times, waves = gatelevel.simulate(env, work, trim.trim_bits(code), [EN_RISE, en_fall],
                                      [START_RISE, START_FALL], stop)

    # SCAN, THEN RESET
    counts = gatelevel.scan_counts(times, waves, vdd, START_RISE)
    found = gatelevel.code_at(times, waves, vdd, en_fall - 0.5e-6)
    errors = gatelevel.scan_errors(counts, found, codes.expected_code(celsius), wake, slot)
    reset = gatelevel.code_at(times, waves, vdd, stop)
    if reset != 0b11111 or waves["DONE"][-1] > 0.3 * vdd:
        errors.append(f"EN low left TEMP {reset:05b} and DONE at {waves['DONE'][-1]:.2f} V")

    # CURRENT WITH EN LOW
    start = en_fall + SETTLE
    analog_na = codes.supply_na(times, waves["I_ANALOG"], start, stop)
    logic_na = codes.supply_na(times, waves["I_LOGIC"], start, stop)

    print(f"scan {counts['intervals']} clock periods (wake with the first slot, then slots), "
          f"TEMP {found:05b} at {celsius:g} C", file=sys.stderr)
    print(f"analog_na = {analog_na:.4f}")
    print(f"ip_na = {analog_na + logic_na:.4f}")
    print(f"scan_errors = {len(errors)}")
    for error in errors:
        print(f"standby bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
