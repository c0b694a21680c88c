"""Parameters of the real-number model from block simulations, and its comparison with them."""
import math
import re

from .fit import FitError

CENTER_C = 60.0
TAPS = 16
REFERENCES = 5


def _finite(values):
    return all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)


def quadratic(xs, ys, center=CENTER_C):
    """Least-squares a0, a1, a2 of y = a0 + a1 (x - center) + a2 (x - center)^2."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise FitError("need three or more pairs of equal count")
    if not _finite(list(xs) + list(ys)):
        raise FitError("non-finite sample")
    if len(set(xs)) < 3:
        raise FitError("need three distinct abscissae")
    d = [x - center for x in xs]

    # normal equations, solved by Cramer's rule on the 3 x 3 moment matrix
    s = [sum(v ** k for v in d) for k in range(5)]
    t = [sum(y * v ** k for v, y in zip(d, ys)) for k in range(3)]
    matrix = [[s[0], s[1], s[2]], [s[1], s[2], s[3]], [s[2], s[3], s[4]]]

    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    base = det(matrix)
    if base == 0:
        raise FitError("singular fit")
    result = []
    for column in range(3):
        swapped = [row[:] for row in matrix]
        for row in range(3):
            swapped[row][column] = t[row]
        result.append(det(swapped) / base)
    return tuple(result)


def evaluate(coefficients, x, center=CENTER_C):
    a0, a1, a2 = coefficients
    return a0 + a1 * (x - center) + a2 * (x - center) ** 2


def settle_time(times, values, band, start):
    """Time from start until the signal last leaves a band around its final value."""
    if len(times) != len(values) or len(times) < 2:
        raise FitError("need a waveform of two or more points")
    if not _finite(list(times) + list(values)) or band <= 0:
        raise FitError("non-finite waveform or band")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise FitError("time does not increase")
    final = values[-1]
    last = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last = time
    if last is None:
        raise FitError("the signal never left its band after the start")
    if last >= times[-1]:
        raise FitError("the signal had not settled by the end")
    return last - start


def time_constant(settle, step, band):
    """First-order time constant that settles a step to within the band in the given time."""
    if not (settle > 0 and band > 0 and abs(step) > band) or not _finite([settle, step, band]):
        raise FitError(f"no time constant for settle {settle}, step {step}, band {band}")
    return settle / math.log(abs(step) / band)


def _check_waveform(times, values, start):
    if len(times) != len(values) or len(times) < 2:
        raise FitError("need a waveform of two or more points")
    if not _finite(list(times) + list(values)) or not _finite([start]):
        raise FitError("non-finite waveform")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise FitError("time does not increase")
    if not times[0] <= start < times[-1]:
        raise FitError(f"start {start} lies outside the waveform")


def band_entry(times, values, band, start):
    """Time from start until the signal last enters a band around its final value, interpolated.

    The signal must then stay in the band for at least that long to the end of the record."""
    _check_waveform(times, values, start)
    if not band > 0:
        raise FitError(f"band {band}")
    final = values[-1]
    outside = [i for i, time in enumerate(times) if time >= start and abs(values[i] - final) > band]
    if not outside:
        raise FitError("the signal never left its band after the start")
    last = outside[-1]
    if last + 1 >= len(times):
        raise FitError("the signal had not settled by the end")
    left, right = abs(values[last] - final), abs(values[last + 1] - final)
    entry = times[last] + (times[last + 1] - times[last]) * (left - band) / (left - right) - start

    # a record cut short would read its last samples as settled
    if times[-1] - start < 2 * entry:
        raise FitError("the signal holds its band for less time than it took to enter it")
    return entry


def delayed_rise(times, values, start, band, fraction=0.1):
    """Delay and time constant of a delayed first-order step with the waveform's own settling.

    The two points are where the waveform first passes the fraction of its step and where it
    last enters the band around its final value, each interpolated between samples."""
    _check_waveform(times, values, start)
    first = max(i for i, time in enumerate(times) if time <= start)
    initial, final = values[first], values[-1]
    step = final - initial
    if not (band > 0 and 0 < fraction < 0.5 and (1 - fraction) * abs(step) > band):
        raise FitError(f"no fit for step {step}, band {band}, fraction {fraction}")
    share = [(value - initial) / step for value in values]

    # RISE
    rise = next((i for i in range(first + 1, len(times)) if share[i] >= fraction), None)
    if rise is None:
        raise FitError("the waveform never passed its rise point")
    if any(s < fraction for s in share[rise:]):
        raise FitError("the waveform falls back through its rise point")
    rise_time = times[rise - 1] - start + (times[rise] - times[rise - 1]) * (
        (fraction - share[rise - 1]) / (share[rise] - share[rise - 1]))

    # SETTLE
    settle_time = band_entry(times, values, band, start)
    if settle_time <= rise_time:
        raise FitError("the waveform settles before it rises")

    tau = (settle_time - rise_time) / math.log((1 - fraction) * abs(step) / band)
    delay = rise_time - tau * math.log(1 / (1 - fraction))

    # A waveform that leaves faster than the exponential gives a negative delay. The delay is
    # then 0 and the settle point alone sets the time constant, so the settling still matches.
    if delay < 0:
        delay = 0.0
        tau = settle_time / math.log(abs(step) / band)
    return delay, tau


def follower_error(elapsed, tau_lead, tau):
    """Error share of a first-order stage behind a first-order step, both starting at 0."""
    if elapsed <= 0:
        return 1.0
    if abs(tau - tau_lead) < 1e-6 * tau_lead:
        return (1 + elapsed / tau) * math.exp(-elapsed / tau)
    return (tau_lead * math.exp(-elapsed / tau_lead) - tau * math.exp(-elapsed / tau)) / (
        tau_lead - tau)


def follower_time_constant(settle, delay, tau_lead, step, band):
    """Time constant of a stage behind a delayed first-order step that settles into the band
    at the given time after the start."""
    if not _finite([settle, delay, tau_lead, step, band]) or min(tau_lead, band) <= 0 or delay < 0:
        raise FitError(f"no follower fit for settle {settle}, delay {delay}, tau {tau_lead}")
    elapsed = settle - delay
    if elapsed <= 0 or abs(step) * math.exp(-elapsed / tau_lead) >= band:
        raise FitError(f"the stage settles at {settle} s, before its lead does")
    low, high = 0.0, tau_lead
    while abs(step) * follower_error(elapsed, tau_lead, high) < band:
        high *= 2
        if high > 1e3 * elapsed:
            raise FitError("no follower time constant")
    for _ in range(200):
        middle = (low + high) / 2
        if abs(step) * follower_error(elapsed, tau_lead, middle) < band:
            low = middle
        else:
            high = middle
    return high


def write_fit(path, params, comments=()):
    """The model's parameter file: one "name index value" line each, as tcsr_model reads it."""
    lines = [f"# {text}" for text in comments]
    for name, value in params.items():
        values = value if isinstance(value, (list, tuple)) else [value]
        if not _finite(values):
            raise FitError(f"parameter {name} is not finite")
        lines += [f"{name} {index} {v:.9e}" for index, v in enumerate(values)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


MODEL_LINE = re.compile(r"^vtemp (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)$")


def read_model_output(text, taps=TAPS):
    """vtemp lines of the model bench: {(tap, celsius): volts}; any other model line fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("vtemp"):
            continue
        match = MODEL_LINE.match(line)
        if not match:
            raise FitError(f"garbled model line: {line!r}")
        tap, celsius, volts = int(match.group(1)), float(match.group(2)), float(match.group(3))
        if not 0 <= tap < taps or not _finite([celsius, volts]):
            raise FitError(f"bad model line: {line!r}")
        found[(tap, round(celsius, 3))] = volts
    if not found:
        raise FitError("the model printed no vtemp lines")
    return found


WAKE_NODES = ("vlt", "vtemp", "vrefsel")
WAKE_LINE = re.compile(r"^wake_(vlt|vtemp|vrefsel)_us = (\S+)$")


def read_model_wake(text):
    """Settling times after wake that the model bench prints: {"vlt_us": us, ...} for each node."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("wake_"):
            continue
        match = WAKE_LINE.match(line)
        if not match:
            raise FitError(f"garbled wake line: {line!r}")
        name = f"{match.group(1)}_us"
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"garbled wake line: {line!r}") from None
        if name in found or not math.isfinite(value) or value <= 0:
            raise FitError(f"bad or repeated wake line: {line!r}")
        found[name] = value
    if set(found) != {f"{node}_us" for node in WAKE_NODES}:
        raise FitError(f"the model printed wake lines for {sorted(found)} only")
    return found


def wake_early(model, transistor):
    """Model minus transistor settling time after wake, at the node where the model is earliest."""
    names = ("vlt_us", "vtemp_us")
    if any(name not in model or name not in transistor for name in names):
        raise FitError("need the settling of V_LTCSR and VTEMP from both")
    return min(model[name] - transistor[name] for name in names)


def worst_error(model, transistor):
    """Model minus transistors at the point of largest magnitude: (error, key)."""
    if not transistor:
        raise FitError("no transistor points")
    missing = [key for key in transistor if key not in model]
    if missing:
        raise FitError(f"model lacks {len(missing)} points, first {missing[0]}")
    errors = {key: model[key] - value for key, value in transistor.items()}
    key = max(sorted(errors), key=lambda k: abs(errors[k]))
    return errors[key], key
