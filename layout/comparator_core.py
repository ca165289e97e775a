import os
import sys

import klayout.db as db

# device sizes in um: total width (resistors: bar width), length, fingers (resistors: bars a side)
# one entry serves both sides (xla for xla and xlb) and xra all four precharge devices
SIZES = {
    "xsw": (2, 0.15, 1),
    "xsd": (1, 0.15, 1),
    "xm": (60, 1.5, 4),
    "xc": (10, 0.5, 2),
    "xr": (0.69, 16.5, 4),
    "xlt": (4, 0.15, 2),
    "xla": (8, 0.3, 2),
    "xta": (0.9, 0.3, 1),
    "xna": (2, 0.3, 1),
    "xpa": (2, 0.5, 1),
    "xra": (0.42, 0.3, 1),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator_core")
mirrored = False


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    if mirrored:
        x1, x2 = -x1, -x2
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y, port=True):
    if mirrored:
        x = -x
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    if port:
        top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(snap(x) - 0.05, snap(y) - 0.05, snap(x) + 0.05, snap(y) + 0.05))


def cuts(layer, x1, y1, x2, y2, size, space):
    """an array of square cuts centred in a box"""
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)


def hwire(layer, x1, x2, y, width):
    rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pad(x, y):
    """li to met1 on a gate head"""
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def strip(x, y1, y2):
    """contacts of one source or drain, up to met1"""
    cuts("licon", x - 0.085, y1 + 0.08, x + 0.085, y2 - 0.08, 0.17, 0.17)
    rect("li", x - 0.085, y1, x + 0.085, y2)
    cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.19)
    rect("met1", x - 0.13, y1, x + 0.13, y2)


def head(x1, x2, edge, side, away=0.0):
    """poly, contacts and nitride cut of a gate head beyond a diffusion edge; side +1 above, -1 below"""
    if x2 - x1 < 0.33:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.165, middle + 0.165
    rect("poly", x1, edge + side * 0.11, x2, edge + side * (0.44 + away))
    cuts("licon", x1 + 0.08, edge + side * (0.19 + away), x2 - 0.08, edge + side * (0.36 + away), 0.17, 0.17)
    rect("npc", x1 - 0.02, edge + side * (0.09 + away), x2 + 0.02, edge + side * (0.46 + away))
    return edge + side * (0.275 + away)


class Mos:
    """a transistor of SIZES[key] with its diffusion's lower left corner at x, y"""

    def __init__(self, key, x, y, kind, sd=0.42, side=0, reach=()):
        width, self.length, fingers = SIZES[key]
        self.finger = width / fingers
        self.x, self.y, self.top = x, y, y + self.finger
        self.right = x + fingers * self.length + (fingers + 1) * sd
        self.strips = [x + sd / 2 + i * (self.length + sd) for i in range(fingers + 1)]
        self.gates = [x + sd + self.length / 2 + i * (self.length + sd) for i in range(fingers)]
        rect("diff", x, y, self.right, self.top)
        implant = "psdm" if kind.startswith("p") else "nsdm"
        rect(implant, x - 0.125, y - 0.125, self.right + 0.125, self.top + 0.125)
        if kind.endswith("lvt"):
            rect("lvtn", x + sd - 0.18, y - 0.18, self.right - sd + 0.18, self.top + 0.18)
        for centre in self.strips:
            strip(centre, y, self.top)
        for centre in self.gates:
            rect("poly", centre - self.length / 2, y - 0.13, centre + self.length / 2, self.top + 0.13)
        self.head = None
        if side:
            edge = self.top if side > 0 else y
            first, last = self.gates[0] - self.length / 2, self.gates[-1] + self.length / 2
            if last - first < 0.33:
                first, last = (first + last) / 2 - 0.165, (first + last) / 2 + 0.165
            for centre in self.gates:
                rect("poly", centre - self.length / 2, edge, centre + self.length / 2, edge + side * 0.2)
            # poly contacts keep 0.235 from p diffusion
            self.head = head(first, last, edge, side, 0.05 if kind.startswith("p") else 0.0)
            left = min([first] + [x - 0.145 for x in reach])
            right = max([last] + [x + 0.145 for x in reach])
            rect("li", left, self.head - 0.085, right, self.head + 0.085)
            for x in reach:
                pad(x, self.head)

    def lead(self, index, y):
        """extend a source or drain on met1 to y and drop a via there"""
        centre = self.strips[index]
        vwire("met1", centre, self.y if y < self.y else self.top, y, 0.26)
        via1(centre, y)


def resistor(x, y, contacts):
    """one res_high_po bar with its lower end at y; contacts says which ends get met1"""
    width, length, _ = SIZES["xr"]
    end = 2.08
    rect("poly", x - width / 2, y, x + width / 2, y + length + 2 * end)
    rect("polyres", x - width / 2, y + end, x + width / 2, y + end + length)
    for bottom, lower in ((y, True), (y + end + length, False)):
        slot_bottom = bottom + 0.08 if lower else bottom
        rect("licon", x - 0.095, slot_bottom, x + 0.095, slot_bottom + 2.0)
        li_bottom, li_top = (bottom, bottom + end + 0.08) if lower else (bottom - 0.08, bottom + end)
        rect("li", x - width / 2, li_bottom, x + width / 2, li_top)
        if (lower and "bottom" in contacts) or (not lower and "top" in contacts):
            cuts("mcon", x - width / 2, li_bottom + 0.05, x + width / 2, li_top - 0.05, 0.17, 0.19)
            rect("met1", x - width / 2 + 0.05, li_bottom + 0.025, x + width / 2 - 0.05, li_top - 0.025)
    return (y + 0.04 + end / 2, y + end + length + end / 2 - 0.04)


def tap_row(kind, x1, x2, y):
    """a substrate or well tap strip under a met1 rail centred on y"""
    rect("tap", x1, y - 0.2, x2, y + 0.2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.325, x2 + 0.125, y + 0.325)
    cuts("licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.17)
    rect("li", x1, y - 0.085, x2, y + 0.085)
    cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.19)
    rect("met1", x1 - 0.1, y - 0.35, x2 + 0.1, y + 0.35)


def row_implant(layer, devices):
    """one implant box over a row, so that no gap between devices is narrower than the rule"""
    x1 = min(min(d.x, -d.right) for d in devices) - 0.125
    y1 = min(d.y for d in devices) - 0.125
    y2 = max(d.top for d in devices) + 0.125
    rect(layer, x1, y1, -x1, y2)


def edge_stack(y):
    for x in (-EDGE, EDGE):
        via1(x, y)
        via2(x, y)


# floor plan, symmetric about x = 0: a side (outp, trimp, drain_a, latch_a) on the right
EDGE = 14.6
OUTPUT = 7.0
STROBE = 6.2
TRIM = 0.37
WELL = 6.0
SD = 0.42

# latch tail
tap_row("p", -EDGE - 0.2, EDGE + 0.2, 0.0)
y_strobe = 1.0
width, length, fingers = SIZES["xlt"]
span = fingers * length + (fingers + 1) * SD
tail_fet = Mos("xlt", -span / 2, y_strobe + 0.275, "n", side=-1, reach=(-span / 2 - 0.4, span / 2 + 0.4))
for index in (0, fingers):
    vwire("met1", tail_fet.strips[index], 0.0, tail_fet.y, 0.26)
for x in (-span / 2 - 0.4, span / 2 + 0.4):
    via1(x, y_strobe)
hwire("met2", -STROBE - 0.185, STROBE + 0.185, y_strobe, 0.32)
y_tail = tail_fet.top + 0.5
tail_fet.lead(fingers // 2, y_tail)

# rows of the latch
trim_x = TRIM + 0.4
input_x = trim_x + 2 * SD + SIZES["xta"][1] + 0.5
input_span = SIZES["xla"][2] * SIZES["xla"][1] + (SIZES["xla"][2] + 1) * SD
y_input = y_tail + 0.875
input_top = y_input + max(SIZES["xla"][0] / SIZES["xla"][2], SIZES["xta"][0])
y_drain = input_top + 0.5
y_nmos = y_drain + 0.6
nmos_top = y_nmos + SIZES["xna"][0]
y_cross = (nmos_top + 0.535, nmos_top + 1.035)
y_pmos = nmos_top + 1.3
pmos_sd = 0.6 + SIZES["xna"][1] - SIZES["xpa"][1]
pmos_top = y_pmos + max(SIZES["xpa"][0], SIZES["xra"][0])
y_vdd = pmos_top + 0.8


def latch_half(cross):
    """the a side of the latch; drawn mirrored it is the b side"""
    trim = Mos("xta", trim_x, y_input, "n", side=-1, reach=(TRIM,))
    main = Mos("xla", input_x, y_input, "n", side=-1, reach=(input_x + input_span + 0.4,))
    for device, index in ((trim, 0), (main, 0), (main, 2)):
        device.lead(index, y_tail)
    via1(TRIM, trim.head)
    via2(TRIM, trim.head)
    vwire("met3", TRIM, trim.head, -1.0, 0.4)
    hwire("met1", main.right + 0.4, OUTPUT, main.head, 0.35)
    via1(OUTPUT, main.head)

    # nmos and pmos of one inverter share a gate
    nmos = Mos("xna", 0.5, y_nmos, "n", sd=0.6)
    pmos = Mos("xpa", nmos.strips[0] - pmos_sd / 2, y_pmos, "plvt", sd=pmos_sd)
    gate = nmos.gates[0]
    poly = max(SIZES["xna"][1], SIZES["xpa"][1], 0.33)
    rect("poly", gate - SIZES["xna"][1] / 2, nmos.top, gate + SIZES["xna"][1] / 2, nmos.top + 0.25)
    rect("poly", gate - poly / 2, nmos.top + 0.2, gate + poly / 2, pmos.y - 0.2)
    rect("poly", gate - SIZES["xpa"][1] / 2, pmos.y - 0.25, gate + SIZES["xpa"][1] / 2, pmos.y)
    rect("licon", gate - 0.085, nmos.top + 0.45, gate + 0.085, nmos.top + 0.62)
    rect("npc", gate - 0.185, nmos.top + 0.35, gate + 0.185, nmos.top + 0.72)
    rect("li", gate - 0.165, nmos.top + 0.41, gate + 0.165, nmos.top + 0.66)
    rect("mcon", gate - 0.085, nmos.top + 0.45, gate + 0.085, nmos.top + 0.62)
    rect("met1", gate - 0.145, y_cross[0] - 0.16, gate + 0.145, y_cross[1] + 0.16)
    vwire("met1", nmos.strips[0], nmos.top, pmos.y, 0.26)

    # cross-coupling: this side's drains to the other side's gate
    hwire("met2", -gate - 0.16, nmos.strips[0] + 0.16, cross, 0.32)
    via1(nmos.strips[0], cross)
    rect("via", -gate - 0.075, cross - 0.075, -gate + 0.075, cross + 0.075)

    # precharge
    reset_latch = Mos("xra", pmos.right + 0.4, y_pmos, "p", sd=0.6, side=1)
    reset_drain = Mos("xra", reset_latch.right + 0.4, y_pmos, "p", sd=0.6, side=1)
    for device in (reset_latch, reset_drain):
        pad(device.gates[0], device.head)
        via1(device.gates[0], device.head)
    y_jumper = y_pmos + 0.21
    via1(pmos.strips[0], y_jumper)
    via1(reset_latch.strips[0], y_jumper)
    hwire("met2", pmos.strips[0], reset_latch.strips[0], y_jumper, 0.32)

    # drain node: trim and input drains, nmos source, precharge drain
    vwire("met1", trim.strips[1], trim.top, nmos.y, 0.26)
    via1(nmos.strips[1], y_drain)
    main.lead(1, y_drain)
    vwire("met1", reset_drain.strips[0], y_drain, reset_drain.y, 0.26)
    via1(reset_drain.strips[0], y_drain)
    hwire("met2", nmos.strips[1] - 0.16, reset_drain.strips[0] + 0.16, y_drain, 0.32)

    # sources to the vdd rail
    for device in (pmos, reset_latch, reset_drain):
        vwire("met1", device.strips[1], device.top, y_vdd, 0.26)
    return main, nmos, pmos, reset_latch, reset_drain, trim


a_side = latch_half(y_cross[1])
mirrored = True
latch_half(y_cross[0])
mirrored = False
main, nmos, pmos, reset_latch, reset_drain, trim = a_side
hwire("met2", -main.strips[-1] - 0.16, main.strips[-1] + 0.16, y_tail, 0.32)
row_implant("nsdm", [trim, main])
row_implant("psdm", [pmos, reset_latch, reset_drain])
y_precharge = reset_latch.head

# each half of the precharge bus is fed from its own met3 strap and stops short of the
# latch, because run across the middle it lies nearer latch_a's cross wire than latch_b's
# and the strobe edge then offsets the comparator
for side in (-1, 1):
    hwire("met2", side * (reset_latch.gates[0] - 0.16), side * (STROBE + 0.185), y_precharge, 0.32)
for x in (-STROBE, STROBE):
    via2(x, y_strobe)
    via2(x, y_precharge)
    vwire("met3", x, y_strobe, y_precharge, 0.4)
rect("nwell", -WELL, y_pmos - 0.18 - 0.2, WELL, y_vdd + 0.4)
tap_row("n", -WELL + 0.4, WELL - 0.4, y_vdd)

# loads, 1d 1c 1b 1a | 2a 2b 2c 2d, vdd at the centre and outputs at the ends
width, length, bars = SIZES["xr"]
pitch = width + 0.6
y_res = y_vdd + 1.55
res_top = y_res + length + 4.16


def loads(output):
    centres = [pitch / 2 + index * pitch for index in range(bars)]
    ends = []
    for index, x in enumerate(centres):
        contacts = "bottom" if index in (0, bars - 1) else ""
        ends.append(resistor(x, y_res, contacts))
    for index in range(bars - 1):
        y = ends[index][1] if index % 2 == 0 else ends[index][0]
        rect("li", centres[index], y - 1.0, centres[index + 1], y + 1.0)
        label("li", f"{output}{index + 1}", (centres[index] + centres[index + 1]) / 2, y, port=False)
    via1(centres[-1], ends[-1][0])
    hwire("met2", centres[-1], OUTPUT, ends[-1][0], 0.32)
    return centres


centres = loads("outp")
mirrored = True
loads("outm")
mirrored = False
outer = centres[-1] + width / 2
rect("npc", -outer - 0.095, y_res - 0.095, outer + 0.095, res_top + 0.095)
rect("psdm", -outer - 0.11, y_res - 0.11, outer + 0.11, res_top + 0.11)
rect("rpm", -outer - 0.29, y_res - 0.2, outer + 0.29, res_top + 0.2)
rect("met1", -centres[0] - width / 2 + 0.05, y_vdd, centres[0] + width / 2 - 0.05, y_res + 2.1)

# cascodes, with the pair's drain buses above them
y_mid = res_top + 1.3
tap_row("p", -EDGE - 0.2, EDGE + 0.2, y_mid)
y_cascode = y_mid + 2.0
width, length, fingers = SIZES["xc"]
cascode_span = fingers * length + (fingers + 1) * 0.5
y_pair = y_cascode + width / fingers + 2.4
y_minus_bus = y_pair - 0.975
y_plus_bus = y_pair - 1.675
CASCODE = 4.5


def cascode(bus):
    x = CASCODE - cascode_span / 2
    device = Mos("xc", x, y_cascode, "nlvt", sd=0.5, side=-1, reach=(x - 0.4,))
    via1(x - 0.4, device.head)
    for index in range(0, fingers + 1, 2):
        device.lead(index, bus)
    device.lead(1, y_cascode - 0.975)
    hwire("met2", device.strips[1], OUTPUT + 0.16, y_cascode - 0.975, 0.32)
    return device


cascode_plus = cascode(y_plus_bus)
mirrored = True
cascode(y_minus_bus)
mirrored = False
y_cascode_gate = cascode_plus.head
hwire("met2", -cascode_plus.x + 0.4 - 0.16, cascode_plus.x - 0.4 + 0.16, y_cascode_gate, 0.32)
for x in (-OUTPUT, OUTPUT):
    vwire("met2", x, main.head, y_cascode - 0.975, 0.32)

# preamp pair: dummy, AABB BBAA, dummy; A is xm1 (vint, cascode_m), B is xm2 (held, cascode_p)
width, length, fingers = SIZES["xm"]
finger = width / fingers
PAIR_SD = 0.5
order = ["dummy"] + ["a"] * (fingers // 2) + ["b"] * fingers + ["a"] * (fingers // 2) + ["dummy"]
pair_span = len(order) * length + (len(order) + 1) * PAIR_SD
x0 = -pair_span / 2
pair_top = y_pair + finger
rect("diff", x0, y_pair, -x0, pair_top)
rect("nsdm", x0 - 0.125, y_pair - 0.125, -x0 + 0.125, pair_top + 0.125)
rect("lvtn", x0 + PAIR_SD - 0.18, y_pair - 0.18, -x0 - PAIR_SD + 0.18, pair_top + 0.18)
y_vint = pair_top + 0.275
y_held = y_pair - 0.275
y_tail_bus = pair_top + 0.975
strips = [x0 + PAIR_SD / 2 + index * (length + PAIR_SD) for index in range(len(order) + 1)]
gates = [x0 + PAIR_SD + length / 2 + index * (length + PAIR_SD) for index in range(len(order))]
for index, x in enumerate(strips):
    strip(x, y_pair, pair_top)
    if index % 2 == 1 or index in (0, len(order)):
        vwire("met1", x, pair_top, y_tail_bus, 0.26)
        via1(x, y_tail_bus)
    else:
        bus = y_minus_bus if order[index - 1] == "a" else y_plus_bus
        vwire("met1", x, y_pair, bus, 0.26)
        via1(x, bus)
for x, kind in zip(gates, order):
    rect("poly", x - length / 2, y_pair - 0.13, x + length / 2, pair_top + 0.13)
    if kind == "b":
        head(x - length / 2, x + length / 2, y_pair, -1)
    else:
        head(x - length / 2, x + length / 2, pair_top, 1)
    y = y_held if kind == "b" else y_vint
    pad(x, y)
    if kind == "dummy":
        rect("li", x - length / 2, y - 0.085, x + length / 2, y + 0.085)
        vwire("met1", x, y, y_tail_bus, 0.26)
        via1(x, y_tail_bus)
    else:
        via1(x, y)
a_gates = [x for x, kind in zip(gates, order) if kind == "a"]
b_gates = [x for x, kind in zip(gates, order) if kind == "b"]
rect("li", a_gates[0] - length / 2, y_vint - 0.085, a_gates[-1] + length / 2, y_vint + 0.085)
rect("li", b_gates[0] - length / 2, y_held - 0.085, b_gates[-1] + length / 2, y_held + 0.085)
hwire("met2", strips[0] - 0.16, strips[-1] + 0.16, y_tail_bus, 0.32)
hwire("met2", strips[2] - 0.16, -strips[2] + 0.16, y_minus_bus, 0.32)
hwire("met2", strips[fingers] - 0.16, CASCODE + cascode_span / 2 - 0.25 + 0.16, y_plus_bus, 0.32)
y_top = y_tail_bus + 1.0
tap_row("p", -EDGE - 0.2, EDGE + 0.2, y_top)

# sample switch above its half-size dummy, left of the pair
SWITCH = x0 - 3.25
y_switch = y_pair + 7.0
switch = Mos("xsw", SWITCH, y_switch, "nlvt", side=-1, reach=(SWITCH - 0.4,))
dummy = Mos("xsd", SWITCH, y_switch - 1.25 - SIZES["xsd"][0], "nlvt", side=1, reach=(SWITCH - 0.4,))
switch.lead(0, y_vint)
vwire("met1", switch.strips[1], switch.y, y_held, 0.26)
via1(switch.strips[1], y_held)
vwire("met1", dummy.strips[0], dummy.y, dummy.y - 0.5, 0.26)
hwire("met1", dummy.strips[0] - 0.13, dummy.strips[1] + 0.13, dummy.y - 0.5, 0.26)
hwire("met2", switch.strips[0] - 0.16, a_gates[-1] + 0.16, y_vint, 0.32)
hwire("met2", switch.strips[1] - 0.16, b_gates[-1] + 0.16, y_held, 0.32)

# vss straps
for y in (0.0, y_mid, y_top):
    edge_stack(y)
for x in (-EDGE, EDGE):
    vwire("met3", x, 0.0, y_top, 0.4)

# ports
label("met1", "vdd", 0.0, y_vdd)
label("met1", "vss", -EDGE + 1.0, 0.0)
label("met2", "vint", x0 - 1.0, y_vint)
label("met2", "held", x0 - 1.0, y_held)
label("met1", "sample", SWITCH - 0.4, switch.head)
label("met1", "sample_b", SWITCH - 0.4, dummy.head)
label("met2", "tail", 0.0, y_tail_bus)
label("met2", "cascode_gate", 0.0, y_cascode_gate)
label("met2", "outp", OUTPUT, y_res + 10.0)
label("met2", "outm", -OUTPUT, y_res + 10.0)
label("met2", "strobe", 0.0, y_strobe)
label("met3", "trimp", TRIM, -0.8)
label("met3", "trimm", -TRIM, -0.8)
label("met1", "latch_a", nmos.strips[0], (nmos.top + pmos.y) / 2)
label("met1", "latch_b", -nmos.strips[0], (nmos.top + pmos.y) / 2)

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
