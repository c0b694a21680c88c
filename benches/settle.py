#!/usr/bin/env python3
"""Settle bench: VTEMP - VREFSEL at the comparator through one scan, against the scan's lengths."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, fit, seqparams, settle, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session, SimulationError  # noqa: E402

TEMPERATURES = (110.0, 0.0)
PERIOD = 1e-6
ENABLE_AT = 2e-6
BAND = 0.5e-3
KICK_WINDOW = 5e-9
SPLIT = 0.1  # the StrongARM has decided once its outputs part by this share of VDD
SHIFT_FLOOR = 5e-3  # smaller differences give no useful share
FINAL_BEFORE = 20e-9  # the final value is read this long before the clock rises
MAX_STEP = "100n"

# every tap is given long enough to settle in the first half of its slot, so that the second
# half shows the value it is settling to
LONG_WAKE = 48
LONG_SLOT = 24

NODES = ("v(xcore.vtemp)", "v(xcore.vrefsel)", "v(xcore.xcmp.outp)", "v(xcore.xcmp.outn)")


def scan_deck(header, netlist, work, name, slots):
    """The analog core with AEN, the trip selects and the comparator clock moved as in a scan."""
    end = slots[-1].clock_fall
    drives = {"p_aen": settle.select_window(ENABLE_AT, end)}
    for item, following in zip(slots, slots[1:] + [None]):
        drives[f"p_r{item.trip}"] = settle.select_window(
            item.select_at, following.select_at if following else end)
    text = decks.core_deck(header, netlist, work, drives=drives)
    text, count = re.subn(r"^VCLK CLK_SRC 0 .*$", f"VCLK CLK_SRC 0 {settle.clock_wave(slots)}",
                          text, flags=re.M)
    if count != 1:
        raise SimulationError("the core deck has no single comparator clock source")
    return decks.write(os.path.join(work, f"{name}.sp"), text)


def run(session, deck, vdd, code, stop):
    session.load(deck)
    core = trimsearch.Core(session, vdd)
    core.set(**{f"p_t{bit}": level for bit, level in enumerate(trim.select_bits(code))})
    session.command("save " + " ".join(NODES))
    session.command(f"tran 1n {stop:g} 0 {MAX_STEP}")
    waves = {"time": session.vector("time")}
    for node in NODES:
        waves[node] = session.vector(node)
    session.command("destroy all")
    waves["difference"] = [a - b for a, b in zip(waves["v(xcore.vtemp)"], waves["v(xcore.vrefsel)"])]
    return waves


def finals(waves, slots):
    """Settled VTEMP - VREFSEL and VREFSEL of each slot of the long scan, and the settling times."""
    time = waves["time"]
    results = []
    for item in slots:
        read_at = item.clock_rise - FINAL_BEFORE
        final = settle.value_at(time, waves["difference"], read_at)
        settled = settle.settle_time(time, waves["difference"], final, BAND, item.select_at, read_at)
        if settled > 0.5 * (read_at - item.select_at):
            raise SimulationError(f"trip {item.trip} needs {1e6 * settled:.2f} us, over half its "
                                  "long slot, so its final value is not known")
        results.append({"final": final, "settle": settled,
                        "reference": settle.value_at(time, waves["v(xcore.vrefsel)"], read_at)})
    return results


def decisions(waves, slots, settled, vdd):
    """Kickback and errors against the settled values at each decision of a scan."""
    time = waves["time"]
    rows = []
    for item, target in zip(slots, settled):
        decided = settle.first_split(time, waves["v(xcore.xcmp.outp)"], waves["v(xcore.xcmp.outn)"],
                                     SPLIT * vdd, item.clock_rise)
        before = settle.value_at(time, waves["difference"], item.clock_rise)
        moved = settle.value_at(time, waves["difference"], decided) - before
        rows.append({
            "shift": -moved / before if abs(before) >= SHIFT_FLOOR else 0.0,
            "kick_vtemp": settle.kick(time, waves["v(xcore.vtemp)"], item.clock_rise, KICK_WINDOW),
            "kick_vrefsel": settle.kick(time, waves["v(xcore.vrefsel)"], item.clock_rise, KICK_WINDOW),
            "before_error": before - target["final"],
            "decision_error": before + moved - target["final"],
            "decided_ns": 1e9 * (decided - item.clock_rise),
            "reference_at_fall": (settle.value_at(time, waves["v(xcore.vrefsel)"], item.clock_fall)
                                  - target["reference"]),
        })
    return rows


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    wake, slot = seqparams.lengths(*sys.argv[1:2])
    print(f"wake_cycles = {wake}")
    print(f"slot_cycles = {slot}")

    # TRIM
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    code, _ = trimsearch.tester_trim(trimsearch.Core(session, vdd))
    print(f"trim_code = {code}")

    header_text = open(env["SIGNOFF_HEADER"]).read()
    long_slots = settle.scan_slots(LONG_WAKE, LONG_SLOT, PERIOD, ENABLE_AT)
    scan_slots = settle.scan_slots(wake, slot, PERIOD, ENABLE_AT)
    settle_times, all_margins, rows = {}, [], []
    for celsius in TEMPERATURES:
        header = decks.write(os.path.join(work, f"header_{celsius:g}c.spice"),
                             decks.header_at(header_text, celsius))

        # LONG SLOTS
        deck = scan_deck(header, env["SIGNOFF_NETLIST"], work, f"long_{celsius:g}c", long_slots)
        waves = run(session, deck, vdd, code, long_slots[-1].clock_fall + 0.05e-6)
        settled = finals(waves, long_slots)
        times = [item["settle"] for item in settled]
        all_margins += settle.margins(times, wake, slot, PERIOD)
        for item, result in zip(long_slots, settled):
            settle_times[(item.trip, celsius)] = result["settle"]

        # SCAN AT THE SEQUENCER'S LENGTHS
        deck = scan_deck(header, env["SIGNOFF_NETLIST"], work, f"scan_{celsius:g}c", scan_slots)
        waves = run(session, deck, vdd, code, scan_slots[-1].clock_fall + 0.05e-6)
        # a slot still outside the band at its clock counts a whole cycle short
        all_margins += [settle.time_left(waves["time"], waves["difference"], target["final"], BAND,
                                         item.select_at, item.clock_rise, PERIOD)
                        for item, target in zip(scan_slots, settled)]
        for item, result, row in zip(scan_slots, settled, decisions(waves, scan_slots, settled, vdd)):
            rows.append(row)
            print(f"trip {settle.TRIP_C[item.trip]} C tap at {celsius:g} C: settles in "
                  f"{1e6 * result['settle']:.3f} us, VTEMP kick {1e3 * row['kick_vtemp']:+.1f} mV, "
                  f"VREFSEL kick {1e3 * row['kick_vrefsel']:+.1f} mV, "
                  f"VREFSEL {1e3 * row['reference_at_fall']:+.2f} mV off at the clock fall, "
                  f"difference {1e3 * row['before_error']:+.3f} mV off before the clock and "
                  f"{1e3 * row['decision_error']:+.3f} mV at the decision "
                  f"({100 * row['shift']:+.1f}% of itself toward zero, "
                  f"{row['decided_ns']:.2f} ns after the clock)")

    # FIGURES
    for (trip, celsius), value in sorted(settle_times.items()):
        print(f"settle_trip{settle.TRIP_C[trip]}_{celsius:g}c_us = {1e6 * value:.3f}")
    print(f"wake_settle_us = {1e6 * max(settle_times[(4, c)] for c in TEMPERATURES):.3f}")
    print(f"slot_settle_us = {1e6 * max(v for (t, _), v in settle_times.items() if t != 4):.3f}")
    print(f"margin_us = {1e6 * min(all_margins):.3f}")
    print(f"kick_vtemp_mv = {1e3 * fit.worst([r['kick_vtemp'] for r in rows]):.2f}")
    print(f"kick_vrefsel_mv = {1e3 * fit.worst([r['kick_vrefsel'] for r in rows]):.2f}")
    print(f"vrefsel_at_fall_mv = {1e3 * fit.worst([r['reference_at_fall'] for r in rows]):.3f}")
    print(f"clock_error_mv = {1e3 * fit.worst([r['before_error'] for r in rows]):.3f}")
    print(f"decision_shift_pct = {100 * fit.worst([r['shift'] for r in rows]):.2f}")


if __name__ == "__main__":
    main()
