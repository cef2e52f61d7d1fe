import math
import os
import sys

import klayout.db as db

from core import CONTACT, DIFF_ENCLOSURE, SECTION_GAP, TAP_BOTTOM, TRACK_TOP, Core

# device sizes in um, as in spice/dcell.spice
TAIL_W, TAIL_L = 24, 6
CASCODE_W, CASCODE_L = 8, 0.5
PAIR_W, PAIR_L = 6, 1.5
LARGE_UNITS = 7
MAX_FINGER_W = 8
TAIL_FINGER_W = 12
DEVICE_SPACE = 300

PORTS = ["x", "t", "out", "vbp", "vbpc", "vdd", "vss"]

# the cells of a row are stacked, so out runs top to bottom on metal4 and
# the horizontal tracks join the cells of the same feature in the next rows
ABUTTED = ["x", "vbp", "vbpc", "vdd", "vss"]
CHANNEL = ["vdd", "vbp", "vbpc", "taila", "tailb", "sourcea", "t", "vss", "x", "sourceb"]
OUT_W = 300
WELL_MARGIN = 400
# half the n-well spacing, kept on every side so that tiled wells stay apart
EDGE = 700
SHIFT_STEP = 5


def nm(um):
    return int(round(um * 200)) * 5


def fingers(width, most=MAX_FINGER_W):
    # even, so that two devices interleave as abba
    return 2 * math.ceil(width / (2 * most))


def gap(length):
    # keeps the gate column clear of the source and drain columns on metal2
    return max(100, 410 - length // 2)


class Cell(Core):
    lift = 0
    axis = None

    def __init__(self):
        super().__init__()
        self.cell.name = "dcell"
        self.index["m4label"] = self.layout.layer(71, 5)

    # rows below the channel are drawn mirrored about axis
    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = y1 + self.lift, y2 + self.lift
        if self.axis is not None:
            y1, y2 = self.axis - y1, self.axis - y2
        return super().box(layer, x1, y1, x2, y2)

    def mirror_drops(self, first):
        self.drops[first:] = [(x, self.axis - y, net) for x, y, net in self.drops[first:]]

    # narrower devices are centred on the row, so both centroids stay on one line
    def device(self, x0, w, l, drain, gate, source, row_w):
        self.lift = (row_w - w) // 10 * 5
        first = len(self.drops)
        right = self.mos(x0, w, l, drain, gate, source, gap(l))
        self.drops[first:] = [(x, y + self.lift, net) for x, y, net in self.drops[first:]]
        self.lift = 0
        return right

    # two fingers in one diffusion on a shared middle drain, the second drawn mirrored
    def shared_drain(self, x0, w, l, drain, gate, source, row_w):
        first = self.device(x0, w, l, drain, gate, source, row_w)
        second = first - CONTACT - 2 * DIFF_ENCLOSURE
        right = self.device(second, w, l, source, gate, drain, row_w)

        # both fingers put a column on the shared drain, so it is dropped once
        self.drops.remove([d for d in self.drops if d[2] == drain][-1])
        return right

    def section(self, x0, devices):
        x = x0 + 1000
        row_w = max(w for w, *_ in devices)
        for w, l, drain, gate, source, *shared in devices:
            draw = self.shared_drain if shared else self.device
            x = draw(x, w, l, drain, gate, source, row_w) + DEVICE_SPACE
        self.row_top = row_w
        return x

    def well(self, x1, x2, net):
        top = self.row_top
        self.box("psdm", x1 + 875, -125, x2 - DEVICE_SPACE + 125, top + 125)
        self.box("lvtn", x1 + 750, -250, x2 - DEVICE_SPACE + 250, top + 250)
        self.tap_strip(x1, x2, net, "nsdm")
        self.box("nwell", x1 - WELL_MARGIN, TAP_BOTTOM - WELL_MARGIN, x2 + WELL_MARGIN, top + WELL_MARGIN)

    def substrate_tie(self, x):
        self.tap_strip(x, x + 900, "vss", "psdm")

    def route(self, drops):
        try:
            self.connect(drops)
        except SystemExit:
            return False
        return True

    def draw_tracks(self, left, right):
        for net, xs in self.spans.items():
            track_y, width = self.tracks[net]
            x1, x2 = (left, right) if net in ABUTTED else (min(xs) - 300, max(xs) + 300)
            self.box("m1", x1, track_y - width // 2, x2, track_y + width // 2)
            for x in xs:
                self.square("via1", x, track_y, 150)
            if net in PORTS:
                self.cell.shapes(self.index["m1label"]).insert(
                    db.Text(net, db.Trans(min(xs) - 150, track_y)))

    # out leaves each small drain on metal2 and climbs to one metal4 strip over the full height,
    # which keeps it two levels clear of the channel tracks
    def draw_out(self, drops, bottom, top):
        vias = []
        for x, y, _ in drops:
            inward = 500 if y > self.tracks["vdd"][0] else -500
            self.box("m2", x - 185, min(y, y + inward) - 185, x + 185, max(y, y + inward) + 185)
            self.square("via2", x, y + inward, 200)
            # metal3 landing drawn tall to meet the 0.24 um2 minimum area
            self.box("m3", x - 200, y + inward - 320, x + 200, y + inward + 320)
            self.square("via3", x, y + inward, 200)
            self.square("m4", x, y + inward, 400)
            vias.append((x, y + inward))
        spine = vias[0][0]
        self.box("m4", spine - OUT_W // 2, bottom, spine + OUT_W // 2, top)
        for x, y in vias[1:]:
            self.box("m4", min(x, spine) - 200, y - 200, max(x, spine) + 200, y + 200)
        self.cell.shapes(self.index["m4label"]).insert(db.Text("out", db.Trans(*vias[0])))

def interleaved(first, second, count):
    return [first, second, second, first] * (count // 2)


def pair_row(small_gate, large_gate, source):
    # every unit as two half fingers, so that the small device sits in the same model bin as the large
    finger = (nm(PAIR_W / 2), nm(PAIR_L))
    dummy = (*finger, source, source, source)
    large = (*finger, "vss", large_gate, source)

    # shared diffusions shorten the pair rows
    small = (*finger, "out", small_gate, source, "shared")
    large_pair = (*finger, source, large_gate, "vss", "shared")
    side = [large] + [large_pair] * (LARGE_UNITS // 2)
    return [dummy] + side + [small] + side[::-1] + [dummy]


def draw(shift):
    cell = Cell()

    # tails and cascodes, interleaved in the vdd well
    tail_count, cascode_count = fingers(TAIL_W, TAIL_FINGER_W), fingers(CASCODE_W)
    tail_w, cascode_w = nm(TAIL_W / tail_count), nm(CASCODE_W / cascode_count)
    tail = {"a": (tail_w, nm(TAIL_L), "taila", "vbp", "vdd"),
            "b": (tail_w, nm(TAIL_L), "tailb", "vbp", "vdd")}
    cascode = {"a": (cascode_w, nm(CASCODE_L), "sourcea", "vbpc", "taila"),
               "b": (cascode_w, nm(CASCODE_L), "sourceb", "vbpc", "tailb")}
    devices = [(tail_w, nm(TAIL_L), "vdd", "vdd", "vdd")]
    devices += [tail[side] for side in interleaved("a", "b", tail_count)]
    devices += [cascode[side] for side in interleaved("a", "b", cascode_count)]
    devices += [(cascode_w, nm(CASCODE_L), "vdd", "vdd", "vdd")]
    end = cell.section(0, devices)
    cell.well(0, end, "vdd")
    cell.substrate_tie(end + WELL_MARGIN + 500)

    # pair a above the channel
    start = end + SECTION_GAP
    end = cell.section(start, pair_row("x", "t", "sourcea"))
    cell.well(start, end, "sourcea")

    # pair b mirrored below the channel, under pair a, so that out only crosses the channel.
    # it is moved sideways until none of its columns meets one of pair a's in the channel.
    channel_bottom = cell.plan_tracks(CHANNEL, ("vdd", "vss")) + 300
    cell.axis = channel_bottom + TRACK_TOP
    first = len(cell.drops)
    start += shift
    cell.substrate_tie(start - SECTION_GAP + WELL_MARGIN + 500)
    end = cell.section(start, pair_row("t", "x", "sourceb"))
    cell.well(start, end, "sourceb")
    cell.mirror_drops(first)
    cell.axis = None

    # channel
    outs = [drop for drop in cell.drops if drop[2] == "out"]
    if not cell.route([drop for drop in cell.drops if drop[2] != "out"]):
        return None
    bounds = cell.cell.bbox().enlarged(EDGE, EDGE)
    cell.draw_tracks(bounds.left, bounds.right)
    cell.draw_out(outs, bounds.bottom, bounds.top)
    cell.box("boundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
    return cell


def build(path):
    for shift in range(0, 4000, SHIFT_STEP):
        cell = draw(shift)
        if cell:
            break
    else:
        raise SystemExit("pair b finds no place clear of pair a")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cell.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dcell.gds")
