#!/usr/bin/env python3
"""Whole-circuit bench: tester trim on the analog core, then one scan in each code band."""
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import codes, corner, decks, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session, run_batch  # noqa: E402

WORKERS = 3


def read_columns(path):
    rows = []
    for line in open(path):
        fields = line.split()
        if fields:
            rows.append([float(field) for field in fields])
    if len(rows) < 10 or any(len(row) != 8 for row in rows):
        raise RuntimeError(f"{path}: expected time and seven columns")
    return [list(column) for column in zip(*rows)]


def scan(work, header_text, netlist, trim_levels, celsius, vdd):
    folder = os.path.join(work, f"scan_{celsius:g}c")
    os.makedirs(folder, exist_ok=True)
    header = decks.write(os.path.join(folder, "header.spice"), decks.header_at(header_text, celsius))
    deck = decks.write(os.path.join(folder, "scan.sp"), decks.scan_deck(header, netlist, trim_levels))
    decks.copy_cosim(folder)
    run_batch(deck, os.path.join(folder, "scan.log"))
    time, enable, done, *bits = read_columns(os.path.join(folder, "scan.txt"))
    done_at = codes.first_rise(time, done, 0.5 * vdd, after=decks.EN_RISE)
    code = codes.code_from_levels([bit[-1] for bit in bits], vdd)
    return code, done_at


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    # TRIM ON THE ANALOG CORE
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    code, _ = trimsearch.tester_trim(trimsearch.Core(session, vdd))
    print(f"trim_code = {code}")

    # ONE SCAN A BAND
    header_text = open(env["SIGNOFF_HEADER"]).read()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {celsius: pool.submit(scan, work, header_text, env["SIGNOFF_NETLIST"],
                                     trim.trim_bits(code), celsius, vdd)
                for celsius in codes.BAND_TEMPERATURES}
        results = {celsius: job.result() for celsius, job in jobs.items()}

    wrong, longest = 0, 0.0
    for celsius, (found, done_at) in results.items():
        expected = codes.expected_code(celsius)
        print(f"code_{celsius:g}c = {found}")
        if done_at is None:
            # DONE never rose: count it wrong and take the whole run as its time
            print(f"scan at {celsius:g} C: DONE never rose", file=sys.stderr)
            wrong += 1
            longest = max(longest, decks.SCAN_STOP - decks.EN_RISE)
            continue
        wrong += int(found != expected)
        longest = max(longest, done_at - decks.EN_RISE)
        print(f"scan at {celsius:g} C: TEMP {found:05b} (expected {expected:05b}), "
              f"DONE {1e6 * (done_at - decks.EN_RISE):.1f} us after EN")
    print(f"wrong_codes = {wrong}")
    print(f"done_us = {longest * 1e6:.3f}")


if __name__ == "__main__":
    main()
