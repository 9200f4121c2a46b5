import pya

# LAYERS
POLY, CONT, NWELL, THICK_OX = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("summer")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)


def cut(level, x, y):
    box(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(x, y, low, high, pad=0.4, columns=1):
    for level in range(low, high):
        for column in range(columns):
            cut(level, x + (column - (columns - 1) / 2) * 0.42, y)
    half_x, half_y = max(pad, 0.42 * (columns - 1) + 0.29) / 2, max(pad, 0.29) / 2
    for level in range(low, high + 1):
        wire(level, x - half_x, y - half_y, x + half_x, y + half_y)


def label(level, text, x, y):
    top.shapes(layout.layer(*LABEL[level])).insert(pya.DText(text, x, y))


def place(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


# FLOORPLAN
# Every npn13G2 sits on one 6.7 um pitch, where their pSD frames abut. The main pair is in the middle
# under its loads, and the tap slices go out from it in a row, 5, 3 and 1 to the left and 4, 2 and 0 to
# the right. The main tails take two rows under the pair, in the room that the slices' long emitter
# resistors leave there.
PITCH = 6.7
SLICES = {5: -2 * PITCH, 3: -4 * PITCH, 1: -6 * PITCH, 4: 2 * PITCH, 2: 4 * PITCH, 0: 6 * PITCH}
RESISTOR = {0: (1, 38.6), 1: (1, 19.2), 2: (1, 9.46), 3: (1, 4.59), 4: (1, 2.16), 5: (2, 2.16)}
TAIL = {0: (1.25, 1), 1: (2.5, 1), 2: (5, 1), 3: (10, 2), 4: (20, 4), 5: (40, 8)}
ROW = 7 * PITCH - PITCH / 2 + 0.5  # half length of the output and tap lines
EDGE = ROW + 3.5

# The output lines run on Metal5 over the npn row, 4 um apart, which left the most bandwidth of the
# spacings tried (doc/failures/summer-output-lines.md).
OUT = 5
Y_NEAR, Y_FAR, Y_LOAD = 2.5, 6.5, 9.0
Y_VCC = Y_LOAD + 4.5
Y_FP, Y_FN = -5.0, -6.5
Y_HEAD = -9.0  # lower edge of the top heads of the emitter resistors
Y_MAIN_TAILS = (-18.0, -27.0)
Y_TAIL = -62.0
Y_GND_BAR = (-65.5, -63.2)
Y_CMOS = -72.0
Y_TAIL_CODE, Y_TB_GATE = -68.0, -67.0
Y_TB, Y_G, Y_VBN, Y_VDD, Y_GND = -73.5, -74.5, -75.5, -76.5, -77.5


def hbt(x, collector_y, base_y, side, riser, base_label=None):
    """One npn13G2 at (x, 0), collector up on Metal3 to its output line, base out to one side and down."""
    place("npn13G2", x, 0, Nx=1)

    # collector
    wire(1, x - 0.9, 1.01, x + 0.9, 1.45)
    via(x, 1.23, 1, 3, columns=3 if riser > 1 else 2)
    wire(3, x - riser / 2, 1.03, x + riser / 2, collector_y + 0.25)
    via(x, collector_y, 3, OUT, pad=0.5, columns=2)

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


def hv_tail(x0, y0, width, fingers, gate_to, ground_y):
    """nmosHV at (x0, y0): sources down to ground_y, drains on a Metal2 bar, gates strapped on top."""
    finger = width / fingers
    place("nmosHV", x0, y0, w=f"{width}u", ws=f"{finger}u", l="0.5u", ng=str(fingers))
    active = fingers * 0.88 + 0.3
    drain_y = y0 + finger / 2
    for k in range(fingers + 1):
        strip = x0 + 0.15 + k * 0.88
        if k % 2 == 0:
            wire(1, strip - 0.08, ground_y, strip + 0.08, y0)
        else:
            wire(1, strip - 0.125, drain_y - 0.225, strip + 0.125, drain_y + 0.225)
            cut(1, strip, drain_y)
    wire(2, x0, drain_y - 0.3, x0 + active, drain_y + 0.3)

    # gate strap
    gate_top = y0 + finger
    box(POLY, x0 + 0.34, gate_top + 0.1, x0 + 0.84 + (fingers - 1) * 0.88, gate_top + 0.6)
    for k in range(fingers):
        cx = x0 + 0.59 + k * 0.88
        box(CONT, cx - 0.08, gate_top + 0.3, cx + 0.08, gate_top + 0.46)
    box(THICK_OX, x0 - 0.27, y0 - 0.52, x0 + active + 0.27, gate_top + 0.8)
    wire(1, min(x0 + 0.34, gate_to), gate_top + 0.25, max(x0 + 0.84 + (fingers - 1) * 0.88, gate_to), gate_top + 0.51)
    return drain_y, gate_top + 0.38


def drop(x, y, track):
    """A via on a 0.16 um strip and a Metal2 line down to a Metal3 track."""
    wire(1, x - 0.125, y - 0.225, x + 0.125, y + 0.225)
    cut(1, x, y)
    wire(2, x - 0.125, track - 0.25, x + 0.125, y + 0.225)
    cut(2, x, track)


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


# OUTPUT LINES
# Left of the pins outn runs on the near line and outp on the far one, and right of them the two
# change places, so both nets see the same riser lengths and the same crossings. outp steps over
# outn on the metal below at x = 0, where both pins are.
def line_of(net, x):
    return Y_NEAR if (net == "outn") == (x < 0) else Y_FAR


Y_STEP = (Y_NEAR + Y_FAR) / 2
BRIDGE = OUT - 1
wire(OUT, -ROW, Y_NEAR - 0.25, 0.8, Y_NEAR + 0.25)
wire(OUT, 0.55, Y_NEAR - 0.25, 1.05, Y_FAR + 0.25)
wire(OUT, 0.55, Y_FAR - 0.25, ROW, Y_FAR + 0.25)
wire(OUT, -ROW, Y_FAR - 0.25, -0.8, Y_FAR + 0.25)
wire(OUT, -1.05, Y_STEP - 0.25, -0.55, Y_FAR + 0.25)
via(-0.8, Y_STEP, BRIDGE, OUT, pad=0.5)
wire(BRIDGE, -1.05, Y_STEP - 0.25, 2.05, Y_STEP + 0.25)
via(1.8, Y_STEP, BRIDGE, OUT, pad=0.5)
wire(OUT, 1.55, Y_NEAR - 0.25, 2.05, Y_STEP + 0.25)
wire(OUT, 1.55, Y_NEAR - 0.25, ROW, Y_NEAR + 0.25)
label(OUT, "outn", 0.8, Y_STEP)
label(OUT, "outp", -0.8, Y_FAR)

# MAIN PAIR
hbt(-PITCH / 2, line_of("outn", -1), None, -1, 1.2, "inp")
hbt(PITCH / 2, line_of("outp", 1), None, 1, 1.2, "inn")

# 200 ohm between the emitters, turned to lie across the gap between the pair
place("rppd", 0.64, -10.0, rotation=90, w="2u", l="1.28u")
for side in (-1, 1):
    x = side * PITCH / 2
    wire(2, x - 0.35, -0.785, x + 0.35, -9.5)
    wire(2, x - 0.35, -9.5, side * 0.77, -8.5)
    for y in (-9.25, -8.75):
        cut(1, side * 0.92, y)
    via(x, -9.8, 2, 3, pad=0.7)

# Each tail is split into 8 and 7 fingers of 5 um, set crosswise in two rows, e1's 8 at upper left
# and e2's 8 at lower left, so the two tails share a centroid. The gates take vbn from a Metal3 line at
# x = 0, and the sources reach the ground bar by Metal1 straps at either side.
upper, lower = Y_MAIN_TAILS
for tail_y in Y_MAIN_TAILS:
    hv_tail(-7.4, tail_y, 40, 8, 0, tail_y - 1.0)
    hv_tail(0.94, tail_y, 35, 7, 0, tail_y - 1.0)
    box(THICK_OX, -0.5, tail_y - 0.52, 1.5, tail_y + 5.8)
    wire(1, -8.45, tail_y - 1.6, 8.45, tail_y - 1.0)
    via(0, tail_y + 5.38, 1, 3, pad=0.4)
for x in (-8.2, 8.2):
    wire(1, x - 0.25, Y_GND_BAR[1], x + 0.25, upper - 1.0)
wire(3, -0.25, Y_VBN - 0.25, 0.25, upper + 5.6)
for x in (-4.5, 0, 4.5):
    place("ptap1", x - 0.5, lower - 2.4, w="1u", l="1u")

# Each emitter drops on Metal3 to its upper half, and crosses to its lower half on Metal4.
for side, jog_y, lower_x in ((-1, -20.2, 5.0), (1, -21.0, -5.0)):
    x = side * PITCH / 2
    wire(3, x - 0.35, jog_y, x + 0.35, -9.8)
    via(x, upper + 2.5, 2, 3, pad=0.6)
    via(x, jog_y, 3, 4)
    wire(4, x, jog_y - 0.2, lower_x, jog_y + 0.2)
    via(lower_x, jog_y, 3, 4)
    wire(3, lower_x - 0.35, lower + 2.5, lower_x + 0.35, jog_y)
    via(lower_x, lower + 2.5, 2, 3, pad=0.6)

# LOADS
# Each load stands over the transistor that drives its line, so the pair and its loads mirror about x = 0.
for x, net in ((-PITCH / 2, "outn"), (PITCH / 2, "outp")):
    place("rppd", x - 2, Y_LOAD, w="4u", l="1.67u")
    wire(3, x - 0.6, line_of(net, x) - 0.25, x + 0.6, Y_LOAD - 0.13)
    via(x, Y_LOAD - 0.28, 1, 3, pad=0.29, columns=3)
    wire(2, x - 1.3, Y_LOAD + 1.8, x + 1.3, Y_VCC + 0.5)
    via(x, Y_LOAD + 1.95, 1, 2, pad=0.29, columns=5)
    via(x, Y_VCC, 2, 3, pad=0.6, columns=3)
wire(3, -5, Y_VCC - 0.5, 5, Y_VCC + 0.5)
label(3, "vcc", 0, Y_VCC)

# TAP SLICES
for bit, xs in SLICES.items():
    xa, xb = xs - PITCH / 2, xs + PITCH / 2
    hbt(xa, line_of("outp", xa), Y_FP, -1, 0.5)
    hbt(xb, line_of("outn", xb), Y_FN, 1, 0.5)
    w, l = RESISTOR[bit]
    emitter_resistor(xa, w, l)
    yh = emitter_resistor(xb, w, l)
    wire(2, xa - 0.35, yh - 0.3, xb + 0.35, yh + 0.3)

    # The gate switches of the slices left of the pair are mirrored, so that every slice's gate line
    # runs on its outer side.
    d = 1 if xs > 0 else -1

    def X(u):
        return xs + d * u

    # tail
    width, fingers = TAIL[bit]
    active = fingers * 0.88 + 0.3
    xg = X(5.7)
    drain_y, gate_y = hv_tail(xs - active / 2, Y_TAIL, width, fingers, X(5.9), Y_GND_BAR[1])
    wire(2, xs - 0.35, drain_y - 0.3, xs + 0.35, yh + 0.3)
    via(xg, gate_y, 1, 2, pad=0.29)
    wire(2, xg - 0.2, Y_G - 0.25, xg + 0.2, gate_y + 0.15)
    cut(2, xg, Y_G)

    # Each gate line passes vbn while its bit is high and is pulled to gnd otherwise.
    for kind, u, w, gate, nets in (("nmos", -4.8, 0.5, Y_TAIL_CODE, (Y_TB, Y_GND)),
                                   ("nmos", -3.3, 1, Y_TAIL_CODE, (Y_VBN, Y_G)),
                                   ("nmos", -1.8, 1, Y_TB_GATE, (Y_G, Y_GND)),
                                   ("pmos", 0.7, 1, Y_TAIL_CODE, (Y_TB, Y_VDD)),
                                   ("pmos", 2.2, 2, Y_TB_GATE, (Y_VBN, Y_G))):
        lv_mos(kind, X(u) if d > 0 else X(u) - 0.81, w, gate, nets[::d])
    place("ntap1", X(3.7) if d > 0 else X(3.7) - 1, Y_CMOS, w="1u", l="1u")
    box(NWELL, X(0.39), Y_CMOS - 0.31, X(4.94), Y_CMOS + 2.31)
    drop(X(4.2), Y_CMOS + 0.5, Y_VDD)

    wire(3, X(-4.6), Y_TAIL_CODE - 0.25, X(1.4), Y_TAIL_CODE + 0.25)
    label(3, f"tail{bit}", X(-1.8), Y_TAIL_CODE)
    wire(3, X(-6.05), Y_TB_GATE - 0.25, X(2.9), Y_TB_GATE + 0.25)
    wire(3, X(-6.05), Y_TB - 0.25, X(1.2), Y_TB + 0.25)
    wire(2, X(-6.0), Y_TB - 0.25, X(-5.6), Y_TB_GATE + 0.25)
    for y in (Y_TB, Y_TB_GATE):
        cut(2, X(-5.8), y)
    wire(3, X(-2.9), Y_G - 0.25, X(6.0), Y_G + 0.25)

# TAP INPUT LINES
for y, name in ((Y_FP, "fp"), (Y_FN, "fn")):
    wire(3, -ROW - 2.5, y - 0.3, ROW + 2.5, y + 0.3)
    label(3, name, -ROW - 2, y)

# SUPPLIES AND SUBSTRATE
wire(1, -EDGE - 0.5, Y_GND_BAR[0], EDGE + 0.5, Y_GND_BAR[1])
for y, name in ((Y_VBN, "vbn"), (Y_VDD, "vdd"), (Y_GND, "gnd")):
    wire(3, -EDGE - 0.5, y - 0.25, EDGE + 0.5, y + 0.25)
    label(3, name, 3, y)

# The ground bar under the tails reaches the ground track between the switch groups.
for x in (-EDGE, -5 * PITCH, -3 * PITCH, -3, 3, 3 * PITCH, 5 * PITCH, EDGE):
    wire(2, x - 0.3, Y_GND - 0.25, x + 0.3, -63.9)
    via(x, -64.2, 1, 2, pad=0.6)
    cut(2, x, Y_GND)
for x in (-42, -35, -29, -22, -16, -11, -5, 5, 11, 16, 22, 29, 35, 42):
    place("ptap1", x - 0.5, -64.9, w="1u", l="1u")

layout.write(out)
