#!/usr/bin/env python3
"""Model bench: fit the real-number model from this corner's block simulations, run it, compare."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tcsrlib import corner, decks, modelfit, trim, trimsearch  # noqa: E402
from tcsrlib.ngspice import Session, SimulationError  # noqa: E402

ROOT = decks.ROOT
SWEEP = "dc temp 0 110 5"
FIT_TEMPS = tuple(range(0, 111, 10))  # the 5 C points between stay out of the fit
WAKE_AT = 2e-6
SWITCH_AT = 5e-6
QUIET_CLOCK = 1.0  # the comparator's kickback would read as settling
WAKE_BAND = 0.5e-3  # V, the comparator's settling band


def sweep_codes(core):
    """VTEMP at every tap, V_LTCSR and the five trip taps, 0 to 110 C in 5 C steps."""
    core.set(p_aen=1, p_ben=0)
    core.select_monitor(-1)
    core.select_reference(0)
    vtemp, vlt, taps = {}, None, None
    for code in trim.CODES:
        core.select_code(code)
        core.session.command(SWEEP)
        temps = core.session.vector("temp-sweep")
        if len(temps) != 23 or temps[0] != 0 or abs(temps[-1] - 110) > 1e-9:
            raise SimulationError(f"temperature sweep came back with {len(temps)} points")
        temps = [round(t, 3) for t in temps]
        for celsius, volts in zip(temps, core.session.vector("v(xcore.vtemp)")):
            vtemp[(trim.tap(code), celsius)] = volts
        if code == 0:
            vlt = dict(zip(temps, core.session.vector("v(xcore.vlt)")))
            taps = [dict(zip(temps, core.session.vector(f"v(xcore.r{i})"))) for i in range(5)]
        core.session.command("destroy all")
    return vtemp, vlt, taps


def comparator_offset(core):
    """VREFSEL - VTEMP where the clocked comparator turns over at the 85 C trip, code 0000."""
    found = trimsearch.trip_temperatures(core, 0, span=20.0, tolerance=0.01,
                                         trips={85.0: 2})[85.0]
    core.set(p_aen=1, p_ben=0)
    core.temperature(found)
    levels = core.session.op(["v(xcore.vrefsel)", "v(xcore.vtemp)"])
    return levels["v(xcore.vrefsel)"] - levels["v(xcore.vtemp)"], found


def transient(session, work, name, drives, settings, stop, step="20n"):
    """One transient of the core with some selects stepped; returns its time and vectors."""
    env = corner.environment()
    deck = decks.write(os.path.join(work, f"{name}.sp"),
                       decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work,
                                       clock_at=QUIET_CLOCK, drives=drives))
    session.load(deck)
    core = trimsearch.Core(session, float(env["SIGNOFF_VDD"]))
    core.set(**settings)
    session.command(f"tran {step} {stop:g}")
    waves = {"time": session.vector("time")}
    for node in ("v(xcore.vlt)", "v(xcore.vtemp)", "v(xcore.vrefsel)", "v(atest)"):
        waves[node] = session.vector(node)
    session.command("destroy all")
    return waves


def settling(session, work):
    """Wake delay and the time constants of the regulator, sensor, reference mux and test buffer."""
    codes = {f"p_t{bit}": level for bit, level in enumerate(trim.select_bits(0))}

    # WAKE
    wave = transient(session, work, "wake", {"p_aen": decks.select_step(WAKE_AT)},
                     dict(codes, p_ben=0, p_r4=1), 60e-6)
    with open(os.path.join(work, "wake.csv"), "w") as csv:
        csv.write("time_s,vlt_v,vtemp_v,vrefsel_v\n")
        csv.writelines(f"{time:.6e},{vlt:.6f},{vtemp:.6f},{vrefsel:.6f}\n"
                       for time, vlt, vtemp, vrefsel in zip(wave["time"], wave["v(xcore.vlt)"],
                                                            wave["v(xcore.vtemp)"],
                                                            wave["v(xcore.vrefsel)"]))
    wake_delay, tau_regulator = modelfit.delayed_rise(wave["time"], wave["v(xcore.vlt)"], WAKE_AT,
                                                      WAKE_BAND)
    vlt_settle = modelfit.band_entry(wave["time"], wave["v(xcore.vlt)"], WAKE_BAND, WAKE_AT)
    vtemp_settle = modelfit.band_entry(wave["time"], wave["v(xcore.vtemp)"], WAKE_BAND, WAKE_AT)
    vrefsel_settle = modelfit.band_entry(wave["time"], wave["v(xcore.vrefsel)"], WAKE_BAND, WAKE_AT)

    # The model's VTEMP starts from 0 at wake, so its step is the whole final value.
    tau_sensor = modelfit.follower_time_constant(vtemp_settle, wake_delay, tau_regulator,
                                                 wave["v(xcore.vtemp)"][-1], WAKE_BAND)

    # REFERENCE STEP
    wave = transient(session, work, "reference",
                     {"p_r4": decks.select_step(SWITCH_AT, rise=False),
                      "p_r3": decks.select_step(SWITCH_AT)},
                     dict(codes, p_aen=1, p_ben=0), 20e-6)
    ref = wave["v(xcore.vrefsel)"]
    step = ref[-1] - ref[0]
    tau_reference = modelfit.time_constant(
        modelfit.settle_time(wave["time"], ref, 0.5e-3, SWITCH_AT), step, 0.5e-3)

    # TEST PATH STEP
    wave = transient(session, work, "buffer",
                     {"p_m0": decks.select_step(SWITCH_AT, rise=False),
                      "p_m1": decks.select_step(SWITCH_AT)},
                     dict(codes, p_aen=1, p_ben=1, p_r0=1), 250e-6, step="100n")
    atest = wave["v(atest)"]
    before = max(i for i, t in enumerate(wave["time"]) if t < SWITCH_AT)
    offsets = [atest[before] - wave["v(xcore.vtemp)"][before], atest[-1] - wave["v(xcore.vlt)"][-1]]
    step = atest[-1] - atest[before]
    tau_buffer = modelfit.time_constant(
        modelfit.settle_time(wave["time"], atest, 2e-3, SWITCH_AT), step, 2e-3)

    return {"wake_delay": wake_delay, "tau_regulator": tau_regulator, "tau_sensor": tau_sensor,
            "tau_reference": tau_reference, "tau_buffer": tau_buffer,
            "buffer_offset": sum(offsets) / 2}, {"vlt_us": 1e6 * vlt_settle,
                                                 "vtemp_us": 1e6 * vtemp_settle,
                                                 "vrefsel_us": 1e6 * vrefsel_settle}


def run_model(work, fit_path, wake_temp):
    """The model bench of rtl/tcsr_model.sv in Icarus; its output text."""
    vvp = os.path.join(work, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", vvp,
                    os.path.join(ROOT, "benches", "model_tb.sv"),
                    os.path.join(ROOT, "rtl", "tcsr_model.sv")], check=True)
    result = subprocess.run(["vvp", "-N", vvp, f"+fit={fit_path}", f"+wake_temp={wake_temp}"],
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(work, "model_tb.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise SimulationError(f"model bench failed: {result.stderr.strip()[-300:]}")
    return result.stdout


def main():
    env = corner.environment()
    work = env["SIGNOFF_DIR"]
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    core = trimsearch.Core(session, float(env["SIGNOFF_VDD"]))

    # BLOCK SIMULATIONS
    vtemp, vlt, taps = sweep_codes(core)
    offset, turnover = comparator_offset(core)
    dynamic, wake = settling(session, work)

    # FIT
    params = {"vtemp60": [], "slope": [], "curvature": []}
    for tap in range(modelfit.TAPS):
        a0, a1, a2 = modelfit.quadratic(FIT_TEMPS, [vtemp[(tap, float(t))] for t in FIT_TEMPS])
        params["vtemp60"].append(a0)
        params["slope"].append(a1)
        params["curvature"].append(a2)
    temps = sorted(vlt)
    params["vlt60"], params["vlt_slope"], params["vlt_curvature"] = modelfit.quadratic(
        temps, [vlt[t] for t in temps])
    params["ratio"] = [sum(tap_v[t] / vlt[t] for t in temps) / len(temps) for tap_v in taps]
    params["comparator_offset"] = offset
    params.update(dynamic)
    note = (f"tcsr_model parameters written by benches/model.py at corner {env['SIGNOFF_CORNER']} "
            f"({os.environ.get('SIGNOFF_PROCESS', '?')}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C)")
    fit_path = modelfit.write_fit(os.path.join(work, "model_fit.txt"), params, [note])

    # MODEL AGAINST TRANSISTORS
    output = run_model(work, fit_path, float(env["SIGNOFF_TEMP"]))
    model = modelfit.read_model_output(output)
    model_wake = modelfit.read_model_wake(output)
    error, (tap, celsius) = modelfit.worst_error(model, vtemp)
    with open(os.path.join(work, "sweep.csv"), "w") as csv:
        csv.write("code,temp_c,transistor_v,model_v\n")
        csv.writelines(f"{trim.CODES[key[0]]},{key[1]:g},{vtemp[key]:.6f},{model[key]:.6f}\n"
                       for key in sorted(vtemp))
    ratio_error = max(abs(taps[i][t] / vlt[t] - params["ratio"][i]) * vlt[t]
                      for i in range(5) for t in temps)
    print(f"vtemp_err_mv = {1e3 * error:.3f}")
    print(f"worst_code = {trim.CODES[tap]}")
    print(f"worst_temp_c = {celsius:g}")
    print(f"reference_err_mv = {1e3 * ratio_error:.3f}")
    print(f"comparator_offset_mv = {1e3 * offset:.3f}")
    print(f"comparator_turnover_c = {turnover:.3f}")
    print(f"slope_code0_mv_per_c = {1e3 * params['slope'][8]:.4f}")
    for node in modelfit.WAKE_NODES:
        print(f"wake_{node}_us = {wake[node + '_us']:.3f}")
        print(f"model_wake_{node}_us = {model_wake[node + '_us']:.3f}")
    print(f"wake_early_us = {modelfit.wake_early(model_wake, wake):.3f}")

    # the 105 C tap through the reference mux, whose time constant comes from a tap change
    print(f"wake_vrefsel_early_us = {model_wake['vrefsel_us'] - wake['vrefsel_us']:.3f}")
    for name in ("wake_delay", "tau_regulator", "tau_sensor", "tau_reference", "tau_buffer"):
        print(f"{name}_us = {1e6 * params[name]:.4f}")
    print(f"buffer_offset_mv = {1e3 * params['buffer_offset']:.3f}")


if __name__ == "__main__":
    main()
