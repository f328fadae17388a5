import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

# LAYERS
GATPOLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TOPMETAL1, TOPMETAL2 = (126, 0), (134, 0)
PIN = 2

# RULES
VIA = 0.19            # Via1 and Via2
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29  # one direction of an array over 3 x 3
CONT_SIZE = 0.16

# SWITCH ARRAY
FINGER_PITCH = 0.51   # every switch has 7 um fingers (168u/24, 112u/16)
ROW_PITCH = 11.0      # TopVia2 spacing between facing via stacks
LINE_WIDTH = 6.0      # phase line on TopMetal2, under 0.2 ohm end to end
INNER = 21.77         # clears Rm, the tie and Rn in the middle
COLUMN_PITCH = 16.0
COLUMNS = [-INNER - COLUMN_PITCH, -INNER, INNER, INNER + COLUMN_PITCH]  # lo0 lo1 lo2 lo3


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        return device

    def vias(self, layer, x1, y1, x2, y2, pitch_x, pitch_y):
        columns = int((x2 - x1 - VIA) / pitch_x + 1e-6) + 1
        rows = int((y2 - y1 - VIA) / pitch_y + 1e-6) + 1
        left = (x1 + x2 - (columns - 1) * pitch_x - VIA) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch_y - VIA) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch_x
                y = bottom + row * pitch_y
                self.box(layer, x, y, x + VIA, y + VIA)

    def label(self, layer, name, x1, y1, x2, y2):
        self.box((layer[0], PIN), x1, y1, x2, y2)
        index = self.layout.layer(layer[0], PIN)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


# SWITCH
# One nmos with its gates tied on poly bars and Metal1 straps at both ends, the even
# strips (outer ones included) on Metal2 band A with Metal3 over it, the odd strips on band B
# with a Metal3 pad over it, and a via stack from the strap to the phase line.

BAND_A = (0.3, 3.05)
BAND_B = (3.8, 6.55)
STRAP = (7.27, 8.35)
STACK_Y = 7.98


def draw_switch(drawing, x_centre, y0, width, fingers, stack_columns):
    span = fingers * FINGER_PITCH + 0.3
    x0 = x_centre - span / 2
    drawing.pcell("nmos", {"w": width, "l": "0.13u", "ng": str(fingers)}, x0, y0)

    # GATE BARS AND STRAPS
    # The fingers are contacted at both ends, which quarters the gate resistance of a 7 um finger.
    for bar, contact, strap, stack in ((7.18, 7.32, STRAP, STACK_Y), (-0.62, -0.48, (-1.35, -0.27), -0.98)):
        drawing.box(GATPOLY, x0 + 0.25, y0 + bar, x0 + span - 0.25, y0 + bar + 0.44)
        for finger in range(fingers):
            x = x0 + 0.405 + finger * FINGER_PITCH
            drawing.box(CONT, x - CONT_SIZE / 2, y0 + contact, x + CONT_SIZE / 2, y0 + contact + CONT_SIZE)
        drawing.box(METAL1, x0 + 0.25, y0 + strap[0], x0 + span - 0.25, y0 + strap[1])
        drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2",
                                    "vn_columns": stack_columns, "vn_rows": 2,
                                    "vt1_columns": 6, "vt1_rows": 1, "vt2_columns": 2, "vt2_rows": 1},
                      x_centre, y0 + stack)

    # SOURCE AND DRAIN BANDS
    for strip in range(fingers + 1):
        x = x0 + 0.15 + strip * FINGER_PITCH
        band = BAND_A if strip % 2 == 0 else BAND_B
        drawing.box(METAL1, x - 0.105, y0 + band[0], x + 0.105, y0 + band[1])
        drawing.vias(VIA1, x - 0.1, y0 + band[0] + 0.05, x + 0.1, y0 + band[1] - 0.05, 1, VIA + VIA_SPACE)
    for band in (BAND_A, BAND_B):
        drawing.box(METAL2, x0 + 0.045, y0 + band[0], x0 + span - 0.045, y0 + band[1])
        drawing.vias(VIA2, x0 + 0.3, y0 + band[0] + 0.05, x0 + span - 0.3, y0 + band[1] - 0.05,
                     VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE)
    drawing.box(METAL3, x0 + 0.045, y0 + BAND_B[0], x0 + span - 0.045, y0 + BAND_B[1])
    return x0, x0 + span


def draw_swbank(layout):
    cell = layout.create_cell("swbank")
    drawing = Drawing(layout, cell)

    # ROWS
    # C1 switches on rf at the bottom, the C2 switches on y and the mixer switches on z
    # above them, at the height where Rm and Rn end.
    body = 1.0
    c1_row = 0.0
    c2_row = body + 50.45 - ROW_PITCH / 2 - sum(BAND_A) / 2
    mixer_row = c2_row + ROW_PITCH
    rows = [("c1", c1_row, "168u", 24, 24), ("c2", c2_row, "112u", 16, 16), ("mixer", mixer_row, "112u", 16, 16)]
    private = {"c1": ["c1_0", "c1_1", "c1_2", "c1_3"],
               "c2": ["c2_0", "c2_1", "c2_2", "c2_3"],
               "mixer": ["vgi_p", "vgq_p", "vgi_n", "vgq_n"]}
    edge = COLUMNS[-1] + 8.5

    # SWITCHES
    for name, y0, width, fingers, stack in rows:
        for phase, x_centre in enumerate(COLUMNS):
            x1, x2 = draw_switch(drawing, x_centre, y0, width, fingers, stack)
            drawing.label(METAL3, private[name][phase], x1 + 1, y0 + BAND_B[0], x2 - 1, y0 + BAND_B[1])
        drawing.box(METAL3, -edge, y0 + BAND_A[0], edge, y0 + BAND_A[1])  # shared bus
    drawing.label(METAL3, "rf", -edge, c1_row + BAND_A[0], -edge + 2, c1_row + BAND_A[1])

    # PHASE LINES
    top = mixer_row + STACK_Y + 1.0
    for phase, x_centre in enumerate(COLUMNS):
        x1, x2 = x_centre - LINE_WIDTH / 2, x_centre + LINE_WIDTH / 2
        drawing.box(TOPMETAL2, x1, -5.0, x2, top)
        drawing.label(TOPMETAL2, "lo%d" % phase, x1, -5.0, x2, -3.0)
        drawing.box(TOPMETAL1, x_centre - 2.73, c2_row + STACK_Y, x_centre + 2.73, mixer_row - 0.98)  # closes the notch between facing stacks

    # RM AND RN
    # Mirror images about x = 0 with rf at the bottom. Rm's top end climbs to the z bus and
    # Rn's drops to the y bus by the same length.
    for x1, bus_row in ((-12.5, mixer_row), (2.5, c2_row)):
        drawing.pcell("rsil", {"w": "10u", "l": "50u"}, x1, body)
        drawing.box(METAL1, x1 + 0.02, body - 0.8, x1 + 9.98, body - 0.07)
        drawing.box(METAL2, x1 + 0.02, body - 0.8, x1 + 9.98, body - 0.07)
        drawing.vias(VIA1, x1 + 0.1, body - 0.75, x1 + 9.9, body - 0.12, VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE)
        drawing.vias(VIA2, x1 + 0.1, body - 0.75, x1 + 9.9, body - 0.12, VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE)
        drawing.box(METAL3, x1 + 0.02, body - 0.8, x1 + 9.98, c1_row + BAND_A[1])
        top_head = body + 50.07
        drawing.box(METAL1, x1 + 0.02, top_head, x1 + 9.98, top_head + 0.73)
        drawing.vias(VIA1, x1 + 0.1, top_head + 0.05, x1 + 9.9, top_head + 0.68, VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE)
        bus = (bus_row + BAND_A[0], bus_row + BAND_A[1])
        drawing.box(METAL2, x1 + 0.02, min(top_head, bus[0]), x1 + 9.98, max(top_head + 0.73, bus[1]))
        drawing.vias(VIA2, x1 + 0.1, bus[0] + 0.05, x1 + 9.9, bus[1] - 0.05, VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE)

    # RF TIE TO VCM
    drawing.pcell("rppd", {"w": "0.5u", "l": "38u", "b": "0"}, -0.25, body)
    drawing.box(METAL1, -0.23, body - 0.9, 0.23, body - 0.13)
    drawing.box(METAL2, -0.23, body - 0.9, 0.23, body - 0.13)
    drawing.vias(VIA1, -0.1, body - 0.85, 0.1, body - 0.18, 1, VIA + VIA_SPACE)
    drawing.vias(VIA2, -0.1, body - 0.85, 0.1, body - 0.18, 1, VIA + VIA_SPACE)
    drawing.box(METAL3, -0.23, body - 0.9, 0.23, c1_row + BAND_A[1])
    vcm_head = body + 38.13
    drawing.box(METAL1, -0.23, vcm_head, 0.23, vcm_head + 0.9)
    drawing.box(METAL2, -0.23, vcm_head + 0.2, 0.23, vcm_head + 0.9)
    drawing.vias(VIA1, -0.1, vcm_head + 0.25, 0.1, vcm_head + 0.85, 1, VIA + VIA_SPACE)
    drawing.label(METAL2, "vcm", -0.23, vcm_head + 0.2, 0.23, vcm_head + 0.9)

    # SUBSTRATE TIES
    # A ptap strip beside every column, joined by a Metal1 rail under the array.
    rail = (-3.6, -2.2)
    for x in (13.5, 29.27, 45.27):
        for x1 in (x, -x - 1.0):
            drawing.pcell("ptap1", {"w": "1u", "l": "66u"}, x1, rail[0])
    drawing.box(METAL1, -46.27, rail[0], 46.27, rail[1])
    drawing.label(METAL1, "vss", -46.27, rail[0], -44.27, rail[1])
    return cell


CELLS = [draw_swbank]


def main():
    os.makedirs(OUT, exist_ok=True)
    for draw in CELLS:
        layout = new_layout()
        cell = draw(layout)
        layout.write(os.path.join(OUT, cell.name + ".gds"))


if __name__ == "__main__":
    main()
