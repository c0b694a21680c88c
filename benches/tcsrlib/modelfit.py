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
