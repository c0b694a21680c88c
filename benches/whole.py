#!/usr/bin/env python3
"""Whole-circuit bench: tester trim on the analog core, then one scan in each code band."""
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import codes, corner, decks, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import SimulationError, run_batch  # noqa: E402

WORKERS = 3

# the scan whose START rises with EN, at a code with both ones and zeros
START_WITH_EN = 60.0

# pin levels of a reset chip (True is high), held from time 0 until START
RESET_LEVELS = {**{f"v(TEMP_{bit})": True for bit in range(5)},
                "v(DONE)": False, "v(xdut.aen)": False, "v(xdut.aenb)": True}


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames, by name, time first."""
    lines = [line.split() for line in open(path) if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["time"] + [name.lower() for name in names]:
        raise RuntimeError(f"{path}: header is not time and {' '.join(names)}")
    try:
        rows = [[float(field) for field in fields] for fields in lines[1:]]
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if len(rows) < 10 or any(len(row) != len(names) + 1 for row in rows):
        raise RuntimeError(f"{path}: expected time and {len(names)} columns in every row")
    columns = [list(column) for column in zip(*rows)]
    return dict(zip(["time"] + list(names), columns))


def scan(work, header_text, netlist, trim_levels, celsius, vdd, start_rise):
    folder = os.path.join(work, f"scan_{celsius:g}c")
    os.makedirs(folder, exist_ok=True)
    header = decks.write(os.path.join(folder, "header.spice"), decks.header_at(header_text, celsius))
    deck = decks.write(os.path.join(folder, "scan.sp"),
                       decks.scan_deck(header, netlist, trim_levels, start_rise=start_rise))
    decks.copy_cosim(folder)
    run_batch(deck, os.path.join(folder, "scan.log"))
    columns = read_columns(os.path.join(folder, "scan.txt"), decks.SCAN_COLUMNS)
    time = columns["time"]

    # EDGES AT THE PINS
    en_at = codes.first_rise(time, columns["v(EN)"], 0.5 * vdd)
    start_at = codes.first_rise(time, columns["v(START)"], 0.5 * vdd)
    if en_at is None or start_at is None:
        raise SimulationError(f"scan at {celsius:g} C: EN or START never rose at its pin")
    done_at = codes.first_rise(time, columns["v(DONE)"], 0.5 * vdd, after=start_at)

    # STATE AND CURRENT BEFORE START
    reset_wrong = codes.wrong_levels(time, {name: columns[name] for name in RESET_LEVELS},
                                     RESET_LEVELS, vdd, 0.0, start_rise)
    idle_na = codes.supply_na(time, columns["i(VVDD)"], decks.IDLE_FROM, decks.IDLE_TO)

    code = codes.code_from_levels([columns[f"v(TEMP_{bit})"][-1] for bit in range(5)], vdd)
    return {"code": code, "en_at": en_at, "done_at": done_at, "reset_wrong": reset_wrong,
            "idle_na": idle_na}


def summary(results):
    """Figures over the scans; results maps each temperature to what scan returned."""
    if not results:
        raise ValueError("no scan")
    wrong, longest, reset_errors = 0, 0.0, 0
    for celsius, result in results.items():
        reset_errors += len(result["reset_wrong"])
        if result["done_at"] is None:
            # DONE never rose: count it wrong and take the whole run as its time
            wrong += 1
            longest = max(longest, decks.SCAN_STOP - result["en_at"])
        else:
            wrong += int(result["code"] != codes.expected_code(celsius))
            longest = max(longest, result["done_at"] - result["en_at"])
    return {"wrong_codes": wrong, "done_us": 1e6 * longest, "reset_errors": reset_errors,
            "en_low_na": max(result["idle_na"] for result in results.values())}


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    # TRIM ON THE ANALOG CORE
    code = trimsearch.corner_code(env, work)
    print(f"trim_code = {code}")

    # ONE SCAN A BAND
    header_text = open(env["SIGNOFF_HEADER"]).read()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {celsius: pool.submit(scan, work, header_text, env["SIGNOFF_NETLIST"],
                                     trim.trim_bits(code), celsius, vdd,
                                     decks.EN_RISE if celsius == START_WITH_EN else decks.START_RISE)
                for celsius in codes.BAND_TEMPERATURES}
        results = {celsius: job.result() for celsius, job in jobs.items()}

    for celsius, result in results.items():
        start = "with EN" if celsius == START_WITH_EN else "2 us after EN"
        print(f"code_{celsius:g}c = {result['code']}")
        print(f"scan at {celsius:g} C, START {start}: {result['idle_na']:.2f} nA with EN low, "
              f"pins off their reset level: {' '.join(result['reset_wrong']) or 'none'}")
        if result["done_at"] is None:
            print(f"scan at {celsius:g} C: DONE never rose", file=sys.stderr)
        else:
            print(f"scan at {celsius:g} C: TEMP {result['code']:05b} "
                  f"(expected {codes.expected_code(celsius):05b}), "
                  f"DONE {1e6 * (result['done_at'] - result['en_at']):.1f} us after EN")

    figures = summary(results)
    print(f"wrong_codes = {figures['wrong_codes']}")
    print(f"done_us = {figures['done_us']:.3f}")
    print(f"reset_errors = {figures['reset_errors']}")
    print(f"en_low_na = {figures['en_low_na']:.3f}")


if __name__ == "__main__":
    main()
