#!/usr/bin/env python3
"""Level table: headroom margins of the sensor stack and input ranges of the readout."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, netlist, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session  # noqa: E402

TEMPERATURES = (0.0, 10.0, 60.0, 110.0)
LEVEL_CODES = (trim.CODES[0], 0, trim.CODES[-1])
NFET = "sky130_fd_pr__nfet_01v8"
NODES = ["v(xcore.vin)", "v(xcore.xsen.vnode)", "v(xcore.xsen.vs2)", "v(xcore.xsen.vd2)", "v(xcore.vtemp)",
         "v(xcore.vlt)"] + [f"v(xcore.r{i})" for i in range(5)]


def sensor_devices(path):
    """M1 and the M2 fingers of the sensor, schematic or extracted, as ngspice device vectors."""
    text = open(path).read()
    first = netlist.by_terminals(text, "sensor", NFET, "VNODE", "VIN", "VSS")
    fingers = netlist.by_terminals(text, "sensor", NFET, "VD2", "VNODE", "VS2", either_way=True)
    if len(first) != 1:
        raise RuntimeError(f"expected one M1 in the sensor, found {first}")
    vector = "@m.xcore.xsen.{}.m" + NFET
    return vector.format(first[0].lower()), [vector.format(name.lower()) for name in fingers]


def buffer_deck(header, netlist, work):
    lines = ["* test buffer as a follower, input swept"] + decks.includes(header, netlist, work) + [
        "VVDD VDD 0 {vdd}", "VIN IN 0 1.15",
        "XMUX VDD 0 IN 0 0 VDD 0 0 0 VDD VDD BUF test_mux",
        "XBUF VDD 0 VDD 0 BUF ATEST DRV test_buf",
        "XIO 0 DRV ATEST atest_io",
        "CTESTER ATEST 0 20p", "RTESTER ATEST 0 1meg", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist, work):
    lines = ["* comparator alone, inputs from sources",
             "* the decision ends 7 to 9 ns after the clock edge, past the edge's breakpoints: at the",
             "* default reltol the transient integrated it to the wrong side at 1.25 to 1.4 V",
             ".option reltol=1e-4"] + decks.includes(header, netlist, work) + [
        "VVDD VDD 0 {vdd}", ".param common=1.0 overdrive=2m",
        "VINP INP 0 {common+overdrive}", "VINN INN 0 {common}",
        "VCLK CLK_SRC 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)", "RCLK CLK_SRC CLK_IN 1k",
        "XCLKA CLK_IN 0 0 VDD VDD CLK_B sky130_fd_sc_hd__inv_1",
        "XCLKB CLK_B 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_1",
        "XCMP VDD 0 0 INP INN CLK OUT comparator",
        "XLOAD OUT 0 0 VDD VDD OUT_B sky130_fd_sc_hd__inv_1", ".end", ""]
    return "\n".join(lines)


def comparator_correct(session, vdd, common):
    """Both signs of a 2 mV overdrive decided right at a common-mode level."""
    for overdrive in (2e-3, -2e-3):
        session.command(f"alter vinp dc={common + overdrive:g}")
        session.command(f"alter vinn dc={common:g}")
        session.command("tran 10n 2u")
        level = session.value("v(out)")
        session.command("destroy all")
        if (level > 0.7 * vdd) != (overdrive > 0) or 0.3 * vdd < level < 0.7 * vdd:
            return False
    return True


def comparator_range(session, vdd, bottom, top, step=0.025):
    """Lowest and highest common mode, stepped out from the nodes seen, with right decisions."""
    if not (comparator_correct(session, vdd, bottom) and comparator_correct(session, vdd, top)):
        return None, None
    low = bottom
    while low - step > 0.2 and comparator_correct(session, vdd, low - step):
        low -= step
    high = top
    while high + step < vdd and comparator_correct(session, vdd, high + step):
        high += step
    return low, high


def follower_range(session, limit=2e-3, centre=1.15):
    """Input span around the centre over which ATEST follows within the limit."""
    session.command("dc vin 0.2 2.0 0.005")
    inputs = session.vector("v(in)")
    error = [abs(a - b) for a, b in zip(session.vector("v(atest)"), inputs)]
    middle = min(range(len(inputs)), key=lambda i: abs(inputs[i] - centre))
    if error[middle] > limit:
        raise RuntimeError(f"buffer does not follow at {centre} V")
    low = high = middle
    while low > 0 and error[low - 1] <= limit:
        low -= 1
    while high < len(inputs) - 1 and error[high + 1] <= limit:
        high += 1
    return inputs[low], inputs[high]


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    session = Session(os.path.join(work, "ngspice.log"))
    m1, m2_fingers = sensor_devices(env["SIGNOFF_NETLIST"])
    nodes = NODES + [f"{m1}[vth]"] + [f"{finger}[vdsat]" for finger in m2_fingers]

    # SENSOR STACK AND NODES
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    core = trimsearch.Core(session, vdd)
    core.set(p_aen=1, p_ben=0)
    core.select_monitor(-1)
    triode, saturation, seen = [], [], []
    ladder_top = None
    for code in LEVEL_CODES:
        core.select_code(code)
        for celsius in TEMPERATURES:
            core.temperature(celsius)
            v = session.op(nodes)
            triode.append(v["v(xcore.vin)"] - v[f"{m1}[vth]"] - v["v(xcore.xsen.vnode)"])
            vds2 = v["v(xcore.xsen.vd2)"] - v["v(xcore.xsen.vs2)"]
            saturation += [vds2 - v[f"{finger}[vdsat]"] for finger in m2_fingers]
            seen += [v["v(xcore.vtemp)"], v["v(xcore.vlt)"]] + [v[f"v(xcore.r{i})"] for i in range(5)]
            if code == trim.CODES[-1] and celsius == 10.0:
                ladder_top = v["v(xcore.vlt)"] - v["v(xcore.vtemp)"]

    # BUFFER RANGE
    session.load(decks.write(os.path.join(work, "buffer.sp"),
                             buffer_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    bottom, top = follower_range(session)

    # COMPARATOR RANGE
    session.load(decks.write(os.path.join(work, "comparator.sp"),
                             comparator_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    cmp_low, cmp_high = comparator_range(session, vdd, min(seen), max(seen))

    print(f"triode_mv = {1e3 * min(triode):.1f}")
    print(f"sat_mv = {1e3 * min(saturation):.1f}")
    print(f"ladder_top_mv = {1e3 * ladder_top:.1f}")
    print(f"node_top_v = {max(seen):.4f}")
    print(f"node_bottom_v = {min(seen):.4f}")
    print(f"buf_top_mv = {1e3 * (top - max(seen)):.1f}")
    print(f"buf_bottom_mv = {1e3 * (min(seen) - bottom):.1f}")
    if cmp_low is None:
        # a wrong decision at a node the comparator sees: no margin at all
        print(f"comparator wrong inside {min(seen):.3f} to {max(seen):.3f} V", file=sys.stderr)
        print("cmp_bottom_mv = -1000")
        print("cmp_top_mv = -1000")
    else:
        print(f"cmp_bottom_mv = {1e3 * (min(seen) - cmp_low):.1f}")
        print(f"cmp_top_mv = {1e3 * (cmp_high - max(seen)):.1f}")


if __name__ == "__main__":
    main()
