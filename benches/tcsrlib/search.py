"""Searches for the temperature at which a decision turns over."""


class SearchError(RuntimeError):
    pass


def bisect(decide, low, high, tolerance):
    """Lowest temperature within tolerance at which decide() is true; false at low, true at high."""
    if not low < high or tolerance <= 0:
        raise SearchError(f"bad bracket {low} {high} {tolerance}")
    if decide(low):
        raise SearchError(f"already true at {low}")
    if not decide(high):
        raise SearchError(f"still false at {high}")
    return narrow(decide, low, high, tolerance)


def narrow(decide, low, high, tolerance):
    """Bisection of a bracket where decide() is false at low and true at high, to within tolerance."""
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def falling_root(value, low, high, first, second, tolerance, steps=12):
    """Where a falling, nearly straight value crosses zero inside [low, high], by secant steps from two
    first points; each step is kept inside the span, and a value that stays on one side of zero at
    an end of the span, or rises, fails."""
    if not low <= first < second <= high or tolerance <= 0:
        raise SearchError(f"bad span {low} {high} or first points {first} {second}")
    a, fa = first, value(first)
    b, fb = second, value(second)
    for _ in range(steps):
        if (fb - fa) / (b - a) >= 0:
            raise SearchError(f"value does not fall between {a:g} and {b:g}: {fa:g}, {fb:g}")
        c = min(max(b - fb * (b - a) / (fb - fa), low), high)
        if abs(c - b) < tolerance:
            return c
        fc = value(c)
        if (c == low and fc < 0) or (c == high and fc > 0):
            raise SearchError(f"no crossing inside {low:g} to {high:g}: {fc:g} at {c:g}")
        a, fa, b, fb = b, fb, c, fc
    raise SearchError(f"no convergence to {tolerance:g} in {steps} steps")


def confirm(decide, guess, low, high, tolerance):
    """Lowest temperature within tolerance at which decide() is true, near a guess: two decisions half
    a tolerance either side of it confirm it; otherwise steps that double move away from it until the
    decision turns, and bisection closes that bracket. decide() must be false at low and true at high."""
    if not low < high or tolerance <= 0:
        raise SearchError(f"bad bracket {low} {high} {tolerance}")
    below = min(max(guess - 0.5 * tolerance, low), high - tolerance)
    above = below + tolerance
    step = tolerance
    if decide(below):
        above = below
        while True:
            if above <= low:
                raise SearchError(f"already true at {low}")
            below = max(above - step, low)
            if not decide(below):
                break
            above, step = below, 2 * step
    elif not decide(above):
        below = above
        while True:
            if below >= high:
                raise SearchError(f"still false at {high}")
            above = min(below + step, high)
            if decide(above):
                break
            below, step = above, 2 * step
    return narrow(decide, below, above, tolerance)
