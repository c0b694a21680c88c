"""The sequencer's wake and slot lengths, as `make seq-params` writes them from rtl/seq.sv."""
import os
import re

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PATH = os.path.join(ROOT, "build", "seq", "seq_params.spice")
LINE = re.compile(r"^\.param seq_wake_cycles=(\d+) seq_slot_cycles=(\d+)\s*$", re.M)


def lengths(path=PATH):
    """(wake cycles, slot cycles); a missing file or a garbled line is an error."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing; run make seq-params")
    found = LINE.findall(open(path).read())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .param line with the wake and slot lengths")
    wake, slot = (int(value) for value in found[0])
    if wake < 1 or slot < 3:
        raise ValueError(f"{path}: wake {wake} and slot {slot} cycles cannot make a scan")
    return wake, slot
