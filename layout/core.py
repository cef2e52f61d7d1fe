"""Core layout in klayout.db: one row of devices over a channel of metal1
tracks, one track a net, with every terminal dropped to its track on metal2.
Coordinates are integer nm."""

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "m1label": (68, 5), "m1res": (68, 13), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20), "boundary": (235, 4),
}

PORTS = ["iref", "in0", "in1", "in2", "in3", "sense0", "sense1", "sense2", "sense3",
         "out0", "out1", "out2", "out3", "vbn", "vbp", "vbpc", "sleep", "awake", "boostb",
         "vdd", "vss"]

CONTACT = 170
CONTACT_PITCH = 360
DIFF_ENCLOSURE = 60
STRIPE = 320
DEVICE_SPACE = 500
SECTION_GAP = 3000

# units of the cell tail replica, sinks and cascodes
TAIL_UNITS = 8
TAP_BOTTOM, TAP_TOP = -1060, -650
TRACK_TOP = -2500

# res_high_po heads and implants
HEAD = 2160
IMPLANT_MARGIN = 200


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def split(total, count):
    # equal parts on the 10 nm grid, the last one taking the remainder
    base = nm(total) // count // 10 * 10
    return [base] * (count - 1) + [nm(total) - base * (count - 1)]


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.drops = []      # (x, y_from, net)
        self.stripes = []    # m2 boxes already drawn, for free-column search
        self.diff_boxes = []
        self.ports = PORTS

    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(b)
        return b

    def square(self, layer, x, y, size):
        h = size // 2
        return self.box(layer, x - h, y - h, x + h, y + h)

    def column(self, low, high):
        # contact centres across [low, high], centred
        count = max(1, (high - low - CONTACT) // CONTACT_PITCH + 1)
        span = (count - 1) * CONTACT_PITCH
        start = (low + high) // 2 - span // 2
        return [start + i * CONTACT_PITCH for i in range(count)]

    # contacts along one gate's head, up to metal1; returns the gate's centre
    def gate_head(self, gate_left, l, head_y):
        xs = self.column(gate_left + 100, gate_left + l - 100)
        for x in xs:
            self.square("licon", x, head_y, CONTACT)
            self.square("mcon", x, head_y, CONTACT)
        left, right = xs[0] - 85, xs[-1] + 85
        self.box("npc", left - 100, head_y - 185, right + 100, head_y + 185)
        self.box("li", left - 80, head_y - 165, right + 80, head_y + 165)
        centre = gate_left + l // 2
        self.box("m1", min(left - 60, centre - 160), head_y - 150,
                 max(right + 60, centre + 160), head_y + 150)
        return centre

    # one transistor
    def mos(self, x0, w, l, drain, gate, source, gap=100):
        sd = gap + CONTACT + DIFF_ENCLOSURE
        self.diff_boxes.append(self.box("diff", x0, 0, x0 + 2 * sd + l, w))
        gate_left = x0 + sd
        self.box("poly", gate_left, -150, gate_left + l, w + 850)

        # gate head
        head_y = w + 600
        centre = self.gate_head(gate_left, l, head_y)
        self.square("via1", centre, head_y, 150)
        self.drops.append((centre, head_y, gate))

        # source and drain columns
        for x, net in ((x0 + DIFF_ENCLOSURE + 85, source),
                       (gate_left + l + gap + 85, drain)):
            ys = self.column(DIFF_ENCLOSURE, w - DIFF_ENCLOSURE)
            for y in ys:
                self.square("licon", x, y, CONTACT)
                self.square("mcon", x, y, CONTACT)
            self.box("li", x - 85, ys[0] - 165, x + 85, ys[-1] + 165)
            self.box("m1", x - 160, ys[0] - 150, x + 160, ys[-1] + 150)
            self.square("via1", x, ys[0], 150)
            self.drops.append((x, ys[0], net))
        return x0 + 2 * sd + l

    # one tap strip
    def tap_strip(self, x1, x2, net, implant, bottom=TAP_BOTTOM):
        top = bottom + TAP_TOP - TAP_BOTTOM
        self.box("tap", x1, bottom, x2, top)
        self.box(implant, x1 - 125, bottom - 125, x2 + 125, top + 125)
        y = (bottom + top) // 2
        xs = self.column(x1 + 60, x2 - 60)
        for x in xs:
            self.square("licon", x, y, CONTACT)
            self.square("mcon", x, y, CONTACT)
        self.box("li", xs[0] - 165, y - 85, xs[-1] + 165, y + 85)
        self.box("m1", x1, y - 150, x2, y + 150)
        self.square("via1", x1 + 300, y, 150)
        self.drops.append((x1 + 300, y, net))

    def section(self, x0, devices):
        """devices: (w, l, drain, gate, source, gap); returns the section's right edge"""
        first = len(self.diff_boxes)
        x = x0 + 1000
        for w, l, drain, gate, source, gap in devices:
            x = self.mos(x, w, l, drain, gate, source, gap) + DEVICE_SPACE
        boxes = self.diff_boxes[first:]
        bottom = min(b.bottom for b in boxes)
        top = max(b.top for b in boxes)
        left = min(b.left for b in boxes)
        right = max(b.right for b in boxes)
        return x, db.Box(left, bottom, right, top)

    # metal2 column, moved sideways until it clears every other column
    def free_column(self, x, y1, y2, net):
        while True:
            probe = db.Box(x - 325, min(y1, y2) - 185, x + 325, max(y1, y2) + 185)
            if not any(probe.overlaps(box) and (other != net or box.center().x != x)
                       for box, other in self.stripes):
                return x
            x += 100

    def stripe(self, x, y1, y2, net, pad=None):
        b = self.box("m2", x - STRIPE // 2, min(y1, y2) - 130, x + STRIPE // 2, max(y1, y2) + 130)
        self.stripes.append((b, net))
        if pad is not None:
            # via2 landing, 0.085 um of metal2 on two adjacent sides
            self.stripes.append((self.box("m2", x - 185, pad - 185, x + 185, pad + 185), net))

    # cap_mim_m3_1 plates, metal3 below reaching up to a via2 row, metal4 on top
    def mim_plates(self, x0, top, width, length):
        self.box("capm", x0, top - length, x0 + width, top)
        self.box("m3", x0 - 140, top - length - 140, x0 + width + 140, top + 900)
        self.box("m4", x0, top - length, x0 + width, top)
        for x in range(x0 + 340, x0 + width - 339, 800):
            for y in range(top - length + 340, top - 339, 800):
                self.square("via3", x, y, 200)

    # one cap_mim_m3_1 with its bottom plate on vss
    def mim(self, x0, top, size, plate_net, bottom_net):
        self.mim_plates(x0, top, size, size)
        bottom_via = (x0 + 1000, top + 600)
        while not self.is_free(*bottom_via, bottom_net):
            bottom_via = (bottom_via[0] + 100, top + 600)
        self.square("via2", *bottom_via, 200)

        # top plate out to a metal3 island clear of the plate
        island = x0 + size + 1600
        self.box("m4", x0 + size - 500, top - 1500, island + 700, top - 200)
        self.box("m3", island, top - 1500, island + 700, top + 900)
        self.square("via3", island + 350, top - 850, 200)
        self.square("via2", island + 350, top + 600, 200)
        return [(bottom_via[0], bottom_via[1], bottom_net), (island + 350, top + 600, plate_net)]

    # one vertical res_high_po segment, heads at y0 and y0 + HEAD + length; a head without a net has no via
    def segment(self, x0, width, length, bottom_net, top_net, y0=0):
        top = y0 + 2 * HEAD + length
        self.box("poly", x0, y0, x0 + width, top)
        self.box("polyres", x0, y0 + HEAD, x0 + width, y0 + HEAD + length)

        # 0.19 by 2 um slots, each head's drop on its own side
        offset = min(600, (width - 400) // 2)
        for low, net, x in ((y0, bottom_net, x0 + width // 2 - offset),
                            (y0 + HEAD + length, top_net, x0 + width // 2 + offset)):
            slot = low + 120 if low == y0 else low + 40
            for sx in self.column_of(x0 + 80, x0 + width - 80, 190, 710):
                self.box("licon", sx - 95, slot, sx + 95, slot + 2000)
            self.box("li", x0, slot - 80, x0 + width, slot + 2080)
            for mx in self.column(x0 + 200, x0 + width - 200):
                for my in self.column(low + 300, low + HEAD - 300):
                    self.square("mcon", mx, my, CONTACT)
            self.box("m1", x0 + 50, low + 120, x0 + width - 50, low + HEAD - 120)
            if net is not None:
                y = low + HEAD // 2
                self.square("via1", x, y, 150)
                self.drops.append((x, y, net))
        return top

    def column_of(self, low, high, size, pitch):
        count = max(1, (high - low - size) // pitch + 1)
        span = (count - 1) * pitch
        start = (low + high) // 2 - span // 2
        return [start + i * pitch for i in range(count)]

    # res_high_po folded into an even count of segments below y top, both ends dropped from top heads
    def folded_resistor(self, x0, top, width, lengths, end_a, end_b):
        bottom = top - 2 * HEAD - max(lengths)
        pitch = width + 600
        last = len(lengths) - 1
        for k, length in enumerate(lengths):
            near = end_a if k == 0 else end_b if k == last else None
            self.segment(x0 + k * pitch, width, length, None, near, top - 2 * HEAD - length)

            # far heads join pairs 0-1, 2-3, near heads pairs 1-2
            if k < last:
                low = top - 2 * HEAD - length if k % 2 == 0 else top - HEAD
                self.box("m1", x0 + k * pitch + 50, low + 120, x0 + (k + 1) * pitch + width - 50, low + HEAD - 120)
        right = x0 + last * pitch + width
        for layer in ("rpm", "psdm"):
            self.box(layer, x0 - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN, right + IMPLANT_MARGIN, top + IMPLANT_MARGIN)
        self.box("npc", x0 - 100, bottom - 100, right + 100, top + 100)
        return right

    # res_generic_m1 strap, w 1 um and l 2 um under the 68/13 marker
    def strap(self, x0, y0, left_net, right_net):
        self.box("m1", x0, y0, x0 + 3200, y0 + 1000)
        self.box("m1res", x0 + 600, y0, x0 + 2600, y0 + 1000)
        self.square("via1", x0 + 300, y0 + 500, 150)
        self.square("via1", x0 + 2900, y0 + 500, 150)
        return [(x0 + 300, y0 + 500, left_net), (x0 + 2900, y0 + 500, right_net)]

    def plan_tracks(self, order, wide, spaced=()):
        self.tracks = {}
        self.spans = {}
        y = TRACK_TOP
        for net in order:
            width = 800 if net in wide else 300
            y -= width // 2
            self.tracks[net] = (y, width)
            y -= width // 2 + (1500 if net in spaced else 300)
        return y

    def write(self, path):
        bounds = self.cell.bbox()
        self.box("boundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    def is_free(self, x, y_from, net):
        return self.free_column(x, y_from, self.tracks[net][0], net) == x

    def connect(self, drops, via2=False):
        for x, y_from, net in drops:
            if not self.is_free(x, y_from, net):
                raise SystemExit(f"column of {net} at x {x} is taken")
            self.stripe(x, y_from, self.tracks[net][0], net, y_from if via2 else None)
            self.spans.setdefault(net, []).append(x)

    def draw_tracks(self):
        for net, xs in self.spans.items():
            track_y, width = self.tracks[net]
            self.box("m1", min(xs) - 300, track_y - width // 2, max(xs) + 300, track_y + width // 2)
            for x in xs:
                self.square("via1", x, track_y, 150)
            if net in self.ports:
                self.cell.shapes(self.index["m1label"]).insert(
                    db.Text(net, db.Trans(min(xs) - 150, track_y)))


def matched_order():
    # each row's sink units and the reference units mirror about the centre unit
    half = ["ref", 0, 1, 2, 3, "tail", 3, 2, 1, 0, "ref"]
    right = ["ref", 0, 1, 2, 3, "cascode", 3, 2, 1, 0, "ref"]
    return ["dummy"] + half + ["turnaround"] + right + ["dummy"]


def build(path):
    core = Core()
    unit = {
        "ref": ("iref", "vbn"), "turnaround": ("vbpk", "vbn"), "tail": ("nt1", "vbn"),
        "cascode": ("np1", "vbn"), "dummy": ("vss", "vss"),
        0: ("in0", "vbn"), 1: ("in1", "vbn"), 2: ("in2", "vbn"), 3: ("in3", "vbn"),
    }

    # matched unit array and the standard-vt line capacitors
    large = (0, 1, 2, 3)
    devices = [(6650, 11000) if name in large else (5000, 8000) for name in matched_order()]
    devices = [(w, l, *unit[name], "vss", 100) for (w, l), name in zip(devices, matched_order())]
    devices += [(5000, 5000, "vss", "vbnc", "vss", 100)]

    # rest of the tail replica's sinks, the same unit beside the array
    devices += [(5000, 8000, "nt1", "vbn", "vss", 100)] * (TAIL_UNITS - 1)
    end, standard = core.section(0, devices)
    core.box("nsdm", standard.left - 125, standard.bottom - 125, standard.right + 125, standard.top + 125)

    # lvt nfets
    # m1 and its replica are drawn as two 20 um halves, since a 40 um diffusion reaches past the latch-up distance
    devices = []
    for row in range(4):
        devices += [(20000, 500, f"a{row}", f"sense{row}", "vss", 160)] * 2
        devices.append((20000, 500, f"out{row}", f"a{row}", f"in{row}", 160))
    devices += [(4000, 1000, "vbnc", "vbnc", "nr", 100)] + [(20000, 500, "nr", "nr", "vss", 160)] * 2
    devices += [(5000, 1000, "vbp", "vbnc", "nt1", 100)] * TAIL_UNITS + [(5000, 1000, "vbpc", "vbnc", "np1", 100)]

    # standby pulls
    devices += [(4000, 500, "iref", "sleep", "vss", 160), (1000, 500, "vbnc", "sleep", "vss", 160)]
    for row in range(4):
        devices += [(1000, 500, f"a{row}", "sleep", "vss", 160), (1000, 500, f"in{row}", "sleep", "vss", 160)]
    nmos_end, lvt = core.section(end + SECTION_GAP - 1000, devices)
    core.box("nsdm", lvt.left - 125, lvt.bottom - 125, lvt.right + 125, lvt.top + 125)
    core.box("lvtn", lvt.left - 250, lvt.bottom - 250, lvt.right + 250, lvt.top + 250)
    core.tap_strip(0, nmos_end, "vss", "psdm")

    # second tap over the lvt nfets, since the 20 um cascodes reach past the latch-up distance
    core.tap_strip(lvt.left - 1300, lvt.right, "vss", "psdm", lvt.top + 1300)

    # lvt pfets in one n-well
    p_start = nmos_end + SECTION_GAP
    devices = [(4000, 2000, f"a{row}", "vbpk", "vdd", 100) for row in range(4)]
    devices += [(5000, 2000, "vbpk", "vbpk", "vdd", 100), (4000, 2000, "vbnc", "vbpk", "vdd", 100),
                *[(20000, 4000, "nt2", "vbp", "vdd", 100)] * TAIL_UNITS,
                *[(10000, 500, "vbp", "vbpc", "nt2", 160)] * TAIL_UNITS,
                (10000, 500, "vbpc", "vbpc", "np2", 160), (4000, 2000, "np2", "vbpc", "vdd", 100),
                (8000, 8000, "vdd", "vbpk", "vdd", 100), (10000, 10000, "vdd", "vbp", "vdd", 100),
                (10000, 10000, "vdd", "vbpc", "vdd", 100)]

    # standby pulls and the cascode line lift
    devices += [(1000, 500, net, "awake", "vdd", 160) for net in ("vbpk", "vbp", "vbpc")]
    devices.append((1000, 500, "vbnc", "boostb", "vdd", 160))
    p_end, pmos = core.section(p_start, devices)
    core.box("psdm", pmos.left - 125, pmos.bottom - 125, pmos.right + 125, pmos.top + 125)
    core.box("lvtn", pmos.left - 250, pmos.bottom - 250, pmos.right + 250, pmos.top + 250)
    core.tap_strip(p_start, p_end, "vdd", "nsdm")

    # second tap over the pfets, since the 20 um tail replica reaches past the latch-up distance
    top_tap = pmos.top + 1300
    core.tap_strip(p_start, p_end, "vdd", "nsdm", top_tap)
    core.box("nwell", p_start - 400, TAP_BOTTOM - 400, p_end + 400, top_tap + TAP_TOP - TAP_BOTTOM + 400)

    # channel, with the nets of the parts below it at the bottom
    order = ["vdd", "in0", "in1", "in2", "in3", "sense0", "sense1", "sense2", "sense3",
             "out0", "out1", "out2", "out3", "vbpk", "vbnc", "nr", "nt1", "nt2", "np1", "np2",
             "sleep", "awake", "boostb",
             "vbp", "vbpc", "iref", "vbn", "vss", "a0", "a1", "a2", "a3", "az0", "az1", "az2", "az3"]
    # row buses kept apart, as each runs the length of the array beside the next
    channel_bottom = core.plan_tracks(order, ("vdd", "vss"), ("in0", "in1", "in2", "in3"))
    core.connect(core.drops)

    # node a capacitors and their lead resistors under the matched array, strap under the pfets
    parts_top = channel_bottom - 3000
    x = 4000
    for row in range(4):
        core.connect(core.mim(x, parts_top, 14000, f"az{row}", "vss"), via2=True)
        core.folded_resistor(x + 17300, channel_bottom - 1000, 690, split(41.35, 4), f"a{row}", f"az{row}")
        x += 22000
    core.connect(core.drops[-8:])
    x = p_start
    strap_y = parts_top - 3000
    while not (core.is_free(x + 300, strap_y + 500, "iref") and core.is_free(x + 2900, strap_y + 500, "vbn")):
        x += 100
    core.connect(core.strap(x, strap_y, "iref", "vbn"))
    core.draw_tracks()
    core.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
