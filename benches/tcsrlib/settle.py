"""Timing of one scan and settling of the comparator inputs within it."""
import math
from collections import namedtuple

TRIPS_IN_ORDER = (4, 3, 2, 1, 0)
TRIP_C = {0: 10, 1: 35, 2: 85, 3: 95, 4: 105}

Slot = namedtuple("Slot", "trip select_at clock_rise clock_fall")


class SettleError(ValueError):
    pass


class NotSettled(SettleError):
    pass


# SCAN TIMING
def scan_slots(wake, slot, period, enable_at):
    """Each slot of a scan in order: its trip, tap change, comparator clock rise and fall.

    The first trip tap is selected with AEN, so the first slot's tap change is the enable."""
    if wake < 1 or slot < 2 or not period > 0:
        raise SettleError(f"no scan of wake {wake}, slot {slot}, period {period}")
    slots = []
    for index, trip in enumerate(TRIPS_IN_ORDER):
        start = enable_at if index == 0 else enable_at + (wake + index * slot) * period
        rise = enable_at + (wake + (index + 1) * slot - 1) * period
        slots.append(Slot(trip, start, rise, rise + period))
    return slots


def margins(settle_times, wake, slot, period):
    """Time left between settling and each decision, in scan order.

    The first decision comes a wake and a slot less one cycle after AEN, each other one a slot
    less one cycle after its tap change."""
    if len(settle_times) != len(TRIPS_IN_ORDER):
        raise SettleError(f"{len(settle_times)} settling times for {len(TRIPS_IN_ORDER)} slots")
    if not all(isinstance(t, (int, float)) and math.isfinite(t) and t >= 0 for t in settle_times):
        raise SettleError(f"bad settling times {settle_times}")
    slots = scan_slots(wake, slot, period, 0.0)
    return [item.clock_rise - item.select_at - settle for item, settle in zip(slots, settle_times)]


# WAVEFORMS
def _check_wave(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise SettleError("need a waveform of two or more points of equal count")
    if not all(math.isfinite(v) for v in list(times) + list(values)):
        raise SettleError("non-finite sample")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettleError("time does not increase")


def value_at(times, values, at):
    """Linear interpolation of a waveform at one time inside it."""
    _check_wave(times, values)
    if not times[0] <= at <= times[-1]:
        raise SettleError(f"{at:g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def settle_time(times, values, final, band, start, stop):
    """Time after start from which the waveform stays within band of final until stop.

    The crossing into the band is interpolated between samples. A waveform still outside
    the band at stop has not settled, which is an error."""
    _check_wave(times, values)
    if not (band > 0 and math.isfinite(final) and times[0] <= start < stop <= times[-1]):
        raise SettleError(f"bad band {band}, final {final} or window {start:g} to {stop:g}")
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(inside) < 2:
        raise SettleError("fewer than two samples in the window")
    last = None
    for index in inside:
        if abs(values[index] - final) > band:
            last = index
    if last is None:
        return 0.0
    if last == inside[-1]:
        raise NotSettled(f"still {1e3 * (values[last] - final):.3f} mV off at {stop:g} s")
    error_out = abs(values[last] - final) - band
    error_in = band - abs(values[last + 1] - final)
    share = error_out / (error_out + error_in) if error_out + error_in > 0 else 1.0
    return times[last] + share * (times[last + 1] - times[last]) - start


def time_left(times, values, final, band, start, clock, shortfall):
    """Time from settling within band of final to a clock; minus shortfall if still outside at the clock."""
    try:
        return clock - start - settle_time(times, values, final, band, start, clock)
    except NotSettled:
        return -shortfall


def kick(times, values, at, window):
    """Largest move from the value just before a clock edge within a window after it, with sign."""
    _check_wave(times, values)
    if not window > 0:
        raise SettleError(f"bad window {window}")
    before = value_at(times, values, at)
    moves = [value - before for time, value in zip(times, values) if at < time <= at + window]
    if not moves:
        raise SettleError(f"no sample within {window:g} s after {at:g} s")
    return max(moves, key=abs)


def first_split(times, first, second, threshold, after):
    """First time after a given time at which two waveforms lie threshold or more apart."""
    _check_wave(times, first)
    _check_wave(times, second)
    if not threshold > 0:
        raise SettleError(f"bad threshold {threshold}")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        gap = abs(first[index] - second[index])
        if gap >= threshold:
            previous = abs(first[index - 1] - second[index - 1])
            if times[index - 1] < after or previous >= threshold:
                return times[index]
            share = (threshold - previous) / (gap - previous)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise SettleError(f"the waveforms never split by {threshold:g} after {after:g} s")


# DECK SOURCES
def select_window(start, stop, edge=1e-9):
    """Tie-source wave of decks.core_deck that holds a select high from start to stop."""
    if not 0 < start < stop or not edge > 0 or stop - start <= edge:
        raise SettleError(f"bad select window {start:g} to {stop:g}")
    return (f"pwl(0 {{vdd}} {start:.9g} {{vdd}} {start + edge:.9g} 0 {stop:.9g} 0 "
            f"{stop + edge:.9g} {{vdd}})")


def clock_wave(slots, edge=1e-9):
    """Comparator clock source: high from each slot's clock rise to its fall."""
    points = ["0 0"]
    for item in slots:
        if not item.clock_fall - item.clock_rise > edge:
            raise SettleError(f"clock pulse at {item.clock_rise:g} s is too short")
        points += [f"{item.clock_rise:.9g} 0", f"{item.clock_rise + edge:.9g} {{vdd}}",
                   f"{item.clock_fall:.9g} {{vdd}}", f"{item.clock_fall + edge:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"
