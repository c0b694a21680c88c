"""The trim's process window: a die's untrimmed reading and the window it leaves."""
import math

from . import trim, trimsearch

# temperatures either side of the trim point for the reading's slope
SLOPE_SPAN = 10.0


class WindowError(ValueError):
    pass


def untrimmed_c(reading, goal, slope):
    """What the untrimmed sensor reads at the trim point, minus the trim point; positive reads hot."""
    if not all(math.isfinite(v) for v in (reading, goal, slope)) or slope >= 0:
        raise WindowError(f"bad reading {reading}, target {goal} or slope {slope}")
    return (reading - goal) / slope


def step_c(readings, slope):
    """Mean trim step in C: the reading's span over the codes, over the slope's magnitude."""
    if sorted(readings) != list(trim.CODES):
        raise WindowError("a reading at every code is needed")
    if not all(math.isfinite(v) for v in readings.values()) or not math.isfinite(slope) or slope >= 0:
        raise WindowError("non-finite reading or a slope that is not negative")
    span = readings[trim.CODES[-1]] - readings[trim.CODES[0]]
    if span <= 0:
        raise WindowError(f"readings fall with the code ({span:.4g} V)")
    return span / (len(trim.CODES) - 1) / -slope


def read_die(core):
    """Tester trim at 60 C, then the untrimmed reading's slope from two more readings at code 0000."""
    code, reading = trimsearch.tester_trim(core)
    core.select_code(0)
    ends = []
    for celsius in (trimsearch.TRIM_TEMPERATURE - SLOPE_SPAN, trimsearch.TRIM_TEMPERATURE + SLOPE_SPAN):
        core.temperature(celsius)
        ends.append(core.read_atest())
    core.temperature(trimsearch.TRIM_TEMPERATURE)
    slope = (ends[1] - ends[0]) / (2 * SLOPE_SPAN)
    return {"code": code, "target_v": reading["target"], "slope_v_per_c": slope,
            "untrimmed_c": untrimmed_c(reading["readings"][0], reading["target"], slope),
            "step_c": step_c(reading["readings"], slope)}


def terms(results, names):
    """Untrimmed reading's change a sigma for each term, from dies at plus and minus one sigma."""
    found = {}
    for name in names:
        try:
            plus, minus = results[f"{name}_plus"], results[f"{name}_minus"]
        except KeyError as missing:
            raise WindowError(f"no die {missing}") from None
        found[name] = 0.5 * (plus["untrimmed_c"] - minus["untrimmed_c"])
        if not math.isfinite(found[name]):
            raise WindowError(f"term {name} is not finite")
    return found


def window(results, names):
    """Mean, sigma, step and the codes left on either side of the nominal die, in sigma."""
    if "nominal" not in results:
        raise WindowError("no nominal die")
    nominal = results["nominal"]
    per_term = terms(results, names)
    sigma = math.sqrt(sum(value ** 2 for value in per_term.values()))
    if sigma <= 0:
        raise WindowError("no spread")
    code = nominal["code"]
    trim.tap(code)
    return {"terms": per_term, "mean_c": nominal["untrimmed_c"], "sigma_c": sigma,
            "step_c": nominal["step_c"], "code": code,
            "window_cold_sigma": (code - trim.CODES[0]) * nominal["step_c"] / sigma,
            "window_hot_sigma": (trim.CODES[-1] - code) * nominal["step_c"] / sigma}
