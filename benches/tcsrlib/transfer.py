"""Trip temperatures from a scan-by-scan transfer: TEMP[4:0] against temperature."""
import re

TRIPS_C = (10.0, 35.0, 85.0, 95.0, 105.0)


class TransferError(ValueError):
    pass


SCAN = re.compile(r"^scan (-?\d+(?:\.\d+)?) ([01]{5})$")
TRIM = re.compile(r"^trim (-?\d+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)$")


def read_scans(text):
    """[(celsius, TEMP bits as int)] in temperature order, and the trim line's code."""
    scans, code = [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("scan"):
            match = SCAN.match(line)
            if not match:
                raise TransferError(f"garbled scan line: {line!r}")
            scans.append((float(match.group(1)), int(match.group(2), 2)))
        elif line.startswith("trim"):
            match = TRIM.match(line)
            if not match:
                raise TransferError(f"garbled trim line: {line!r}")
            code = int(match.group(1))
    if len(scans) < 2 or code is None:
        raise TransferError("no trim line or fewer than two scans")
    scans.sort()
    return scans, code


def trip_points(scans):
    """Each trip's temperature: midway between the last scan with its bit clear and the first with it set.

    Returns ({trip: celsius}, flips), where flips counts scans that break the thermometer order
    (a bit set below a clear one, or a bit that falls as the temperature rises)."""
    flips = 0
    for (_, low), (_, high) in zip(scans, scans[1:]):
        flips += bin(low & ~high).count("1")
    for _, code in scans:
        if code & (code + 1):
            flips += 1
    found = {}
    for bit, trip in enumerate(TRIPS_C):
        rising = [(a[0] + b[0]) / 2 for a, b in zip(scans, scans[1:])
                  if not a[1] >> bit & 1 and b[1] >> bit & 1]
        if not rising:
            raise TransferError(f"the {trip:g} C trip is not crossed")
        found[trip] = rising[0]
    return found, flips
