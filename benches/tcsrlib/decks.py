"""Decks around the analog core, with every select held by a kit inverter pair."""
import os
import re
import shutil

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STD_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TOP = os.path.join(ROOT, "cells", "tcsr_top.spice")

# select pairs of tcsr_core and the parameter that holds each one
SELECTS = ([("AEN", "AENB", "p_aen"), ("BEN", "BENB", "p_ben")]
           + [(f"TSEL_{i}", f"TSELB_{i}", f"p_t{i}") for i in range(4)]
           + [(f"RSEL_{i}", f"RSELB_{i}", f"p_r{i}") for i in range(5)]
           + [(f"MSEL_{i}", f"MSELB_{i}", f"p_m{i}") for i in range(3)])

CORE_PORTS = ("VDD VSS VREF AEN AENB BEN BENB TSEL_0 TSEL_1 TSEL_2 TSEL_3 TSELB_0 TSELB_1 TSELB_2 "
              "TSELB_3 RSEL_0 RSEL_1 RSEL_2 RSEL_3 RSEL_4 RSELB_0 RSELB_1 RSELB_2 RSELB_3 RSELB_4 "
              "MSEL_0 MSEL_1 MSEL_2 MSELB_0 MSELB_1 MSELB_2 CLKC CMP ATEST")


def kit_cells(names, source=STD_CELLS):
    """Text of a few kit standard cells, taken from the kit's netlist at run time."""
    text = open(source).read()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.M | re.S)
        if not match:
            raise ValueError(f"{name} is not in {source}")
        found.append(match.group(0))
    return "\n".join(found)


def includes(header, netlist, work):
    cells = write(os.path.join(work, "kit_cells.spice"), kit_cells(["sky130_fd_sc_hd__inv_1"]))
    return [f".include {header}", f".include {netlist}", f".include {cells}", f".include {TOP}"]


# the comparator's one clock edge in the core deck
CLOCK_AT = 2e-6


def core_deck(header, netlist, work, clock_at=CLOCK_AT, drives=None):
    """The analog core with tied selects, the tester load on ATEST and one comparator clock edge.

    drives names selects whose tie source is a waveform instead (param: ngspice source text)."""
    drives = drives or {}
    unknown = set(drives) - {param for _, _, param in SELECTS}
    if unknown:
        raise ValueError(f"no select {sorted(unknown)}")
    lines = ["* analog core with tied selects",
             "* reltol 1e-4 holds VTEMP - VREFSEL to about 0.1 mV (0.03 C): at the default 1e-3 an",
             "* operating point could stop a millivolt off, by its starting guess, and move a trip",
             "* by up to 0.4 C with the searches' order (design notes, Trip search)",
             ".option reltol=1e-4"] + includes(header, netlist, work)
    lines += ["", "* SELECT DRIVERS",
              "* each tie source sits at VDD or 0; the benches move them with alter"]
    params = " ".join(f"{param}=0" for _, _, param in SELECTS)
    lines.append(f".param {params}")
    for true, comp, param in SELECTS:
        lines.append(f"V{param} {param}_in 0 {drives.get(param, f'{{(1-{param})*vdd}}')}")
        lines.append(f"X{param}a {param}_in 0 0 VDD VDD {true} sky130_fd_sc_hd__inv_1")
        lines.append(f"X{param}b {true} 0 0 VDD VDD {comp} sky130_fd_sc_hd__inv_1")
    lines += ["", "* SUPPLIES AND REFERENCE",
              "VVDD VDD 0 {vdd}",
              "VVREF VREF_SRC 0 {vref}",
              "RVREF VREF_SRC VREF 1k",
              "", "* COMPARATOR CLOCK",
              "* one rising edge through two kit inverters",
              f"VCLK CLK_SRC 0 pulse(0 {{vdd}} {clock_at:g} 1n 1n 10u 20u)",
              "RCLK CLK_SRC CLK_IN 1k",
              "XCLKA CLK_IN 0 0 VDD VDD CLK_B sky130_fd_sc_hd__inv_1",
              "XCLKB CLK_B 0 0 VDD VDD CLKC sky130_fd_sc_hd__inv_1",
              "", "* LOADS",
              "XCMPLOAD CMP 0 0 VDD VDD CMP_B sky130_fd_sc_hd__inv_1",
              "CTESTER ATEST 0 20p",
              "RTESTER ATEST 0 1meg",
              "", "XCORE " + CORE_PORTS.replace("VSS", "0") + " tcsr_core",
              ".end", ""]
    return "\n".join(lines)


def select_step(at, rise=True, edge=1e-9):
    """Tie-source waveform that moves a select at a time; the source drives its complement."""
    before, after = ("{vdd}", "0") if rise else ("0", "{vdd}")
    return f"pwl(0 {before} {at:g} {before} {at + edge:g} {after})"


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


SEQ_NETLIST = os.path.join(ROOT, "build", "seq", "seq_cosim.spice")
SEQ_VVP = os.path.join(ROOT, "build", "seq", "seq_cosim.vvp")
CLOCK_PERIOD = 1e-6
EN_RISE = 3.6e-6
START_RISE = 5.6e-6
START_WIDTH = 2e-6
SCAN_STOP = 52e-6  # a 36-cycle scan ends about 43 us in

# window of the EN-low supply current, two whole clock periods before EN
IDLE_FROM = 1.5e-6
IDLE_TO = 3.5e-6

# columns of scan.txt after time; AEN and AENB are nets inside the top cell
SCAN_COLUMNS = ("v(EN)", "v(START)", "v(DONE)", "v(TEMP_0)", "v(TEMP_1)", "v(TEMP_2)", "v(TEMP_3)",
                "v(TEMP_4)", "v(xdut.aen)", "v(xdut.aenb)", "i(VVDD)")
TOP_PORTS = ("VDD 0 VREF CLK EN START TM_0 TM_1 TRIM_0 TRIM_1 TRIM_2 TRIM_3 "
             "TEMP_0 TEMP_1 TEMP_2 TEMP_3 TEMP_4 DONE ATEST")


def header_at(header_text, celsius):
    """A corner header moved to another temperature."""
    text, count = re.subn(r"^\.temp .*$", f".temp {celsius:g}", header_text, flags=re.M)
    if count != 1:
        raise ValueError("header has no single .temp line")
    return text


def copy_cosim(folder, vvp=SEQ_VVP):
    """Put the Icarus file beside the scan deck, where the co-simulation view names it."""
    if not os.path.exists(vvp):
        raise FileNotFoundError(f"{vvp} is missing; run make seq-cosim")
    shutil.copyfile(vvp, os.path.join(folder, os.path.basename(vvp)))


def scan_deck(header, netlist, trim_levels, start_rise=START_RISE, stop=None, seq_netlist=SEQ_NETLIST):
    """Whole circuit from an EN-low operating point through one START; trim pins tied by conb cells.

    VVDD feeds the chip alone, and the bench's drivers, ties and loads sit on VVDDB."""
    stop = stop or SCAN_STOP
    if start_rise < EN_RISE:
        raise ValueError("START must not rise before EN")
    if not os.path.exists(seq_netlist):
        raise FileNotFoundError(f"{seq_netlist} is missing; run make seq-cosim")
    start_fall = start_rise + START_WIDTH
    lines = ["* whole circuit, one scan", f".include {header}", f".include {netlist}",
             f".include {STD_CELLS}", f".include {seq_netlist}", f".include {TOP}", ""]
    lines += ["* SUPPLIES AND REFERENCE",
              "VVDD VDD 0 {vdd}",
              "VVDDB VDDB 0 {vdd}",
              "VVREF VREF_SRC 0 {vref}",
              "RVREF VREF_SRC VREF 1k",
              "",
              "* CLOCK AND CONTROLS",
              "* every pin is driven through 1 kohm and a kit buffer; EN and START change",
              "* 100 ns after a rising clock edge",
              f"VCLK CLK_SRC 0 pulse(0 {{vdd}} 0.5u 1n 1n {CLOCK_PERIOD / 2 - 1e-9:g} {CLOCK_PERIOD:g})",
              f"VEN EN_SRC 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:g} {{vdd}})",
              f"VSTART START_SRC 0 pwl(0 0 {start_rise:g} 0 {start_rise + 1e-9:g} {{vdd}} "
              f"{start_fall:g} {{vdd}} {start_fall + 1e-9:g} 0)"]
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
    columns = " ".join(SCAN_COLUMNS)
    lines += ["", "XDUT " + TOP_PORTS + " tcsr_top", "",
              ".control",
              "set num_threads=1",
              "* the default trtol of 7 steps over the latch edges and flips stored states",
              "option trtol=1",
              f"save {columns}",
              f"tran 20n {stop:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata scan.txt {columns}",
              ".endc", ".end", ""]
    return "\n".join(lines)
