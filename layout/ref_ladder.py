import os
import sys

import klayout.db as db

# LAYERS
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# SECTIONS
# VLT down to VSS: (name, segments, marker length). The marker is drawn at the netlist's l, which
# is what Magic reports. Lengths differ by a few percent between sections so that every segment
# carries about the same share of head, and each tap lands on its target.
SECTIONS = [
    ("RTOP", 10, 16.025),
    ("R01", 6, 15.825),
    ("R12", 11, 16.14),
    ("R23", 2, 16.87),
    ("R34", 2, 16.63),
    ("RBOT", 51, 16.31),
]
NODES = ["VLT", "R0", "R1", "R2", "R3", "R4", "VSS"]

# RESISTOR SEGMENT
RES_WIDTH = 0.35
HEAD = 2.08                 # 2.0 um licon slot and its 0.08 um poly end
SLOT = 2.0
PITCH = 0.85                # 0.5 um of poly spacing, over the 0.48 um the kit's generator keeps
CUT = 0.17

# FLOORPLAN
RAIL = (0.0, 0.6)
POLY_BOTTOM = 1.5
X0 = 0.6                    # centre of the left dummy
PIN_LENGTH = 1.0


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                               snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, metal, name, x1, y1, x2, y2):
        label, pin = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN)}[metal]
        self.box(pin, x1, y1, x2, y2)
        self.text(label, name, (x1 + x2) / 2, (y1 + y2) / 2)


def cut_positions(start, stop, pitch, margin):
    """Centres of cuts along a run, as many as fit at this pitch, centred."""
    span = stop - start - 2 * margin
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via(d, x, y):
    x, y = snap(x), snap(y)
    d.square(VIA, x, y, 0.075)
    d.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def resistor(d, x, y, length):
    """One vertical p+ poly segment, its marker from (x, y) up; returns the met1 pads of both heads."""
    half = RES_WIDTH / 2
    d.box(POLY, x - half, y - HEAD, x + half, y + length + HEAD)
    d.box(POLY_RES, x - half, y, x + half, y + length)
    pads = []
    for lower in (True, False):
        slot = (y - SLOT, y) if lower else (y + length, y + length + SLOT)
        li = (y - HEAD, y + 0.08) if lower else (y + length - 0.08, y + length + HEAD)
        d.box(LICON, x - 0.095, slot[0], x + 0.095, slot[1])
        d.box(LI, x - half, li[0], x + half, li[1])
        for v in cut_positions(li[0], li[1], 0.36, 0.1):
            d.square(MCON, x, v, CUT / 2)
        pad = (x - 0.125, li[0] + 0.025, x + 0.125, li[1] - 0.03)
        d.box(MET1, *pad)
        pads.append(pad)
    return pads


def build():
    d = Drawing("ref_ladder")

    # SEGMENT ORDER
    # one serpentine, VLT into the bottom of the first segment; a dummy of its neighbour's length at
    # each end
    lengths = [SECTIONS[0][2]]
    ends = []
    for _, count, length in SECTIONS:
        lengths += [length] * count
        ends.append(len(lengths) - 1)
    lengths.append(SECTIONS[-1][2])
    last = len(lengths) - 1
    xs = [X0 + index * PITCH for index in range(len(lengths))]
    body = POLY_BOTTOM + HEAD
    pads = [resistor(d, x, body, length) for x, length in zip(xs, lengths)]
    top = body + max(lengths) + HEAD
    right = xs[-1] + X0

    # IMPLANTS
    half = RES_WIDTH / 2
    d.box(PSDM, xs[0] - half - 0.11, POLY_BOTTOM - 0.11, xs[-1] + half + 0.11, top + 0.11)
    d.box(RPM, xs[0] - half - 0.2, POLY_BOTTOM - 0.2, xs[-1] + half + 0.2, top + 0.2)
    d.box(NPC, xs[0] - half - 0.095, POLY_BOTTOM - 0.095, xs[-1] + half + 0.095, top + 0.095)

    # VSS RAIL AND SUBSTRATE TAP
    d.box(TAP, 0.3, 0.15, right - 0.3, 0.45)
    d.box(PSDM, 0.175, 0.025, right - 0.175, 0.575)
    d.box(LI, 0.3, 0.15, right - 0.3, 0.45)
    for x in cut_positions(0.3, right - 0.3, 0.34, 0.06):
        d.square(LICON, x, 0.3, CUT / 2)
    for x in cut_positions(0.3, right - 0.3, 0.36, 0.06):
        d.square(MCON, x, 0.3, CUT / 2)
    d.box(MET1, 0.0, RAIL[0], right, RAIL[1])
    d.pin(MET1, "VSS", 0.0, RAIL[0], 1.0, RAIL[1])

    # STRAPS
    # segment k and k + 1 meet at the top for odd k, at the bottom for even k
    straps = {}
    for index in range(1, last - 1):
        side = 1 if index % 2 else 0
        first, second = pads[index][side], pads[index + 1][side]
        strap = (first[0], min(first[1], second[1]), second[2], max(first[3], second[3]))
        d.box(MET1, *strap)
        straps[index] = (side, strap)

    # DUMMIES AND THE VSS END
    # a met1 strip over each dummy, both heads down to the rail; an even number of segments leaves
    # the chain on a free bottom head, which drops to the rail
    if (last - 1) % 2:
        raise ValueError("the chain must end at the bottom, beside the rail")
    for index in (0, last):
        x = xs[index]
        d.box(MET1, x - 0.125, RAIL[1] - 0.1, x + 0.125, pads[index][1][3])
    d.box(MET1, xs[last - 1] - 0.125, RAIL[1] - 0.1, xs[last - 1] + 0.125, pads[last - 1][0][3])

    # PINS
    # every pin on met2 from its via straight out to the nearer edge
    def leave(name, x, y, side):
        x, y = snap(x), snap(y)
        via(d, x, y)
        if side:
            d.box(MET2, x - 0.15, y, x + 0.15, top + 0.3)
            d.pin(MET2, name, x - 0.15, top + 0.3 - PIN_LENGTH, x + 0.15, top + 0.3)
        else:
            d.box(MET2, x - 0.15, 0.0, x + 0.15, y)
            d.pin(MET2, name, x - 0.15, 0.0, x + 0.15, PIN_LENGTH)

    first_pad = pads[1][0]
    leave("VLT", xs[1], (first_pad[1] + first_pad[3]) / 2, 0)
    for name, end in zip(NODES[1:-1], ends):
        side, strap = straps[end]
        leave(name, (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2, side)

    return d.layout


def render(layout, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.show_layout(layout, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(path, 800, 280)


if __name__ == "__main__":
    gds_path, png_path = sys.argv[1], sys.argv[2]
    layout = build()
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    render(layout, png_path)
