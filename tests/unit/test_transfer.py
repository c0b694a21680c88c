import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from tcsrlib import transfer  # noqa: E402


def scan_text(points, code=-4):
    lines = [f"trim {code} 1.131 0.944 1.035"]
    lines += [f"scan {celsius:.1f} {bits}" for celsius, bits in points]
    return "\n".join(lines) + "\n"


IDEAL = [(9.8, "00000"), (10.2, "00001"), (34.8, "00001"), (35.2, "00011"), (84.8, "00011"),
         (85.2, "00111"), (94.8, "00111"), (95.2, "01111"), (104.8, "01111"), (105.2, "11111")]


def test_trip_points_known_answer():
    scans, code = transfer.read_scans(scan_text(IDEAL))
    trips, flips = transfer.trip_points(scans)
    assert code == -4
    assert flips == 0
    assert trips == pytest.approx({10.0: 10.0, 35.0: 35.0, 85.0: 85.0, 95.0: 95.0, 105.0: 105.0})


def test_trip_points_any_line_order():
    scans, _ = transfer.read_scans(scan_text(IDEAL[::-1]))
    assert transfer.trip_points(scans)[0][35.0] == pytest.approx(35.0)


def test_bit_order_matters():
    # TEMP[0] is the 10 C trip: a code written the wrong way round is a break, not a trip
    swapped = [(celsius, bits[::-1]) for celsius, bits in IDEAL]
    scans, _ = transfer.read_scans(scan_text(swapped))
    trips, flips = transfer.trip_points(scans)
    assert flips > 0
    assert trips[10.0] == pytest.approx(105.0)


def test_falling_bit_counts_as_break():
    points = IDEAL[:4] + [(40.0, "00001")] + IDEAL[4:]
    scans, _ = transfer.read_scans(scan_text(points))
    assert transfer.trip_points(scans)[1] >= 1


@pytest.mark.parametrize("text", ["", "trim -4 1 1 1\nscan 1.0 00000\n",
                                  "trim -4 1 1 1\nscan 1.0 0000\nscan 2.0 00001\n",
                                  "scan 1.0 00000\nscan 2.0 00001\n",
                                  "trim x 1 1 1\nscan 1.0 00000\nscan 2.0 00001\n"])
def test_garbled_or_short_input_fails(text):
    with pytest.raises(transfer.TransferError):
        transfer.read_scans(text)


def test_uncrossed_trip_fails():
    scans, _ = transfer.read_scans(scan_text(IDEAL[:6]))
    with pytest.raises(transfer.TransferError):
        transfer.trip_points(scans)
