#!/usr/bin/env python3
"""Average power: idle with the clock running, then one trimmed scan, sequencer gates on transistors."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import codes, corner, gatelevel, seqparams, trim, trimsearch  # noqa: E402

EN_RISE = 3.6e-6
IDLE = (5.5e-6, 9.5e-6)  # four whole clock periods, gate closed
START_RISE = 9.6e-6
START_FALL = 11.6e-6
SCANS_PER_SECOND = 125
TAIL = 5e-6  # after DONE, for the analog core to wind down


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    celsius = float(env["SIGNOFF_TEMP"])
    wake, slot = seqparams.lengths()

    code = trimsearch.corner_code(env, work)
    print(f"trim_code = {code}")
    stop = START_RISE + (wake + 5 * slot + 2) * 1e-6 + TAIL + 1e-6
    times, waves = gatelevel.simulate(env, work, trim.trim_bits(code), [EN_RISE],
                                      [START_RISE, START_FALL], stop)

    # SCAN
    counts = gatelevel.scan_counts(times, waves, vdd, START_RISE)
    found = gatelevel.code_at(times, waves, vdd, counts["done_at"] + TAIL)
    errors = gatelevel.scan_errors(counts, found, codes.expected_code(celsius), wake, slot)

    # ENERGY
    current = [analog + logic for analog, logic in zip(waves["I_ANALOG"], waves["I_LOGIC"])]
    idle_w = -vdd * codes.window_mean(times, current, *IDLE)
    scan_end = counts["done_at"] + TAIL
    scan_j = -vdd * codes.window_mean(times, current, IDLE[1], scan_end) * (scan_end - IDLE[1])
    if idle_w <= 0 or scan_j <= 0:
        errors.append(f"supply power not positive: idle {idle_w:g} W, scan {scan_j:g} J")

    print(f"scan {counts['intervals']} clock periods (wake with the first slot, then slots), "
          f"TEMP {found:05b} at {celsius:g} C", file=sys.stderr)
    print(f"avg_uw = {1e6 * (scan_j * SCANS_PER_SECOND + idle_w):.5f}")
    print(f"idle_nw = {1e9 * idle_w:.4f}")
    print(f"scan_nj = {1e9 * scan_j:.5f}")
    print(f"scan_us = {1e6 * (counts['done_at'] - START_RISE):.3f}")
    print(f"scan_errors = {len(errors)}")
    for error in errors:
        print(f"power bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
