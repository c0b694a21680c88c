import sys

import klayout.db as db

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)

# DEVICE SIZES
GATE_LENGTH = 0.15
SOURCE_DRAIN = 0.29  # gives the schematic's ad and as
NFET_WIDTH = 4.0
PFET_WIDTH = 4.0

# FLOORPLAN
TAPS = 5
COLUMN_PITCH = 2.4  # keeps neighbouring taps apart
COLUMN_START = 0.6
NFET_BOTTOM = 0.0
PFET_BOTTOM = 5.0
CUT = 0.17


class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, pin_layer, name, x1, y1, x2, y2):
        self.box(pin_layer, x1, y1, x2, y2)
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def cut_positions(start, stop, pitch, margin):
    """Centres of cuts along a run, as many as fit at this pitch, centred."""
    span = stop - start - 2 * margin
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    used = (count - 1) * pitch
    first = (start + stop) / 2 - used / 2
    return [first + index * pitch for index in range(count)]


def cut(top, layer, x, y):
    top.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def transistor(top, x0, y0, width):
    """Diffusion of one device with its contacts; returns the strap centres, gate span and cut rows."""
    x_in = x0 + SOURCE_DRAIN / 2
    gate_left = x0 + SOURCE_DRAIN
    gate_right = gate_left + GATE_LENGTH
    x_out = gate_right + SOURCE_DRAIN / 2
    top.box(DIFF, x0, y0, gate_right + SOURCE_DRAIN, y0 + width)
    # the wide devices' end cuts are held 0.1 um in, so the strap's li clears the gate contacts' li
    rows = cut_positions(y0, y0 + width, 0.34, 0.1)
    for y in rows:
        cut(top, LICON, x_in, y)
        cut(top, LICON, x_out, y)
    return x_in, x_out, gate_left, gate_right, rows


def gate_contact(top, gate_left, gate_right, edge, direction, gate_end):
    """Poly pad beyond the diffusion edge, contacted up to a met1 pad."""
    xc = (gate_left + gate_right) / 2
    near = edge + direction * 0.27
    far = near + direction * CUT
    yc = (near + far) / 2
    top.box(POLY, gate_left, gate_end, gate_right, near)
    top.box(POLY, xc - 0.135, near - direction * 0.08, xc + 0.135, far + direction * 0.08)
    cut(top, LICON, xc, yc)
    top.box(NPC, xc - 0.185, near - direction * 0.1, xc + 0.185, far + direction * 0.1)
    top.box(LI, xc - CUT / 2, near - direction * 0.08, xc + CUT / 2, far + direction * 0.08)
    cut(top, MCON, xc, yc)
    pad = (xc - 0.115, near - direction * 0.06, xc + 0.115, far + direction * 0.24)
    top.box(MET1, *pad)
    return pad


def strap(top, x, bottom, top_y):
    """li and met1 over one source or drain column of both devices."""
    top.box(LI, x - CUT / 2, bottom - 0.08, x + CUT / 2, top_y + 0.08)
    mcons = cut_positions(bottom - 0.08, top_y + 0.08, 0.36, 0.04)
    for y in mcons:
        cut(top, MCON, x, y)
    top.box(MET1, x - 0.115, mcons[0] - CUT / 2 - 0.06, x + 0.115, mcons[-1] + CUT / 2 + 0.06)


def tap_row(top, layer, implant, x1, x2, y_centre):
    """Substrate or well tap under a met1 rail."""
    top.box(layer, x1, y_centre - 0.205, x2, y_centre + 0.205)
    top.box(implant, x1 - 0.125, y_centre - 0.33, x2 + 0.125, y_centre + 0.33)
    top.box(LI, x1 + 0.04, y_centre - 0.165, x2 - 0.04, y_centre + 0.165)
    for x in cut_positions(x1, x2, 0.34, 0.12):
        cut(top, LICON, x, y_centre)
    for x in cut_positions(x1, x2, 0.36, 0.12):
        cut(top, MCON, x, y_centre)
    rail = (x1 - 0.2, y_centre - 0.25, x2 + 0.2, y_centre + 0.25)
    top.box(MET1, *rail)
    return rail


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, layout.create_cell("ref_mux"))

    device_span = 2 * SOURCE_DRAIN + GATE_LENGTH
    left = COLUMN_START
    right = COLUMN_START + (TAPS - 1) * COLUMN_PITCH + device_span
    nfet_top = NFET_BOTTOM + NFET_WIDTH
    pfet_top = PFET_BOTTOM + PFET_WIDTH

    # TRANSMISSION GATES
    out_straps = []
    for index in range(TAPS):
        x0 = COLUMN_START + index * COLUMN_PITCH
        x_in, x_out, gate_left, gate_right, nfet_rows = transistor(top, x0, NFET_BOTTOM, NFET_WIDTH)
        pfet_rows = transistor(top, x0, PFET_BOTTOM, PFET_WIDTH)[4]

        select = gate_contact(top, gate_left, gate_right, NFET_BOTTOM, -1, nfet_top + 0.13)
        select_bar = gate_contact(top, gate_left, gate_right, pfet_top, 1, PFET_BOTTOM - 0.13)
        top.label(MET1_LABEL, MET1_PIN, f"S{index}", *select)
        top.label(MET1_LABEL, MET1_PIN, f"SB{index}", *select_bar)

        strap_bottom = nfet_rows[0] - CUT / 2
        strap_top = pfet_rows[-1] + CUT / 2
        strap(top, x_in, strap_bottom, strap_top)
        strap(top, x_out, strap_bottom, strap_top)
        top.label(MET1_LABEL, MET1_PIN, f"R{index}",
                  x_in - 0.115, nfet_top - 0.3, x_in + 0.115, nfet_top)
        out_straps.append(x_out)

    # IMPLANTS AND WELL
    top.box(NSDM, left - 0.125, NFET_BOTTOM - 0.125, right + 0.125, nfet_top + 0.125)
    top.box(PSDM, left - 0.125, PFET_BOTTOM - 0.125, right + 0.125, pfet_top + 0.125)

    # OUTPUT BUS
    # VREFSEL runs on met2 between the device rows, clear of the select pads at the cell's edges.
    bus_y = (nfet_top + PFET_BOTTOM) / 2
    for x in out_straps:
        top.box(VIA, x - 0.075, bus_y - 0.075, x + 0.075, bus_y + 0.075)
        top.box(MET1, x - 0.13, bus_y - 0.16, x + 0.13, bus_y + 0.16)
    bus = (out_straps[0] - 0.16, bus_y - 0.15, out_straps[-1] + 0.16, bus_y + 0.15)
    top.box(MET2, *bus)
    top.label(MET2_LABEL, MET2_PIN, "VREFSEL", bus[2] - 0.3, bus[1], bus[2], bus[3])

    # SUPPLY TAPS
    vss_rail = tap_row(top, TAP, PSDM, left, right, NFET_BOTTOM - 1.1)
    vdd_y = pfet_top + 1.1
    vdd_rail = tap_row(top, TAP, NSDM, left, right, vdd_y)
    top.box(NWELL, left - 0.4, PFET_BOTTOM - 0.4, right + 0.4, vdd_y + 0.6)
    top.label(MET1_LABEL, MET1_PIN, "VSS", vss_rail[0], vss_rail[1], vss_rail[0] + 0.5, vss_rail[3])
    top.label(MET1_LABEL, MET1_PIN, "VDD", vdd_rail[0], vdd_rail[1], vdd_rail[0] + 0.5, vdd_rail[3])

    return layout


def render(layout, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    colours = {
        NWELL: 0x99cc99, NSDM: 0x88aaff, PSDM: 0xffaa88, DIFF: 0x33aa33, TAP: 0x227722,
        POLY: 0xcc3333, LICON: 0x222222, LI: 0x6666ff, MCON: 0x000066, MET1: 0x3399ff,
        VIA: 0x663300, MET2: 0xff9933,
    }
    for layer, colour in colours.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer[0]}/{layer[1]}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if layer in (NWELL, NSDM, PSDM, MET1, MET2, LI) else 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(path, 480, 400)


if __name__ == "__main__":
    gds_path, png_path = sys.argv[1], sys.argv[2]
    layout = build()
    layout.write(gds_path)
    render(layout, png_path)
