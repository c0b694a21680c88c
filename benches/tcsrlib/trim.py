"""One-point trim at 60 C: the tester's target and its code choice."""
import math

CODES = tuple(range(-8, 8))

# The typical sensor at 60 C lies this share of (V35 - V85) off the mean of the
# 35 C and 85 C references (tt, 1.8 V, measured at code 1110 before every tap moved down by the
# same four steps, which leaves the share nearly as it was); the target keeps that bow.
BOW_FRACTION = -0.01193


class TrimError(ValueError):
    pass


def target(v35, v85):
    if not all(math.isfinite(v) for v in (v35, v85)) or v35 <= v85:
        raise TrimError(f"references out of order: V35 {v35}, V85 {v85}")
    return 0.5 * (v35 + v85) + BOW_FRACTION * (v35 - v85)


def nearest_code(readings, goal):
    """Code whose reading lies nearest the target; the lower code wins a tie."""
    if not readings:
        raise TrimError("no readings")
    for code, value in readings.items():
        if code not in CODES or not math.isfinite(value):
            raise TrimError(f"bad reading {code}: {value}")
    return min(sorted(readings), key=lambda code: abs(readings[code] - goal))


def tap(code):
    if code not in CODES:
        raise TrimError(f"code {code} out of range")
    return code + 8


def margin(code):
    """Codes left between a trim code and the nearer end of the range."""
    tap(code)
    return min(code - CODES[0], CODES[-1] - code)


def trim_bits(code):
    """TRIM[3:0] pin levels, two's complement, bit 0 first."""
    tap(code)
    return [(code >> bit) & 1 for bit in range(4)]


def select_bits(code):
    """Trim mux select levels, bit 0 first: the tap index, so MSB inverted from TRIM."""
    index = tap(code)
    return [(index >> bit) & 1 for bit in range(4)]
