"""Whole circuit with the sequencer's gate netlist on transistors, and the counts of its scan."""
import os

from . import codes, decks

SEQ_GATES = os.path.join(decks.ROOT, "build", "seq", "seq_routed.spice")

# A transient of the kit flops miscounts when ngspice steps too far around a clock edge: with a
# 200 ns print step the synthesised netlist missed the first gated edge at 100 C, and with a 1 ns
# print step but a 50 ns maximum step the routed one counted a wake of 10 periods (review R24).
# With clkbuf_2 clock buffers and no port buffers, a 10 ns maximum step missed one toggle of the
# wake counter at ff, 1.98 V, 25 C, and a 5 ns one two toggles at ff, 110 C: a flop's output
# jumped at the clock edge's first time point, before CLK had moved. Extra corners in the clock
# wave 1, 2 and 4 ns after each rising edge fixed the first but not a miscount at ss, 25 C. The
# decks now also take trtol 1, as the scan deck of `whole` does. Scratch runs at a 10 ns maximum
# step: ff, 25 C counted right at trtol 1 (and at a 1 ns step), ss, 25 C at trtol 1 and at reltol
# 1e-4, both with the extra corners; ff, 110 C counted right at 10 ns with or without them. The
# `levels` bench saw the comparator's decisions integrated wrongly at the default tolerances too.
PRINT_STEP = 10e-9
MAX_STEP = 10e-9
TRTOL = 1

CORE_PINS = ("AEN AENB BEN BENB TSEL_0 TSEL_1 TSEL_2 TSEL_3 TSELB_0 TSELB_1 TSELB_2 TSELB_3 "
             "RSEL_0 RSEL_1 RSEL_2 RSEL_3 RSEL_4 RSELB_0 RSELB_1 RSELB_2 RSELB_3 RSELB_4 "
             "MSEL_0 MSEL_1 MSEL_2 MSELB_0 MSELB_1 MSELB_2 CLKC")
SEQ_PINS = ("CLK EN START TM_0 TM_1 TRIM_0 TRIM_1 TRIM_2 TRIM_3 CMP "
            "TEMP_0 TEMP_1 TEMP_2 TEMP_3 TEMP_4 DONE " + CORE_PINS)

# columns of the waveform file, after time
COLUMNS = (["CLK", "EN", "AEN", "CLKC", "DONE"] + [f"RSEL_{i}" for i in range(5)]
           + [f"TEMP_{i}" for i in range(5)] + ["I_ANALOG", "I_LOGIC"])
PROBES = (["v(CLK)", "v(EN)", "v(AEN)", "v(CLKC)", "v(DONE)"] + [f"v(RSEL_{i})" for i in range(5)]
          + [f"v(TEMP_{i})" for i in range(5)] + ["i(VVDDA)", "i(VVDDD)"])


class ScanError(ValueError):
    pass


def pwl_step(at, rise=True, edge=1e-9):
    low, high = "0", "{vdd}"
    before, after = (low, high) if rise else (high, low)
    return f"{at:g} {before} {at + edge:g} {after}"


def deck(header, netlist, trim_levels, en_edges, start_edges, stop, seq_netlist=SEQ_GATES,
         wave_file="gate.txt"):
    """The IP with split analog and logic supplies; EN and START move at the listed times.

    en_edges and start_edges list the times of alternate rises and falls, starting low."""
    if not os.path.exists(seq_netlist):
        raise FileNotFoundError(f"{seq_netlist} is missing; run make seq")

    def pins_wave(edges):
        points = ["0 0"]
        for index, at in enumerate(edges):
            points.append(pwl_step(at, rise=index % 2 == 0))
        return "pwl(" + " ".join(points) + ")"

    lines = ["* whole circuit, sequencer gates on transistors", f".include {header}",
             f".include {netlist}", f".include {decks.STD_CELLS}", f".include {seq_netlist}",
             f".include {decks.TOP}", ""]
    lines += ["* SUPPLIES AND REFERENCE",
              "* the analog core and the sequencer get their own sources so the shares can be read,",
              "* and the bench's drivers, ties and loads a third one that no figure counts",
              "VVDDA VDDA 0 {vdd}", "VVDDD VDDD 0 {vdd}", "VVDDB VDDB 0 {vdd}",
              "VVREF VREF_SRC 0 {vref}", "RVREF VREF_SRC VREF 1k", ""]
    lines += ["* CLOCK AND CONTROLS",
              "* 0.5 ns clock edges as a piecewise-linear wave; EN and START move 100 ns after a",
              "* rising clock edge, every pin through 1 kohm and a kit buffer",
              "VCLK CLK_SRC 0 pwl(0 0 0.5u 0 0.5005u {vdd} 0.501u {vdd} 0.502u {vdd} 0.504u {vdd} 1u {vdd}"
              " 1.0005u 0 1.5u 0) r=0.5u",
              f"VEN EN_SRC 0 {pins_wave(en_edges)}",
              f"VSTART START_SRC 0 {pins_wave(start_edges)}"]
    for pin in ("CLK", "EN", "START"):
        lines.append(f"R{pin} {pin}_SRC {pin}_IN 1k")
        lines.append(f"X{pin} {pin}_IN 0 0 VDDB VDDB {pin} sky130_fd_sc_hd__buf_1")
    lines += ["", "* FUSES AND TEST MODE", "XTIE 0 0 VDDB VDDB TIE_HI TIE_LO sky130_fd_sc_hd__conb_1"]
    for bit, level in enumerate(trim_levels):
        lines.append(f"RTRIM{bit} {'TIE_HI' if level else 'TIE_LO'} TRIM_{bit} 100")
    lines += ["RTM0 TIE_LO TM_0 100", "RTM1 TIE_LO TM_1 100", ""]
    lines += ["* LOADS", "CTESTER ATEST 0 20p", "RTESTER ATEST 0 1meg"]
    for pin in [f"TEMP_{i}" for i in range(5)] + ["DONE"]:
        lines.append(f"X{pin}LOAD {pin} 0 0 VDDB VDDB {pin}_B sky130_fd_sc_hd__inv_1")
    lines += ["", "* SEQUENCER AND ANALOG CORE",
              f"XSEQ VDDD 0 {SEQ_PINS} seq",
              f"XCORE VDDA 0 VREF {CORE_PINS} CMP ATEST tcsr_core", ""]
    lines += [f".option method=gear trtol={TRTOL}",
              ".control",
              "set num_threads=1",
              "save " + " ".join(PROBES),
              f"tran {PRINT_STEP:g} {stop:g} 0 {MAX_STEP:g}",
              "set wr_singlescale",
              f"wrdata {wave_file} " + " ".join(PROBES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_waves(path):
    """Time and the named columns of the waveform file; a short or ragged file is an error."""
    rows = []
    for line in open(path):
        fields = line.split()
        if fields:
            rows.append([float(field) for field in fields])
    width = len(COLUMNS) + 1
    if len(rows) < 100 or any(len(row) != width for row in rows):
        raise ScanError(f"{path}: expected time and {len(COLUMNS)} columns in every row")
    columns = [list(column) for column in zip(*rows)]
    return columns[0], dict(zip(COLUMNS, columns[1:]))


def crossings(times, values, threshold, rising=True, after=0.0):
    """Every time the samples cross threshold in one direction after a given time."""
    if len(times) != len(values) or len(times) < 2:
        raise ScanError("times and values differ in length or hold under two samples")
    found = []
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < threshold <= now) if rising else (before > threshold >= now):
            share = (threshold - before) / (now - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def periods_between(start, stop, period):
    """Whole clock periods between two register outputs; both lag their own edge by about as much."""
    return round((stop - start) / period)


def scan_counts(times, waves, vdd, start_at):
    """Clock edges of the first scan after start_at: the wake with the first slot, then slots 3 to 0.

    Also the comparator clocks seen and whether each fired one edge before its slot ended."""
    half = 0.5 * vdd
    clock = crossings(times, waves["CLK"], half)
    if len(clock) < 3:
        raise ScanError("the clock hardly ran")
    period = (clock[-1] - clock[0]) / (len(clock) - 1)
    aen_rise = crossings(times, waves["AEN"], half, after=start_at)
    if not aen_rise:
        raise ScanError("AEN never rose")
    begin = aen_rise[0]
    ends = []
    for trip in (4, 3, 2, 1):
        fall = crossings(times, waves[f"RSEL_{trip}"], half, rising=False, after=begin)
        if not fall:
            raise ScanError(f"the tap of trip {trip} was never released")
        ends.append(fall[0])
    done = crossings(times, waves["DONE"], half, after=begin)
    if not done:
        raise ScanError("DONE never rose")
    ends.append(done[0])
    if ends != sorted(ends):
        raise ScanError("the taps were released out of order")

    intervals = [periods_between(start, stop, period) for start, stop in zip([begin] + ends, ends)]
    firings = crossings(times, waves["CLKC"], half, after=begin)
    firings = [time for time in firings if time <= ends[-1]]
    placed = len(firings) == 5 and all(periods_between(fire, end, period) == 1
                                       for fire, end in zip(firings, ends))
    return {"intervals": intervals, "comparator_clocks": len(firings), "clocks_placed": placed,
            "done_at": ends[-1], "aen_at": begin}


def scan_errors(counts, code, expected_code, wake, slot):
    """What a scan got wrong against the sequencer's own lengths and the expected TEMP."""
    errors = []
    want = [wake + slot] + [slot] * 4
    if counts["intervals"] != want:
        errors.append(f"edges of wake and slots {counts['intervals']}, expected {want}")
    if counts["comparator_clocks"] != 5:
        errors.append(f"{counts['comparator_clocks']} comparator clocks, expected 5")
    elif not counts["clocks_placed"]:
        errors.append("a comparator clock did not fall in the last cycle of its slot")
    if code != expected_code:
        errors.append(f"TEMP {code:05b}, expected {expected_code:05b}")
    return errors


def code_at(times, waves, vdd, at):
    """TEMP[4:0] read from the pins at a time."""
    index = min(range(len(times)), key=lambda i: abs(times[i] - at))
    return codes.code_from_levels([waves[f"TEMP_{bit}"][index] for bit in range(5)], vdd)


def simulate(env, work, trim_levels, en_edges, start_edges, stop, seq_netlist=SEQ_GATES):
    """Write and run the deck in its own folder; return time and the named waveforms."""
    from .ngspice import run_batch

    path = decks.write(os.path.join(work, "gate.sp"),
                       deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], trim_levels, en_edges,
                            start_edges, stop, seq_netlist))
    run_batch(path, os.path.join(work, "gate.log"), timeout=3600)
    return read_waves(os.path.join(work, "gate.txt"))
