import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
OUT = os.path.join(ROOT, "build", "layout")

# LAYERS
GATPOLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL4, METAL5, NWELL = (50, 0), (67, 0), (31, 0)
VIA3, VIA4 = (49, 0), (66, 0)
TOPMETAL1, TOPMETAL2 = (126, 0), (134, 0)
PIN = 2
STACK = [("Metal1", METAL1), ("Metal2", METAL2), ("Metal3", METAL3), ("Metal4", METAL4), ("Metal5", METAL5),
         ("TopMetal1", TOPMETAL1), ("TopMetal2", TOPMETAL2)]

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

    def via(self, x, y, bottom, top, columns=1, rows=1, top_vias=(1, 1, 1, 1)):
        """A via stack; top_vias gives the TopVia1 columns and rows, then the TopVia2 ones."""
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                                 "vt1_columns": top_vias[0], "vt1_rows": top_vias[1],
                                 "vt2_columns": top_vias[2], "vt2_rows": top_vias[3]}, x, y)

        # The stack's pads on the layers it passes through are under the minimum metal area.
        names = [name for name, _ in STACK]
        for name, layer in STACK[names.index(bottom) + 1:names.index(top)]:
            if layer in (METAL2, METAL3, METAL4):
                self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, cell, x, y, flip=db.DTrans.R0):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(flip, db.DVector(x, y))))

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


# CLOCK GENERATOR SIZES
# Widths and lengths come from the schematic, so a size change there is redrawn as it stands.
# The drawn finger count is the schematic's ng unless FINGERS gives another, which LVS merges.

SCHEMATIC = os.path.join(ROOT, "circuits", "clkgen.sp")
FINGERS = {
    ("clkgen_phase", "xgs", "n"): 2,
    ("clkgen_phase", "xd2", "n"): 4,  # 4 um fingers
    ("clkgen_phase", "xd2", "p"): 4,
}  # (subcircuit, instance, "n" or "p"): drawn fingers


def read_sizes(path):
    sizes, scope = {}, ["clkgen"]
    for raw in open(path):
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            scope.append(words[1])
        elif keyword == ".ends":
            scope.pop()
        elif keyword.startswith("x"):
            sizes[(scope[-1], keyword)] = {key.lower(): value for key, value in re.findall(r"(\w+)=([\w.]+)", line)}
    return sizes


def microns(text):
    return round(float(text[:-1]) if text.endswith("u") else float(text) * 1e6, 4)


SIZES = read_sizes(SCHEMATIC)


def device(subcircuit, instance, side="n"):
    """Finger width and drawn finger count of a MOS, or of one side of an inverter-like instance."""
    params = SIZES[(subcircuit, instance)]
    width = microns(params["w" if "w" in params else "w" + side])
    fingers = FINGERS.get((subcircuit, instance, side), int(params.get("ng", "1")))
    finger = round(width / fingers, 4)
    if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"{subcircuit} {instance}: finger of {finger} um cannot be drawn")
    return finger, fingers


def inverter(subcircuit, instance):
    return device(subcircuit, instance, "n"), device(subcircuit, instance, "p")


def dimensions(subcircuit, instance):
    params = SIZES[(subcircuit, instance)]
    return microns(params["w"]), microns(params["l"])


# MOS TILE
# A PCell with its fingers tied on a poly bar above the active, a Metal1 gate strap that runs out to a
# via pad at the left, the drain strips on a Metal2 band over the active and the source strips on a
# Metal1 bar below it.

PITCH = 0.51
GAP = 1.98  # nmos active top to pmos active bottom in a column
PAD = 0.45  # gate pad left of a column
SPACE = 0.8  # between columns
TILES = {}


def span(fingers):
    return fingers * PITCH + 0.3


def tile(layout, kind, finger, fingers):
    key = (kind, finger, fingers)
    if key in TILES:
        return TILES[key]
    cell = layout.create_cell(f"{kind}_{finger:g}x{fingers}".replace(".", "p"))
    drawing = Drawing(layout, cell)
    width = span(fingers)
    drawing.pcell(kind, {"w": f"{round(finger * fingers, 4):g}u", "l": "0.13u", "ng": str(fingers)}, 0, 0)

    # GATE
    drawing.box(GATPOLY, 0.25, finger + 0.18, width - 0.25, finger + 0.62)
    for index in range(fingers):
        x = 0.405 + index * PITCH
        drawing.box(CONT, x - CONT_SIZE / 2, finger + 0.32, x + CONT_SIZE / 2, finger + 0.48)
    drawing.box(METAL1, -PAD - 0.3, finger + 0.27, width - 0.25, finger + 0.71)
    drawing.via(-PAD, finger + 0.49, "Metal1", "Metal2")
    drawing.box(METAL2, -PAD - 0.15, finger + 0.24, -PAD + 0.15, finger + 0.74)

    # DRAIN BAND AND SOURCE BAR
    for strip in range(fingers + 1):
        x = 0.15 + strip * PITCH
        if strip % 2:
            drawing.box(METAL1, x - 0.105, 0, x + 0.105, finger)
            drawing.vias(VIA1, x - 0.1, 0.05, x + 0.1, finger - 0.05, 1, VIA + VIA_SPACE)
        else:
            drawing.box(METAL1, x - 0.08, -0.8, x + 0.08, 0)
    drawing.box(METAL2, 0.045, 0, width - 0.045, finger)
    drawing.box(METAL1, 0.07, -0.8, width - 0.07, -0.4)
    TILES[key] = cell
    return cell


class Column:
    """An nmos below a mirrored pmos on one x, either side optional, gates facing across the gap at G."""

    def __init__(self, drawing, x, G, n=None, p=None, joined=True, output=True, vss=None, vdd=None):
        self.x, self.G = x, G
        self.n, self.p = n, p
        self.span = max(span(side[1]) for side in (n, p) if side)
        layout = drawing.layout
        if n:
            drawing.place(tile(layout, "nmos", *n), x, G - n[0])
            self.nband = (x + 0.045, G - n[0], x + span(n[1]) - 0.045, G)
            self.nbar = (x + 0.07, G - n[0] - 0.8, x + span(n[1]) - 0.07, G - n[0] - 0.4)
            if vss is not None:
                drawing.box(METAL1, x + 0.07, vss, x + span(n[1]) - 0.07, G - n[0] - 0.6)
        if p:
            drawing.place(tile(layout, "pmos", *p), x, G + GAP + p[0], db.DTrans.M0)
            self.pband = (x + 0.045, G + GAP, x + span(p[1]) - 0.045, G + GAP + p[0])
            self.pbar = (x + 0.07, G + GAP + p[0] + 0.4, x + span(p[1]) - 0.07, G + GAP + p[0] + 0.8)
            if vdd is not None:
                drawing.box(METAL1, x + 0.07, G + GAP + p[0] + 0.6, x + span(p[1]) - 0.07, vdd)
        self.pad = (x - PAD, G + 0.49)  # nmos gate, or both when joined
        self.pad_p = (x - PAD, G + 1.49)
        narrow = min(span(side[1]) for side in (n, p) if side)
        if n and p and joined:
            drawing.box(METAL1, x - PAD - 0.3, G + 0.71, x + narrow - 0.25, G + 1.27)
        if n and p and output:
            drawing.box(METAL2, x + 0.045, G - n[0], x + narrow - 0.045, G + GAP + p[0])
        self.right = x + self.span
        top = G + GAP + p[0] if p else G
        bottom = G - n[0] if n else G
        self.box = (x + 0.045, bottom, x + narrow - 0.045, top)


def jumper(drawing, source, target):
    """Metal2 from a column's output to the gate pad of the column to its right."""
    drawing.box(METAL2, source.right - 0.3, source.G + 0.39, target.x - PAD, source.G + 0.59)


def link(drawing, source, band, side="n"):
    """Source bar of one column to the drain band of its neighbour, on Metal2 at the bar's level."""
    bar = source.nbar if side == "n" else source.pbar
    target = band.nband if side == "n" else band.pband
    middle = (bar[1] + bar[3]) / 2
    if source.x > band.x:
        via_x, left, right = bar[0] + 0.23, target[2] - 0.45, bar[0] + 0.375
        riser = (target[2] - 0.45, target[2])
    else:
        via_x, left, right = bar[2] - 0.23, bar[2] - 0.375, target[0] + 0.45
        riser = (target[0], target[0] + 0.45)
    drawing.via(via_x, middle, "Metal1", "Metal2")
    drawing.box(METAL2, left, bar[1], right, bar[3])
    if side == "n":
        drawing.box(METAL2, riser[0], bar[1], riser[1], target[1] + 0.2)
    else:
        drawing.box(METAL2, riser[0], target[3] - 0.2, riser[1], bar[3])


def rails(drawing, x1, x2, G, n_finger, p_finger=None, ties=(-7.0, 7.0)):
    """vss rail under a row and vdd rail over it, with substrate and well ties; returns their inner edges."""
    vss = G - n_finger - 1.2
    drawing.box(METAL1, x1, vss - 1.0, x2, vss)
    drawing.pcell("ptap1", {"w": f"{round(ties[1] - ties[0], 3):g}u", "l": "1u"}, ties[0], vss - 1.0)
    if p_finger is None:
        return vss, None
    vdd = G + GAP + p_finger + 1.2
    drawing.box(METAL1, x1, vdd, x2, vdd + 1.0)
    drawing.pcell("ntap1", {"w": f"{round(ties[1] - ties[0], 3):g}u", "l": "1u"}, ties[0], vdd)
    return vss, vdd


def well(drawing, x1, x2, G, vdd):
    drawing.box(NWELL, x1, G + 1.6, x2, vdd + 1.0)


def wire(drawing, layer, points, width=0.3):
    """Manhattan path through points, each leg a box of the given width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# TRIM LINE
# One clkgen_line, and for the late line of a phase its gap units as well. The drive, receive and
# sharpening inverters at the bottom, then the bank as one column of blocks, one for each bit, with
# the two rppd beside it. Signals pass on Metal3 tracks at the left of the slice, and the early output
# on Metal5 over them, so the two lines stack and no Metal3 or Metal4 runs under a bottom plate.

UNIT = 1.85           # MIM pitch inside a block
BANK_X = -1.6         # left unit of the column, the right one at BANK_X + UNIT
PLATE_MARGIN = 0.6    # MIM.c
BLOCK_GAP = 2.3       # plate to plate, with the vss shield and its substrate bar in the middle
LINE_RIGHT = 7.6
SLICE_STRAP = 7.5     # vss strap on the left, vdd on the right
GAP_UNITS = sum(1 for subcircuit, _ in SIZES if subcircuit == "clkgen_gap")  # late line only


def unit_size():
    params = SIZES[("clkgen_bank", "xc0")]
    return microns(params["w"]), microns(params["l"])


def plate_span():
    """Left and right edge of every bottom plate in the bank column."""
    return BANK_X - PLATE_MARGIN, BANK_X + UNIT + unit_size()[0] + PLATE_MARGIN


def draw_block(drawing, bar, units, switch, gate, below=None):
    """Units over a plate of their own, with their switch under the plate's left margin.

    bar is the top of the substrate bar below the block, and below the top of the plate under it
    when both belong to one bit. Returns the plate's top and the switch.
    """
    unit_w, unit_l = unit_size()
    rows = (units + 1) // 2
    bottom = bar + 0.65
    left, right = plate_span()
    top = bottom + 2 * PLATE_MARGIN + (rows - 1) * UNIT + unit_l
    for index in range(units):
        x = BANK_X + UNIT * (index % 2)
        y = bottom + PLATE_MARGIN + UNIT * (index // 2)
        drawing.pcell("cmim", {"w": f"{unit_w:g}u", "l": f"{unit_l:g}u"}, x, y)
    drawing.box(METAL5, left, bottom, right, top)

    # switch, its drain straight up to the plate beside the lowest unit
    finger, fingers = switch
    G = bar + 0.5 + finger + 0.8
    stack_x = BANK_X - PLATE_MARGIN / 2
    column = Column(drawing, stack_x - span(fingers) / 2, G, n=switch, vss=bar)
    drawing.via(stack_x, G - 0.25, "Metal2", "Metal5")
    if below is not None:
        drawing.via(stack_x, below - 0.3, "Metal4", "Metal5")
        drawing.box(METAL4, stack_x - 0.15, below - 0.3, stack_x + 0.15, G - 0.25)
    if gate is not None:
        drawing.via(gate, column.pad[1], "Metal2", "Metal3")
        wire(drawing, METAL2, [(gate, column.pad[1]), column.pad])
    return top, column


def substrate_bar(drawing, y):
    """vss bar on Metal1 with its ptap, centred on y, and over it the Metal5 shield between two blocks."""
    left, right = plate_span()
    drawing.box(METAL1, -LINE_RIGHT, y - 0.5, right + 1.0, y + 0.5)
    drawing.pcell("ptap1", {"w": "9u", "l": "1u"}, -7.0, y - 0.5)
    drawing.via(-SLICE_STRAP, y, "Metal1", "Metal3", 1, 2)
    drawing.box(METAL5, left - 0.3, y - 0.15, right + 0.3, y + 0.15)
    drawing.via(right + 0.1, y, "Metal1", "Metal5")
    return y + 0.5


def draw_line(layout, name, gap, tracks):
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    pins = dict(tracks["trims"])
    unit_w, unit_l = unit_size()

    # PAIR ROW
    base = 0.5
    drive_n, drive_p = inverter("clkgen_line", "xdrive")
    rx_n, rx_p = inverter("clkgen_line", "xrx")
    sharp_n, sharp_p = inverter("clkgen_line", "xsharp")
    n_top = max(drive_n[0], rx_n[0], sharp_n[0])
    p_top = max(drive_p[0], rx_p[0], sharp_p[0])
    G2 = base + 0.5 + 1.0 + 1.2 + n_top
    vss2, vdd2 = rails(drawing, -LINE_RIGHT, LINE_RIGHT, G2, n_top, p_top)
    well(drawing, -8.0, 8.0, G2, vdd2)
    drive = Column(drawing, 0.5, G2, n=drive_n, p=drive_p, vss=vss2, vdd=vdd2)
    rx = Column(drawing, drive.right + 1.0, G2, n=rx_n, p=rx_p, vss=vss2, vdd=vdd2)
    sharp = Column(drawing, rx.right + 1.0, G2, n=sharp_n, p=sharp_p, vss=vss2, vdd=vdd2)
    jumper(drawing, rx, sharp)
    drawing.via(-SLICE_STRAP, vss2 - 0.5, "Metal1", "Metal3", 1, 2)
    drawing.via(SLICE_STRAP, vdd2 + 0.5, "Metal1", "Metal3", 1, 2)

    # BANK
    # Blocks from the bottom up: the gap units on the late line, then bits 3 to 0 in cells of two
    # units, each with its own plate and a switch of two 0.5 um fingers under it, and bit 0 as half
    # a cell. Every unit of bits 1 to 3 then sees the same plate, switch and shields, so the bits
    # weigh 1, 2, 4 and 8 with their wiring. A vss shield on Metal5 separates every two plates, and
    # the cells of one bit join on Metal4 under it.
    blocks = [(GAP_UNITS, device("clkgen_phase", "xgs"), None)] if gap else []
    for bit in (3, 2, 1, 0):
        params = SIZES[("clkgen_bank", "xs%d" % bit)]
        cells = max(1, 2 ** bit // 2)
        fingers = int(params.get("ng", "1"))
        finger = round(microns(params["w"]) / fingers, 4)
        for _ in range(cells):
            blocks.append((min(2, 2 ** bit), (finger, fingers // cells), "t%d" % bit))
    bar = substrate_bar(drawing, vdd2 + 2.5)
    columns = {}
    first_mim = bar + 0.65 + PLATE_MARGIN
    for index, (units, switch, trim) in enumerate(blocks):
        below = top if index and trim is not None and blocks[index - 1][2] == trim else None
        top, column = draw_block(drawing, bar, units, switch, pins.get(trim), below)
        columns[trim] = column
        if index < len(blocks) - 1:
            bar = substrate_bar(drawing, top + BLOCK_GAP / 2)
    if gap:
        # gap switch gate down to the vdd rail
        pad = columns[None].pad
        drawing.box(METAL2, pad[0] - 0.1, vdd2 + 0.5, pad[0] + 0.1, pad[1])
        drawing.via(pad[0], vdd2 + 0.5, "Metal1", "Metal2")
    last_mim = top - PLATE_MARGIN
    sheet_top = last_mim + 0.06
    drawing.box(TOPMETAL1, BANK_X - 0.06, first_mim - 0.06, BANK_X + UNIT + unit_w + 0.06, sheet_top)

    # RESISTORS
    # r1 from the driver low beside the bank, so the driver node stays clear of the plates, and r2
    # to the receiver, both ending on the trim node.
    r1_w, r1_l = dimensions("clkgen_line", "xr1")
    r2_w, r2_l = dimensions("clkgen_line", "xr2")
    r2_x = 6.6
    r1_x = r2_x - 0.9 - r1_w  # SalBlock 0.5 um apart
    route = vdd2 + 1.1
    node_y = max(sheet_top - 1.2, route + r2_l + 1.0)
    r1_bottom = vdd2 + 2.22
    r1_head = r1_bottom + r1_l + 0.56
    drawing.pcell("rppd", {"w": f"{r1_w:g}u", "l": f"{r1_l:g}u", "b": "0"}, r1_x, r1_bottom + 0.28)
    drawing.pcell("rppd", {"w": f"{r2_w:g}u", "l": f"{r2_l:g}u", "b": "0"}, r2_x, node_y - r2_l)
    top_head = node_y + 0.28
    drawing.via(r1_x + r1_w / 2, r1_head, "Metal1", "TopMetal1")
    drawing.via(r2_x + r2_w / 2, top_head, "Metal1", "TopMetal1")
    sheet_right = BANK_X + UNIT + unit_w + 0.06
    drawing.box(TOPMETAL1, sheet_right - 1.71, first_mim - 0.06, sheet_right, max(sheet_top, top_head + 0.82))
    drawing.box(TOPMETAL1, sheet_right - 1.71, top_head - 0.82, r2_x + r2_w / 2 + 0.82, top_head + 0.82)
    drawing.box(TOPMETAL1, sheet_right - 1.71, r1_head - 0.82, r1_x + r1_w / 2 + 0.82, r1_head + 0.82)
    height = max(top_head + 1.2, sheet_top + 0.6)

    # drive to r1 over the pair row, r2 to the receiver on Metal2 above it
    drive_x = drive.x + 0.5
    drawing.via(drive_x, G2 + 1.0, "Metal2", "Metal4")
    drawing.via(r1_x + r1_w / 2, r1_bottom, "Metal1", "Metal4")
    wire(drawing, METAL4, [(drive_x, G2 + 1.0), (drive_x, route + 0.8), (r1_x + r1_w / 2, route + 0.8),
                           (r1_x + r1_w / 2, r1_bottom)])
    r2_bottom = node_y - r2_l - 0.28
    drawing.via(r2_x + r2_w / 2, r2_bottom, "Metal1", "Metal2")
    wire(drawing, METAL2, [(r2_x + r2_w / 2, r2_bottom), (r2_x + r2_w / 2, route), (rx.pad[0], route), rx.pad])

    # TRACKS
    # trims and en pass through; the input drops to the bottom edge after a Metal4 jog under the
    # pair row, and the output rises from the sharpening inverter.
    for trim in ("t0", "t1", "t2", "t3"):
        top = height if tracks["through"] else columns[trim].pad[1]
        wire(drawing, METAL3, [(pins[trim], 0), (pins[trim], top)])
    wire(drawing, METAL3, [(tracks["en"], 0), (tracks["en"], height)])
    jog = base + 1.0
    drawing.via(*drive.pad, "Metal2", "Metal3")
    drawing.via(drive.pad[0], jog, "Metal3", "Metal4")
    drawing.via(tracks["in"], jog, "Metal3", "Metal4")
    wire(drawing, METAL3, [drive.pad, (drive.pad[0], jog)])
    wire(drawing, METAL4, [(drive.pad[0], jog), (tracks["in"], jog)])
    wire(drawing, METAL3, [(tracks["in"], jog), (tracks["in"], 0)])
    out = tracks["out"]
    drawing.via(out, G2 + 1.0, "Metal2", "Metal3")
    wire(drawing, METAL3, [(out, G2 + 1.0), (out, height)])
    if "pass" in tracks:
        # The other line's output crosses to the track that the early input leaves free and climbs
        # on Metal5, clear of en and the vss strap. On Metal3 beside them it carried 19 fF more than
        # this line's own output and cost about 30 ps of gap at ss.
        low, high = tracks["pass"]
        level = base + 0.4
        landing = height - 0.6
        drawing.via(low, level, "Metal3", "Metal5")
        drawing.via(high, landing, "Metal3", "Metal5")
        wire(drawing, METAL3, [(low, 0), (low, level)])
        wire(drawing, METAL5, [(low, level), (high, level), (high, landing)])
        wire(drawing, METAL3, [(high, landing), (high, height)])
    if "below" in tracks:
        wire(drawing, METAL3, [(tracks["below"], 0), (tracks["below"], height)])
    return cell, height, pins


# PHASE SLICE
# Early line at the bottom, late line over it, then the turn inverter, the NAND3, the first driver
# and the turn inverter's twin on the late input, and the last two drivers at the top edge, where the
# phase line leaves on TopMetal2.

TRIM_IN_EARLY, TRACK_EN, TRIM_IN_LATE = -6.8, -6.2, -5.6  # the early output climbs the late line on TRIM_IN_EARLY
TRIMS = {"t3": -5.0, "t2": -4.4, "t1": -3.8, "t0": -3.2}
OUT_X = 6.2
LINE_VIAS = 8            # Via2 to Via4 of the phase line stack, columns and rows
LINE_TOP_VIAS = (6, 6, 3, 3)
SHEET_INNER = 3.2        # vss Metal5 sheets clear the phase line stack


def draw_phase(layout):
    cell = layout.create_cell("clkgen_phase")
    drawing = Drawing(layout, cell)
    # The early line is the lower one, so its output has the longer way to the NAND. Its sharpening
    # inverter sets the gap against the late one, so that way runs on Metal5 with little wiring.
    early, early_height, pins = draw_line(layout, "clkgen_line_early", False,
                                          {"through": True, "en": TRACK_EN, "in": TRIM_IN_EARLY, "out": OUT_X,
                                           "below": TRIM_IN_LATE, "trims": TRIMS})
    late, late_height, _ = draw_line(layout, "clkgen_line_late", True,
                                     {"through": False, "en": TRACK_EN, "in": TRIM_IN_LATE, "out": OUT_X,
                                      "pass": (OUT_X, TRIM_IN_EARLY), "trims": TRIMS})
    drawing.place(early, 0, 0)
    drawing.place(late, 0, early_height)
    top = early_height + late_height

    # LOGIC ROW
    turn_n, turn_p = inverter("clkgen_phase", "xturn")
    nand = {name: device("clkgen_phase", name) for name in ("xna", "xnb", "xne", "xpa", "xpb", "xpe")}
    d1_n, d1_p = inverter("clkgen_phase", "xd1")
    twin_n, twin_p = inverter("clkgen_phase", "xtwin")
    n_top = max(turn_n[0], d1_n[0], twin_n[0], nand["xna"][0], nand["xnb"][0], nand["xne"][0])
    p_top = max(turn_p[0], d1_p[0], twin_p[0], nand["xpa"][0], nand["xpb"][0], nand["xpe"][0])
    G = top + 0.4 + 1.0 + 1.2 + n_top
    vss, vdd = rails(drawing, -LINE_RIGHT, LINE_RIGHT, G, n_top, p_top)
    well(drawing, -8.0, 8.0, G, vdd)
    turn = Column(drawing, -6.4, G, n=turn_n, p=turn_p, vss=vss, vdd=vdd)
    enable = Column(drawing, turn.right + SPACE + 0.2, G, n=nand["xne"], p=nand["xpe"], output=False, vss=vss, vdd=vdd)
    early_in = Column(drawing, enable.right + SPACE + 0.2, G, n=nand["xnb"], p=nand["xpb"], output=False, vdd=vdd)
    late_in = Column(drawing, early_in.right + SPACE + 0.2, G, n=nand["xna"], p=nand["xpa"], vdd=vdd)
    d1 = Column(drawing, late_in.right + SPACE + 0.2, G, n=d1_n, p=d1_p, vss=vss, vdd=vdd)
    twin = Column(drawing, d1.right + SPACE + 0.2, G, n=twin_n, p=twin_p, vss=vss, vdd=vdd)
    jumper(drawing, late_in, d1)
    link(drawing, late_in, early_in)
    link(drawing, early_in, enable)
    drawing.box(METAL2, enable.pband[0], G + GAP, late_in.pband[0] + 0.5, G + GAP + 0.42)  # nand on the pmos drains
    drawing.via(-SLICE_STRAP, vss - 0.5, "Metal1", "Metal3", 1, 2)
    drawing.via(SLICE_STRAP, vdd + 0.5, "Metal1", "Metal3", 1, 2)

    # inputs from the lines and en, each turning onto Metal4 under the row
    aside = TRIM_IN_EARLY
    for x, level, pad in ((aside, top + 0.5, turn.pad), (OUT_X, top + 1.2, late_in.pad), (TRACK_EN, top + 1.9, enable.pad)):
        wire(drawing, METAL3, [(x, top), (x, level)])
        drawing.via(x, level, "Metal3", "Metal4")
        drawing.via(*pad, "Metal2", "Metal4")
        wire(drawing, METAL4, [(x, level), (pad[0], level), pad])
    drawing.via(*twin.pad, "Metal2", "Metal4")
    wire(drawing, METAL4, [(twin.pad[0], top + 1.2), twin.pad])

    # turn inverter to the early input, over the pmos
    hop = G + GAP + 1.0
    drawing.via((turn.box[0] + turn.box[2]) / 2, hop, "Metal2", "Metal3")
    drawing.via(*early_in.pad, "Metal2", "Metal3")
    wire(drawing, METAL3, [((turn.box[0] + turn.box[2]) / 2, hop), (early_in.pad[0], hop), early_in.pad])

    # DRIVER ROW
    d2_n, d2_p = inverter("clkgen_phase", "xd2")
    d3_n, d3_p = inverter("clkgen_phase", "xd3")
    row_top = vdd + 1.0
    n_top = max(d2_n[0], d3_n[0])
    p_top = max(d2_p[0], d3_p[0])
    G2 = row_top + 0.5 + 1.0 + 1.2 + n_top
    vss2, vdd2 = rails(drawing, -LINE_RIGHT, LINE_RIGHT, G2, n_top, p_top)
    well(drawing, -8.0, 8.0, G2, vdd2)
    d2 = Column(drawing, -6.4, G2, n=d2_n, p=d2_p, vss=vss2, vdd=vdd2)
    d3 = Column(drawing, d2.right + SPACE + 0.2, G2, n=d3_n, p=d3_p, vss=vss2, vdd=vdd2)
    jumper(drawing, d2, d3)
    rise = (d1.box[0] + d1.box[2]) / 2
    drawing.via(rise, G + GAP + 1.0, "Metal2", "Metal4")
    drawing.via(*d2.pad, "Metal2", "Metal4")
    wire(drawing, METAL4, [(rise, G + GAP + 1.0), (rise, d2.pad[1]), d2.pad])

    # PHASE LINE
    # The last driver's drains rise through one via stack at the column centre to a 6 um line.
    # Every cut level is an array. A single TopVia1 and TopVia2 add 6 ohm to a driver near 30 ohm,
    # which the capacitance-only extraction never shows.
    line_y = G2 + GAP + d3_p[0] / 2
    drawing.via(0, line_y, "Metal2", "TopMetal2", LINE_VIAS, LINE_VIAS, LINE_TOP_VIAS)
    height = vdd2 + 1.0 + 4.0
    drawing.box(TOPMETAL2, -LINE_WIDTH / 2, line_y - 2.0, LINE_WIDTH / 2, height)
    driver_supplies(drawing, vss2, vdd2, height, rise)

    # POWER STRAPS
    # Metal3 up both sides of the slice, to the Metal4 rails along the top edge
    drawing.box(METAL3, -SLICE_STRAP - 0.2, 0, -SLICE_STRAP + 0.2, height - 2.6)
    drawing.box(METAL3, SLICE_STRAP - 0.2, 0, SLICE_STRAP + 0.2, height - 1.0)
    drawing.via(-SLICE_STRAP, height - 3.1, "Metal3", "Metal4", 1, 2)
    drawing.via(SLICE_STRAP, height - 1.6, "Metal3", "Metal4", 1, 2)
    return cell, height, pins


# DRIVER SUPPLIES
# The last two drivers switch about 1 pF each edge, and a single cut from their rails to the strap
# was 40 ohm. Their rails reach the top rails through arrays on every cut level: vdd straight up to
# the vddlo rail, vss along its rail to Metal5 and up both sides of the phase line stack.

def driver_supplies(drawing, vss, vdd, height, rise):
    left, right = -SLICE_STRAP + 0.6, SLICE_STRAP - 0.6
    pitch_x, pitch_y = VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE

    # VDD
    drawing.box(METAL2, left, vdd, right, height - 1.1)
    drawing.vias(VIA1, left + 0.1, vdd + 0.05, right - 0.1, vdd + 0.95, pitch_x, pitch_y)
    for layer in (METAL3, METAL4):
        drawing.box(layer, left, height - 2.1, right, height - 1.1)
    for cut in (VIA2, VIA3):
        drawing.vias(cut, left + 0.1, height - 2.05, right - 0.1, height - 1.15, pitch_x, pitch_y)

    # VSS
    # The Metal4 run breaks around the d1 output on its way up.
    pieces = [(-SLICE_STRAP - 0.2, rise - 0.6), (rise + 0.6, right)]
    for x1, x2 in pieces:
        if x2 - x1 < 1.0:
            continue
        for layer in (METAL2, METAL3, METAL4):
            drawing.box(layer, x1, vss - 1.0, x2, vss)
        for cut in (VIA1, VIA2, VIA3, VIA4):
            drawing.vias(cut, x1 + 0.1, vss - 0.95, x2 - 0.1, vss - 0.05, pitch_x, pitch_y)
    drawing.box(METAL5, -LINE_RIGHT, vss - 1.0, LINE_RIGHT, vss)
    for x1, x2 in ((-LINE_RIGHT, -SHEET_INNER), (SHEET_INNER, LINE_RIGHT)):
        drawing.box(METAL5, x1, vss - 1.0, x2, height - 2.6)


# DIVIDER LATCH
# Each tristate inverter is a column on its data input (nmos and pmos on one gate) beside a
# column on its clocks (split gates, joined drains), the stacks joined at their source bars.
# Metal4 tracks over the pmos carry the clocks, q, qb, d and db, and two under the nmos carry
# the nmos clocks. Clocks enter at the left end, q and qb leave at the right.

LATCH_LEFT = -8.5
CENTRE_STRAP = 13.3
UPPER = {"c": 0, "cb": 1, "q": 2, "qb": 3, "d": 4, "db": 5}
LOWER = {"c": 0, "cb": 1}


def draw_latch(layout):
    cell = layout.create_cell("clkgen_latch")
    drawing = Drawing(layout, cell)
    data_n, data_p = inverter("clkgen_latch", "xd")
    keep_n, keep_p = inverter("clkgen_latch", "xkq")
    break_n = device("clkgen_latch", "xbn1")
    break_p = device("clkgen_latch", "xbp1") if ("clkgen_latch", "xbp1") in SIZES else None
    n_top = max(data_n[0], keep_n[0], break_n[0])
    p_top = max(data_p[0], keep_p[0])
    G = 1.0 + 1.2 + n_top
    upper = {net: G + GAP + 0.6 + 0.9 * index for net, index in UPPER.items()}
    lower = {net: G - n_top + 0.5 + 0.9 * index for net, index in LOWER.items()}
    vss, vdd = rails(drawing, -13.7, 13.7, G, n_top, p_top, ties=(-12.0, 12.0))
    well(drawing, -12.9, 12.9, G, vdd)

    def tristate(x, size_n, size_p, data, output, clock, clock_bar):
        data_column = Column(drawing, x, G, n=size_n, p=size_p, output=False, vss=vss, vdd=vdd)
        clock_column = Column(drawing, data_column.right + SPACE, G, n=size_n, p=size_p, joined=False)
        link(drawing, clock_column, data_column, "n")
        link(drawing, clock_column, data_column, "p")
        up(data_column.pad, data)
        drawing.via(*clock_column.pad, "Metal2", "Metal3")
        drawing.via(clock_column.pad[0], lower[clock], "Metal3", "Metal4")
        wire(drawing, METAL3, [clock_column.pad, (clock_column.pad[0], lower[clock])])
        up(clock_column.pad_p, clock_bar)
        centre = (clock_column.box[0] + clock_column.box[2]) / 2
        drawing.via(centre, upper[output], "Metal2", "Metal4")
        return clock_column.right + SPACE

    def up(pad, net):
        drawing.via(*pad, "Metal2", "Metal3")
        drawing.via(pad[0], upper[net], "Metal3", "Metal4")
        wire(drawing, METAL3, [pad, (pad[0], upper[net])])

    x = LATCH_LEFT
    x = tristate(x, data_n, data_p, "d", "qb", "c", "cb")
    x = tristate(x, keep_n, keep_p, "q", "qb", "cb", "c")

    # common-mode breaker: the qb-gated devices beside the q-gated ones, the pmos stack if the schematic has one
    pmos = ("clkgen_latch", "xbp1") in SIZES
    on_qb = Column(drawing, x, G, n=break_n, p=device("clkgen_latch", "xbp2") if pmos else None, output=False, vdd=vdd)
    on_q = Column(drawing, on_qb.right + SPACE, G, n=device("clkgen_latch", "xbn2"), p=break_p if pmos else None,
                  output=False, vss=vss)
    link(drawing, on_qb, on_q, "n")
    up(on_qb.pad, "qb")
    up(on_q.pad, "q")
    drawing.via(on_qb.x + 0.4, G - 1.0, "Metal2", "Metal3")
    drawing.via(on_qb.x + 0.4, upper["q"], "Metal3", "Metal4")
    wire(drawing, METAL3, [(on_qb.x + 0.4, G - 1.0), (on_qb.x + 0.4, upper["q"])])
    if pmos:
        link(drawing, on_q, on_qb, "p")
        drawing.via(on_q.x + 0.4, upper["qb"], "Metal2", "Metal4")
    x = on_q.right + SPACE

    x = tristate(x, keep_n, keep_p, "qb", "q", "cb", "c")
    x = tristate(x, data_n, data_p, "db", "q", "c", "cb")
    right = x

    # TRACKS
    ends = {"c": LATCH_LEFT - 1.2, "cb": LATCH_LEFT - 2.0}
    for net, y in lower.items():
        wire(drawing, METAL4, [(ends[net], y), (right - SPACE, y)])
        drawing.via(ends[net], y, "Metal3", "Metal4")
    for net, y in upper.items():
        wire(drawing, METAL4, [(ends.get(net, LATCH_LEFT - PAD), y), (right - SPACE, y)])
        if net in ends:
            drawing.via(ends[net], y, "Metal3", "Metal4")
            wire(drawing, METAL3, [(ends[net], lower[net]), (ends[net], y)])
    drawing.via(-CENTRE_STRAP, vss - 0.5, "Metal1", "Metal3", 1, 2)
    drawing.via(CENTRE_STRAP, vdd + 0.5, "Metal1", "Metal3", 1, 2)
    ports = {net: (right - SPACE, y) for net, y in upper.items()}
    ports["c"], ports["cb"] = (ends["c"], G + 0.99), (ends["cb"], G + 1.8)
    ports["vss"] = (0, vss - 0.5)
    return cell, vdd + 1.0, ports


# CLOCK INPUT
# Termination and the 0.6 pF tap at the top, the feedback resistors down both sides, and one row
# with both first stages, the two cross-coupled chains and the ck and ckb cross-coupling.

# Termination heads carry two rows of cuts, the inner one on the head, because single cuts put
# about 120 ohm in series with each 50 ohm. The tap side stops short of the clk2x wire.
HEAD_VIAS = 18
TAP_VIAS = 14
TAP_SHIFT = 1.4
HEAD_OFFSET = 0.43


def draw_input(drawing, top):
    term_w, term_l = dimensions("clkgen", "xtermp")
    feed_w, feed_l = dimensions("clkgen", "xrfp")
    tap_w, tap_l = dimensions("clkgen", "xtap")
    pins = {}

    # TERMINATION AND TAP
    body = top - 1.0 - term_l
    heads = {}
    for name, x in (("clk2x_p", -11.0), ("clk2x_n", 1.0)):
        drawing.pcell("rppd", {"w": f"{term_w:g}u", "l": f"{term_l:g}u", "b": "0"}, x, body)
        heads[name] = (x + term_w / 2, body + term_l + 0.28)
        drawing.via(x + term_w / 2 + TAP_SHIFT, body - HEAD_OFFSET, "Metal1", "TopMetal1", TAP_VIAS, 2, (6, 1, 1, 1))
        drawing.via(x + term_w / 2, body + term_l + HEAD_OFFSET, "Metal1", "Metal3", HEAD_VIAS, 2)
    tap_top = body - 2.5
    drawing.pcell("cmim", {"w": f"{tap_w:g}u", "l": f"{tap_l:g}u"}, -tap_w / 2, tap_top - tap_l)
    for name, x in (("clk2x_p", -11.0), ("clk2x_n", 1.0)):
        drawing.box(TOPMETAL1, x + term_w / 2 - 0.82, tap_top - 1.0, x + term_w / 2 + 0.82, body - 0.28)
    drawing.box(METAL5, -CENTRE_STRAP - 0.2, tap_top - 2.0, -tap_w / 2, tap_top - 1.0)  # bottom plate to vss
    drawing.via(-CENTRE_STRAP, tap_top - 1.5, "Metal3", "Metal5")

    # FEEDBACK RESISTORS
    feed_top = body + term_l - 0.2
    feed = {"clk2x_p": -12.4, "clk2x_n": 12.4 - feed_w}
    for name, x in feed.items():
        drawing.pcell("rppd", {"w": f"{feed_w:g}u", "l": f"{feed_l:g}u", "b": "0"}, x, feed_top - feed_l)
        head = (x + feed_w / 2, feed_top + 0.28)
        drawing.via(*head, "Metal1", "Metal2")
        wire(drawing, METAL2, [head, (head[0], heads[name][1]), heads[name]])
    feed_bottom = feed_top - feed_l - 0.28

    # ROW
    first_n, first_p = device("clkgen", "xfpa"), device("clkgen", "xfpp")
    chain = {name: inverter("clkgen", name) for name in ("xbp1", "xbp2", "xxc1", "xxc2", "xxg1", "xxg2")}
    n_top = max([first_n[0]] + [size[0][0] for size in chain.values()])
    p_top = max([first_p[0]] + [size[1][0] for size in chain.values()])
    G = feed_bottom - 1.0 - GAP - p_top - 1.2 - 1.0
    vss, vdd = rails(drawing, -13.7, 13.7, G, n_top, p_top, ties=(-12.0, 12.0))
    well(drawing, -12.9, 12.9, G, vdd)
    x = -9.4
    columns = {}
    for name in ("fp", "xbp1", "xbp2", "xxc1", "xxc2", "xxg1", "xxg2", "fn", "xbn1", "xbn2"):
        if name in ("fp", "fn"):
            n, p = first_n, first_p
        else:
            n, p = chain[name.replace("xbn", "xbp")]
        columns[name] = Column(drawing, x, G, n=n, p=p, vss=vss, vdd=vdd)
        x = columns[name].right + SPACE
    for a, b in (("fp", "xbp1"), ("xbp1", "xbp2"), ("xbp2", "xxc1"), ("xxc1", "xxc2"), ("xxg1", "xxg2"),
                 ("fn", "xbn1"), ("xbn1", "xbn2")):
        jumper(drawing, columns[a], columns[b])
    drawing.via(-CENTRE_STRAP, vss - 0.5, "Metal1", "Metal3", 1, 2)
    drawing.via(CENTRE_STRAP, vdd + 0.5, "Metal1", "Metal3", 1, 2)

    # chain tracks over the pmos
    track = {net: G + GAP + 0.6 + 0.9 * index for index, net in enumerate(("gp", "gn", "ck", "ckb"))}
    boxes = {"gp": ["xbp1", "xxg2"], "gn": ["xxg1", "xbn1"], "ck": ["xxc1", "xbn2"], "ckb": ["xbp2", "xxc2"]}
    for net, names in boxes.items():
        for name in names:
            box = columns[name].box
            drawing.via((box[0] + box[2]) / 2, track[net], "Metal2", "Metal4")
    pad = columns["xxg1"].pad
    drawing.via(*pad, "Metal2", "Metal3")
    drawing.via(pad[0], track["gp"], "Metal3", "Metal4")
    wire(drawing, METAL3, [pad, (pad[0], track["gp"])])
    ends = {"ck": LATCH_LEFT - 2.8, "ckb": LATCH_LEFT - 3.6}
    for net, y in track.items():
        xs = [(columns[name].box[0] + columns[name].box[2]) / 2 for name in boxes[net]]
        if net in ends:
            xs.append(ends[net])
            drawing.via(ends[net], y, "Metal3", "Metal4")
        wire(drawing, METAL4, [(min(xs), y), (max(xs), y)])

    # clk2x to the first gates, the feedback resistors' lower ends to the first outputs
    for name, column in (("clk2x_p", columns["fp"]), ("clk2x_n", columns["fn"])):
        drawing.via(*column.pad, "Metal2", "Metal3")
        level = heads[name][1] - 0.8
        wire(drawing, METAL3, [column.pad, (column.pad[0], level), (heads[name][0], level), (heads[name][0], 0)])
        pins[name] = heads[name][0]
    for name, column in (("clk2x_p", columns["fp"]), ("clk2x_n", columns["fn"])):
        head = (feed[name] + feed_w / 2, feed_bottom)
        centre = (column.box[0] + column.box[2]) / 2
        level = vdd + 1.6
        drawing.via(*head, "Metal1", "Metal2")
        wire(drawing, METAL2, [head, (head[0], level), (centre, level), (centre, G + GAP + p_top - 0.5)])
    return vss - 1.0, {net: (x, track[net]) for net, x in ends.items()}, pins


# OUTPUT BUFFERS
# Two stages for each of i, ib, q and qb, in the order of the phase columns they feed.

BUFFERS = [("qb", "xoqb1", "xoqb2"), ("i", "xoi1", "xoi2"), ("ib", "xoib1", "xoib2"), ("q", "xoq1", "xoq2")]


def draw_buffers(drawing, top):
    sizes = {name: inverter("clkgen", name) for _, first, second in BUFFERS for name in (first, second)}
    n_top = max(size[0][0] for size in sizes.values())
    p_top = max(size[1][0] for size in sizes.values())
    G = top - 1.0 - 1.2 - p_top - GAP
    vss, vdd = rails(drawing, -13.7, 13.7, G, n_top, p_top, ties=(-12.0, 12.0))
    well(drawing, -12.9, 12.9, G, vdd)
    drawing.via(-CENTRE_STRAP, vss - 0.5, "Metal1", "Metal3", 1, 2)
    drawing.via(CENTRE_STRAP, vdd + 0.5, "Metal1", "Metal3", 1, 2)
    x = -9.4
    pads, outputs = {}, {}
    for net, first, second in BUFFERS:
        one = Column(drawing, x, G, n=sizes[first][0], p=sizes[first][1], vss=vss, vdd=vdd)
        two = Column(drawing, one.right + SPACE, G, n=sizes[second][0], p=sizes[second][1], vss=vss, vdd=vdd)
        jumper(drawing, one, two)
        pads[net] = one.pad
        outputs[net] = ((two.box[0] + two.box[2]) / 2, G - 1.0)
        x = two.right + SPACE
    tracks = {net: G + GAP + 0.6 + 0.9 * index for index, net in enumerate(("m_q", "m_qb", "s_q", "s_qb"))}
    return vss - 1.0, pads, outputs, tracks


# CLOCK GENERATOR
# Four phase slices under swbank's columns, the right two mirrored, and the clock input, divider
# and output buffers between the inner ones. i, ib, q and qb run under the whole width, so every
# divider output drives the same wire and every slice input taps one.

PHASES = [("ib", "qb"), ("qb", "i"), ("i", "q"), ("q", "ib")]  # late input, early input of lo0 to lo3
BUS_ORDER = ["i", "q", "ib", "qb"]
BUS_PITCH = 1.6


def draw_clkgen(layout):
    cell = layout.create_cell("clkgen")
    drawing = Drawing(layout, cell)
    phase, height, pins = draw_phase(layout)
    latch, latch_height, ports = draw_latch(layout)

    for index, x in enumerate(COLUMNS):
        flip = db.DTrans.R0 if x < 0 else db.DTrans.M90
        drawing.place(phase, x, -height, flip)
        drawing.label(TOPMETAL2, "lo%d" % index, x - LINE_WIDTH / 2, -1.0, x + LINE_WIDTH / 2, 0)
    draw_top_rails(drawing)

    # CENTRE
    bottom, clocks, clock_pins = draw_input(drawing, -4.0)
    for name, x in clock_pins.items():
        drawing.label(METAL3, name, x - 0.15, -1.0, x + 0.15, 0)
    divider_bottom, outputs = draw_divider(drawing, latch, latch_height, ports, clocks, bottom)

    draw_buses(drawing, min(divider_bottom, -height) - 2.0, outputs, height, pins, divider_bottom)

    # CENTRE STRAPS
    drawing.box(METAL3, -CENTRE_STRAP - 0.2, divider_bottom, -CENTRE_STRAP + 0.2, -2.6)
    drawing.box(METAL3, CENTRE_STRAP - 0.2, divider_bottom, CENTRE_STRAP + 0.2, -1.1)
    drawing.via(-CENTRE_STRAP, -3.1, "Metal3", "Metal4", 1, 2)
    drawing.via(CENTRE_STRAP, -1.6, "Metal3", "Metal4", 1, 2)
    return cell


def draw_top_rails(drawing):
    """Metal4 rails along the edge that abuts swbank, each doubled on Metal5.

    The ports are labelled at both ends, and the level above feeds both, so the outer slices
    see the same rail and the I and Q pairs stay alike.
    """
    edge = COLUMNS[-1] + 8.0
    for (y1, y2), (top1, top2), net in (((-3.6, -2.6), (-4.6, -2.6), "vss"), ((-2.1, -1.1), (-2.2, -0.2), "vddlo")):
        drawing.box(METAL4, -edge, y1, edge, y2)
        drawing.box(METAL5, -edge, top1, edge, top2)
        drawing.vias(VIA4, -edge + 0.1, y1 + 0.05, edge - 0.1, y2 - 0.05, VIA + VIA_ARRAY_SPACE, VIA + VIA_SPACE)
        drawing.label(METAL4, net, -edge, y1, -edge + 2.0, y2)
        drawing.label(METAL4, net, edge - 2.0, y1, edge, y2)


# DIVIDER
# Master over slave under the clock input, both the same latch cell, then the output buffers.
# The cross-coupling and the buffer inputs run on Metal3 verticals right of the latches, with
# vss shields between them. Returns the bottom of the region and the buffer outputs.

def draw_divider(drawing, latch, latch_height, ports, clocks, top):
    master_y = top - 0.6 - latch_height
    slave_y = master_y - 0.6 - latch_height
    drawing.place(latch, 0, master_y)
    drawing.place(latch, 0, slave_y)
    buffers_bottom, pads, outputs, tracks = draw_buffers(drawing, slave_y - 0.6)

    # clocks: ck to the master's c and the slave's cb, ckb the other way round
    lowest = slave_y + ports["c"][1]
    for net, (x, y) in clocks.items():
        wire(drawing, METAL3, [(x, y), (x, lowest - 1.0)])
    clocks = {net: x for net, (x, y) in clocks.items()}
    for y0, pairs in ((master_y, (("ck", "c"), ("ckb", "cb"))), (slave_y, (("ckb", "c"), ("ck", "cb")))):
        for net, port in pairs:
            x, y = ports[port]
            drawing.via(clocks[net], y0 + y, "Metal3", "Metal4")
            drawing.via(x, y0 + y, "Metal3", "Metal4")
            wire(drawing, METAL4, [(clocks[net], y0 + y), (x, y0 + y)])

    # cross-coupling and shields
    right = ports["q"][0]
    verticals = {net: right + 1.2 * (index + 1) for index, net in enumerate(("m_q", "m_qb", "s_q", "s_qb"))}
    for index in range(5):
        x = right + 0.6 + 1.2 * index
        wire(drawing, METAL3, [(x, master_y + ports["db"][1]), (x, tracks["m_q"])])
        for y0 in (master_y, slave_y):
            drawing.via(x, y0 + ports["vss"][1], "Metal1", "Metal3")
    taps = {"m_q": [(master_y, "q"), (slave_y, "d")], "m_qb": [(master_y, "qb"), (slave_y, "db")],
            "s_q": [(slave_y, "q"), (master_y, "db")], "s_qb": [(slave_y, "qb"), (master_y, "d")]}
    # Every track runs on to the last vertical and every buffer input to the first pad, so the four
    # latch outputs carry equal wire.
    far = max(verticals.values())
    for net, x in verticals.items():
        for y0, port in taps[net]:
            px, py = ports[port]
            drawing.via(x, y0 + py, "Metal3", "Metal4")
            wire(drawing, METAL4, [(px, y0 + py), (far, y0 + py)])
        highest = max(y0 + ports[port][1] for y0, port in taps[net])
        wire(drawing, METAL3, [(x, highest), (x, tracks[net])])
        drawing.via(x, tracks[net], "Metal3", "Metal4")

    # buffer inputs
    first = min(pad[0] for pad in pads.values())
    for net, source in (("i", "m_q"), ("ib", "m_qb"), ("q", "s_q"), ("qb", "s_qb")):
        pad = pads[net]
        drawing.via(*pad, "Metal2", "Metal3")
        drawing.via(pad[0], tracks[source], "Metal3", "Metal4")
        wire(drawing, METAL3, [pad, (pad[0], tracks[source])])
        wire(drawing, METAL4, [(first, tracks[source]), (far, tracks[source])])
    return buffers_bottom, outputs


# BUSES
# i, q, ib and qb under the whole width with a vss shield on each side of every bus, so each sees
# two quiet neighbours, then en, then the trim pins. Every tap runs down to the lowest bus, whichever
# bus it joins, so each bus carries the same wire.

def draw_buses(drawing, bus_top, outputs, height, pins, divider_bottom):
    bus = {net: bus_top - BUS_PITCH * index for index, net in enumerate(BUS_ORDER)}
    shields = [bus_top + BUS_PITCH * (0.5 - index) for index in range(len(BUS_ORDER) + 1)]
    en_y = bus_top - BUS_PITCH * len(BUS_ORDER)
    reach = COLUMNS[-1] + 7.3
    floor = bus[BUS_ORDER[-1]]
    for net, y in bus.items():
        drawing.box(METAL4, -reach, y - 0.3, reach, y + 0.3)
        x, y0 = outputs[net]
        drawing.via(x, y0, "Metal2", "Metal3")
        drawing.via(x, y, "Metal3", "Metal4")
        wire(drawing, METAL3, [(x, y0), (x, floor)])
    drawing.box(METAL4, -reach, en_y - 0.3, reach, en_y + 0.3)
    for y in shields:
        drawing.box(METAL4, -reach, y - 0.2, reach, y + 0.2)
        drawing.via(-CENTRE_STRAP, y, "Metal3", "Metal4")
    drawing.box(METAL3, -CENTRE_STRAP - 0.2, shields[-1], -CENTRE_STRAP + 0.2, divider_bottom)
    drawing.label(METAL4, "en", -reach, en_y - 0.3, -reach + 1.0, en_y + 0.3)

    # slice taps
    pin_y = en_y - 1.5
    for index, x in enumerate(COLUMNS):
        sign = 1 if x < 0 else -1
        late, early = PHASES[index]
        for local, net in ((TRIM_IN_LATE, late), (TRIM_IN_EARLY, early)):
            drawing.via(x + sign * local, bus[net], "Metal3", "Metal4")
            wire(drawing, METAL3, [(x + sign * local, -height), (x + sign * local, floor)])
        drawing.via(x + sign * TRACK_EN, en_y, "Metal3", "Metal4")
        wire(drawing, METAL3, [(x + sign * TRACK_EN, -height), (x + sign * TRACK_EN, en_y)])
        for bit in range(4):
            track = x + sign * pins["t%d" % bit]
            wire(drawing, METAL3, [(track, -height), (track, pin_y)])
            drawing.label(METAL3, "trim%d" % (4 * index + bit), track - 0.15, pin_y - 0.15, track + 0.15, pin_y + 1.0)


CELLS = [draw_swbank, draw_clkgen]


def main():
    os.makedirs(OUT, exist_ok=True)
    for draw in CELLS:
        layout = new_layout()
        cell = draw(layout)
        layout.write(os.path.join(OUT, cell.name + ".gds"))


if __name__ == "__main__":
    main()
