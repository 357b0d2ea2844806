import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "input_stage.gds")
PNG = os.path.join(ROOT, "doc", "input_stage_layout.png")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("input_stage")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "SalBlock": (28, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}


# DRAWING HELPERS
def rect(name, x1, y1, x2, y2):
    number, datatype = LAYERS[name]
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(number, datatype)).insert(box.to_itype(layout.dbu))


def hline(name, x1, x2, y, width=0.3):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width=0.3):
    rect(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(x, y, low, high):
    # Metal pads of 0.4 um keep an isolated stack above the minimum metal area.
    for level in range(low, high):
        rect(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        half = 0.155 if level == 1 else 0.2
        rect(f"Metal{level}", x - half, y - half, x + half, y + half)


def column_via(x, y):
    # A 0.16 um diffusion column is widened to enclose Via1.
    rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)).to_itype(layout.dbu))


def place(name, x, y, **params):
    # One PCell variant at a time, with the kit's string parameters.
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


class Fingers:
    """Columns and gates of a multi-finger PCell row."""

    def __init__(self, x, y, length, width, count):
        self.x, self.y, self.length, self.width, self.count = x, y, length, width, count
        self.pitch = length + 0.38

    def column(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, f):
        left = self.x + 0.34 + f * self.pitch
        return left, left + self.length

    def right(self):
        return self.x + 0.3 + self.count * self.pitch


# INPUT PAIR
# Four rows of eight two-finger units (source, gate, drain, gate, source) share diffusion.
# A is the inp side (drain outn), B the inn side (drain outp). The rows mirror about the
# middle in both directions, so both sides have the same centroid.
PAIR_ROWS = ["ABBAABBA", "BAABBAAB", "BAABBAAB", "ABBAABBA"]
ROW_PITCH = 23.0
TAIL_X, OUTN_X, INP_X = -1.0, -1.8, -2.6
OUTP_X, INN_X = 22.6, 23.4
TAP_LEFT, TAP_RIGHT = -4.2, 24.4

for r, pattern in enumerate(PAIR_ROWS):
    y0 = r * ROW_PITCH
    row = Fingers(0.0, y0, 0.8, 20.0, 18)
    place("pmosHV", 0.0, y0, w="360u", l="0.8u", ng="18")

    # Tail strap below the row: sources, end columns and the dummy gates.
    # The dummies at each row end have gate, source and drain on tail, so they stay off.
    strap = y0 - 0.6
    hline("Metal1", TAP_LEFT + 0.5, TAP_RIGHT + 0.5, strap)
    for k in [0, 18] + list(range(1, 18, 2)):
        vline("Metal1", row.column(k), y0, strap, 0.16)
    for f in (0, 17):
        left, right = row.gate(f)
        rect("GatPoly", left, y0 - 0.18, right, y0 - 0.85)
        contact((left + right) / 2, strap)
    via(TAIL_X, strap, 1, 3)

    # Gate bridges above the row, inp on the lower bus and inn on the upper one
    for unit, side in enumerate(pattern):
        left, right = row.gate(1 + 2 * unit)[0], row.gate(2 + 2 * unit)[1]
        height = 20.75 if side == "A" else 21.45
        rect("GatPoly", left, y0 + 20.18, right, y0 + height)
        x = row.column(2 + 2 * unit)
        contact(x, y0 + height - 0.28)
        via(x, y0 + height - 0.28, 1, 2)
        column_via(x, y0 + (6.0 if side == "A" else 14.0))
    hline("Metal2", INP_X, row.column(18), y0 + 20.47)
    hline("Metal2", row.column(0), INN_X, y0 + 21.17)
    via(INP_X, y0 + 20.47, 2, 3)
    via(INN_X, y0 + 21.17, 2, 3)

    # Drain lines
    hline("Metal2", OUTN_X, row.column(18), y0 + 6.0)
    hline("Metal2", row.column(0), OUTP_X, y0 + 14.0)
    via(OUTN_X, y0 + 6.0, 2, 3)
    via(OUTP_X, y0 + 14.0, 2, 3)

# Well ties at both sides, on tail as the schematic has it
PAIR_TOP = 3 * ROW_PITCH + 21.45
for x in (TAP_LEFT, TAP_RIGHT):
    place("ntap1", x, -0.9, w="1u", l="90u")
    vline("Metal1", x + 0.5, -0.6, 3 * ROW_PITCH - 0.6, 0.5)
rect("NWell", TAP_LEFT - 0.8, -1.9, TAP_RIGHT + 1.8, 91.0)
rect("ThickGateOx", TAP_LEFT - 1.2, -2.3, TAP_RIGHT + 2.2, 91.4)

# Trunks
vline("Metal3", INP_X, 20.47, 3 * ROW_PITCH + 20.47)
vline("Metal3", INN_X, 21.17, 3 * ROW_PITCH + 21.17)
label("Metal3", "inp", INP_X, 3 * ROW_PITCH + 20.47)
label("Metal3", "inn", INN_X, 3 * ROW_PITCH + 21.17)

# TAIL MIRROR
# The diode is a single finger beside the 8-finger tail row. Its error only scales the
# tail current, which leaves the weak-inversion I/gm and so the trim step nearly unchanged.
MIRROR_Y = 96.0
tail_row = Fingers(0.0, MIRROR_Y, 2.0, 10.0, 10)
place("pmosHV", 0.0, MIRROR_Y, w="100u", l="2u", ng="10")
diode = Fingers(25.3, MIRROR_Y, 2.0, 10.0, 1)
place("pmosHV", diode.x, MIRROR_Y, w="10u", l="2u", ng="1")

strap = MIRROR_Y - 0.6
MIRROR_TAP = diode.right() + 0.8
hline("Metal1", TAP_LEFT + 0.5, MIRROR_TAP + 0.5, strap)
for k in (0, 1, 3, 5, 7, 9, 10):
    vline("Metal1", tail_row.column(k), MIRROR_Y, strap, 0.16)
vline("Metal1", diode.column(0), MIRROR_Y, strap, 0.16)
for f in (0, 9):
    left, right = tail_row.gate(f)
    rect("GatPoly", left, MIRROR_Y - 0.18, right, MIRROR_Y - 0.85)
    contact((left + right) / 2, strap)
label("Metal1", "avdd", TAP_LEFT + 1.2, strap)

bias_y = MIRROR_Y + 10.43
rect("GatPoly", tail_row.gate(1)[0], MIRROR_Y + 10.18, tail_row.gate(8)[1], MIRROR_Y + 10.68)
rect("GatPoly", diode.gate(0)[0], MIRROR_Y + 10.18, diode.gate(0)[1], MIRROR_Y + 10.68)
for f in (1, 4, 8):
    contact(sum(tail_row.gate(f)) / 2, bias_y)
contact(sum(diode.gate(0)) / 2, bias_y)
hline("Metal1", sum(tail_row.gate(1)) / 2, diode.column(1), bias_y)
vline("Metal1", diode.column(1), MIRROR_Y + 10.0, bias_y, 0.16)
label("Metal1", "bias", diode.column(1), bias_y)

for k in (2, 4, 6, 8):
    column_via(tail_row.column(k), MIRROR_Y + 5.0)
hline("Metal2", TAIL_X, tail_row.column(8), MIRROR_Y + 5.0)
via(TAIL_X, MIRROR_Y + 5.0, 2, 3)
vline("Metal3", TAIL_X, -0.6, MIRROR_Y + 5.0)

for x in (TAP_LEFT, MIRROR_TAP):
    place("ntap1", x, MIRROR_Y, w="1u", l="10u")
    vline("Metal1", x + 0.5, strap, MIRROR_Y + 9.5, 0.5)
rect("NWell", TAP_LEFT - 0.8, MIRROR_Y - 1.7, MIRROR_TAP + 1.8, MIRROR_Y + 11.1)
rect("ThickGateOx", TAP_LEFT - 1.2, MIRROR_Y - 2.1, MIRROR_TAP + 2.2, MIRROR_Y + 11.5)

# LOAD LADDERS
# Eighteen columns at a 2 um pitch: a dummy column at each end and, between them, the left
# (outn) and right (outp) loads alternating, so every left piece has its right twin beside
# it in the same orientation. Column a = 0..15 is left when even, and holds chain column a // 2.
XL = 30.0
YB = 51.32                     # base body bottom
YU = YB - 24.04                # unit body bottom, slot 0
UNIT_PITCH = 2.8
SLOTS = 8


def column_x(a):
    return XL + 2.0 * (a + 1)


def centre(a):
    return column_x(a) + 0.75


def track(a, index):
    return column_x(a) + (0.45, 1.15)[index]


def side_column(side, chain):
    return 2 * chain + (0 if side == "L" else 1)


for a in range(-1, 17):
    place("rppd", column_x(a), YB, w="1.5u", l="36.4u", b="0")
    for s in range(SLOTS):
        place("rppd", column_x(a), YU + s * UNIT_PITCH, w="1.5u", l="1.48u", b="0")
        if s < SLOTS - 1:
            rect("Metal1", column_x(a) + 0.02, YU + s * UNIT_PITCH + 1.61,
                 column_x(a) + 1.48, YU + (s + 1) * UNIT_PITCH - 0.13)

# Implant, extraction and silicide blocks span the array, so the gaps between the
# PCells' own shapes (0.1 to 0.3 um) do not break their spacing rules.
rect("pSD", column_x(-1) - 0.18, YU - 0.61, column_x(16) + 1.68, YB + 37.01)
rect("EXTBlock", column_x(-1) - 0.2, YU - 0.61, column_x(16) + 1.7, YB + 37.01)
rect("SalBlock", column_x(-1) - 0.2, YB, column_x(16) + 1.7, YB + 36.4)
for s in range(SLOTS):
    rect("SalBlock", column_x(-1) - 0.2, YU + s * UNIT_PITCH, column_x(16) + 1.7, YU + s * UNIT_PITCH + 1.48)

# Dummy columns are one sheet of Metal1 on vss, from the unit row below to the base top
VSS_Y = YU - 1.88
for a in (-1, 16):
    rect("Metal1", column_x(a) + 0.02, VSS_Y, column_x(a) + 1.48, YB + 36.83)
hline("Metal1", XL - 0.8, column_x(16) + 0.75, VSS_Y)


def end_links(pad_y, outward, links):
    """Links between chain columns at one end of an array.

    Left links run on Metal2 over the pads. Right links rise on a Metal1 finger to a
    second Metal2 track 0.75 um further out, so that the two sides cross without touching.
    """
    for side, first, second in links:
        y = pad_y if side == "L" else pad_y + 0.75 * outward
        for a in (first, second):
            if side == "R":
                vline("Metal1", centre(a), pad_y, y)
            rect("Via1", centre(a) - 0.095, y - 0.095, centre(a) + 0.095, y + 0.095)
        hline("Metal2", centre(first), centre(second), y)


def end_point(side, a, pad_y, outward):
    # Where a net leaves a pad: on the pad for the left side, on a finger for the right
    y = pad_y if side == "L" else pad_y + 0.75 * outward
    if side == "R":
        vline("Metal1", centre(a), pad_y, y)
    return y


BASE_TOP, BASE_BOTTOM = YB + 36.68, YB - 0.28
UNIT_TOP, UNIT_BOTTOM = YU + (SLOTS - 1) * UNIT_PITCH + 1.76, YU - 0.28


def plate(slot):
    # Centre of the Metal1 between unit slot and slot + 1
    return YU + slot * UNIT_PITCH + 2.14


# Base: eight pieces a side in a serpentine from the top of chain column 0 to the top of 7
for side in "LR":
    end_links(BASE_BOTTOM, -1, [(side, side_column(side, m), side_column(side, m + 1)) for m in (0, 2, 4, 6)])
    end_links(BASE_TOP, 1, [(side, side_column(side, m), side_column(side, m + 1)) for m in (1, 3, 5)])

# Units: chain column c sits in column pair 7 - c, so the ladder starts under the base's end
# and its least significant segments finish in the column pair beside the left dummies.
for side in "LR":
    chain = [side_column(side, 7 - c) for c in range(8)]
    end_links(UNIT_BOTTOM, -1, [(side, chain[c], chain[c + 1]) for c in (0, 2, 4, 6)])
    end_links(UNIT_TOP, 1, [(side, chain[c], chain[c + 1]) for c in (1, 3, 5)])

# Feeds from the pair
OUTN_Y, OUTP_Y = 92.0, 92.8
for side, net, x_trunk, y_route in (("L", "outn", OUTN_X, OUTN_Y), ("R", "outp", OUTP_X, OUTP_Y)):
    a = side_column(side, 0)
    y = end_point(side, a, BASE_TOP, 1)
    via(centre(a), y, 1, 3)
    vline("Metal3", centre(a), y, y_route)
    via(centre(a), y_route, 3, 4)
    via(x_trunk, y_route, 3, 4)
    hline("Metal4", x_trunk, centre(a), y_route)
    vline("Metal3", x_trunk, 6.0 if side == "L" else 14.0, y_route)
    label("Metal3", net, x_trunk, y_route)

# SWITCHES
# Widths fall from the LSB (128u in 16 fingers of 8u) to the MSB (4u), each row ordered like
# the segments above it. Source and drain nets alternate between two Metal2 levels, and
# neighbouring switches share the net between them.
SWITCHES = [(0, "128u", 16, 8.0), (1, "64u", 8, 8.0), (2, "32u", 4, 8.0), (3, "16u", 2, 8.0),
            (4, "8u", 1, 8.0), (5, "4u", 1, 4.0)]   # bit, width, fingers, finger width
SWITCH_ROWS = {"L": 5.0, "R": -7.5}
LEVELS = (1.0, 3.0)            # net n_j on level j % 2, above the row's bottom


def draw_switches(side, y0):
    x = XL + 0.5
    spans = {}
    for bit, width, count, finger in SWITCHES:
        row = Fingers(x, y0, 0.45, finger, count)
        place("nmosHV", x, y0, w=width, l="0.45u", ng=str(count))
        for k in range(count + 1):
            net = bit if k % 2 == 0 else bit + 1          # source n_bit, drain n_bit+1
            if net == 0:
                vline("Metal1", row.column(k), y0, y0 - 1.7, 0.16)
            else:
                column_via(row.column(k), y0 + LEVELS[net % 2])
                low, high = spans.get(net, (row.column(k), row.column(k)))
                spans[net] = (min(low, row.column(k)), max(high, row.column(k)))
        gate_y = y0 + finger + 0.43
        rect("GatPoly", row.gate(0)[0], y0 + finger + 0.18, row.gate(count - 1)[1], y0 + finger + 0.68)
        gate_x = sum(row.gate(count // 2 if count > 1 else 0)) / 2
        contact(gate_x, gate_y)
        label("Metal1", f"s{side.lower()}{bit}", gate_x, gate_y)
        x = row.right() + 1.0
    spans[6] = (spans[6][0], spans[6][0] + 1.5)
    for net, (low, high) in spans.items():
        hline("Metal2", low, high, y0 + LEVELS[net % 2])
    rect("ThickGateOx", XL + 0.5 - 0.27, y0 - 0.52, x - 1.0 + 0.27, y0 + 9.1)
    return spans


spans = {side: draw_switches(side, y0) for side, y0 in SWITCH_ROWS.items()}

# TAPS
# Each tap drops on Metal3 from the ladder, jogs on Metal4 in the channel under the array
# and lands on its switch net. The landing places keep every Metal3 drop clear of the others.
TAPS = [  # side, net, drop x, start y, lowest metal there, channel y, landing x
    ("L", 6, centre(14), UNIT_TOP, 2, 24.4, XL + 34.0),
    ("R", 6, centre(15), UNIT_TOP + 0.75, 2, 23.7, XL + 34.8),
    ("L", 5, track(7, 1), UNIT_TOP, 2, 23.0, XL + 31.8),
    ("R", 5, track(8, 1), UNIT_TOP + 0.75, 2, 22.3, XL + 32.5),
    ("L", 4, track(3, 1), UNIT_TOP, 2, 21.6, XL + 28.9),
    ("R", 4, track(4, 1), UNIT_TOP + 0.75, 2, 20.9, XL + 29.9),
    ("L", 3, track(2, 0), UNIT_BOTTOM, 2, 20.2, XL + 24.6),
    ("R", 3, track(3, 0), UNIT_BOTTOM - 0.75, 2, 19.5, XL + 25.6),
    ("L", 2, track(0, 1), plate(3), 1, 18.8, XL + 20.0),
    ("R", 2, track(1, 1), plate(3), 1, 18.1, XL + 21.0),
    ("L", 1, track(0, 0), plate(5), 1, None, None),   # straight down to its switch
    ("R", 1, track(1, 0), plate(5), 1, None, None),
]
for side, net, x, y_start, metal, y_channel, x_land in TAPS:
    y_row = SWITCH_ROWS[side] + LEVELS[net % 2]
    low, high = spans[side][net]
    via(x, y_start, metal, 3)
    if y_channel is None:
        assert low <= x <= high
        vline("Metal3", x, y_start, y_row)
        via(x, y_row, 2, 3)
        continue
    assert low <= x_land <= high
    vline("Metal3", x, y_start, y_channel)
    via(x, y_channel, 3, 4)
    hline("Metal4", x, x_land, y_channel)
    via(x_land, y_channel, 3, 4)
    vline("Metal3", x_land, y_channel, y_row)
    via(x_land, y_row, 2, 3)

# n6 also joins the base's end to the unit chain's start
for side, a in (("L", 14), ("R", 15)):
    y = end_point(side, a, BASE_TOP, 1)
    via(centre(a), y, 1, 3)
    vline("Metal3", centre(a), y, UNIT_TOP + (0 if side == "L" else 0.75))
    y = end_point(side, a, UNIT_TOP, 1)
    rect("Via1", centre(a) - 0.095, y - 0.095, centre(a) + 0.095, y + 0.095)

# Ladder ends on vss: the left side by Metal1 into the dummy sheet, the right over it on
# Metal2. The unit in slot 7 of column pair 0 is a dummy shorted on vss.
for y in (plate(6), UNIT_TOP):
    rect("Metal1", column_x(-1) + 1.0, y - 0.15, column_x(0) + 0.5, y + 0.15)
    via(centre(1), y, 1, 2)
    via(centre(-1), y, 1, 2)
    hline("Metal2", centre(-1), centre(1), y)

# SUBSTRATE TIES
# A strip under each switch row keeps every N+ area within 5 um of a tie (LU.b asks 20 um).
for y in (SWITCH_ROWS["L"] - 2.4, SWITCH_ROWS["R"] - 2.5):
    place("ptap1", XL - 1.3, y, w="37u", l="1u")
vline("Metal1", XL - 0.8, SWITCH_ROWS["R"] - 2.0, VSS_Y)
label("Metal1", "vss", XL - 0.8, SWITCH_ROWS["L"] - 1.9)

layout.write(GDS)

# PICTURE
view = db.LayoutView() if hasattr(db, "LayoutView") else None
if view is None:
    import klayout.lay as lay
    view = lay.LayoutView()
view.load_layout(GDS, "sg13g2", False)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 800)
