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

# SEGMENTS
# Magic reports l as the 66/13 marker length, so the marker is drawn at the netlist's l. All three
# lengths are within 0.02 um of each other, so the heads are the same share of every section.
RES_WIDTH = 0.35
HEAD = 2.08                 # 2.0 um licon slot and its 0.08 um poly end
SLOT = 2.0
CUT = 0.17
PAD_HALF = 0.145            # met1 over a head, wide enough for a via
STEP = 2.86
TOP = 2.845
BOTTOM = 2.865
DUMMY = STEP
STEPS = 15
TOP_SEGMENTS = 34
BOTTOM_SEGMENTS = 319

# FLOORPLAN
# Left to right: dummy, RBOT (a), RTOP (a), S1 to S15, RTOP (b), RBOT (b), dummy; each section
# is centred on the array. Taps leave at the bottom edge, T0 on the left, in the trim mux's order.
PITCH = 0.85                # 0.5 um of poly spacing, over the 0.48 um (poly.9) the kit's generator keeps
X0 = 0.8                    # centre of the left dummy
ARRAY_Y = 2.2               # lower poly end
TAP_TRACK = 1.6             # T0, from S1 to RBOT1 under RTOP (a)
LINK_TRACK = 1.0            # RTOP (a) to RTOP (b) under the tap string
PIN_HEIGHT = 0.5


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


def wire(d, layer, x1, y1, x2, y2, half=0.15):
    """Straight run between two points on one axis."""
    if x1 == x2:
        d.box(layer, x1 - half, y1, x2 + half, y2)
    else:
        d.box(layer, x1, y1 - half, x2, y2 + half)


def pads(x, length):
    """met1 pads over the lower and upper heads of a segment at x."""
    lower = (x - PAD_HALF, ARRAY_Y + 0.025, x + PAD_HALF, ARRAY_Y + HEAD + 0.05)
    upper_start = ARRAY_Y + HEAD + length
    upper = (x - PAD_HALF, upper_start - 0.05, x + PAD_HALF, upper_start + HEAD - 0.03)
    return {"bottom": lower, "top": upper}


# RESISTOR SEGMENT
def resistor(d, x, length):
    """One vertical p+ poly segment, its marker starting HEAD above ARRAY_Y."""
    half = RES_WIDTH / 2
    body = ARRAY_Y + HEAD
    d.box(POLY, x - half, ARRAY_Y, x + half, body + length + HEAD)
    d.box(POLY_RES, x - half, body, x + half, body + length)
    for slot, li in (((body - SLOT, body), (ARRAY_Y, body + 0.08)),
                     ((body + length, body + length + SLOT), (body + length - 0.08, body + length + HEAD))):
        d.box(LICON, x - 0.095, slot[0], x + 0.095, slot[1])
        d.box(LI, x - half, li[0], x + half, li[1])
        for y in cut_positions(li[0], li[1], 0.36, 0.1):
            d.square(MCON, x, y, CUT / 2)
    for pad in pads(x, length).values():
        d.box(MET1, *pad)


def join(d, first, second):
    """met1 strap over two pads."""
    d.box(MET1, min(first[0], second[0]), min(first[1], second[1]),
          max(first[2], second[2]), max(first[3], second[3]))


def other(end):
    return "top" if end == "bottom" else "bottom"


def build():
    d = Drawing("trim_ladder")

    # COLUMNS
    half_bottom = BOTTOM_SEGMENTS // 2
    half_top = TOP_SEGMENTS // 2
    sections = ([("dummy", DUMMY)] + [("RBOT", BOTTOM)] * half_bottom + [("RTOP", TOP)] * half_top
                + [("S", STEP)] * STEPS + [("RTOP", TOP)] * (TOP_SEGMENTS - half_top)
                + [("RBOT", BOTTOM)] * (BOTTOM_SEGMENTS - half_bottom) + [("dummy", DUMMY)])
    xs = [X0 + index * PITCH for index in range(len(sections))]
    lengths = [length for _, length in sections]
    first_step = sections.index(("S", STEP))
    top_a = range(first_step - half_top, first_step)
    top_b = range(first_step + STEPS, first_step + STEPS + TOP_SEGMENTS - half_top)
    bottom_a = range(1, first_step - half_top)
    bottom_b = range(top_b[-1] + 1, len(sections) - 1)
    steps = range(first_step, first_step + STEPS)

    for x, length in zip(xs, lengths):
        resistor(d, x, length)
    column_pads = [pads(x, length) for x, length in zip(xs, lengths)]
    poly_top = ARRAY_Y + 2 * HEAD + max(lengths)
    right = xs[-1] + X0

    # implants over the whole array
    x1, x2 = xs[0] - RES_WIDTH / 2, xs[-1] + RES_WIDTH / 2
    d.box(PSDM, x1 - 0.11, ARRAY_Y - 0.11, x2 + 0.11, poly_top + 0.11)
    d.box(RPM, x1 - 0.2, ARRAY_Y - 0.2, x2 + 0.2, poly_top + 0.2)
    d.box(NPC, x1 - 0.095, ARRAY_Y - 0.095, x2 + 0.095, poly_top + 0.095)

    # CHAIN FROM VLT TO VSS
    # Each segment is left by the other end; neighbours in the chain share a strap, and the three
    # jumps between sections run on tracks below and above the array.
    chain = (list(reversed(top_a)) + list(reversed(top_b)) + list(reversed(steps))
             + list(reversed(bottom_a)) + list(bottom_b))
    entry = {chain[0]: "top"}
    jumps = []
    for this, following in zip(chain, chain[1:]):
        end = other(entry[this])
        entry[following] = end
        if abs(this - following) == 1:
            join(d, column_pads[this][end], column_pads[following][end])
        else:
            jumps.append((this, following, end))
    exit_end = other(entry[chain[-1]])

    def to_track(column, end, track_y, layer):
        """A riser from a pad to a track."""
        x = xs[column]
        pad = column_pads[column][end]
        start = pad[1] + 0.2 if end == "bottom" else pad[3] - 0.2
        if layer == MET1:
            wire(d, MET1, x, min(start, track_y), x, max(start, track_y), PAD_HALF)
        else:
            via(d, x, start)
            wire(d, MET2, x, min(start, track_y), x, max(start, track_y), 0.1)

    # T0 runs on met1 next to the array and RTOP (a) to RTOP (b) on met1 below it, reached on met2;
    # RBOT (a) to RBOT (b) runs on met2 above the array, reached on met1
    link_y = poly_top + 0.7
    for this, following, end in jumps:
        if end == "top":
            track_y, riser, track_layer = link_y, MET1, MET2
        elif this == steps[0]:
            track_y, riser, track_layer = TAP_TRACK, MET1, MET1
        else:
            track_y, riser, track_layer = LINK_TRACK, MET2, MET1
        for column in (this, following):
            to_track(column, end, track_y, riser)
            if riser != track_layer:
                via(d, xs[column], track_y)
        wire(d, track_layer, min(xs[this], xs[following]) - 0.17, track_y,
             max(xs[this], xs[following]) + 0.17, track_y, 0.17)

    # TAPS
    # T1 to T15 are the straps between steps, T0 the lower end of S1 on its track; each goes down a
    # gap of the array on met2 to its pin
    for k in range(16):
        x = (xs[steps[0]] + xs[steps[0] - 1]) / 2 + k * PITCH
        if k == 0:
            y = TAP_TRACK
        else:
            end = "top" if k % 2 else "bottom"
            lower, upper = steps[0] + k - 1, steps[0] + k
            y = (max(column_pads[lower][end][1], column_pads[upper][end][1])
                 + min(column_pads[lower][end][3], column_pads[upper][end][3])) / 2
        via(d, x, y)
        wire(d, MET2, x, 0.0, x, y, 0.1)
        d.pin(MET2, f"T{k}", x - 0.1, 0.0, x + 0.1, PIN_HEIGHT)

    # VSS RAIL AND SUBSTRATE TAP
    rail = (poly_top + 2.0, poly_top + 2.6)
    tap = (rail[0] + 0.15, rail[1] - 0.15)
    d.box(TAP, 0.3, tap[0], right - 0.3, tap[1])
    d.box(PSDM, 0.175, tap[0] - 0.125, right - 0.175, tap[1] + 0.125)
    d.box(LI, 0.3, tap[0], right - 0.3, tap[1])
    for x in cut_positions(0.3, right - 0.3, 0.34, 0.12):
        d.square(LICON, x, (tap[0] + tap[1]) / 2, CUT / 2)
    for x in cut_positions(0.3, right - 0.3, 0.36, 0.06):
        d.square(MCON, x, (tap[0] + tap[1]) / 2, CUT / 2)
    d.box(MET1, 0.0, rail[0], right, rail[1])
    d.pin(MET1, "VSS", 0.0, rail[0], 1.0, rail[1])

    # dummies: a met1 strip over each, up to the rail; RBOT leaves into the right one
    for column in (0, len(sections) - 1):
        lower, upper = column_pads[column]["bottom"], column_pads[column]["top"]
        d.box(MET1, lower[0], lower[1], upper[2], upper[3])
        wire(d, MET1, xs[column], upper[3] - 0.1, xs[column], rail[0] + 0.1, PAD_HALF)
    last = chain[-1]
    if last != len(sections) - 2:
        raise ValueError("RBOT must end next to the right dummy")
    join(d, column_pads[last][exit_end], column_pads[last + 1][exit_end])

    # VLT: up from RTOP1 across the rail on met2
    vlt_column = chain[0]
    vlt_y = link_y + 0.7
    wire(d, MET1, xs[vlt_column], column_pads[vlt_column]["top"][3] - 0.1, xs[vlt_column], vlt_y, PAD_HALF)
    via(d, xs[vlt_column], vlt_y)
    wire(d, MET2, xs[vlt_column], vlt_y, xs[vlt_column], rail[1], 0.1)
    d.pin(MET2, "VLT", xs[vlt_column] - 0.1, rail[1] - PIN_HEIGHT, xs[vlt_column] + 0.1, rail[1])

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
    view.save_image(path, 800, 120)


if __name__ == "__main__":
    gds_path, png_path = sys.argv[1], sys.argv[2]
    layout = build()
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    render(layout, png_path)
