import os
import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# RESISTORS
# Magic reports l as the marker length: it takes 0.08 um off each end of the 66/13 marker for the
# contact head and adds 0.16 um back, so the marker is drawn at the netlist's l.
RES_WIDTH = 1.0
HEAD = 2.08                 # 2.0 um licon slot and its 0.08 um poly end
SLOT = 2.0
RES_PITCH = 1.6
LONG = 159.0
UNIT = 14.24
# RA and RREF, bottom to top, between the dummies
LONG_ORDER = [f"RA{10 - k}" for k in range(10)] + [f"RREF{k + 1}" for k in range(11)]
# RD1 (1), RD2 (2) and RS (S) units, left to right; mirrored about the centre unit but for its
# two neighbours, which take the odd RD2 and RS units
UNIT_ORDER = "1 2 S 1 2 1 2 1 S 1 2 1 2 1 2 S 1 2 1 2 1 S 1 2 1 S 2 1 2 1 2 1 S 1 2 1 2 1 S 2 1".split()

# TRANSISTORS
CUT = 0.17
COLUMN = 0.5                # source and drain column
M3_COLUMN = 0.6             # leaves room for the gate riser beside a rising source strap

# FLOORPLAN
RAIL = (0.0, 0.6)
BOTTOM_TRACKS = {"VLT": 1.3, "1": 1.95, "2": 2.6, "S": 3.25}
UNIT_BOTTOM = 4.1
TOP_TRACKS = {"1": 23.2, "2": 23.85, "S": 24.5, "VD2": 25.15, "VS2": 25.8, "VNODE": 26.45}
VTEMP_TRACK = TOP_TRACKS["VS2"]   # right of M2
UNIT_X0 = 2.5               # centre of the left dummy unit
LONG_X0 = 1.5               # left end of the long segments' poly
LONG_Y0 = 27.8              # centre of the lower dummy segment
VLT_X = 0.5
VNODE_X = 3.1
DUMMY_VSS_X = 163.0
NREF_X = 164.2
NREF_LINE = 3.9
PREF_LINE = 4.6
VDD_LINE = 8.7
SWITCH_X = 141.0            # MNEN and MPEN
MIRROR_X = 144.0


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
    d.square(VIA, x, y, 0.075)
    d.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def wire(d, layer, x1, y1, x2, y2, half=0.15):
    """Straight met1 or met2 run between two points on one axis."""
    if x1 == x2:
        d.box(layer, x1 - half, y1, x2 + half, y2)
    else:
        d.box(layer, x1, y1 - half, x2, y2 + half)


def riser(d, x, y_from, y_to):
    """met1 from a strap to a met2 track, with its via."""
    wire(d, MET1, x, y_from, x, y_to, 0.115)
    via(d, x, y_to)


# RESISTOR SEGMENT
def resistor(d, x, y, length, vertical):
    """One p+ poly segment, its marker starting at (x, y); returns the met1 pads of both heads."""
    def local(u1, v1, u2, v2):
        return (x + v1, y + u1, x + v2, y + u2) if vertical else (x + u1, y + v1, x + u2, y + v2)

    half = RES_WIDTH / 2
    d.box(POLY, *local(-HEAD, -half, length + HEAD, half))
    d.box(POLY_RES, *local(0, -half, length, half))
    pads = []
    for start, stop in ((-HEAD, 0.0), (length, length + HEAD)):
        inner = stop if start < 0 else start
        slot = (inner - SLOT, inner) if start < 0 else (inner, inner + SLOT)
        d.box(LICON, *local(slot[0], -0.095, slot[1], 0.095))
        li = (start, stop + 0.08) if start < 0 else (start - 0.08, stop)
        d.box(LI, *local(li[0], -half, li[1], half))
        for u in cut_positions(li[0], li[1], 0.36, 0.1):
            for v in (-0.18, 0.18):
                d.box(MCON, *local(u - CUT / 2, v - CUT / 2, u + CUT / 2, v + CUT / 2))
        pad = local(li[0] + 0.025, -half + 0.05, li[1] - 0.03, half - 0.05)
        d.box(MET1, *pad)
        pads.append(pad)
    return pads


def resistor_implants(d, x1, y1, x2, y2):
    """p+ implant, resistor implant and nitride cut over one array of segment poly."""
    d.box(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    d.box(RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    d.box(NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


# TRANSISTOR ROW
def finger_row(d, x0, y0, width, length, nets, column=COLUMN):
    """Diffusion with len(nets) - 1 gates; returns column and gate centres and the diffusion box."""
    columns, gates = [], []
    x = x0
    for index in range(len(nets)):
        columns.append(x + column / 2)
        x += column
        if index < len(nets) - 1:
            gates.append(x + length / 2)
            d.box(POLY, x, y0 - 0.13, x + length, y0 + width + 0.13)
            x += length
    d.box(DIFF, x0, y0, x, y0 + width)
    rows = cut_positions(y0, y0 + width, 0.34, 0.04)
    mcons = cut_positions(y0, y0 + width, 0.36, 0.06)
    for xc in columns:
        for y in rows:
            d.square(LICON, xc, y, CUT / 2)
        d.box(LI, xc - CUT / 2, rows[0] - 0.165, xc + CUT / 2, rows[-1] + 0.165)
        for y in mcons:
            d.square(MCON, xc, y, CUT / 2)
        d.box(MET1, xc - 0.115, mcons[0] - 0.145, xc + 0.115, mcons[-1] + 0.145)
    return columns, gates, (x0, y0, x, y0 + width)


def poly_contact(d, x, y):
    """licon on poly at (x, y) up to a met1 pad; the poly around it is drawn by the caller."""
    d.square(LICON, x, y, CUT / 2)
    d.square(NPC, x, y, 0.185)
    d.box(LI, x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
    d.square(MCON, x, y, CUT / 2)
    pad = (x - 0.115, y - 0.2, x + 0.115, y + 0.2)
    d.box(MET1, *pad)
    return pad


def gate_bar(d, gates, length, edge, near, far):
    """Poly bar from near to far, joining the gates that end at the diffusion edge."""
    d.box(POLY, gates[0] - length / 2, near, gates[-1] + length / 2, far)
    for x in gates:
        d.box(POLY, x - length / 2, edge, x + length / 2, near)


def drop(d, x, y_from):
    """met1 from a strap down to the VSS rail."""
    wire(d, MET1, x, RAIL[1] - 0.1, x, y_from, 0.115)


def tap_strip(d, implant, x1, y1, x2, y2):
    """Tap with licons and li; met1 is added where the strip is met."""
    d.box(TAP, x1, y1, x2, y2)
    d.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.box(LI, x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        for x in cut_positions(x1, x2, 0.34, 0.06):
            d.square(LICON, x, (y1 + y2) / 2, CUT / 2)
    else:
        for y in cut_positions(y1, y2, 0.34, 0.06):
            d.square(LICON, (x1 + x2) / 2, y, CUT / 2)


def switch(d, y, nets, gate_name):
    """Minimum device with its gate contact jogged over the left column, which is strapped the other way."""
    columns, gates, _ = finger_row(d, SWITCH_X, y, 0.42, 0.15, nets)
    d.box(POLY, gates[0] - 0.075, y + 0.42, gates[0] + 0.075, y + 1.0)
    d.box(POLY, SWITCH_X, y + 0.6, gates[0] + 0.075, y + 1.05)
    d.pin(MET1, gate_name, *poly_contact(d, SWITCH_X + 0.2, y + 0.825))
    return columns


def build():
    d = Drawing("sensor")
    long_span = 2 * HEAD + LONG
    right = LONG_X0 + long_span

    # VSS RAIL
    tap_strip(d, PSDM, 0.3, 0.15, right - 0.3, 0.45)
    for x in cut_positions(0.3, right - 0.3, 0.36, 0.06):
        d.square(MCON, x, 0.3, CUT / 2)
    d.box(MET1, 0.0, RAIL[0], right, RAIL[1])
    d.pin(MET1, "VSS", 0.0, RAIL[0], 1.0, RAIL[1])

    # LONG SEGMENTS: RA AND RREF
    names = ["DUMMY"] + LONG_ORDER + ["DUMMY"]
    row = {name: index for index, name in enumerate(names)}
    row_y = [LONG_Y0 + index * RES_PITCH for index in range(len(names))]
    pads = [resistor(d, LONG_X0 + HEAD, y, LONG, False) for y in row_y]
    left_pads = [pad[0] for pad in pads]
    right_pads = [pad[1] for pad in pads]
    resistor_implants(d, LONG_X0, row_y[0] - 0.5, right, row_y[-1] + 0.5)

    def join(side, first, second):
        lower, upper = side[min(first, second)], side[max(first, second)]
        d.box(MET1, lower[0], lower[1], upper[2], upper[3])
        d.box(LI, lower[0] - 0.025, lower[1], upper[2] + 0.03, upper[3])

    # both chains start on the left at VLT; each segment is left by its other head
    for name, count in (("RA", 10), ("RREF", 11)):
        chain = [row[f"{name}{index + 1}"] for index in range(count)]
        side = left_pads
        for this, following in zip(chain, chain[1:]):
            side = right_pads if side is left_pads else left_pads
            join(side, this, following)
    join(left_pads, row["RA1"], row["RREF1"])

    # dummies: a met1 strip over each; the upper one comes down the right side to the lower one,
    # which goes on down to the dummy unit
    for index in (0, len(names) - 1):
        d.box(MET1, left_pads[index][0], left_pads[index][1], right_pads[index][2], left_pads[index][3])
        via(d, DUMMY_VSS_X, row_y[index])
    wire(d, MET2, DUMMY_VSS_X, row_y[0], DUMMY_VSS_X, row_y[-1])

    # VLT down the left side; VNODE and NREF off the chain ends
    vlt_y = (row_y[row["RA1"]] + row_y[row["RREF1"]]) / 2
    wire(d, MET1, VLT_X - 0.15, vlt_y, LONG_X0 + 0.1, vlt_y)
    via(d, VLT_X, vlt_y)
    wire(d, MET2, VLT_X, BOTTOM_TRACKS["VLT"], VLT_X, vlt_y)
    d.pin(MET2, "VLT", VLT_X - 0.15, vlt_y - 2.0, VLT_X + 0.15, vlt_y - 1.0)
    via(d, VNODE_X, row_y[row["RA10"]])
    wire(d, MET2, VNODE_X, TOP_TRACKS["VNODE"], VNODE_X, row_y[row["RA10"]])
    via(d, NREF_X, row_y[row["RREF11"]])
    wire(d, MET2, NREF_X, NREF_LINE, NREF_X, row_y[row["RREF11"]])

    # UNIT ARRAY: RD1, RD2 AND RS
    units = ["DUMMY"] + UNIT_ORDER + ["DUMMY"]
    unit_x = [UNIT_X0 + index * RES_PITCH for index in range(len(units))]
    unit_pads = [resistor(d, x, UNIT_BOTTOM + HEAD, UNIT, True) for x in unit_x]
    unit_top = UNIT_BOTTOM + 2 * HEAD + UNIT
    resistor_implants(d, unit_x[0] - 0.5, UNIT_BOTTOM, unit_x[-1] + 0.5, unit_top)

    def stub(index, side, track_y):
        pad = unit_pads[index][0 if side == "bottom" else 1]
        edge = pad[1] if side == "bottom" else pad[3]
        riser(d, unit_x[index], edge + (0.1 if side == "bottom" else -0.1), track_y)

    def to_rail(index):
        drop(d, unit_x[index], unit_pads[index][0][1] + 0.1)

    # each string in chain order: (name, direction, side its first unit is entered on)
    strings = (("1", 1, "bottom"), ("2", -1, "top"), ("S", -1, "top"))
    ends = {}
    for name, direction, entry in strings:
        chain = [index for index, unit in enumerate(units) if unit == name][::direction]
        side = entry
        for this, following in zip(chain, chain[1:]):
            side = "top" if side == "bottom" else "bottom"
            track_y = (TOP_TRACKS if side == "top" else BOTTOM_TRACKS)[name]
            stub(this, side, track_y)
            stub(following, side, track_y)
            wire(d, MET2, unit_x[this], track_y, unit_x[following], track_y)
        ends[name] = (chain[0], chain[-1])

    # string ends: VLT, VD2 between RD1 and RD2, VS2, and VSS on the rail
    rd1_first, rd1_last = ends["1"]
    rd2_first, rd2_last = ends["2"]
    rs_first, rs_last = ends["S"]
    stub(rd1_first, "bottom", BOTTOM_TRACKS["VLT"])
    wire(d, MET2, VLT_X - 0.15, BOTTOM_TRACKS["VLT"], unit_x[rd1_first], BOTTOM_TRACKS["VLT"])
    stub(rd1_last, "top", TOP_TRACKS["VD2"])
    stub(rd2_first, "top", TOP_TRACKS["VD2"])
    stub(rs_first, "top", TOP_TRACKS["VS2"])
    to_rail(rd2_last)
    to_rail(rs_last)
    vd2_start = min(unit_x[rd1_last], unit_x[rd2_first])

    # unit dummies: a met1 strip over each, down to the rail; the lower long dummy comes down to the
    # left one
    for index in (0, len(units) - 1):
        x = unit_x[index]
        d.box(MET1, x - 0.45, unit_pads[index][0][1], x + 0.45, unit_pads[index][1][3])
        to_rail(index)
    wire(d, MET1, unit_x[0], unit_pads[0][1][3] - 0.1, unit_x[0], left_pads[0][1] + 0.1)

    # M2: EIGHT FINGERS BETWEEN DUMMY ISLANDS
    m2_y = 11.0
    m2_width = 10.0
    dummy_left = finger_row(d, 72.0, m2_y, m2_width, 0.5, ["VSS", "VSS"])
    nets = ["VD2", "VS2"] * 4 + ["VD2"]
    columns, gates, _ = finger_row(d, 74.1, m2_y, m2_width, 0.5, nets)
    dummy_right = finger_row(d, 83.2, m2_y, m2_width, 0.5, ["VSS", "VSS"])
    # the rail is too far from the top of M2 (LU.2), so the dummies carry substrate taps
    for tap_x, column_x in ((71.2, dummy_left[0][0]), (85.1, dummy_right[0][-1])):
        tap_strip(d, PSDM, tap_x, m2_y, tap_x + 0.4, m2_y + m2_width)
        d.box(LI, min(tap_x, column_x), m2_y + 1.0, max(tap_x + 0.4, column_x), m2_y + 1.4)
    for island in (dummy_left, dummy_right):
        x1, _, x2, _ = island[2]
        gate = island[1][0]
        d.box(POLY, gate - 0.25, m2_y - 0.7, gate + 0.25, m2_y)
        poly_contact(d, gate, m2_y - 0.45)
        d.box(MET1, x1, RAIL[1] - 0.1, x2, m2_y + 0.3)
    top = m2_y + m2_width
    gate_bar(d, gates, 0.5, top, top + 0.25, top + 0.65)
    m2_gate = gates[3]
    poly_contact(d, m2_gate, top + 0.45)
    riser(d, m2_gate, top + 0.45, TOP_TRACKS["VNODE"])
    for x, net in zip(columns, nets):
        riser(d, x, top - 0.2, TOP_TRACKS[net])
    d.box(NSDM, dummy_left[2][0] - 0.125, m2_y - 0.125, dummy_right[2][2] + 0.125, top + 0.125)
    vs2_end = columns[-2]
    wire(d, MET2, unit_x[rs_first], TOP_TRACKS["VS2"], vs2_end + 0.15, TOP_TRACKS["VS2"])
    d.text(MET2_LABEL, "VS2", vs2_end - 1.0, TOP_TRACKS["VS2"])

    # M3: LEVEL SHIFTER IN ITS OWN WELL AT VTEMP
    m3_y = 9.0
    m3_width = 12.0
    m3_x = 87.3
    nets = ["VTEMP", "VSS"] * 4 + ["VTEMP"]
    columns, gates, island = finger_row(d, m3_x, m3_y, m3_width, 0.25, nets, M3_COLUMN)
    top = m3_y + m3_width
    taps = ((m3_x - 0.9, m3_x - 0.5, columns[0]), (island[2] + 0.5, island[2] + 0.9, columns[-1]))
    for x1, x2, column_x in taps:
        tap_strip(d, NSDM, x1, m3_y, x2, top)
        d.box(LI, min(x1, column_x), m3_y + 1.0, max(x2, column_x), m3_y + 1.4)
    d.box(PSDM, m3_x - 0.25, m3_y - 0.125, island[2] + 0.25, top + 0.125)
    d.box(NWELL, m3_x - 1.3, m3_y - 0.4, island[2] + 1.3, top + 1.0)
    gate_bar(d, gates, 0.25, top, top + 0.25, top + 0.65)
    m3_gate = gates[4]
    poly_contact(d, m3_gate, top + 0.45)
    riser(d, m3_gate, top + 0.45, TOP_TRACKS["VD2"])
    for x, net in zip(columns, nets):
        if net == "VTEMP":
            riser(d, x, top - 0.2, VTEMP_TRACK)
        else:
            drop(d, x, m3_y + 0.2)
    wire(d, MET2, vd2_start, TOP_TRACKS["VD2"], m3_gate + 0.15, TOP_TRACKS["VD2"])
    d.text(MET2_LABEL, "VD2", m3_gate - 1.0, TOP_TRACKS["VD2"])
    vtemp_start = columns[0]

    # M1
    m1_y = 13.0
    columns, gates, island = finger_row(d, 98.0, m1_y, 0.42, 12.0, ["VSS", "VNODE"])
    d.box(NSDM, island[0] - 0.125, m1_y - 0.125, island[2] + 0.125, m1_y + 0.545)
    d.box(POLY, gates[0] - 0.25, m1_y - 0.75, gates[0] + 0.25, m1_y)
    d.pin(MET1, "VIN", *poly_contact(d, gates[0], m1_y - 0.45))
    drop(d, columns[0], m1_y + 0.2)
    riser(d, columns[1], m1_y + 0.2, TOP_TRACKS["VNODE"])
    wire(d, MET2, VNODE_X - 0.15, TOP_TRACKS["VNODE"], columns[1] + 0.15, TOP_TRACKS["VNODE"])
    d.text(MET2_LABEL, "VNODE", 60.0, TOP_TRACKS["VNODE"])

    # FOLLOWER BIAS: NFET MIRROR AND MNEN
    # MNR outside, MNM inside (ABBA); every gate is NREF
    n_y = 1.6
    nets = ["NREF", "VSS", "PREF", "VSS", "NREF"]
    columns, gates, island = finger_row(d, MIRROR_X, n_y, 1.0, 4.0, nets)
    gate_bar(d, gates, 4.0, n_y + 1.0, n_y + 1.25, n_y + 1.65)
    poly_contact(d, gates[0], n_y + 1.45)
    riser(d, gates[0], n_y + 1.45, NREF_LINE)
    for x, net in zip(columns, nets):
        if net == "VSS":
            drop(d, x, n_y + 0.2)
        else:
            riser(d, x, n_y + 0.8, NREF_LINE if net == "NREF" else PREF_LINE)
    en_columns = switch(d, n_y, ["VSS", "NREF"], "ENB")
    drop(d, en_columns[0], n_y + 0.2)
    riser(d, en_columns[1], n_y + 0.2, NREF_LINE)
    d.box(NSDM, SWITCH_X - 0.125, n_y - 0.125, island[2] + 0.125, n_y + 1.125)
    wire(d, MET2, en_columns[1] - 0.15, NREF_LINE, NREF_X + 0.15, NREF_LINE)

    # FOLLOWER BIAS: PFET MIRROR AND MPEN IN THE VDD WELL
    # MPR outside, MPO inside; every gate is PREF
    p_y = 6.35
    nets = ["PREF", "VDD", "VTEMP", "VDD", "PREF"]
    columns, gates, island = finger_row(d, MIRROR_X, p_y, 1.0, 4.0, nets)
    gate_bar(d, gates, 4.0, p_y, p_y - 0.25, p_y - 0.65)
    poly_contact(d, gates[0], p_y - 0.45)
    riser(d, gates[0], p_y - 0.45, PREF_LINE)
    tap_y = (VDD_LINE - 0.15, VDD_LINE + 0.15)
    tap_strip(d, NSDM, SWITCH_X, tap_y[0], island[2], tap_y[1])
    for x, net in zip(columns, nets):
        if net == "VDD":
            riser(d, x, p_y + 0.8, VDD_LINE)
            d.square(MCON, x, VDD_LINE, CUT / 2)
        elif net == "PREF":
            riser(d, x, p_y + 0.2, PREF_LINE)
        else:
            riser(d, x, p_y + 0.8, VTEMP_TRACK)
    wire(d, MET2, vtemp_start - 0.15, VTEMP_TRACK, columns[2] + 0.15, VTEMP_TRACK)
    d.pin(MET2, "VTEMP", columns[2] - 3.0, VTEMP_TRACK - 0.15, columns[2] - 2.0, VTEMP_TRACK + 0.15)
    en_columns = switch(d, p_y, ["PREF", "VDD"], "EN")
    riser(d, en_columns[0], p_y + 0.2, PREF_LINE)
    riser(d, en_columns[1], p_y + 0.2, VDD_LINE)
    d.square(MCON, en_columns[1], VDD_LINE, CUT / 2)
    d.box(PSDM, SWITCH_X - 0.125, p_y - 0.125, island[2] + 0.125, p_y + 1.125)
    d.box(NWELL, SWITCH_X - 0.6, p_y - 1.25, island[2] + 0.6, tap_y[1] + 0.6)
    wire(d, MET2, en_columns[0] - 0.15, PREF_LINE, columns[-1] + 0.15, PREF_LINE)
    wire(d, MET2, en_columns[1] - 0.15, VDD_LINE, columns[-2] + 0.15, VDD_LINE)
    d.pin(MET2, "VDD", en_columns[1], VDD_LINE - 0.15, en_columns[1] + 1.0, VDD_LINE + 0.15)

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
    view.save_image(path, 800, 330)


if __name__ == "__main__":
    gds_path, png_path = sys.argv[1], sys.argv[2]
    layout = build()
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    render(layout, png_path)
