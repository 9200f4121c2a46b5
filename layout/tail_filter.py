import math
import re

import pya

CELL = "cells/tail_filter.spice"
GRID = 0.005

# CELL SIZES
SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9"}
FUNCTIONS = {"sqrt": math.sqrt, "min": min, "max": max}


def number(expression, scope):
    text = expression.strip().strip("{}")
    text = re.sub(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])(?![\w])",
                  lambda match: match[1] + SUFFIX[match[2].lower()], text)
    return float(eval(text, {"__builtins__": {}}, {**FUNCTIONS, **scope}))


def read_cell(path):
    scope, devices = {}, {}
    for line in open(path).read().split("\n"):
        line = re.sub(r"\s\$.*", "", line).strip()
        if line.startswith(".param"):
            name, expression = line[6:].split("=", 1)
            scope[name.strip()] = number(expression, scope)
        elif line[:1] == "X":
            words = line.split()
            pairs = [word.split("=", 1) for word in words if "=" in word]
            *nodes, model = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {key: number(value, scope) for key, value in pairs} | {"nodes": nodes, "model": model}
    return devices


DEV = read_cell(CELL)


def um(value):
    return round(value * 1e6 / GRID) * GRID


# LAYOUT
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tail_filter")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0)}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, name, params, x, y, mirror=False):
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(2 if mirror else 0, mirror, x, y)))
    return pcell


def via(cell, bottom, top_layer, x, y, size=1):
    place(cell, "via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": size, "vn_rows": size,
                              "vt1_columns": 1, "vt1_rows": 1}, x, y)


def label(name, net, x1, y1, x2, y2):
    index, _ = LAYERS[name]
    top.shapes(layout.layer(index, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(index, 25)).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def switch(cell, x, y, total, fingers, pad):
    """lv nmos switch with its gates joined by a poly bar above, its left edge at x and active bottom at y."""
    finger = um(total / fingers)
    place(cell, "nmos", {"w": f"{um(total):.3f}u", "l": "0.13u", "ng": fingers}, x, y)
    xs = [x + 0.15 + 0.51 * index for index in range(fingers + 1)]
    x_pad = xs[-1] + 0.4 if pad > 0 else xs[0] - 0.4
    box(cell, "GatPoly", min(x_pad - 0.15, xs[0] + 0.19), y + finger + 0.15, max(x_pad + 0.15, xs[-1] - 0.19), y + finger + 0.48)
    via(cell, "GatPoly", "Metal1", x_pad, y + finger + 0.33)
    return xs, finger, x_pad


# BANK HALF
# One half holds the fn filter node's spine on TopMetal1 with the low bank outward of it and the high
# bank inward, each plate with its leak, switch and gate lines beside it. The fp half is its mirror.
def row_height(bit):
    """The taller of the bit's two plates, switches and leaks, which stand straight."""
    plates = [um(DEV[f"XC{bank}n{bit}"]["w"]) + 1.2 for bank in "lh"]
    fingers = [um(DEV[f"XS{bank}n{bit}"]["w"] / DEV[f"XS{bank}n{bit}"]["ng"]) + 2.2 for bank in "lh"]
    leaks = [um(DEV[f"XR{bank}n{bit}"]["l"]) + 2.4 for bank in "lh"]
    return max(plates + fingers + leaks) + 1.2


SPINE = 1.0


def unit(cell, bank, bit, direction, y_top, height, lines):
    """Plate, leak and switch of one bit. direction +1 draws outward of the spine, -1 inward."""
    plate = um(DEV[f"XC{bank}n{bit}"]["w"])
    largest = max(um(DEV[f"XC{bank}n{k}"]["w"]) for k in range(4))
    leak = um(DEV[f"XR{bank}n{bit}"]["l"])
    device = DEV[f"XS{bank}n{bit}"]
    fingers = int(device["ng"])

    def x(offset):
        return direction * offset

    # plate, top plate first
    # The PCell sizes its top plate's TopMetal1 to its via array, from 0.06 um outside the MIM to 0.55 um
    # inside it, so the strap from the spine covers whichever is taller to leave no notch.
    near = SPINE + 0.7
    capacitor = place(cell, "cmim", {"w": f"{plate:.3f}u", "l": f"{plate:.3f}u"}, min(x(near), x(near + plate)), y_top - 0.6 - plate)
    overhang = max(0.0, -capacitor.dbbox_per_layer(layer("TopMetal1")).bottom)
    box(cell, "TopMetal1", x(0), y_top - 0.6 - plate - overhang, x(near + plate / 2), y_top - 0.6 + overhang)

    # bottom plate to the switch
    x_via = largest + near + 1.3
    y_bottom = y_top - height + 1.2
    y_active = y_bottom + 1.4
    box(cell, "Metal5", x(near + plate), y_top - 0.6 - plate / 2 - 0.35, x(x_via + 0.35), y_top - 0.6 - plate / 2 + 0.35)
    box(cell, "Metal5", x(x_via - 0.35), y_top - 0.6 - plate / 2, x(x_via + 0.35), y_active + 0.5)
    via(cell, "Metal2", "Metal5", x(x_via), y_active + 0.5, 2)

    # leak from the bottom plate down to the ground bar
    x_leak = x_via + 1.0
    y_leak = y_active - 0.85
    place(cell, "rhigh", {"w": "0.5u", "l": f"{leak:.3f}u"}, min(x(x_leak), x(x_leak + 0.5)), y_leak)
    x_leak_mid = x(x_leak + 0.25)
    via(cell, "Metal1", "Metal2", x_leak_mid, y_leak + leak + 0.28)
    box(cell, "Metal2", x_leak_mid - 0.1, y_active + 0.5, x_leak_mid + 0.1, y_leak + leak + 0.28)

    # switch, sources down to the ground bar and drains to the plate on Metal2
    x_switch = x_leak + 1.2
    width_active = fingers * 0.51 + 0.3
    left = x(x_switch) if direction > 0 else x(x_switch + width_active)
    xs, finger, x_pad = switch(cell, left, y_active, device["w"], fingers, direction)
    y_drain = y_active + 0.5
    for index, strip in enumerate(xs):
        if index % 2:
            via(cell, "Metal1", "Metal2", strip, y_drain)
        else:
            box(cell, "Metal1", strip - 0.08, y_active - 1.2, strip + 0.08, y_active + 0.2)
    drains = [strip for index, strip in enumerate(xs) if index % 2]
    box(cell, "Metal2", x(x_via), y_drain - 0.1, max(drains, key=lambda s: direction * s), y_drain + 0.1)
    x_ground, x_gates = lines
    box(cell, "Metal1", x_leak_mid - 0.23, y_active - 1.2, x(x_ground), y_active - 0.6)
    via(cell, "Metal1", "Metal2", x(x_ground), y_active - 0.8)
    place(cell, "ptap1", {"w": "0.6u", "l": "0.6u"}, x(x_switch + width_active + 0.5) - (0.6 if direction < 0 else 0), y_active - 1.1)

    # gate to its line
    y_gate = y_active + finger + 0.33
    box(cell, "Metal1", x_pad, y_gate - 0.08, x(x_gates[bit]), y_gate + 0.08)
    via(cell, "Metal1", "Metal2", x(x_gates[bit]), y_gate)
    return y_top - 0.6 - plate


def half_cell(bank_lines):
    cell = layout.create_cell("bank_half")
    y, plates = 0.0, []
    for bit in range(4):
        height = row_height(bit)
        plates += [unit(cell, bank, bit, direction, y, height, bank_lines[bank]) for bank, direction in (("l", 1), ("h", -1))]
        y -= height
    # spine stops at the lowest plate, below it would only add capacitance to the substrate
    box(cell, "TopMetal1", -SPINE, min(plates), SPINE, 0.0)
    return cell, y


def line_positions():
    positions = {}
    for bank in ("l", "h"):
        largest = max(um(DEV[f"XC{bank}n{k}"]["w"]) for k in range(4))
        widest = max(int(DEV[f"XS{bank}n{k}"]["ng"]) for k in range(4)) * 0.51 + 0.3
        ground = largest + SPINE + 0.7 + 1.3 + 1.0 + 1.2 + widest + 1.8
        positions[bank] = (ground, [ground + 0.6 * (k + 1) for k in range(4)])
    return positions


LINES = line_positions()
HALF, Y_BANK_BOTTOM = half_cell(LINES)
X_SPINE = LINES["h"][1][-1] + 1.0
top.insert(pya.DCellInstArray(HALF.cell_index(), pya.DTrans(0, False, X_SPINE, 0)))
top.insert(pya.DCellInstArray(HALF.cell_index(), pya.DTrans(2, True, -X_SPINE, 0)))


def bank_line_xs():
    """Top-cell x of every vertical gate and ground line: (net, x)."""
    found = []
    for sign, origin in ((1, X_SPINE), (-1, -X_SPINE)):
        for bank, direction in (("l", 1), ("h", -1)):
            ground, gates = LINES[bank]
            found.append(("gnd", origin + sign * direction * ground))
            found += [(f"s{bank}{k}", origin + sign * direction * gate) for k, gate in enumerate(gates)]
    return found


# CHANNEL UNDER THE BANKS
# Every vertical is Metal2 and every track Metal3, so the decoder's stubs rise into the channel from
# below while the bank's lines come down into it from above.
NETS = ["gnd", "sl0", "sl1", "sl2", "sl3", "sh0", "sh1", "sh2", "sh3", "rb3", "rb2", "rb1", "rb0",
        "xl1", "xl2", "xl3", "xh1", "xh2", "xh3", "rc3", "rc2", "rc1", "rc0"]
PITCH = 0.6
Y_CHANNEL = Y_BANK_BOTTOM - 1.5
TRACK = {net: Y_CHANNEL - PITCH * index for index, net in enumerate(NETS)}
Y_DEVICES = TRACK[NETS[-1]] - 2.5
spans = {net: [] for net in NETS}

for net, x in bank_line_xs():
    box(top, "Metal2", x - 0.1, TRACK[net], x + 0.1, 0.0)
    via(top, "Metal2", "Metal3", x, TRACK[net])
    spans[net].append(x)


def stub(net, x, y):
    box(top, "Metal2", x - 0.1, y, x + 0.1, TRACK[net])
    via(top, "Metal2", "Metal3", x, TRACK[net])
    spans[net].append(x)


# DECODER
# The lv devices stand in one row under the channel, pmos left in one well, nmos right, each with
# its gate contacted left of its source so that three stubs fit in its slot.
blocked = [x for _, x in bank_line_xs()]
pmos = [name for name, device in DEV.items() if device["model"] == "sg13_lv_pmos"]
nmos = [name for name, device in DEV.items() if device["model"] == "sg13_lv_nmos" and name.startswith("XM")]


def slots(first, count, pitch=2.0):
    x, found = first, []
    while len(found) < count:
        if all(abs(x + offset - line) > 0.6 for line in blocked for offset in (-0.45, 0.15, 0.66, 1.2)):
            found.append(x)
        x += pitch if found and found[-1] == x else 0.5
    return found


x_start = min(x for _, x in bank_line_xs()) + 1.5
places = slots(x_start, len(pmos) + len(nmos) + 3)
y_vdd = Y_DEVICES - 1.4
y_gnd = Y_DEVICES - 2.2
x_nwell = (places[0] - 2.8, places[len(pmos)] - 0.3)
x_ptap, x_tie = places[len(pmos) + 1], places[len(pmos) + 2]
tallest = max(DEV[name]["w"] for name in pmos) * 1e6
box(top, "NWell", x_nwell[0], y_vdd - 0.9, x_nwell[1], Y_DEVICES + tallest + 0.5)
place(top, "ntap1", {"w": "1u", "l": "1u"}, x_nwell[0] + 0.6, Y_DEVICES)
via(top, "Metal1", "Metal2", x_nwell[0] + 1.1, Y_DEVICES + 0.5)
box(top, "Metal2", x_nwell[0] + 1.0, y_vdd, x_nwell[0] + 1.2, Y_DEVICES + 0.5)

for index, (name, x) in enumerate(zip(pmos + nmos, places[:len(pmos)] + places[len(pmos) + 3:])):
    drain, gate, source, _ = DEV[name]["nodes"]
    width = um(DEV[name]["w"])
    place(top, "pmos" if name in pmos else "nmos", {"w": f"{width:.3f}u", "l": "0.13u"}, x, Y_DEVICES)
    box(top, "GatPoly", x - 0.55, Y_DEVICES - 0.48, x + 0.47, Y_DEVICES - 0.15)
    via(top, "GatPoly", "Metal1", x - 0.4, Y_DEVICES - 0.33)
    box(top, "Metal1", x - 0.6, Y_DEVICES - 0.43, x - 0.2, Y_DEVICES - 0.18)
    via(top, "Metal1", "Metal2", x - 0.4, Y_DEVICES - 0.33)
    stub(gate, x - 0.4, Y_DEVICES - 0.33)
    via(top, "Metal1", "Metal2", x + 0.66, Y_DEVICES + width - 0.15)
    stub(drain, x + 0.66, Y_DEVICES + width - 0.15)
    if name in pmos and index % 5 == 0:
        place(top, "ntap1", {"w": "1u", "l": "1u"}, x + 0.4, y_vdd - 0.5)
        via(top, "Metal1", "Metal2", x + 0.9, y_vdd)
    if name in nmos:
        place(top, "ptap1", {"w": "1u", "l": "0.6u"}, x + 0.4, y_gnd - 0.3)
    if source == "vdd":
        via(top, "Metal1", "Metal2", x + 0.15, Y_DEVICES + 0.1)
        box(top, "Metal2", x + 0.05, y_vdd, x + 0.25, Y_DEVICES + 0.1)
    elif source == "gnd":
        box(top, "Metal1", x + 0.07, y_gnd, x + 0.23, Y_DEVICES + 0.2)
    else:
        via(top, "Metal1", "Metal2", x + 0.15, Y_DEVICES + width - 0.15)
        stub(source, x + 0.15, Y_DEVICES + width - 0.15)

x_right = places[-1] + 2.0
box(top, "Metal2", x_nwell[0] + 0.5, y_vdd - 0.15, x_nwell[1], y_vdd + 0.15)
box(top, "Metal1", places[len(pmos) + 3] - 0.5, y_gnd - 0.3, x_right, y_gnd)
place(top, "ptap1", {"w": "1u", "l": "1u"}, x_ptap - 0.5, y_gnd - 0.3)
box(top, "Metal1", x_ptap - 0.5, y_gnd - 0.3, places[len(pmos) + 3], y_gnd)
via(top, "Metal1", "Metal2", x_tie, y_gnd - 0.15)
stub("gnd", x_tie, y_gnd - 0.15)
label("Metal2", "vdd", x_nwell[0] + 0.5, y_vdd - 0.15, x_nwell[0] + 1.5, y_vdd + 0.15)

for net, xs in spans.items():
    box(top, "Metal3", min(xs) - 0.15, TRACK[net] - 0.1, max(xs) + 0.15, TRACK[net] + 0.1)
for net in ("rc0", "rc1", "rc2", "rc3", "gnd"):
    x1 = min(spans[net]) - 0.15
    label("Metal3", net, x1, TRACK[net] - 0.1, x1 + 0.3, TRACK[net] + 0.1)

# BUFFER AND FILTER RESISTORS
# The fp side stands mirrored to the fn side about the tail, each resistor and collector beside its
# spine, so that fp and fn reach their tracks alike. Stubs rise to a channel of their own above.
Y_BUFFER = 3.0
BUFFER_NETS = ["fp", "fn", "et", "cm", "vbn", "dp", "dn", "vcc", "gnd"]
Y_TRACKS = Y_BUFFER + 9.5
BUFFER_TRACK = {net: Y_TRACKS + index for index, net in enumerate(BUFFER_NETS)}
buffer_spans = {net: [] for net in BUFFER_NETS}


def rise(net, x, y):
    box(top, "Metal2", x - 0.1, y, x + 0.1, BUFFER_TRACK[net])
    via(top, "Metal2", "Metal3", x, BUFFER_TRACK[net])
    buffer_spans[net].append(x)


def resistor(name, x, sign, lower, upper):
    """rppd with its body from x, the lower head's stub beside the body on the side of sign."""
    device = DEV[name]
    width, length = um(device["w"]), um(device["l"])
    place(top, "rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x, Y_BUFFER + 1.0)
    y_low = Y_BUFFER + 1.0 - 0.28
    x_stub = x - 0.7 if sign < 0 else x + width + 0.7
    box(top, "Metal1", x + width / 2, y_low - 0.15, x_stub, y_low + 0.15)
    via(top, "Metal1", "Metal2", x_stub, y_low)
    rise(lower, x_stub, y_low)
    y_high = Y_BUFFER + 1.0 + length + 0.28
    via(top, "Metal1", "Metal2", x + width / 2, y_high)
    rise(upper, x + width / 2, y_high)


def hbt(x, sign, collector, base):
    """npn13G2 at x; sign -1 mirrors it, so its base stub stands on the tail's side."""
    y = Y_BUFFER + 4.0
    place(top, "npn13G2", {"Nx": 1}, x, y, mirror=sign < 0)
    via(top, "Metal1", "Metal2", x - 0.7 * sign, y + 1.13)
    rise(collector, x - 0.7 * sign, y + 1.13)
    box(top, "Metal2", x + 0.5 * sign - 0.1, y + 0.5, x + 0.5 * sign + 0.1, y + 0.77)
    rise("et", x + 0.5 * sign, y + 0.5)
    box(top, "Metal1", x, y - 1.26, x + 1.7 * sign, y - 1.02)
    via(top, "Metal1", "Metal2", x + 1.55 * sign, y - 1.14)
    rise(base, x + 1.55 * sign, y - 1.14)
    place(top, "ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 5.0)


X_BUFFER = X_SPINE - 8.0
resistor("XRp", -X_BUFFER - 6.0, -1, "fp", "cm")
resistor("XRn", X_BUFFER + 4.0, 1, "fn", "cm")
hbt(-X_BUFFER, 1, "fp", "dn")
hbt(X_BUFFER, -1, "fn", "dp")
resistor("XRcm", 3.0, 1, "cm", "vcc")

# tail, three fingers with their gates joined above and the sources below
tail = DEV["XMt"]
finger, fingers, x_tail = um(tail["w"]), int(tail["m"]), -2.0
place(top, "nmosHV", {"w": f"{finger * fingers:.3f}u", "l": f"{um(tail['l']):.3f}u", "ng": fingers}, x_tail, Y_BUFFER)
xs = [x_tail + 0.15 + 0.88 * index for index in range(fingers + 1)]
box(top, "ThickGateOx", x_tail - 0.9, Y_BUFFER - 0.6, xs[-1] + 0.6, Y_BUFFER + finger + 0.9)
box(top, "GatPoly", x_tail - 0.6, Y_BUFFER + finger + 0.15, xs[-1] - 0.19, Y_BUFFER + finger + 0.48)
via(top, "GatPoly", "Metal1", x_tail - 0.45, Y_BUFFER + finger + 0.33)
box(top, "Metal1", x_tail - 0.65, Y_BUFFER + finger + 0.2, x_tail - 0.25, Y_BUFFER + finger + 0.48)
via(top, "Metal1", "Metal2", x_tail - 0.45, Y_BUFFER + finger + 0.33)
rise("vbn", x_tail - 0.45, Y_BUFFER + finger + 0.33)
for index, strip in enumerate(xs):
    if index % 2:
        via(top, "Metal1", "Metal2", strip, Y_BUFFER + finger - 0.4)
    else:
        box(top, "Metal1", strip - 0.08, Y_BUFFER - 1.0, strip + 0.08, Y_BUFFER + 0.2)
box(top, "Metal2", xs[1], Y_BUFFER + finger - 0.5, xs[-1], Y_BUFFER + finger - 0.3)
rise("et", xs[-1], Y_BUFFER + finger - 0.4)
box(top, "Metal1", -X_BUFFER - 0.5, Y_BUFFER - 1.0, X_BUFFER + 0.5, Y_BUFFER - 0.7)
place(top, "ptap1", {"w": "1u", "l": "0.6u"}, x_tail - 2.2, Y_BUFFER - 1.15)
via(top, "Metal1", "Metal2", xs[-1] + 0.7, Y_BUFFER - 0.85)
rise("gnd", xs[-1] + 0.7, Y_BUFFER - 0.85)

# spines and the ground lines join the buffer's channel
for net, sign in (("fp", -1), ("fn", 1)):
    box(top, "TopMetal1", sign * X_SPINE - SPINE, 0.0, sign * X_SPINE + SPINE, BUFFER_TRACK[net] + 0.82)
    via(top, "Metal3", "TopMetal1", sign * X_SPINE, BUFFER_TRACK[net], 2)
    buffer_spans[net].append(sign * X_SPINE)
    label("TopMetal1", net, sign * X_SPINE - SPINE, BUFFER_TRACK[net] - 3.0, sign * X_SPINE + SPINE, BUFFER_TRACK[net] - 2.0)
for net, x in bank_line_xs():
    if net == "gnd" and abs(x) > X_SPINE + 10:
        box(top, "Metal2", x - 0.1, 0.0, x + 0.1, BUFFER_TRACK["gnd"])
        via(top, "Metal2", "Metal3", x, BUFFER_TRACK["gnd"])
        buffer_spans["gnd"].append(x)

for net, xs in buffer_spans.items():
    box(top, "Metal3", min(xs) - 1.0, BUFFER_TRACK[net] - 0.1, max(xs) + 1.0, BUFFER_TRACK[net] + 0.1)
for net in ("dp", "dn", "vbn", "vcc"):
    x1 = min(buffer_spans[net]) - 0.15
    label("Metal3", net, x1, BUFFER_TRACK[net] - 0.1, x1 + 0.3, BUFFER_TRACK[net] + 0.1)

layout.write(out)
