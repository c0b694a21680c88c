import os
import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
BOUNDARY = (235, 4)

# DEVICES
CUT = 0.17
COLUMN = 0.5                # source and drain column
LOGIC_COLUMN = 0.7          # leaves room for a gate contact beside a strap that crosses the gap
PAIR_WIDTH = 3.0
TAIL_WIDTH = 0.5            # MT 0.5/0.6 um: limits the tail current, so the pair integrates longer
TAIL_LENGTH = 0.6
PAIR_LENGTH = 2.5

# INPUT PAIR
# Two rows of four fingers between dummies, x from -9.25 to 9.25. The lower row is ABBA and the
# upper row BAAB (A on INP), so both sides share one centroid and X1 and X2 get three drain
# columns each. The X tracks run in the channel between the rows, whose contents turn into each
# other by a half turn about its centre (X1 into X2), because 0.5 fF more on X1 than on X2 moves
# the offset by 5 to 9 mV. The gates are contacted outside the rows.
LOWER_NETS = ["VSS", "X1", "TAIL", "X2", "TAIL", "X1", "VSS"]
LOWER_GATES = ["VSS", "INP", "INN", "INN", "INP", "VSS"]
UPPER_NETS = ["VSS", "X2", "TAIL", "X1", "TAIL", "X2", "VSS"]
UPPER_GATES = ["VSS", "INN", "INP", "INP", "INN", "VSS"]

# ROWS (y, bottom to top)
RAIL0 = (0.0, 0.6)                  # VSS
LOWER_OUTER = {"INN": 1.25, "INP": 2.05}
LOWER_Y = 2.6
CHANNEL_TRACKS = {("X2", "lower"): 6.15, ("X1", "lower"): 6.75, ("X2", "upper"): 7.35, ("X1", "upper"): 7.95}
UPPER_Y = 8.5
UPPER_OUTER = {"INN": 12.05, "INP": 12.85}
TAIL_Y = 14.0                       # MT: VSS column, gate, TAIL column
RAIL1 = (15.9, 16.5)                # VSS
LATCH_N_Y = 17.0
LATCH_X_LINK = 17.4
SHIELD_Y = (19.5, 21.3)             # VDD lines above and below the crossovers
CROSS_Y = (20.1, 20.7)              # OUTP to the left gates, OUTN to the right gates
NWELL_Y = (21.6, 27.6)
LATCH_P_Y = 21.8
RESET_Y = 22.8
CLOCK_Y = 22.35
RESET_X_LINK = 23.3
RAIL2 = (24.3, 24.9)                # VDD
LOGIC_P_Y = 25.4
CONTACT_Y = 27.11
QB_LINK = 27.75
Q_LINK = 28.35
LOGIC_N_Y = 28.9
PIN_VIA_Y = 29.75
RAIL3 = (30.2, 30.8)                # VSS

# COLUMNS (x, from the centre line)
X_LINE = 9.9                        # X1 left, X2 right
VSS_LINE = 10.8
RAIL_HALF = 11.1
LATCH_X0 = 1.35                     # inner diffusion edge of MN and MP
RESET_X0 = 3.3                      # inner diffusion edge of MR3 and MR4
OUTER_VIA = 6.5                     # the input tracks step up to met3 here
LEAD_X = 12.0                       # met3 input leads, 1.5 um clear of the capacitors

# CAPACITORS: 31 x 31 um each, left (INP) and right (INN)
CAP_SIZE = 31.0
CAP_INNER = 13.7
CAP_Y = 1.2
PLATE_MARGIN = 0.2
CAP_VIA3_PITCH = 0.6

# LOGIC ROW, left to right: (x0, column, length, pfet width, nfet width, pfet nets, nfet nets, gates);
# the hold inverters share the centre diffusion, mirrored about the centre line
LOGIC = {
    "output": (-6.15, COLUMN, 0.5, 1.0, 0.5, ["OUT", "VDD"], ["OUT", "VSS"], ["QB"]),
    "nor2": (-4.15, LOGIC_COLUMN, 0.15, 0.84, 0.42, ["QB", "MID", "VDD"], ["QB", "VSS", "QB"], ["Q", "SET"]),
    "hold": (-1.25, COLUMN, 0.5, 0.84, 0.42, ["SET", "VDD", "RST"], ["SET", "VSS", "RST"], ["OUTN", "OUTP"]),
    "nor3": (1.75, LOGIC_COLUMN, 0.15, 1.26, 0.42, ["VDD", "MIDA", "MIDB", "Q"], ["VSS", "Q", "VSS", "Q"],
             ["RST", "QB", "ENB"]),
}
TOP = CAP_Y + CAP_SIZE + PLATE_MARGIN
HALF_WIDTH = CAP_INNER + CAP_SIZE + PLATE_MARGIN


def snap(value):
    return round(value * 200) / 200


class Drawing:
    """Shapes in um about the centre line; the cell's left edge lands at x = 0."""

    def __init__(self, name, shift):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.shift = shift

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2) + self.shift), snap(min(y1, y2)),
                                               snap(max(x1, x2) + self.shift), snap(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(snap(x + self.shift), snap(y)))))

    def pin(self, metal, name, x1, y1, x2, y2):
        label, pin = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN),
                      MET3: (MET3_LABEL, MET3_PIN), MET4: (MET4_LABEL, MET4_PIN)}[metal]
        self.box(pin, x1, y1, x2, y2)
        self.text(label, name, (x1 + x2) / 2, (y1 + y2) / 2)


def cut_positions(start, stop, pitch, margin):
    """Centres of cuts along a run, as many as fit at this pitch, centred."""
    span = stop - start - 2 * margin
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


# VIAS AND WIRES
def via1(d, x, y):
    d.square(VIA, x, y, 0.075)
    d.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(d, x, y):
    d.square(VIA2, x, y, 0.1)
    d.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.box(MET3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)


def via3(d, x, y):
    d.square(VIA3, x, y, 0.1)
    d.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(d, layer, x1, y1, x2, y2, half=0.15):
    """Straight run between two points on one axis."""
    if x1 == x2:
        d.box(layer, x1 - half, y1, x2 + half, y2)
    else:
        d.box(layer, x1, y1 - half, x2, y2 + half)


def strap(d, x, y1, y2):
    wire(d, MET1, x, y1, x, y2, 0.115)


# TRANSISTORS
def finger_row(d, x0, y0, width, length, nets, column=COLUMN):
    """Diffusion with len(nets) - 1 gates; columns named None are left without contacts.

    Returns the column and gate centres and the diffusion box."""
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
    for xc, net in zip(columns, nets):
        if net is None:
            continue
        for y in rows:
            d.square(LICON, xc, y, CUT / 2)
        d.box(LI, xc - CUT / 2, rows[0] - 0.165, xc + CUT / 2, rows[-1] + 0.165)
        for y in mcons:
            d.square(MCON, xc, y, CUT / 2)
        d.box(MET1, xc - 0.115, mcons[0] - 0.145, xc + 0.115, mcons[-1] + 0.145)
    return columns, gates, (x0, y0, x, y0 + width)


def gate_contact(d, x, y):
    """licon on a 0.33 um poly pad at (x, y) up to a met1 pad that takes a via."""
    d.square(POLY, x, y, 0.165)
    d.square(LICON, x, y, CUT / 2)
    d.square(NPC, x, y, 0.185)
    d.box(LI, x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
    d.square(MCON, x, y, CUT / 2)
    d.box(MET1, x - 0.13, y - 0.2, x + 0.13, y + 0.2)


def neck(d, x, y_from, y_to):
    """Poly from a gate edge to a contact, as wide as the contact's pad."""
    d.box(POLY, x - 0.165, y_from, x + 0.165, y_to)


def implant(d, layer, box):
    x1, y1, x2, y2 = box
    d.box(layer, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def tap_rail(d, implant_layer, rail, tap_half, rail_half):
    """Tap strip under a met1 rail across the block."""
    middle = (rail[0] + rail[1]) / 2
    d.box(TAP, -tap_half, middle - 0.15, tap_half, middle + 0.15)
    d.box(implant_layer, -tap_half - 0.125, middle - 0.275, tap_half + 0.125, middle + 0.275)
    d.box(LI, -tap_half, middle - 0.15, tap_half, middle + 0.15)
    for x in cut_positions(-tap_half, tap_half, 0.34, 0.13):
        d.square(LICON, x, middle, CUT / 2)
    for x in cut_positions(-tap_half, tap_half, 0.36, 0.06):
        d.square(MCON, x, middle, CUT / 2)
    d.box(MET1, -rail_half, rail[0], rail_half, rail[1])


# INPUT PAIR
def pair(d):
    """Both rows, the X tracks between them and the INP and INN tracks outside them."""
    span = 7 * COLUMN + 6 * PAIR_LENGTH
    x0 = -span / 2
    columns, gates, _ = finger_row(d, x0, LOWER_Y, PAIR_WIDTH, PAIR_LENGTH, LOWER_NETS)
    finger_row(d, x0, UPPER_Y, PAIR_WIDTH, PAIR_LENGTH, UPPER_NETS)
    upper_top = UPPER_Y + PAIR_WIDTH
    implant(d, NSDM, (x0, LOWER_Y, -x0, upper_top))

    # gates on the outer sides, each at its centre: the outer ones on the near track, the inner ones
    # on the far track, the dummies tied to their VSS columns
    rows = ((LOWER_GATES, LOWER_OUTER, LOWER_Y - 0.13), (UPPER_GATES, UPPER_OUTER, upper_top + 0.13))
    for nets, tracks, edge in rows:
        near = min(tracks.values(), key=lambda y: abs(y - edge))
        contacts = {"INP": [], "INN": []}
        for gate_x, net in zip(gates, nets):
            y = tracks.get(net, near)
            neck(d, gate_x, edge, y)
            gate_contact(d, gate_x, y)
            if net == "VSS":
                column = columns[0] if gate_x < 0 else columns[-1]
                wire(d, MET1, min(gate_x, column), y, max(gate_x, column), y, 0.13)
                continue
            via1(d, gate_x, y)
            contacts[net].append(gate_x)
        for net, side in (("INP", -1), ("INN", 1)):
            y = tracks[net]
            ends = contacts[net] + [side * OUTER_VIA]
            wire(d, MET2, min(ends) - 0.185, y, max(ends) + 0.185, y)
            via2(d, side * OUTER_VIA, y)
            wire(d, MET3, side * OUTER_VIA, y, side * LEAD_X, y, 0.2)

    # columns: VSS from the bottom rail to the tail's VSS line, TAIL through the channel up to the
    # tail, X into the channel
    for index, x in enumerate(columns):
        low, high = LOWER_NETS[index], UPPER_NETS[index]
        if low == "VSS":
            strap(d, x, RAIL0[1] - 0.1, TAIL_Y + 0.25)
            via1(d, x, TAIL_Y + 0.25)
        elif low == "TAIL":
            strap(d, x, LOWER_Y + 0.2, TAIL_Y + 1.4)
        else:
            strap(d, x, LOWER_Y + PAIR_WIDTH - 0.3, CHANNEL_TRACKS[low, "lower"])
            via1(d, x, CHANNEL_TRACKS[low, "lower"])
            strap(d, x, UPPER_Y + 0.3, CHANNEL_TRACKS[high, "upper"])
            via1(d, x, CHANNEL_TRACKS[high, "upper"])
    for (net, row), y in CHANNEL_TRACKS.items():
        nets = LOWER_NETS if row == "lower" else UPPER_NETS
        side = -1 if net == "X1" else 1
        ends = [x for x, name in zip(columns, nets) if name == net] + [side * X_LINE]
        wire(d, MET2, min(ends) - 0.13, y, max(ends) + 0.13, y)


# TAIL
def tail(d):
    """MT on the centre line: VSS below its gate, TAIL above, the gate contacted at both ends.

    A VSS line on met2 ties its source to the pair's end columns and keeps the clock off the
    input tracks below it."""
    half = TAIL_WIDTH / 2
    gate = TAIL_Y + COLUMN
    top = gate + TAIL_LENGTH
    d.box(DIFF, -half, TAIL_Y, half, top + COLUMN)
    implant(d, NSDM, (-half, TAIL_Y, half, top + COLUMN))
    d.box(POLY, -half - 0.75, gate, half + 0.75, top)
    for y in (TAIL_Y + COLUMN / 2, top + COLUMN / 2):
        for x in cut_positions(-half, half, 0.34, 0.1):
            d.square(LICON, x, y, CUT / 2)
        d.box(LI, -half + 0.04, y - CUT / 2, half - 0.04, y + CUT / 2)
        mcons = cut_positions(-half, half, 0.36, 0.06)
        for x in mcons:
            d.square(MCON, x, y, CUT / 2)
        d.box(MET1, mcons[0] - 0.145, y - 0.145, mcons[-1] + 0.145, y + 0.145)
    vss_y = TAIL_Y + COLUMN / 2
    via1(d, 0.0, vss_y)
    wire(d, MET2, -9.13, vss_y, 9.13, vss_y)
    tail_y = top + COLUMN / 2
    wire(d, MET1, -3.115, tail_y, 3.115, tail_y, 0.145)
    d.text(MET1_LABEL, "TAIL", 2.0, tail_y)
    gate_y = (gate + top) / 2
    for x in (-half - 0.45, half + 0.45):
        gate_contact(d, x, gate_y)
        via1(d, x, gate_y)
    wire(d, MET2, -half - 0.58, gate_y, half + 0.58, gate_y, 0.16)
    via2(d, 0.0, gate_y)
    return gate_y


# LATCH AND RESET
def latch(d):
    """MN, MP and the reset switches, mirrored; returns where OUTN and OUTP leave for the hold latch."""
    reset, reset_gates, _ = finger_row(d, -0.9, RESET_Y, 1.0, 0.15, ["OUTN", "VDD", "OUTP"])
    implant(d, PSDM, (-RESET_X0 - 1.15, LATCH_P_Y, RESET_X0 + 1.15, RESET_Y + 1.0))
    d.box(POLY, reset_gates[0] - 0.075, CLOCK_Y - 0.2, reset_gates[1] + 0.075, RESET_Y - 0.13)
    gate_contact(d, 0.0, CLOCK_Y)
    via1(d, 0.0, CLOCK_Y)
    via2(d, 0.0, CLOCK_Y)
    strap(d, 0.0, RESET_Y + 0.5, RAIL2[0] + 0.1)

    # VDD lines above and below the crossovers, so that both see the same neighbours
    for y in SHIELD_Y:
        wire(d, MET2, -2.73, y, 2.73, y)

    risers = {}
    for side, own, x_net in ((-1, "OUTN", "X1"), (1, "OUTP", "X2")):
        x0 = -LATCH_X0 - 1.5 if side < 0 else LATCH_X0
        n_columns, n_gates, n_box = finger_row(d, x0, LATCH_N_Y, 2.0, 0.5, [x_net, own][::-side])
        p_columns, _, _ = finger_row(d, x0, LATCH_P_Y, 2.0, 0.5, ["VDD", own][::-side])
        implant(d, NSDM, n_box)
        gate_x = n_gates[0]
        outer, inner = (0, -1) if side < 0 else (-1, 0)
        x_column, own_x, vdd_x = n_columns[outer], n_columns[inner], p_columns[outer]

        # one poly from MN to MP, crossed over to the other side's drains
        d.box(POLY, gate_x - 0.25, LATCH_N_Y + 2.0, gate_x + 0.25, LATCH_P_Y)
        cross_y = CROSS_Y[0] if side < 0 else CROSS_Y[1]
        gate_contact(d, gate_x, cross_y)
        via1(d, gate_x, cross_y)
        via1(d, -own_x, cross_y)
        wire(d, MET2, min(gate_x, -own_x) - 0.13, cross_y, max(gate_x, -own_x) + 0.13, cross_y)

        # drains from MN to MP and on to the reset switch; VDD down to the shields
        strap(d, own_x, LATCH_N_Y + 0.2, LATCH_P_Y + 1.8)
        reset_x = reset[0] if side < 0 else reset[-1]
        wire(d, MET1, min(own_x, reset_x), RESET_X_LINK, max(own_x, reset_x), RESET_X_LINK)
        d.text(MET1_LABEL, own, own_x, LATCH_N_Y + 1.0)
        strap(d, vdd_x, SHIELD_Y[0], RAIL2[0] + 0.1)
        for y in SHIELD_Y:
            via1(d, vdd_x, y)

        # MN source to the X line
        via1(d, x_column, LATCH_X_LINK)
        wire(d, MET2, min(x_column, side * X_LINE), LATCH_X_LINK, max(x_column, side * X_LINE), LATCH_X_LINK)

        # MR3 or MR4, the X node to VDD, gated from the clock bar
        r_x0 = -RESET_X0 - 1.15 if side < 0 else RESET_X0
        r_columns, r_gates, _ = finger_row(d, r_x0, RESET_Y, 1.0, 0.15, [x_net, "VDD"][::-side])
        neck(d, r_gates[0], CLOCK_Y, RESET_Y - 0.13)
        gate_contact(d, r_gates[0], CLOCK_Y)
        via1(d, r_gates[0], CLOCK_Y)
        r_x, r_vdd = r_columns[outer], r_columns[inner]
        via1(d, r_x, RESET_X_LINK)
        wire(d, MET2, min(r_x, side * X_LINE), RESET_X_LINK, max(r_x, side * X_LINE), RESET_X_LINK)
        strap(d, r_vdd, RESET_Y + 0.2, RAIL2[0] + 0.1)
        if side > 0:
            wire(d, MET2, -r_gates[0] - 0.13, CLOCK_Y, r_gates[0] + 0.13, CLOCK_Y)

        # riser to the hold inverter, from the reset switch's drain
        risers[own] = (side * 0.5, RESET_Y + 0.7)
        via1(d, *risers[own])
    bottom = min(CHANNEL_TRACKS.values()) - 0.15
    for net, side in (("X1", -1), ("X2", 1)):
        wire(d, MET2, side * X_LINE, bottom, side * X_LINE, RESET_X_LINK + 0.15)
        d.text(MET2_LABEL, net, side * X_LINE, LATCH_X_LINK)
    return risers


# HOLD LATCH AND OUTPUT
def logic(d, risers):
    """Hold inverters, NOR latch and output inverter between the VDD rail and the top VSS rail."""
    gates, outputs = {}, {}
    left, right = [], []
    for name, (x0, column, length, p_width, n_width, p_nets, n_nets, gate_nets) in LOGIC.items():
        p_drawn = [None if net.startswith("MID") else net for net in p_nets]
        p_columns, gate_xs, p_box = finger_row(d, x0, LOGIC_P_Y, p_width, length, p_drawn, column)
        n_columns, _, n_box = finger_row(d, x0, LOGIC_N_Y, n_width, length, n_nets, column)
        left.append(x0)
        right.append(p_box[2])
        for gate_x, net in zip(gate_xs, gate_nets):
            d.box(POLY, gate_x - length / 2, LOGIC_P_Y + p_width, gate_x + length / 2, LOGIC_N_Y)
            gate_contact(d, gate_x, CONTACT_Y)
            gates[name, net] = gate_x
        for x, p_net, n_net in zip(p_columns, p_nets, n_nets):
            if p_net == "VDD":
                strap(d, x, RAIL2[1] - 0.1, LOGIC_P_Y + 0.3)
            if n_net == "VSS":
                strap(d, x, LOGIC_N_Y + 0.1, RAIL3[0] + 0.1)
            if p_net == n_net:
                strap(d, x, LOGIC_P_Y + 0.2, LOGIC_N_Y + 0.2)
                outputs[p_net] = x
        # an output that the nfets carry on two columns: the far one joins over the nfet row
        y = LOGIC_N_Y + n_width / 2
        for net in set(n_nets) - {"VSS"}:
            xs = [x for x, n_net in zip(n_columns, n_nets) if n_net == net]
            if len(xs) == 2:
                via1(d, xs[0], y)
                via1(d, xs[1], y)
                wire(d, MET2, xs[0] - 0.13, y, xs[1] + 0.13, y)

    tallest = max(entry[3] for entry in LOGIC.values())
    widest = max(entry[4] for entry in LOGIC.values())
    implant(d, PSDM, (min(left), LOGIC_P_Y, max(right), LOGIC_P_Y + tallest))
    implant(d, NSDM, (min(left), LOGIC_N_Y, max(right), LOGIC_N_Y + widest))

    # OUTN and OUTP up from the reset switches
    for net in ("OUTN", "OUTP"):
        x, y = risers[net]
        wire(d, MET2, x, y, x, CONTACT_Y)
        via1(d, gates["hold", net], CONTACT_Y)

    # SET, RST and QB to the gates beside them, on met1 at the contacts
    for net, gate in (("SET", ("nor2", "SET")), ("RST", ("nor3", "RST")), ("QB", ("output", "QB"))):
        ends = (outputs[net], gates[gate])
        wire(d, MET1, min(ends), CONTACT_Y, max(ends), CONTACT_Y)

    # QB and Q across the row on met2, each dropped to its far gate on met1
    for net, gate, y in (("QB", ("nor3", "QB"), QB_LINK), ("Q", ("nor2", "Q"), Q_LINK)):
        ends = (outputs[net], gates[gate])
        via1(d, ends[0], y)
        via1(d, ends[1], y)
        wire(d, MET2, min(ends) - 0.13, y, max(ends) + 0.13, y)
        strap(d, ends[1], CONTACT_Y, y)

    # ENB and OUT up to the top edge
    enb = gates["nor3", "ENB"]
    strap(d, enb, CONTACT_Y, PIN_VIA_Y)
    strap(d, outputs["OUT"], LOGIC_N_Y + 0.2, PIN_VIA_Y)
    for net, x in (("ENB", enb), ("OUT", outputs["OUT"])):
        via1(d, x, PIN_VIA_Y)
        wire(d, MET2, x, PIN_VIA_Y, x, TOP)
        d.pin(MET2, net, x - 0.15, TOP - 1.0, x + 0.15, TOP)


# INPUT CAPACITORS
def capacitor(d, side, net):
    """One MIM capacitor: VSS plate on met3 tied down to the bottom rail, top plate up to met4, and
    the met3 lead that joins both of the net's tracks."""
    inner, outer = side * CAP_INNER, side * (CAP_INNER + CAP_SIZE)
    x1, x2 = min(inner, outer), max(inner, outer)
    d.box(CAPM, x1, CAP_Y, x2, CAP_Y + CAP_SIZE)
    d.box(MET3, x1 - PLATE_MARGIN, RAIL0[0], x2 + PLATE_MARGIN, TOP)
    rail_y = (RAIL0[0] + RAIL0[1]) / 2
    for x in cut_positions(x1, x2, 1.0, 0.3):
        via1(d, x, rail_y)
        via2(d, x, rail_y)

    # lead: one met3 line joining both tracks' steps, up to met4 halfway between the rows
    tracks = (min(LOWER_OUTER.values()), max(UPPER_OUTER.values()))
    wire(d, MET3, side * LEAD_X, tracks[0] - 0.2, side * LEAD_X, tracks[1] + 0.2, 0.2)
    lead_y = (LOWER_Y + PAIR_WIDTH + UPPER_Y) / 2
    via3(d, side * LEAD_X, lead_y)

    # top plate: a column of cuts along the inner edge under a met4 strip
    strip = inner + side * 0.45
    cuts = cut_positions(CAP_Y, CAP_Y + CAP_SIZE, CAP_VIA3_PITCH, 0.4)
    for y in cuts:
        d.square(VIA3, strip, y, 0.1)
    d.box(MET4, strip - 0.3, cuts[0] - 0.3, strip + 0.3, cuts[-1] + 0.3)
    wire(d, MET4, strip, lead_y, side * LEAD_X, lead_y, 0.2)
    pin_x = side * (LEAD_X + 0.6)
    d.pin(MET4, net, min(pin_x, side * LEAD_X), lead_y - 0.2, max(pin_x, side * LEAD_X), lead_y + 0.2)


def build():
    d = Drawing("comparator", HALF_WIDTH)

    # RAILS AND WELL
    tap_rail(d, PSDM, RAIL0, 10.4, HALF_WIDTH)
    tap_rail(d, PSDM, RAIL1, 10.4, RAIL_HALF)
    tap_rail(d, NSDM, RAIL2, 6.4, RAIL_HALF)
    tap_rail(d, PSDM, RAIL3, 7.0, RAIL_HALF)
    d.box(NWELL, -6.8, NWELL_Y[0], 6.8, NWELL_Y[1])
    for side in (-1, 1):
        x = side * VSS_LINE
        for rail in (RAIL0, RAIL1, RAIL3):
            via1(d, x, (rail[0] + rail[1]) / 2)
        wire(d, MET2, x, (RAIL0[0] + RAIL0[1]) / 2, x, (RAIL3[0] + RAIL3[1]) / 2)
    d.pin(MET1, "VSS", -1.0, RAIL0[0], 1.0, RAIL0[1])
    d.pin(MET1, "VDD", -RAIL_HALF, RAIL2[0], -RAIL_HALF + 2.0, RAIL2[1])

    # CORE
    pair(d)
    clock_y = tail(d)
    risers = latch(d)
    logic(d, risers)

    # CLOCK: one met3 line on the centre line, from the tail's gate past the reset switches to the top
    wire(d, MET3, 0.0, clock_y - 0.3, 0.0, TOP, 0.2)
    d.pin(MET3, "CLK", -0.2, TOP - 1.0, 0.2, TOP)

    # CAPACITORS
    capacitor(d, -1, "INP")
    capacitor(d, 1, "INN")

    d.box(BOUNDARY, -HALF_WIDTH, 0.0, HALF_WIDTH, TOP)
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
    view.save_image(path, 800, 300)


if __name__ == "__main__":
    gds_path, png_path = sys.argv[1], sys.argv[2]
    layout = build()
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    render(layout, png_path)
