import pya

# LAYERS
ACTIV, POLY, CONT, NWELL, THICK_OX = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
CUT = {1: (19, 0), 2: (29, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("summer")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)


def via(x, y, low, high, pad=0.4, columns=1, rows=1):
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx, cy = x + (column - (columns - 1) / 2) * 0.42, y + (row - (rows - 1) / 2) * 0.42
                box(CUT[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    half_x, half_y = max(pad, 0.42 * (columns - 1) + 0.29) / 2, max(pad, 0.42 * (rows - 1) + 0.29) / 2
    for level in range(low, high + 1):
        wire(level, x - half_x, y - half_y, x + half_x, y + half_y)


def label(level, text, x, y):
    top.shapes(layout.layer(*LABEL[level])).insert(pya.DText(text, x, y))


def place(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) if isinstance(value, str) else value for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


# FLOORPLAN
# The main pair sits in the middle under its loads, and the tap slices go out from it in a row, the
# odd-weighted ones to the left and the even ones to the right, so each output line carries half the
# slices on either side of the pins.
PITCH = 6.7  # npn13G2 pSD frames abut
SLICES = {5: -21.0, 3: -35.0, 1: -49.0, 4: 21.0, 2: 35.0, 0: 49.0}
RESISTOR = {0: (1, 38.6), 1: (1, 19.2), 2: (1, 9.46), 3: (1, 4.59), 4: (1, 2.16), 5: (2, 2.16)}
TAIL = {0: (1.25, 1), 1: (2.5, 1), 2: (5, 1), 3: (10, 2), 4: (20, 4), 5: (40, 8)}
EDGE = 57.5

Y_OUTN, Y_OUTP, Y_VCC = 5.5, 9.5, 17.5
Y_FP, Y_FN = -5.0, -6.5
Y_HEAD = -9.0  # lower edge of the top heads of the emitter resistors
Y_TAIL = -62.0
Y_GND_BAR = (-65.5, -63.2)
Y_CMOS = -72.0
Y_TAIL_CODE, Y_TB_GATE = -68.0, -67.0
Y_TB, Y_G, Y_VBN, Y_VDD, Y_GND = -73.5, -74.5, -75.5, -76.5, -77.5


def hbt(x, collector_y, base_y, side, base_label=None):
    """One npn13G2 at (x, 0), collector up to its output line, base out to one side and down."""
    place("npn13G2", x, 0, Nx=1)

    # collector
    wire(1, x - 0.9, 1.01, x + 0.9, 1.45)
    wire(2, x - 0.6, 1.03, x + 0.6, collector_y + 0.25)
    for dx in (-0.42, 0, 0.42):
        via(x + dx, 1.23, 1, 2, pad=0.29)
    via(x, collector_y, 2, 3, pad=0.5, columns=2)

    # base
    xb = x + 1.9 * side
    wire(1, x, -1.26, xb, -1.02)
    via(xb, -1.14, 1, 2)
    if base_label:
        wire(2, xb - 0.3, -3.8, xb + 0.3, -0.94)
        label(2, base_label, xb, -3.5)
    else:
        wire(2, xb - 0.3, base_y - 0.25, xb + 0.3, -0.94)
        via(xb, base_y, 2, 3, pad=0.6)


def emitter_resistor(x, w, l):
    """rppd under an emitter, top head at Y_HEAD; returns the centre of its lower head."""
    y0 = Y_HEAD - l - 0.13
    place("rppd", x - w / 2, y0, w=f"{w}u", l=f"{l}u")
    wire(2, x - 0.35, Y_HEAD, x + 0.35, -0.785)
    via(x, Y_HEAD + 0.15, 1, 2, pad=0.29, columns=2)
    via(x, y0 - 0.28, 1, 2, pad=0.29, columns=2)
    return y0 - 0.28


def hv_tail(x0, width, fingers, gate_to):
    """nmosHV at (x0, Y_TAIL): sources down to the ground bar, drains on a Metal2 bar, gates strapped on top."""
    finger = width / fingers
    place("nmosHV", x0, Y_TAIL, w=f"{width}u", ws=f"{finger}u", l="0.5u", ng=str(fingers))
    active = fingers * 0.88 + 0.3
    drain_y = Y_TAIL + finger / 2
    for k in range(fingers + 1):
        strip = x0 + 0.15 + k * 0.88
        if k % 2 == 0:
            wire(1, strip - 0.08, Y_GND_BAR[1], strip + 0.08, Y_TAIL)
        else:
            wire(1, strip - 0.125, drain_y - 0.225, strip + 0.125, drain_y + 0.225)
            box(CUT[1], strip - 0.095, drain_y - 0.095, strip + 0.095, drain_y + 0.095)
    wire(2, x0, drain_y - 0.3, x0 + active, drain_y + 0.3)

    # gate strap
    gate_top = Y_TAIL + finger
    box(POLY, x0 + 0.34, gate_top + 0.1, x0 + 0.84 + (fingers - 1) * 0.88, gate_top + 0.6)
    for k in range(fingers):
        cx = x0 + 0.59 + k * 0.88
        box(CONT, cx - 0.08, gate_top + 0.3, cx + 0.08, gate_top + 0.46)
    box(THICK_OX, x0 - 0.27, Y_TAIL - 0.52, x0 + active + 0.27, gate_top + 0.8)
    wire(1, min(x0 + 0.34, gate_to), gate_top + 0.25, max(x0 + 0.84 + (fingers - 1) * 0.88, gate_to), gate_top + 0.51)
    return drain_y, gate_top + 0.38


def lv_mos(kind, x0, w, gate_track, nets):
    """sg13_lv device at (x0, Y_CMOS): gate up to its track, each strip down to its track."""
    place(kind, x0, Y_CMOS, w=f"{w}u", ws=f"{w}u", l="0.13u", ng="1")
    top_y = Y_CMOS + w
    box(POLY, x0 + 0.255, top_y + 0.1, x0 + 0.555, top_y + 0.48)
    box(CONT, x0 + 0.325, top_y + 0.25, x0 + 0.485, top_y + 0.41)
    wire(1, x0 + 0.305, top_y + 0.2, x0 + 0.505, gate_track)
    via(x0 + 0.405, gate_track, 1, 3)
    for strip, track in zip((x0 + 0.15, x0 + 0.66), nets):
        drop(strip, Y_CMOS + w / 2, track)


def drop(x, y, track):
    """A via on a 0.16 um strip and a Metal2 line down to a Metal3 track."""
    wire(1, x - 0.125, y - 0.225, x + 0.125, y + 0.225)
    box(CUT[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    wire(2, x - 0.125, track - 0.25, x + 0.125, y + 0.225)
    box(CUT[2], x - 0.095, track - 0.095, x + 0.095, track + 0.095)


# MAIN PAIR
hbt(-PITCH / 2, Y_OUTN, None, -1, "inp")
hbt(PITCH / 2, Y_OUTP, None, 1, "inn")

# 200 ohm between the emitters, turned to lie across the gap between the pair
place("rppd", 0.64, -10.0, rotation=90, w="2u", l="1.28u")
for side in (-1, 1):
    x = side * PITCH / 2
    wire(2, x - 0.35, -9.5, side * 0.77, -8.5)
    wire(2, x - 0.35, -0.785, x + 0.35, -59.8)
    for y in (-9.25, -8.75):
        box(CUT[1], side * 0.92 - 0.095, y - 0.095, side * 0.92 + 0.095, y + 0.095)

# tails, both gates on vbn from below
hv_tail(-14.25, 75, 15, 0)
hv_tail(0.75, 75, 15, 0)
wire(2, -0.2, Y_VBN - 0.25, 0.2, -56.4)
via(0, -56.62, 1, 2, pad=0.29)
via(0, Y_VBN, 2, 3)

# LOADS
# Each load stands over the transistor that drives its line, so the pair and its loads mirror about x = 0.
for x, line in ((-PITCH / 2, Y_OUTN), (PITCH / 2, Y_OUTP)):
    place("rppd", x - 2, 13.0, w="4u", l="1.67u")
    wire(2, x - 1.3, line - 0.25, x + 1.3, 12.87)
    via(x, 12.72, 1, 2, pad=0.29, columns=5)
    via(x, line, 2, 3, pad=0.5, columns=2)
    wire(2, x - 1.3, 14.8, x + 1.3, Y_VCC + 0.5)
    via(x, 14.95, 1, 2, pad=0.29, columns=5)
    via(x, Y_VCC, 2, 3, pad=0.6, columns=3)
wire(3, -6, Y_VCC - 0.5, 6, Y_VCC + 0.5)
label(3, "vcc", 0, Y_VCC)

# TAP SLICES
for bit, xs in SLICES.items():
    xa, xb = xs - PITCH / 2, xs + PITCH / 2
    hbt(xa, Y_OUTP, Y_FP, -1)
    hbt(xb, Y_OUTN, Y_FN, 1)
    w, l = RESISTOR[bit]
    emitter_resistor(xa, w, l)
    yh = emitter_resistor(xb, w, l)
    wire(2, xa - 0.35, yh - 0.3, xb + 0.35, yh + 0.3)

    # tail and its gate switch
    width, fingers = TAIL[bit]
    active = fingers * 0.88 + 0.3
    xg = xs + 5.5
    drain_y, gate_y = hv_tail(xs - active / 2, width, fingers, xg + 0.2)
    wire(2, xs - 0.35, drain_y - 0.3, xs + 0.35, yh + 0.3)
    via(xg, gate_y, 1, 2, pad=0.29)
    wire(2, xg - 0.2, Y_G - 0.25, xg + 0.2, gate_y + 0.15)
    box(CUT[2], xg - 0.095, Y_G - 0.095, xg + 0.095, Y_G + 0.095)

    # Each gate line passes vbn while its bit is high and is pulled to gnd otherwise.
    x0 = xs - 5
    lv_mos("nmos", x0, 0.5, Y_TAIL_CODE, (Y_TB, Y_GND))
    lv_mos("nmos", x0 + 1.5, 1, Y_TAIL_CODE, (Y_VBN, Y_G))
    lv_mos("nmos", x0 + 3.0, 1, Y_TB_GATE, (Y_G, Y_GND))
    lv_mos("pmos", x0 + 5.5, 1, Y_TAIL_CODE, (Y_TB, Y_VDD))
    lv_mos("pmos", x0 + 7.0, 2, Y_TB_GATE, (Y_VBN, Y_G))
    place("ntap1", x0 + 8.5, Y_CMOS, w="1u", l="1u")
    box(NWELL, x0 + 5.19, Y_CMOS - 0.31, x0 + 9.74, Y_CMOS + 2.31)
    drop(x0 + 9.0, Y_CMOS + 0.5, Y_VDD)

    wire(3, x0 + 0.2, Y_TAIL_CODE - 0.25, x0 + 6.2, Y_TAIL_CODE + 0.25)
    label(3, f"tail{bit}", x0 + 3, Y_TAIL_CODE)
    wire(3, x0 - 1.25, Y_TB_GATE - 0.25, x0 + 7.7, Y_TB_GATE + 0.25)
    wire(3, x0 - 1.25, Y_TB - 0.25, x0 + 6.0, Y_TB + 0.25)
    wire(2, x0 - 1.2, Y_TB - 0.25, x0 - 0.8, Y_TB_GATE + 0.25)
    for y in (Y_TB, Y_TB_GATE):
        box(CUT[2], x0 - 1.095, y - 0.095, x0 - 0.905, y + 0.095)
    wire(3, x0 + 1.9, Y_G - 0.25, xg + 0.3, Y_G + 0.25)

# OUTPUT AND TAP INPUT LINES
# The two output lines run side by side over the whole row, 4 um apart to keep their coupling low,
# and carry their pins at x = 0.
for y, name in ((Y_OUTN, "outn"), (Y_OUTP, "outp")):
    wire(3, -53, y - 0.25, 53, y + 0.25)
    label(3, name, 0, y)
for y, name in ((Y_FP, "fp"), (Y_FN, "fn")):
    wire(3, -55, y - 0.3, 55, y + 0.3)
    label(3, name, -54.5, y)

# SUPPLIES AND SUBSTRATE
wire(1, -EDGE - 0.5, Y_GND_BAR[0], EDGE + 0.5, Y_GND_BAR[1])
for y, name in ((Y_VBN, "vbn"), (Y_VDD, "vdd"), (Y_GND, "gnd")):
    wire(3, -EDGE - 0.5, y - 0.25, EDGE + 0.5, y + 0.25)
    label(3, name, 0, y)

# The ground bar under the tails reaches the ground track through the gaps between the switch groups.
for x in (-EDGE, -42, -28, 28, 42, EDGE):
    wire(2, x - 0.3, Y_GND - 0.25, x + 0.3, -63.9)
    via(x, -64.2, 1, 2, pad=0.6)
    box(CUT[2], x - 0.095, Y_GND - 0.095, x + 0.095, Y_GND + 0.095)
for x in (-54, -45, -40, -31, -26, -17, -11, -4, 4, 11, 17, 26, 31, 40, 45, 54):
    place("ptap1", x - 0.5, -64.9, w="1u", l="1u")

layout.write(out)
