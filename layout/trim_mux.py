import argparse
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
    "boundary": (235, 4),
}

# PAIR OF TRANSMISSION GATES (x from the island's left edge)
ISLAND = 1250                        # diffusion length of one island
PAIR_PITCH = 1520                    # island plus the 270 diffusion spacing
COLUMNS = {"L": 145, "M": 625, "R": 1105}   # source/drain contact centres
GATES = {"P1": 385, "P2": 865}       # gate centres, 0.15 um long
NFET_W, PFET_W = 420, 840

# Floor plan, bottom to top: VSS tap strip, nfet select tracks, 15 nfet islands, met1 links and
# met2 tree nodes, 15 pfet islands in the n-well, pfet select tracks, VDD tap strip. Each island
# is one pair of gates sharing its output, and the row is symmetric about VIN:
#
#     L0 L0 L0 L0 | L1 L1 | L2 | L3 | L2 | L1 L1 | L0 L0 L0 L0
#     T0..T7                 VIN                  T8..T15
#
# so VIN is a straight met1 link in the middle that no other wire crosses.

# ROWS (y)
VSS_RAIL = (0, 600)
PTAP = (150, 450)
BOT_TRACK0 = 870                     # outermost track of the nfet channel
TRACK_PITCH = 440
NDIFF = (4350, 4350 + NFET_W)
N_CONTACT = 4560                     # licon centre in the nfet strip
GAP_TRACKS = [5000, 5400, 5800, 6200, 6600]
PIN_BAND = (6900, 7400)
NWELL_BOTTOM = 7270
PDIFF = (7650, 7650 + PFET_W)
P_CONTACTS = (7900, 8240)            # two licons a column in the pfet strip
P_MCON = 8070
TOP_TRACK0 = 8900                    # track of the pfet channel nearest the strip
VDD_RAIL = (12250, 12850)
NTAP = (12400, 12700)
NWELL_TOP = 12880
POLY_ENDCAP = 130

# SELECT TRACKS, nearest the strips first, in both channels
SELECTS = ["S3", "SB3", "S2", "SB2", "S1", "SB1", "S0", "SB0"]
CONNECTOR0 = 500                     # centre of the first met2 connector from the cell edge
CONNECTOR_PITCH = 440
X0 = 4200                            # left edge of the first island

# THE TREE, left to right: (Ta, M, Tb, level); Ta is the even child, gated on by SB
PAIRS = [
    ("T0", "A0", "T1", 0), ("T2", "A1", "T3", 0), ("T4", "A2", "T5", 0), ("T6", "A3", "T7", 0),
    ("A0", "B0", "A1", 1), ("A2", "B1", "A3", 1),
    ("B0", "C0", "B1", 2),
    ("C0", "VIN", "C1", 3),
    ("B2", "C1", "B3", 2),
    ("A4", "B2", "A5", 1), ("A6", "B3", "A7", 1),
    ("T8", "A4", "T9", 0), ("T10", "A5", "T11", 0), ("T12", "A6", "T13", 0), ("T14", "A7", "T15", 0),
]
# gap track of each inner node; the right half mirrors the left
GAP_TRACK_OF = {"A0": 0, "C0": 0, "A1": 1, "B1": 1, "A2": 2, "A3": 3, "B0": 4,
                "A7": 0, "C1": 0, "A6": 1, "B2": 1, "A5": 2, "A4": 3, "B3": 4}
PINS = ["T%d" % k for k in range(16)] + ["VIN"]


def bottom_track_y(net):
    """nfet channel: the outermost track (k = 0) is the last of SELECTS."""
    k = len(SELECTS) - 1 - SELECTS.index(net)
    return BOT_TRACK0 + TRACK_PITCH * k


def top_track_y(net):
    return TOP_TRACK0 + TRACK_PITCH * SELECTS.index(net)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*ld) for key, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, cx, cy, half):
        self.box(layer, cx - half, cy - half, cx + half, cy + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """A port: its label and pin shape on the metal that carries it."""
        self.box(metal + "_pin", x1, y1, x2, y2)
        self.label(metal + "_label", text, (x1 + x2) // 2, (y1 + y2) // 2)
        self.label(metal + "_pin", text, (x1 + x2) // 2, (y1 + y2) // 2)


def gate_contact(d, x, y):
    """Poly to the met1 track at (x, y): poly pad, licon, li, mcon."""
    d.box("poly", x - 135, y - 165, x + 135, y + 165)
    d.square("licon", x, y, 85)
    d.box("li", x - 85, y - 175, x + 85, y + 175)
    d.square("mcon", x, y, 85)


def via1(d, x, y):
    d.square("via", x, y, 75)


def tap_strip(d, rail, tap, implant, width):
    """A tap under a met1 rail, kept 0.25 um in from the cell's sides (n-well enclosure)."""
    inset = 250
    d.box("tap", inset, tap[0], width - inset, tap[1])
    d.box(implant, inset - 125, tap[0] - 125, width - inset + 125, tap[1] + 125)
    d.box("li", inset, tap[0], width - inset, tap[1])
    d.box("met1", 0, rail[0], width, rail[1])
    mid = (tap[0] + tap[1]) // 2
    x = inset + 255
    while x + 255 <= width - inset:
        d.square("licon", x, mid, 85)
        d.square("mcon", x, mid, 85)
        x += 510


def build():
    d = Drawing("trim_mux")
    centre = X0 + 7 * PAIR_PITCH + COLUMNS["M"]
    width = 2 * centre
    lowest = bottom_track_y(SELECTS[-1])
    highest = top_track_y(SELECTS[-1])

    # SUPPLY RAILS, TAPS AND WELL
    tap_strip(d, VSS_RAIL, PTAP, "psdm", width)
    tap_strip(d, VDD_RAIL, NTAP, "nsdm", width)
    d.box("nwell", 0, NWELL_BOTTOM, width, NWELL_TOP)
    d.pin("met1", "VSS", 0, VSS_RAIL[0], width, VSS_RAIL[1])
    d.pin("met1", "VDD", 0, VDD_RAIL[0], width, VDD_RAIL[1])

    # STRIPS: implants over the whole row
    d.box("nsdm", X0 - 125, NDIFF[0] - 125, width - X0 + 125, NDIFF[1] + 125)
    d.box("psdm", X0 - 125, PDIFF[0] - 125, width - X0 + 125, PDIFF[1] + 125)
    # nitride cut over each channel's gate contacts
    d.box("npc", 0, lowest - 265, width, bottom_track_y(SELECTS[0]) + 265)
    d.box("npc", 0, TOP_TRACK0 - 265, width, highest + 265)

    # SELECT TRACKS AND THEIR CONNECTORS AT BOTH ENDS
    for j, net in enumerate(SELECTS):
        left = CONNECTOR0 + CONNECTOR_PITCH * (len(SELECTS) - 1 - j)
        right = width - left
        yb, yt = bottom_track_y(net), top_track_y(net)
        for y in (yb, yt):
            d.box("met1", CONNECTOR0 - 160, y - 130, width - CONNECTOR0 + 160, y + 130)
        for x in (left, right):
            d.box("met2", x - 130, yb - 160, x + 130, yt + 160)
            via1(d, x, yb)
            via1(d, x, yt)
        mid = (PIN_BAND[0] + PIN_BAND[1]) // 2
        d.pin("met2", net, left - 130, mid - 250, left + 130, mid + 250)

    # PAIRS
    columns = {}                      # net -> list of (x, column kind)
    for i, (ta, m, tb, level) in enumerate(PAIRS):
        x0 = X0 + i * PAIR_PITCH
        d.box("diff", x0, NDIFF[0], x0 + ISLAND, NDIFF[1])
        d.box("diff", x0, PDIFF[0], x0 + ISLAND, PDIFF[1])
        s, sb = "S%d" % level, "SB%d" % level
        # gates: the left one is SB on the nfet and S on the pfet, the right one the reverse
        for gate, nsel, psel in (("P1", sb, s), ("P2", s, sb)):
            x = x0 + GATES[gate]
            yb, yt = bottom_track_y(nsel), top_track_y(psel)
            d.box("poly", x - 75, yb, x + 75, NDIFF[1] + POLY_ENDCAP)
            gate_contact(d, x, yb)
            d.box("poly", x - 75, PDIFF[0] - POLY_ENDCAP, x + 75, yt)
            gate_contact(d, x, yt)
        for kind, net in (("L", ta), ("M", m), ("R", tb)):
            x = x0 + COLUMNS[kind]
            columns.setdefault(net, []).append(x)
            # nfet contact
            d.square("licon", x, N_CONTACT, 85)
            d.box("li", x - 85, N_CONTACT - 175, x + 85, N_CONTACT + 175)
            d.square("mcon", x, N_CONTACT, 85)
            # pfet contacts
            for y in P_CONTACTS:
                d.square("licon", x, y, 85)
            d.box("li", x - 85, P_CONTACTS[0] - 165, x + 85, P_CONTACTS[1] + 165)
            d.square("mcon", x, P_MCON, 85)
            # the link between them
            d.box("met1", x - 130, N_CONTACT - 145, x + 130, P_MCON + 145)

    # INNER NODES ON THE GAP TRACKS
    for net, track in GAP_TRACK_OF.items():
        xs = columns[net]
        if len(xs) != 2:
            raise ValueError(f"{net} has {len(xs)} columns")
        y = GAP_TRACKS[track]
        d.box("met2", min(xs) - 160, y - 130, max(xs) + 160, y + 130)
        for x in xs:
            via1(d, x, y)

    # PIN PADS: taps and VIN on met2 over their links
    for net in PINS:
        xs = columns[net]
        if len(xs) != 1:
            raise ValueError(f"{net} has {len(xs)} columns")
        x = xs[0]
        via1(d, x, (PIN_BAND[0] + PIN_BAND[1]) // 2)
        d.box("met2", x - 130, PIN_BAND[0], x + 130, PIN_BAND[1])
        d.pin("met2", net, x - 130, PIN_BAND[0], x + 130, PIN_BAND[1])

    d.box("boundary", 0, 0, width, VDD_RAIL[1])
    return d


def write_png(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 350)


def main():
    parser = argparse.ArgumentParser(description="Draw the trim mux.")
    parser.add_argument("gds", help="the GDS to write")
    parser.add_argument("png", help="the picture of the cell to write")
    args = parser.parse_args()
    d = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    d.layout.write(args.gds)
    write_png(args.gds, args.png)


if __name__ == "__main__":
    main()
