#!/usr/bin/env python3
"""Comparator offset bench: INP - INN where the clocked decision turns over, at the lowest and highest common mode."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, search  # noqa: E402
from tcsrlib.ngspice import Session, SimulationError  # noqa: E402

# the common modes that VTEMP and VREFSEL span over 0 to 110 C
COMMON_MODES = (0.85, 1.25)
TOLERANCE = 0.05e-3
FIRST_STEP = 1e-3
WIDEST = 30e-3

# one decision: ENB clears the hold latch, then the clock rises once
CLEAR_END = 1e-9
CLOCK_EDGE = 2e-9
STOP = 15e-9
# a difference within a few uV of the turnover can still hang at 15 ns (slow corner); it gets a
# second, longer transient
LONG_STOP = 100e-9


class DecisionError(RuntimeError):
    pass


class Undecided(DecisionError):
    pass


def deck(header, netlist, cells):
    """cells: a file with the kit's inv_1, which drives CLK with a real edge."""
    return "\n".join([
        "* comparator alone, inputs from sources, one clock edge after a clear",
        "* The hold latch is bistable at DC, and at the default reltol an operating point could stop",
        "* about 1 mV off, by its starting guess. The clear and reltol 1e-4 make each decision's",
        "* operating point the same whatever the transient before it ended in.",
        ".option reltol=1e-4",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "VVDD VDD 0 {vdd}",
        "VINP INP 0 0.85",
        "VINN INN 0 0.85",
        f"VENB ENB 0 pwl(0 {{vdd}} {CLEAR_END:g} {{vdd}} {CLEAR_END + 0.1e-9:g} 0)",
        "* the 1 MHz clock; a decision uses its first rising edge. In the chip CLKC comes straight from",
        "* a drive-1 register of the sequencer, so two kit inverters give the comparator its edge",
        f"VCLK CLK_SRC 0 pulse(0 {{vdd}} {CLOCK_EDGE:g} 0.1n 0.1n 500n 1u)",
        "RCLK CLK_SRC CLK_IN 1k",
        "XCLKA CLK_IN 0 0 VDD VDD CLK_B sky130_fd_sc_hd__inv_1",
        "XCLKB CLK_B 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_1",
        "XDUT VDD 0 ENB INP INN CLK OUT comparator",
        "* about one kit gate input, as in the core deck",
        "COUT OUT 0 2f",
        ".end", ""])


def decision(out, outp, outn, vdd):
    """True where INP won: the StrongARM has split and the held output agrees with it."""
    levels = (out, outp, outn)
    if not all(isinstance(value, float) and math.isfinite(value) for value in levels):
        raise DecisionError(f"bad levels {levels}")
    if abs(outp - outn) < 0.5 * vdd:
        raise Undecided(f"undecided: OUTP {outp:.3f} V, OUTN {outn:.3f} V")
    # split but not yet at the rails: the hold latch may not have turned yet
    if min(outp, outn) > 0.1 * vdd or max(outp, outn) < 0.9 * vdd:
        raise Undecided(f"still regenerating: OUTP {outp:.3f} V, OUTN {outn:.3f} V")
    if 0.1 * vdd < out < 0.9 * vdd:
        raise Undecided(f"OUT between the rails: {out:.3f} V")
    inp_won = outn < outp
    if (out > 0.5 * vdd) != inp_won:
        raise DecisionError(f"OUT {out:.3f} V disagrees with OUTP {outp:.3f} V, OUTN {outn:.3f} V")
    return inp_won


class Comparator:
    """The deck loaded in a Session; a decision is one transient from the cleared state."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.decisions = 0
        self.long = 0

    def decide(self, common, difference):
        self.session.command(f"alter vinp dc={common + difference / 2:.9g}")
        self.session.command(f"alter vinn dc={common - difference / 2:.9g}")
        self.decisions += 1
        for stop in (STOP, LONG_STOP):
            self.session.command(f"tran 20p {stop:g}")
            levels = [self.session.value(name) for name in ("v(out)", "v(xdut.outp)", "v(xdut.outn)")]
            self.session.command("destroy all")
            # at 15 ns the hold latch can still be turning while the StrongARM is at the rails
            # (ss, 1.62 V); only the long transient's disagreement is a wrong decision
            try:
                return decision(*levels, self.vdd)
            except DecisionError:
                if stop == LONG_STOP:
                    raise
                self.long += 1


def turnover(decide, guess=0.0, step=FIRST_STEP, tolerance=TOLERANCE, widest=WIDEST):
    """Lowest INP - INN at which decide() is true, within tolerance: a bracket about the guess that
    doubles outwards until the decision turns, then bisection."""
    if step <= 0 or tolerance <= 0:
        raise ValueError(f"bad step {step} or tolerance {tolerance}")
    low, high = guess - step, guess + step
    if decide(low):
        while True:
            if low <= -widest:
                raise DecisionError(f"still true at {low:g} V")
            high, low, step = low, max(low - 2 * step, -widest), 2 * step
            if not decide(low):
                break
    elif not decide(high):
        while True:
            if high >= widest:
                raise DecisionError(f"still false at {high:g} V")
            low, high, step = high, min(high + 2 * step, widest), 2 * step
            if decide(high):
                break
    return search.narrow(decide, low, high, tolerance)


def sweep(decide, differences):
    """Decisions at each difference, in the order given."""
    return [decide(difference) for difference in differences]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def name_of(common):
    return f"offset_{common:.2f}".replace(".", "v") + "_mv"


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    path = os.path.join(work, "comparator_offset.sp")
    with open(path, "w") as handle:
        cells = decks.write(os.path.join(work, "kit_cells.spice"), decks.kit_cells(["sky130_fd_sc_hd__inv_1"]))
        handle.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells))
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(path)
    comparator = Comparator(session, float(env["SIGNOFF_VDD"]))

    # the second common mode starts from the first one's offset
    offsets, guess = [], 0.0
    for common in COMMON_MODES:
        offset = turnover(lambda difference: comparator.decide(common, difference), guess)
        print(f"{name_of(common)} = {1e3 * offset:.4f}")
        offsets.append(offset)
        guess = offset
    print(f"offset_worst_mv = {1e3 * worst(offsets):.4f}")
    print(f"{comparator.decisions} decisions, {comparator.long} of them to {LONG_STOP * 1e9:g} ns")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DecisionError) as error:
        print(f"comparator offset: {error}", file=sys.stderr)
        sys.exit(1)
