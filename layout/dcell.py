import math
import os
import sys

import klayout.db as db

from core import SECTION_GAP, TAP_BOTTOM, TAP_TOP, Core

# device sizes in um, as in spice/dcell.spice
TAIL_W, TAIL_L = 24, 6
CASCODE_W, CASCODE_L = 8, 0.5
PAIR_W, PAIR_L = 6, 1.5
LARGE_UNITS = 7
MAX_FINGER_W = 8
DEVICE_SPACE = 300

PORTS = ["x", "t", "out", "vbp", "vbpc", "vdd", "vss"]
# shared by every cell of a row, so these tracks run to the cell edges
ABUTTED = ["out", "vbp", "vbpc", "vdd", "vss"]
WELL_MARGIN = 400
# half the n-well spacing, kept on every side so that tiled wells stay apart
EDGE = 700


def nm(um):
    return int(round(um * 200)) * 5


def fingers(width):
    # even, so that two devices interleave as abba
    return 2 * math.ceil(width / (2 * MAX_FINGER_W))


def gap(length):
    # keeps the gate column clear of the source and drain columns on metal2
    return max(100, 410 - length // 2)


class Cell(Core):
    lift = 0

    def __init__(self):
        super().__init__()
        self.cell.name = "dcell"

    def box(self, layer, x1, y1, x2, y2):
        return super().box(layer, x1, y1 + self.lift, x2, y2 + self.lift)

    # narrower devices are centred on the row, so both centroids stay on one line
    def device(self, x0, w, l, drain, gate, source, row_w):
        self.lift = (row_w - w) // 10 * 5
        first = len(self.drops)
        right = self.mos(x0, w, l, drain, gate, source, gap(l))
        self.drops[first:] = [(x, y + self.lift, net) for x, y, net in self.drops[first:]]
        self.lift = 0
        return right

    def section(self, x0, devices):
        x = x0 + 1000
        row_w = max(w for w, *_ in devices)
        for w, l, drain, gate, source in devices:
            x = self.device(x, w, l, drain, gate, source, row_w) + DEVICE_SPACE
        self.row_top = row_w
        return x

    def well(self, x1, x2, net):
        top = self.row_top
        self.box("psdm", x1 + 875, -125, x2 - DEVICE_SPACE + 125, top + 125)
        self.box("lvtn", x1 + 750, -250, x2 - DEVICE_SPACE + 250, top + 250)
        self.tap_strip(x1, x2, net, "nsdm")
        self.box("nwell", x1 - WELL_MARGIN, TAP_BOTTOM - WELL_MARGIN, x2 + WELL_MARGIN, top + WELL_MARGIN)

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


def interleaved(first, second, count):
    return [first, second, second, first] * (count // 2)


def pair_row(small_gate, large_gate, source):
    # every unit as two half fingers, so that the small device sits in the same model bin as the large
    finger = (nm(PAIR_W / 2), nm(PAIR_L))
    small = (*finger, "out", small_gate, source)
    large = (*finger, "vss", large_gate, source)
    dummy = (*finger, source, source, source)
    return [dummy] + [large] * LARGE_UNITS + [small] * 2 + [large] * LARGE_UNITS + [dummy]


def build(path):
    cell = Cell()

    # tails and cascodes, interleaved in the vdd well
    tail_count, cascode_count = fingers(TAIL_W), fingers(CASCODE_W)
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

    # the two pairs, each in its own well on its common source
    start = end + SECTION_GAP
    end = cell.section(start, pair_row("x", "t", "sourcea"))
    cell.well(start, end, "sourcea")

    # substrate tie between the pair wells
    ptap = end + WELL_MARGIN + 500
    cell.tap_strip(ptap, ptap + 900, "vss", "psdm")

    start = end + SECTION_GAP
    end = cell.section(start, pair_row("t", "x", "sourceb"))
    cell.well(start, end, "sourceb")

    # channel
    order = ["vdd", "vbp", "vbpc", "taila", "tailb", "sourcea", "sourceb", "t", "x", "out", "vss"]
    cell.plan_tracks(order, ("vdd", "vss"))
    cell.connect(cell.drops)

    bounds = cell.cell.bbox().enlarged(EDGE, EDGE)
    cell.draw_tracks(bounds.left, bounds.right)
    cell.box("boundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cell.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dcell.gds")
