"""Thermometer codes and edges of sampled waveforms."""
import math

TRIPS = (10.0, 35.0, 85.0, 95.0, 105.0)

# one scan in each band, clear of every trip by 5 C or more, both ends of the range
BAND_TEMPERATURES = (0.0, 22.0, 60.0, 90.0, 100.0, 110.0)


class CodeError(ValueError):
    pass


def expected_code(temperature):
    """TEMP[4:0] as an integer: bit i is set above trip i."""
    return sum(1 << bit for bit, trip in enumerate(TRIPS) if temperature > trip)


def code_from_levels(levels, vdd):
    """Bits from pin voltages, bit 0 first; a level between 30% and 70% of VDD is no bit."""
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.7 * vdd:
            code |= 1 << bit
        elif level >= 0.3 * vdd:
            raise CodeError(f"bit {bit} undecided at {level:.3f} V")
    return code


def first_rise(times, values, threshold, after=0.0):
    """Time at which values first cross threshold upward after a given time, or None."""
    if len(times) != len(values) or not times:
        raise CodeError("times and values differ in length or are empty")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        below = values[index - 1] < threshold
        if below and values[index] >= threshold:
            span = values[index] - values[index - 1]
            share = (threshold - values[index - 1]) / span
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def wrong_levels(times, pins, expected, vdd, start, stop):
    """Pins that leave their expected level anywhere from start to stop (30% to 70% of VDD is wrong).

    pins maps a name to its samples, expected maps the same names to True (high) or False (low)."""
    if set(pins) != set(expected):
        raise CodeError(f"pins {sorted(pins)} and expected levels {sorted(expected)} differ")
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if not inside:
        raise CodeError(f"no sample from {start:g} to {stop:g}")
    wrong = []
    for name, values in pins.items():
        if len(values) != len(times):
            raise CodeError(f"{name} has {len(values)} samples against {len(times)} times")
        for index in inside:
            high = values[index] > 0.7 * vdd
            low = values[index] < 0.3 * vdd
            if not (high if expected[name] else low):
                wrong.append(name)
                break
    return sorted(wrong)


def window_mean(times, values, start, stop):
    """Time average of a sampled waveform from start to stop (trapezoids, interpolated ends)."""
    if len(times) != len(values) or len(times) < 2:
        raise CodeError("times and values differ in length or hold under two samples")
    if not times[0] <= start < stop <= times[-1]:
        raise CodeError(f"window {start:g} to {stop:g} is not inside {times[0]:g} to {times[-1]:g}")
    if not all(math.isfinite(value) for value in values):
        raise CodeError("waveform holds a value that is not a number")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                span = times[index] - times[index - 1]
                share = (time - times[index - 1]) / span if span > 0 else 1.0
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(stop)))
    area = sum(0.5 * (value + last_value) * (time - last_time)
               for (last_time, last_value), (time, value) in zip(points, points[1:]))
    return area / (stop - start)


def supply_na(times, source_current, start, stop):
    """Mean supply current in nA from the current of an ngspice source, which flows into its positive node."""
    return -1e9 * window_mean(times, source_current, start, stop)
