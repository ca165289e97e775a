import os
import sys

import klayout.db as db

# device sizes in um: total width (resistors: bar width), length, fingers (resistors: bars a side)
# one entry serves both sides (xla for xla and xlb) and xra all four precharge devices
SIZES = {
    "xsw": (2, 0.15, 1),
    "xsd": (1, 0.15, 1),
    "xm": (240, 3, 16),
    "xc": (10, 0.5, 2),
    "xr": (1.41, 43.84, 4),
    "xlt": (4, 0.15, 2),
    "xla": (16, 0.6, 4),
    "xta": (1.0, 0.6, 1),
    "xna": (4, 0.6, 1),
    "xpa": (4, 1.0, 1),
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

# preamp rows, bottom first: a is xm1, b is xm2, d a dummy tied to tail. Magic writes no
# sa/sb, so no bench sees a stress offset, and the rows must give both devices the same
# mean diffusion lengths by themselves (stress_terms, held by a unit test)
PAIR_ROWS = ("daabbbbaaaabbbbaad", "dbbaaaabbbbaaaabbd")
PAIR_SD = 0.5

layout = None
top = None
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
    # as many 2 um slots across the bar as the kit's model counts
    slots = max(int(0.5 + (width - 0.33) / 0.36), 1)
    rect("poly", x - width / 2, y, x + width / 2, y + length + 2 * end)
    rect("polyres", x - width / 2, y + end, x + width / 2, y + end + length)
    for bottom, lower in ((y, True), (y + end + length, False)):
        slot_bottom = bottom + 0.08 if lower else bottom
        for slot in range(slots):
            centre = x + (slot - (slots - 1) / 2) * 0.36
            rect("licon", centre - 0.095, slot_bottom, centre + 0.095, slot_bottom + 2.0)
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



class PairRow:
    """one diffusion of the preamp pair as drawn: its x edges, and each gate's centre and device"""

    def __init__(self, order, x, y, finger, length, sd):
        self.order, self.length = order, length
        self.left, self.bottom = x, y
        self.right = x + len(order) * length + (len(order) + 1) * sd
        self.top = y + finger
        self.strips = [x + sd / 2 + index * (length + sd) for index in range(len(order) + 1)]
        self.gates = [x + sd + length / 2 + index * (length + sd) for index in range(len(order))]
        rect("diff", self.left, y, self.right, self.top)
        rect("nsdm", self.left - 0.125, y - 0.125, self.right + 0.125, self.top + 0.125)
        rect("lvtn", self.left + sd - 0.18, y - 0.18, self.right - sd + 0.18, self.top + 0.18)
        for centre in self.strips:
            strip(centre, y, self.top)
        for centre in self.gates:
            rect("poly", centre - length / 2, y - 0.13, centre + length / 2, self.top + 0.13)

    def of(self, kind):
        return [x for x, gate in zip(self.gates, self.order) if gate == kind]


def stress_terms(rows, devices="ab"):
    """each device's mean of 1/(sa + l/2) + 1/(sb + l/2) over its fingers, in 1/um"""
    terms = {device: [] for device in devices}
    for row in rows:
        for centre, kind in zip(row.gates, row.order):
            if kind not in terms:
                continue
            sa = centre - row.length / 2 - row.left
            sb = row.right - centre - row.length / 2
            if sa < 0 or sb < 0:
                raise ValueError(f"gate at {centre} lies outside its diffusion")
            terms[kind].append(1 / (sa + row.length / 2) + 1 / (sb + row.length / 2))
    for device, values in terms.items():
        if not values:
            raise ValueError(f"device {device} has no finger")
    return {device: sum(values) / len(values) for device, values in terms.items()}


def new_layout():
    """an empty layout that the drawing functions below draw into"""
    global layout, top, mirrored
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator_core")
    mirrored = False
    return layout


def draw(rows=PAIR_ROWS):
    """the whole core in a new layout; returns the layout and the preamp rows as drawn"""
    global mirrored
    new_layout()

    # floor plan, latch and loads symmetric about x = 0: a side (outp, trimp, drain_a, latch_a)
    # on the right, the sample switch left of the pair
    trim_gate = 0.37
    output = 8.6
    sd = 0.42

    # preamp pair columns
    pair_span = len(rows[0]) * SIZES["xm"][1] + (len(rows[0]) + 1) * PAIR_SD
    x0 = -pair_span / 2
    minus_join = x0 - 0.7
    vint_join = x0 - 1.4
    held_join = x0 - 2.1
    plus_join = -x0 + 0.7
    switch_x = held_join - 1.4
    left_edge = switch_x - 1.4
    right_edge = plus_join + 1.0

    # latch tail
    tap_row("p", left_edge - 0.2, right_edge + 0.2, 0.0)
    y_strobe = 1.0
    width, length, fingers = SIZES["xlt"]
    span = fingers * length + (fingers + 1) * sd
    tail_fet = Mos("xlt", -span / 2, y_strobe + 0.275, "n", side=-1, reach=(-span / 2 - 0.4, span / 2 + 0.4))
    for index in (0, fingers):
        vwire("met1", tail_fet.strips[index], 0.0, tail_fet.y, 0.26)
    for x in (-span / 2 - 0.4, span / 2 + 0.4):
        via1(x, y_strobe)
    y_tail = tail_fet.top + 0.5
    tail_fet.lead(fingers // 2, y_tail)

    # rows of the latch
    trim_x = trim_gate + 0.4
    input_x = trim_x + 2 * sd + SIZES["xta"][1] + 0.5
    input_span = SIZES["xla"][2] * SIZES["xla"][1] + (SIZES["xla"][2] + 1) * sd
    y_input = y_tail + 0.875
    input_top = y_input + max(SIZES["xla"][0] / SIZES["xla"][2], SIZES["xta"][0])
    y_drain = input_top + 0.5
    y_nmos = y_drain + 0.6
    nmos_top = y_nmos + SIZES["xna"][0]
    y_cross = (nmos_top + 0.535, nmos_top + 1.035)
    y_pmos = nmos_top + 1.3
    pmos_top = y_pmos + max(SIZES["xpa"][0], SIZES["xra"][0])
    y_vdd = pmos_top + 0.8

    def latch_half(cross):
        """the a side of the latch; drawn mirrored it is the b side"""
        trim = Mos("xta", trim_x, y_input, "n", side=-1, reach=(trim_gate,))
        main = Mos("xla", input_x, y_input, "n", side=-1, reach=(input_x + input_span + 0.4,))
        trim.lead(0, y_tail)
        for index in range(0, len(main.strips), 2):
            main.lead(index, y_tail)
        via1(trim_gate, trim.head)
        via2(trim_gate, trim.head)
        vwire("met3", trim_gate, trim.head, -1.0, 0.4)
        hwire("met1", main.right + 0.4, output, main.head, 0.35)
        via1(output, main.head)

        # nmos and pmos of one inverter share a gate
        nmos = Mos("xna", 0.5, y_nmos, "n", sd=0.6)
        gate = nmos.gates[0]
        pmos = Mos("xpa", gate - 0.6 - SIZES["xpa"][1] / 2, y_pmos, "plvt", sd=0.6)
        poly = max(SIZES["xna"][1], SIZES["xpa"][1], 0.33)
        rect("poly", gate - SIZES["xna"][1] / 2, nmos.top, gate + SIZES["xna"][1] / 2, nmos.top + 0.25)
        rect("poly", gate - poly / 2, nmos.top + 0.2, gate + poly / 2, pmos.y - 0.2)
        rect("poly", gate - SIZES["xpa"][1] / 2, pmos.y - 0.25, gate + SIZES["xpa"][1] / 2, pmos.y)
        rect("licon", gate - 0.085, nmos.top + 0.45, gate + 0.085, nmos.top + 0.62)
        rect("npc", gate - 0.185, nmos.top + 0.35, gate + 0.185, nmos.top + 0.72)
        rect("li", gate - 0.165, nmos.top + 0.41, gate + 0.165, nmos.top + 0.66)
        rect("mcon", gate - 0.085, nmos.top + 0.45, gate + 0.085, nmos.top + 0.62)
        rect("met1", gate - 0.145, y_cross[0] - 0.16, gate + 0.145, y_cross[1] + 0.16)
        # the longer pmos moves its drain strip off the nmos one, so met1 jogs between them
        drains = (nmos.strips[0], pmos.strips[0])
        rect("met1", min(drains) - 0.13, nmos.top, max(drains) + 0.13, pmos.y)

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
        for index in range(1, len(main.strips), 2):
            main.lead(index, y_drain)
        vwire("met1", reset_drain.strips[0], y_drain, reset_drain.y, 0.26)
        via1(reset_drain.strips[0], y_drain)
        hwire("met2", nmos.strips[1] - 0.16, max(reset_drain.strips[0], main.strips[-2]) + 0.16, y_drain, 0.32)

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
    strobe = reset_drain.gates[0] + 0.6
    well = reset_drain.right + 0.4

    # each half of the precharge bus is fed from its own met3 strap and stops short of the
    # latch, because run across the middle it lies nearer latch_a's cross wire than latch_b's
    # and the strobe edge then offsets the comparator
    hwire("met2", -strobe - 0.185, strobe + 0.185, y_strobe, 0.32)
    for side in (-1, 1):
        hwire("met2", side * (reset_latch.gates[0] - 0.16), side * (strobe + 0.185), y_precharge, 0.32)
    for x in (-strobe, strobe):
        via2(x, y_strobe)
        via2(x, y_precharge)
        vwire("met3", x, y_strobe, y_precharge, 0.4)
    rect("nwell", -well, y_pmos - 0.18 - 0.2, well, y_vdd + 0.4)
    tap_row("n", -well + 0.4, well - 0.4, y_vdd)

    # loads, 1d 1c 1b 1a | 2a 2b 2c 2d, vdd at the centre and outputs at the ends
    width, length, bars = SIZES["xr"]
    pitch = width + 0.6
    y_res = y_vdd + 1.55
    res_top = y_res + length + 4.16

    def loads(name):
        centres = [pitch / 2 + index * pitch for index in range(bars)]
        ends = []
        for index, x in enumerate(centres):
            contacts = "bottom" if index in (0, bars - 1) else ""
            ends.append(resistor(x, y_res, contacts))
        for index in range(bars - 1):
            y = ends[index][1] if index % 2 == 0 else ends[index][0]
            rect("li", centres[index], y - 1.0, centres[index + 1], y + 1.0)
            label("li", f"{name}{index + 1}", (centres[index] + centres[index + 1]) / 2, y, port=False)
        via1(centres[-1], ends[-1][0])
        hwire("met2", centres[-1], output, ends[-1][0], 0.32)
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

    # cascodes, below the lower row's drain buses
    y_mid = res_top + 1.3
    tap_row("p", left_edge - 0.2, right_edge + 0.2, y_mid)
    y_cascode = y_mid + 2.0
    width, length, fingers = SIZES["xc"]
    cascode_span = fingers * length + (fingers + 1) * 0.5
    # leads kept clear of the pair's drain strips above them
    cascode_centre = 5.25
    y_pair = y_cascode + width / fingers + 2.4

    def cascode(bus):
        x = cascode_centre - cascode_span / 2
        device = Mos("xc", x, y_cascode, "nlvt", sd=0.5, side=-1, reach=(x - 0.4,))
        via1(x - 0.4, device.head)
        for index in range(0, fingers + 1, 2):
            device.lead(index, bus)
        device.lead(1, y_cascode - 0.975)
        hwire("met2", device.strips[1], output + 0.16, y_cascode - 0.975, 0.32)
        return device

    cascode_plus = cascode(y_pair - 1.675)
    mirrored = True
    cascode(y_pair - 0.975)
    mirrored = False
    y_cascode_gate = cascode_plus.head
    hwire("met2", -cascode_plus.x + 0.4 - 0.16, cascode_plus.x - 0.4 + 0.16, y_cascode_gate, 0.32)
    for x in (-output, output):
        vwire("met2", x, main.head, y_cascode - 0.975, 0.32)

    # preamp pair, two rows mirrored about the tail bus between them: a and dummy gates
    # face the tail bus, b gates and the drain buses face outward
    width, length, fingers = SIZES["xm"]
    finger = width / fingers
    lower = PairRow(rows[0], x0, y_pair, finger, length, PAIR_SD)
    y_tail_bus = lower.top + 0.975
    y_tap = y_tail_bus + 0.7
    upper = PairRow(rows[1], x0, y_tap + 0.9, finger, length, PAIR_SD)
    vint, held, minus, plus = [], [], [], []
    for row, outward in ((lower, -1), (upper, 1)):
        inner_edge, outer_edge = (row.top, row.bottom) if outward < 0 else (row.bottom, row.top)
        y_vint = inner_edge - outward * 0.275
        y_held = outer_edge + outward * 0.275
        y_minus = outer_edge + outward * 0.975
        y_plus = outer_edge + outward * 1.675
        drains = {"a": [], "b": []}
        for index, x in enumerate(row.strips):
            if index % 2 == 1 or index in (0, len(row.order)):
                continue
            kind = row.order[index - 1]
            if row.order[index] != kind:
                raise ValueError(f"strip {index} of {row.order} is shared by both devices")
            drains[kind].append(x)
            bus = y_minus if kind == "a" else y_plus
            vwire("met1", x, outer_edge, bus, 0.26)
            via1(x, bus)
        for x, kind in zip(row.gates, row.order):
            if kind == "b":
                y = head(x - length / 2, x + length / 2, outer_edge, outward)
                pad(x, y)
                via1(x, y)
            else:
                y = head(x - length / 2, x + length / 2, inner_edge, -outward)
                pad(x, y)
            if kind == "a":
                via1(x, y)
            if kind == "d":
                rect("li", x - length / 2, y - 0.085, x + length / 2, y + 0.085)
                vwire("met1", x, y, y_tail_bus, 0.26)
                via1(x, y_tail_bus)
        a_gates, b_gates = row.of("a"), row.of("b")
        rect("li", a_gates[0] - length / 2, y_vint - 0.085, a_gates[-1] + length / 2, y_vint + 0.085)
        rect("li", b_gates[0] - length / 2, y_held - 0.085, b_gates[-1] + length / 2, y_held + 0.085)
        vint.append((y_vint, a_gates[-1]))
        held.append((y_held, b_gates[-1]))
        minus.append((y_minus, drains["a"][-1]))
        plus.append((y_plus, drains["b"][0]))

    # sources run through both rows to the tail bus
    for index, x in enumerate(lower.strips):
        if index % 2 == 1 or index in (0, len(lower.order)):
            vwire("met1", x, lower.top, upper.bottom, 0.26)
            via1(x, y_tail_bus)
    hwire("met2", lower.strips[0] - 0.16, lower.strips[-1] + 0.16, y_tail_bus, 0.32)

    # each net's two rows joined on met1 beside the pair
    for pairs, join in ((vint, vint_join), (held, held_join), (minus, minus_join)):
        for y, end in pairs:
            via1(join, y)
            hwire("met2", join - 0.16, end + 0.16, y, 0.32)
        vwire("met1", join, pairs[0][0], pairs[1][0], 0.26)
    for y, end in plus:
        via1(plus_join, y)
        hwire("met2", end - 0.16, plus_join + 0.16, y, 0.32)
    vwire("met1", plus_join, plus[0][0], plus[1][0], 0.26)

    # a substrate tap between the rows keeps every finger within 15 um of one; it stays
    # on li because the sources cross it on met1, and meets vss at the straps
    rect("tap", lower.left, y_tap - 0.2, lower.right, y_tap + 0.2)
    rect("psdm", lower.left - 0.125, y_tap - 0.325, lower.right + 0.125, y_tap + 0.325)
    cuts("licon", lower.left + 0.1, y_tap - 0.085, lower.right - 0.1, y_tap + 0.085, 0.17, 0.17)
    rect("li", left_edge - 0.2, y_tap - 0.085, right_edge + 0.2, y_tap + 0.085)
    for x in (left_edge, right_edge):
        pad(x, y_tap)
        via1(x, y_tap)
        via2(x, y_tap)
    y_top = upper.top + 2.5
    tap_row("p", left_edge - 0.2, right_edge + 0.2, y_top)

    # sample switch above its half-size dummy, left of the pair
    y_switch = y_pair + 7.0
    switch = Mos("xsw", switch_x, y_switch, "nlvt", side=-1, reach=(switch_x - 0.4,))
    dummy = Mos("xsd", switch_x, y_switch - 1.25 - SIZES["xsd"][0], "nlvt", side=1, reach=(switch_x - 0.4,))
    switch.lead(0, vint[0][0])
    vwire("met1", switch.strips[1], switch.y, held[0][0], 0.26)
    via1(switch.strips[1], held[0][0])
    vwire("met1", dummy.strips[0], dummy.y, dummy.y - 0.5, 0.26)
    hwire("met1", dummy.strips[0] - 0.13, dummy.strips[1] + 0.13, dummy.y - 0.5, 0.26)
    hwire("met2", switch.strips[0] - 0.16, vint_join, vint[0][0], 0.32)
    hwire("met2", switch.strips[1] - 0.16, held_join, held[0][0], 0.32)

    # vss straps
    for y in (0.0, y_mid, y_top):
        for x in (left_edge, right_edge):
            via1(x, y)
            via2(x, y)
    for x in (left_edge, right_edge):
        vwire("met3", x, 0.0, y_top, 0.4)

    # ports
    label("met1", "vdd", 0.0, y_vdd)
    label("met1", "vss", left_edge + 1.0, 0.0)
    label("met2", "vint", x0 - 1.0, vint[0][0])
    label("met2", "held", x0 - 1.0, held[0][0])
    label("met1", "sample", switch_x - 0.4, switch.head)
    label("met1", "sample_b", switch_x - 0.4, dummy.head)
    label("met2", "tail", 0.0, y_tail_bus)
    label("met2", "cascode_gate", 0.0, y_cascode_gate)
    label("met2", "outp", output, y_res + 10.0)
    label("met2", "outm", -output, y_res + 10.0)
    label("met2", "strobe", 0.0, y_strobe)
    label("met3", "trimp", trim_gate, -0.8)
    label("met3", "trimm", -trim_gate, -0.8)
    label("met1", "latch_a", nmos.strips[0], (nmos.top + pmos.y) / 2)
    label("met1", "latch_b", -nmos.strips[0], (nmos.top + pmos.y) / 2)
    return layout, (lower, upper)


if __name__ == "__main__":
    drawn, _ = draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawn.write(sys.argv[1])
