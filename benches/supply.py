#!/usr/bin/env python3
"""Supply current of the whole circuit, sequencer gates on transistors: EN low, idle, a scan and test mode."""
import math
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import codes, corner, decks, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session, run_batch  # noqa: E402

SEQ_BUILD = os.path.join(decks.ROOT, "build", "seq")

# gate netlists of the sequencer, chosen by the first argument
VIEWS = {"synthesised": "seq.spice", "routed": "seq_routed.spice"}

# PIN TIMES
# CLK rises at 0.5 us and every microsecond after; the pins move 100 ns after a rising edge
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
EN_RISE = 12.6e-6
START_RISE = 25.6e-6
START_FALL = 27.6e-6
TEST_ENTRY = 115.6e-6
STOP = 146e-6

# WINDOWS
# whole clock cycles, clear of the pin changes; the scan window runs from START to DONE
WINDOWS = {
    "en_low": (1.5e-6, 11.5e-6),
    "idle": (15.5e-6, 25.5e-6),
    "idle_after": (105.5e-6, 115.5e-6),
    "test": (130.5e-6, 145.5e-6),
}

COLUMNS = ("i_vdd", "en", "start", "done", "clkc", "atest", "vtemp",
           "temp_0", "temp_1", "temp_2", "temp_3", "temp_4")


class SupplyError(RuntimeError):
    pass


# WAVEFORM MEASURES
def read_columns(path, names=COLUMNS):
    """Time and the named vectors from wrdata with a single scale."""
    if not os.path.isfile(path):
        raise SupplyError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SupplyError(f"{path}:{number}: not a number row") from None
        if len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise SupplyError(f"{path}:{number}: expected time and {len(names)} finite columns")
        rows.append(row)
    if len(rows) < 10:
        raise SupplyError(f"{path}: only {len(rows)} rows")
    columns = [list(column) for column in zip(*rows)]
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise SupplyError(f"{path}: time does not increase")
    return columns[0], dict(zip(names, columns[1:]))


def value_at(times, values, when):
    """Linear interpolation of a sampled waveform."""
    if not times[0] <= when <= times[-1]:
        raise SupplyError(f"{when:g} s is outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SupplyError(f"{when:g} s not found")


def mean_current(times, currents, start, stop):
    """Mean drawn current over a window: the trapezoid integral of -i(VVDD) over its length."""
    if not stop > start:
        raise SupplyError(f"window {start:g} to {stop:g} s is empty")
    inside = [(t, i) for t, i in zip(times, currents) if start < t < stop]
    if len(inside) < 2:
        raise SupplyError(f"window {start:g} to {stop:g} s holds too few points")
    points = [(start, value_at(times, currents, start))] + inside + [(stop, value_at(times, currents, stop))]
    charge = sum(0.5 * (i0 + i1) * (t1 - t0) for (t0, i0), (t1, i1) in zip(points, points[1:]))
    return -charge / (stop - start)


def rises(times, values, threshold, after=-math.inf, before=math.inf):
    """Every upward crossing of a threshold between two times."""
    found = []
    for index in range(1, len(times)):
        if not after < times[index] <= before:
            continue
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def edge_index(when, reference_edge, period=PERIOD):
    """Clock edges from a reference edge to the one that an output change follows, within half a period."""
    cycles = (when - reference_edge) / period
    index = math.floor(cycles)
    if cycles - index >= 0.5:
        raise SupplyError(f"change at {when:g} s is not within half a period of a clock edge")
    return index


def read_params(path):
    """Wake and slot lengths written from rtl/seq.sv."""
    if not os.path.isfile(path):
        raise SupplyError(f"no {path}; run make seq-params")
    match = re.search(r"^\.param seq_wake_cycles=(\d+) seq_slot_cycles=(\d+)\s*$", open(path).read(), re.M)
    if not match:
        raise SupplyError(f"{path} has no wake and slot lengths")
    return int(match[1]), int(match[2])


def check_scan(times, waves, vdd, celsius, wake, slot):
    """The scan's edges and code, or a list of what went wrong; returns the DONE time."""
    faults = []
    threshold = 0.5 * vdd
    before = codes.code_from_levels([value_at(times, waves[f"temp_{bit}"], START_RISE - 1e-7)
                                     for bit in range(5)], vdd)
    if before != 0b11111 or value_at(times, waves["done"], START_RISE - 1e-7) > threshold:
        faults.append(f"before START: TEMP {before:05b}, DONE not low")

    capture = FIRST_EDGE + math.ceil((START_RISE - FIRST_EDGE) / PERIOD) * PERIOD
    done = rises(times, waves["done"], threshold, after=START_RISE, before=TEST_ENTRY)
    if len(done) != 1:
        raise SupplyError(f"DONE rose {len(done)} times in the scan")
    cycles = edge_index(done[0], capture)
    if cycles != wake + 5 * slot:
        faults.append(f"DONE {cycles} cycles after START was registered, not {wake + 5 * slot}")

    clocks = [edge_index(when, capture)
              for when in rises(times, waves["clkc"], threshold, after=START_RISE, before=done[0])]
    expected = [wake + slot * number - 1 for number in range(1, 6)]
    if clocks != expected:
        faults.append(f"comparator clocked on cycles {clocks}, not {expected}")

    code = codes.code_from_levels([value_at(times, waves[f"temp_{bit}"], TEST_ENTRY - 1e-7)
                                   for bit in range(5)], vdd)
    if code != codes.expected_code(celsius):
        faults.append(f"TEMP {code:05b} at {celsius:g} C, expected {codes.expected_code(celsius):05b}")
    return done[0], code, faults


def check_test_mode(times, waves, vdd):
    """DONE falls on test-mode entry and ATEST follows VTEMP by the end."""
    faults = []
    if value_at(times, waves["done"], WINDOWS["test"][0]) > 0.5 * vdd:
        faults.append("DONE still high in test mode")
    error = waves["atest"][-1] - waves["vtemp"][-1]
    if abs(error) > 0.01:
        faults.append(f"ATEST {1e3 * error:+.1f} mV off VTEMP at the end of test mode")
    return faults


# DECK
def supply_deck(header, netlist, seq_netlist, trim_levels):
    lines = ["* supply current of the whole circuit", f".include {header}", f".include {netlist}",
             f".include {decks.STD_CELLS}", f".include {seq_netlist}", f".include {decks.TOP}", ""]
    lines += ["* SUPPLIES AND REFERENCE",
              "* the pin drivers and loads sit on VDDX, so that VVDD carries the IP's current alone",
              "VVDD VDD 0 {vdd}",
              "VVDDX VDDX 0 {vdd}",
              "VVREF VREF_SRC 0 {vref}",
              "RVREF VREF_SRC VREF 1k",
              "",
              "* CLOCK AND CONTROLS",
              "* ngspice steps across a repeating pulse edge and the kit flops store wrong states: the",
              "* clock is a piecewise-linear wave with 0.5 ns edges, and the solver is gear",
              "VCLK CLK_SRC 0 pwl(0 0 0.5u 0 0.5005u {vdd} 1u {vdd} 1.0005u 0 1.5u 0) r=0.5u",
              ".option method=gear",
              f"VEN EN_SRC 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:g} {{vdd}})",
              f"VSTART START_SRC 0 pwl(0 0 {START_RISE:g} 0 {START_RISE + 1e-9:g} {{vdd}} "
              f"{START_FALL:g} {{vdd}} {START_FALL + 1e-9:g} 0)",
              f"VTM0 TM_0_SRC 0 pwl(0 0 {TEST_ENTRY:g} 0 {TEST_ENTRY + 1e-9:g} {{vdd}})"]
    for pin in ("CLK", "EN", "START", "TM_0"):
        lines.append(f"R{pin} {pin}_SRC {pin}_IN 1k")
        lines.append(f"X{pin} {pin}_IN 0 0 VDDX VDDX {pin} sky130_fd_sc_hd__buf_1")
    lines += ["", "* FUSES AND TEST MODE", "XTIE 0 0 VDDX VDDX TIE_HI TIE_LO sky130_fd_sc_hd__conb_1"]
    for bit, level in enumerate(trim_levels):
        lines.append(f"RTRIM{bit} {'TIE_HI' if level else 'TIE_LO'} TRIM_{bit} 100")
    lines += ["RTM1 TIE_LO TM_1 100", ""]
    lines += ["* LOADS", "CTESTER ATEST 0 20p", "RTESTER ATEST 0 1meg"]
    for pin in [f"TEMP_{i}" for i in range(5)] + ["DONE"]:
        lines.append(f"X{pin}LOAD {pin} 0 0 VDDX VDDX {pin}_B sky130_fd_sc_hd__inv_1")
    vectors = ("i(VVDD) v(EN) v(START) v(DONE) v(xdut.clkc) v(ATEST) v(xdut.xcore.vtemp) "
               "v(TEMP_0) v(TEMP_1) v(TEMP_2) v(TEMP_3) v(TEMP_4)")
    lines += ["", "XDUT " + decks.TOP_PORTS + " tcsr_top", "",
              ".control",
              "set num_threads=1",
              "* the default trtol of 7 steps over the latch edges and flips stored states",
              "option trtol=1",
              f"save {vectors}",
              "* a bounded step: with none ngspice stepped past the gated clock's edges",
              f"tran 10n {STOP:g} 0 10n",
              "set wr_singlescale",
              f"wrdata supply.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    celsius = float(env["SIGNOFF_TEMP"])

    # SEQUENCER VIEWS
    # copied first, so that a rebuild of build/seq during the run cannot mix two lengths
    view = sys.argv[1] if len(sys.argv) > 1 else "synthesised"
    if view not in VIEWS or len(sys.argv) > 2:
        raise SupplyError(f"usage: supply.py [{' | '.join(VIEWS)}]")
    for name in (VIEWS[view], "seq_params.spice"):
        source = os.path.join(SEQ_BUILD, name)
        if not os.path.isfile(source):
            raise SupplyError(f"no {source}; run make seq seq-params seq-routed")
        shutil.copyfile(source, os.path.join(work, name))
    wake, slot = read_params(os.path.join(work, "seq_params.spice"))

    # TRIM ON THE ANALOG CORE
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    code, _ = trimsearch.tester_trim(trimsearch.Core(session, vdd))
    print(f"trim_code = {code}")

    # TRANSIENT
    deck = decks.write(os.path.join(work, "supply.sp"),
                       supply_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                   os.path.join(work, VIEWS[view]), trim.trim_bits(code)))
    run_batch(deck, os.path.join(work, "supply.log"), timeout=3600)
    times, waves = read_columns(os.path.join(work, "supply.txt"))

    # CHECKS
    done_at, found, faults = check_scan(times, waves, vdd, celsius, wake, slot)
    faults += check_test_mode(times, waves, vdd)
    print(f"scan at {celsius:g} C: TEMP {found:05b}, DONE {1e6 * (done_at - START_RISE):.2f} us after START")
    if faults:
        sys.exit("supply: " + "; ".join(faults))

    # CURRENTS
    current = waves["i_vdd"]
    print(f"en_low_na = {1e9 * mean_current(times, current, *WINDOWS['en_low']):.3f}")
    print(f"idle_na = {1e9 * mean_current(times, current, *WINDOWS['idle']):.3f}")
    print(f"idle_after_na = {1e9 * mean_current(times, current, *WINDOWS['idle_after']):.3f}")
    print(f"scan_ua = {1e6 * mean_current(times, current, START_RISE, done_at):.4f}")
    print(f"test_ua = {1e6 * mean_current(times, current, *WINDOWS['test']):.4f}")


if __name__ == "__main__":
    main()
