"""Winner-take-all layout in klayout.db, drawn with the core's primitives.

The pfet row sits over the nfet row with one track a decision node between them, each
node track between two vss shields. Finger pairs share their inner diffusion. The mirror
resistors are above the pfets and the sink resistors below the nfets, and the joins
between resistor segments run on metal3 over the arrays."""

import math
import sys

import klayout.db as db

sys.dont_write_bytecode = True
from core import CONTACT, IMPLANT_MARGIN, Core, nm, split  # noqa: E402

# device sizes in um, as in spice/wta.spice
M7_W, M7_L = 80, 1
M8_W, M8_L = 80, 1
R7_W, R7_L = 2.85, 80
R8_W, R8_L = 2.85, 80
T1_W, T1_L = 40, 0.5
R1_W, R1_L = 2.85, 44.7
T2_W, T2_L = 40, 0.5
CIN_W, CIN_L = 4, 4
TAIL_W, TAIL_L = 8, 8
SWITCH_N_W, SWITCH_N_L = 1, 0.15
SWITCH_P_W, SWITCH_P_L = 1, 0.35
INVERTER_N_W, INVERTER_N_L = 0.42, 0.15
INVERTER_P_W, INVERTER_P_L = 0.84, 0.15
PULL_W, PULL_L = 1, 0.15

# finger widths and resistor segments
P_FINGER = 20
N_FINGER = 10
R78_SEGMENTS = 2
R1_SEGMENTS = 4

PORTS = ["in0", "in1", "in2", "in3", "reset", "vc", "vcg", "o0", "o1", "o2", "o3",
         "vbn", "sleep", "vdd", "vss"]

# drawing pitches in nm
FINGER_SPACE = 300
RESISTOR_SPACE = 600
PAIR_GAP = 100
METAL3_PITCH = 700
CELLS = range(4)
NODES = [f"n{cell}" for cell in CELLS]

# the nmos switches and the follower half take the node pairs that the pmos switches leave apart
N_SWITCHES = [1, 3, 0, 2]
FOLLOWERS = [2, 0, 3, 1]


def centroid_order(counts):
    # one half round-robin, the other its mirror, so every unit shares the centre
    half = []
    for round_ in range(max(counts.values()) // 2):
        half += [unit for unit, count in counts.items() if count > 2 * round_]
    return half + half[::-1]


def gate_gap(l):
    # keeps the gate column 485 nm from the source and drain columns
    return max(100, (400 - l // 2 + 19) // 10 * 10)


class Wta(Core):
    def __init__(self):
        super().__init__()
        self.cell.name = "wta"
        self.ports = PORTS
        self.tracks = {}
        self.spans = {}
        self.metal3 = set()
        self.spread = False
        self.offset, self.sign = 0, 1

    # a row is drawn in its own coordinates, y0 + sign * y
    def y(self, value):
        return self.offset + self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        return super().box(layer, x1, self.y(y1), x2, self.y(y2))

    def row(self, offset, sign, draw):
        first = len(self.drops)
        self.offset, self.sign = offset, sign
        result = draw()
        self.drops[first:] = [(x, self.y(y), net) for x, y, net in self.drops[first:]]
        self.offset, self.sign = 0, 1
        return result

    # tracks from y outwards, the first one nearest the row
    def lane(self, nets, y, sign, space=300):
        for net in nets:
            width = 800 if net in ("vdd", "vss") else 300
            y += sign * width // 2
            self.tracks[net] = (y, width)
            y += sign * (width // 2 + space)
        return y

    # metal2 stripes of one net may meet, and close ones are bridged to avoid a notch
    # stripes of two decision nodes are kept 1.5 um apart where a jog allows, for small and even coupling
    def free_column(self, x, y1, y2, net):
        while True:
            probe = db.Box(x - 325, min(y1, y2) - 185, x + 325, max(y1, y2) + 185)
            wide = probe.enlarged(db.Vector(1200, 0))
            if not any((wide if self.spread and net in NODES and other in NODES else probe).overlaps(box) and other != net
                       for box, other in self.stripes):
                return x
            x += 100

    def stripe(self, x, y1, y2, net, pad=None):
        first = len(self.stripes)
        if net in self.metal3:
            pad = y2
        super().stripe(x, y1, y2, net, pad)
        for new, _ in self.stripes[first:]:
            near = new.enlarged(db.Vector(500, 0))
            for box, other in self.stripes[:first]:
                if other == net and near.overlaps(box) and not box.inside(new):
                    common = near & box
                    bridge = db.Box(min(new.left, box.left), max(new.bottom, box.bottom),
                                    max(new.right, box.right), min(new.top, box.top))
                    if bridge.height() > 0 and not common.empty():
                        self.box("m2", bridge.left, bridge.bottom, bridge.right, bridge.top)

    # every landing is held before any stripe is drawn, so a jog never covers another net's via
    def reserve(self, drops):
        for x, y, net in drops:
            self.stripes.append((db.Box(x - 160, y - 160, x + 160, y + 160), net))

    def clear(self, probe, net):
        return not any(probe.overlaps(box) and other != net for box, other in self.stripes)

    # a drop may move its stripe sideways on a metal2 jog when its own column is taken
    def connect_jogged(self, drops, via2=False):
        steps = [0] + [sign * step for step in range(100, 3001, 100) for sign in (1, -1)]
        for x, y, net in drops:
            track = self.tracks[net][0]
            column = None
            for self.spread in (True, False):
                column = next((x + step for step in steps
                               if self.free_column(x + step, y, track, net) == x + step
                               and self.clear(db.Box(min(x, x + step) - 325, y - 185,
                                                     max(x, x + step) + 325, y + 185), net)), None)
                if column is not None:
                    break
            self.spread = False
            if column is None:
                raise SystemExit(f"drop of {net} at x {x} y {y} has no free column")
            if column != x:
                self.stripes.append((self.box("m2", min(x, column) - 160, y - 160, max(x, column) + 160, y + 160), net))
            if via2:
                self.stripes.append((self.box("m2", x - 185, y - 185, x + 185, y + 185), net))
            self.stripe(column, y, track, net)
            self.spans.setdefault(net, []).append(column)

    def mos(self, x0, w, l, drain, gate, source, gap=100):
        end = super().mos(x0, w, l, drain, gate, source, gap)

        # poly pad under the head contact of a short gate
        if l < 330:
            centre = x0 + gap + 230 + l // 2
            self.box("poly", centre - 165, w + 435, centre + 165, w + 765)
        return end

    def strip(self, x0, w, l, columns, gates, head):
        """one diffusion with its columns (net, side) and gates joined in pairs under one drop;
        side is "low", "high" or "bar" for a column tied to the gate bar, head is "low" or "high"
        """
        head_y = w + 600 if head == "high" else -600
        xs = [x0 + CONTACT // 2 + 60]
        for _ in gates:
            xs.append(xs[-1] + CONTACT + 2 * PAIR_GAP + l)
        self.diff_boxes.append(self.box("diff", x0, 0, xs[-1] + CONTACT // 2 + 60, w))

        # gates, one head each, a metal1 bar and one drop for each pair
        centres = []
        for index, net in enumerate(gates):
            left = xs[index] + CONTACT // 2 + PAIR_GAP
            if head == "high":
                self.box("poly", left, -150, left + l, w + 850)
            else:
                self.box("poly", left, -850, left + l, w + 150)
            centres.append(self.gate_head(left, l, head_y))
        for first in range(0, len(gates), 2):
            a, b = centres[first], centres[min(first + 1, len(gates) - 1)]
            self.box("m1", a - 160, head_y - 150, b + 160, head_y + 150)
            middle = (a + b) // 2
            self.square("via1", middle, head_y, 150)
            self.drops.append((middle, head_y, gates[first]))

        # source and drain columns
        for x, (net, side) in zip(xs, columns):
            ys = self.column(60, w - 60)
            for y in ys:
                self.square("licon", x, y, CONTACT)
                self.square("mcon", x, y, CONTACT)
            self.box("li", x - 85, ys[0] - 165, x + 85, ys[-1] + 165)
            self.box("m1", x - 160, ys[0] - 150, x + 160, ys[-1] + 150)
            if side == "bar":
                self.box("m1", x - 160, ys[-1], x + 160, head_y)
            else:
                y = ys[0] if side == "low" else ys[-1]
                self.square("via1", x, y, 150)
                self.drops.append((x, y, net))
        return xs[-1] + CONTACT // 2 + 60

    def section(self, x0, items):
        """items: callables drawing one device or strip at x; returns the section's right edge and box"""
        first = len(self.diff_boxes)
        x = x0 + 1000
        for draw in items:
            x = draw(x) + FINGER_SPACE
        boxes = self.diff_boxes[first:]
        return x, db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                         max(b.right for b in boxes), max(b.top for b in boxes))

    def fet(self, w, l, drain, gate, source):
        return lambda x: self.mos(x, w, l, drain, gate, source, gate_gap(l))

    def pair(self, w, l, outer, inner, gate, sides, head):
        return lambda x: self.strip(x, w, l, [(outer, sides[0]), (inner, sides[1]), (outer, sides[0])],
                                    [gate, gate], head)

    def resistor_array(self, x0, resistors, rail, segments, far_y, near_y):
        """resistors: name -> (w, l, near net, other net); joins on metal3 from far_y and near_y inwards"""
        lengths = {name: split(l, segments) for name, (w, l, a, b) in resistors.items()}
        order = centroid_order({name: segments for name in resistors})
        dummy_w = max(nm(w) for w, *_ in resistors.values())
        dummy_l = max(max(parts) for parts in lengths.values())
        x = x0
        top = 0
        seen = {}
        for name in ["dummy"] + order + ["dummy"]:
            if name == "dummy":
                width, length, bottom, upper = dummy_w, dummy_l, rail, rail
            else:
                w, l, a, b = resistors[name]
                index = seen.get(name, 0)
                seen[name] = index + 1
                nodes = [a] + [f"{name}_{k}" for k in range(1, segments)] + [b]
                width, length = nm(w), lengths[name][index]
                low, high = nodes[index], nodes[index + 1]
                bottom, upper = (low, high) if index % 2 == 0 else (high, low)
            top = max(top, self.segment(x, width, length, bottom, upper))
            x += width + RESISTOR_SPACE
        right = x - RESISTOR_SPACE

        # joins on metal3 tracks, far ones below the far heads and near ones above the near heads
        far = sorted({net for _, y, net in self.drops if net.startswith(tuple(resistors)) and y > top // 2})
        near = sorted({net for _, y, net in self.drops if net.startswith(tuple(resistors)) and y < top // 2})
        for index, net in enumerate(far):
            self.tracks[net] = (self.y(far_y - METAL3_PITCH * index), 400)
            self.metal3.add(net)
        for index, net in enumerate(near):
            self.tracks[net] = (self.y(near_y + METAL3_PITCH * index), 400)
            self.metal3.add(net)

        for layer in ("rpm", "psdm"):
            self.box(layer, x0 - IMPLANT_MARGIN, -IMPLANT_MARGIN, right + IMPLANT_MARGIN, top + IMPLANT_MARGIN)
        self.box("npc", x0 - 100, -100, right + 100, top + 100)
        return right

    # one cap_mim_m3_1 over the pfets, both vias below the plate
    def place_mim(self, x0, y0, width, length, plate_net, bottom_net):
        self.box("capm", x0, y0, x0 + width, y0 + length)
        self.box("m3", x0 - 140, y0 - 140, x0 + width + 140, y0 + length + 140)
        self.box("m4", x0, y0, x0 + width, y0 + length)
        for x in range(x0 + 340, x0 + width - 339, 800):
            for y in range(y0 + 340, y0 + length - 339, 800):
                self.square("via3", x, y, 200)

        # bottom plate down a metal3 tongue, top plate through metal4 to a metal3 island
        self.box("m3", x0 - 140, y0 - 900, x0 + 700, y0)
        bottom_via = (x0 + 300, y0 - 600)
        self.square("via2", *bottom_via, 200)
        island = x0 + width - 700
        # the island keeps 1.34 um from the plate, as capm.11 asks of unrelated metal3
        self.box("m4", island, y0 - 2100, x0 + width, y0)
        self.box("m3", island, y0 - 2900, x0 + width, y0 - 1400)
        self.square("via3", island + 350, y0 - 1750, 200)
        plate_via = (island + 350, y0 - 2550)
        self.square("via2", *plate_via, 200)
        return [(*bottom_via, bottom_net), (*plate_via, plate_net)]

    def draw_tracks(self, fixed):
        """fixed: net -> (left, right) for tracks drawn to a common length"""
        for net, xs in self.spans.items():
            y, width = self.tracks[net]
            left, right = fixed.get(net, (min(xs) - 300, max(xs) + 300))
            if net in self.metal3:
                self.box("m3", left, y - width // 2, right, y + width // 2)
                for x in sorted(set(xs)):
                    self.square("via2", x, y, 200)
                continue
            self.box("m1", left, y - width // 2, right, y + width // 2)

            # close stripes of one net are bridged, so one via serves both
            kept = []
            for x in sorted(set(xs)):
                if not kept or x - kept[-1] >= 500:
                    kept.append(x)
                    self.square("via1", x, y, 150)
            if net in self.ports:
                self.cell.shapes(self.index["m1label"]).insert(db.Text(net, db.Trans(left + 150, y)))


def implants(wta, box, select, lvt):
    wta.box(select, box.left - 125, box.bottom - 125, box.right + 125, box.top + 125)
    if lvt:
        wta.box("lvtn", box.left - 250, box.bottom - 250, box.right + 250, box.top + 250)


def pair_order(cells):
    # two pairs a unit, one in each half about the centre
    return centroid_order({unit: 2 for unit in cells})


def build(path):
    wta = Wta()
    nodes = [f"n{cell}" for cell in CELLS]
    shields = [f"vss.{k}" for k in range(5)]
    p_finger, n_finger = nm(P_FINGER), nm(N_FINGER)
    p_tap = p_finger + 1300
    n_tap = n_finger + 1300

    # channels, top to bottom
    upper = [f"in{cell}" for cell in CELLS] + ["resetb"]
    upper += [f"s{device}_{cell}" for device in (8, 7) for cell in CELLS]
    resistor_y = wta.lane(upper, p_tap + 410 + 300, 1)
    node_lane = [shields[0]]
    for index, net in enumerate(nodes):
        node_lane += [net, shields[index + 1]]
    n_top = wta.lane(node_lane + ["shared"], -1005 - 300, -1) - 700
    lower = [f"o{cell}" for cell in CELLS] + ["reset", "vcg", "vc", "sleep", "vbn"]
    lower += [f"s1_{cell}" for cell in CELLS]
    sink_y = wta.lane(lower, n_top - n_tap - 410 - 300, -1)

    # the rails are the far taps of the two rows
    wta.tracks["vdd"] = (p_tap + 205, 300)
    wta.tracks["vss"] = (n_top - n_tap - 205, 300)

    # input mirrors, m7 and m8 pairs of the four cells about one centre
    p_gate = nm(M7_L)
    pfets = [wta.fet(p_finger, p_gate, "vdd", "vdd", "vdd")]
    mim_x = {}

    def mirror_pair(device, cell):
        def draw(x):
            mim_x.setdefault(cell, x + 1515 - nm(CIN_W) // 2)
            return wta.pair(p_finger, p_gate, f"s7_{cell}", f"in{cell}", f"in{cell}", ("high", "bar"), "high")(x)
        if device == 7:
            return draw
        return wta.pair(p_finger, p_gate, f"s8_{cell}", f"n{cell}", f"in{cell}", ("high", "low"), "high")

    for device, cell in pair_order([(device, cell) for cell in CELLS for device in (7, 8)]):
        pfets.append(mirror_pair(device, cell))
    pfets.append(wta.fet(p_finger, p_gate, "vdd", "vdd", "vdd"))
    pfets += [wta.fet(nm(SWITCH_P_W), nm(SWITCH_P_L), f"n{cell}", "resetb", "shared") for cell in CELLS]
    p_end, p_lvt = wta.section(0, pfets)

    # reset switches, sinks and followers, drawn upside down so the node terminals face the nodes
    n_gate = nm(T1_L)
    nfets = [wta.fet(nm(SWITCH_N_W), nm(SWITCH_N_L), f"n{cell}", "reset", "shared") for cell in N_SWITCHES]
    nfets.append(wta.fet(n_finger, n_gate, "vss", "vss", "vss"))
    for cell in pair_order(CELLS):
        nfets.append(wta.pair(n_finger, n_gate, f"s1_{cell}", f"n{cell}", "vcg", ("high", "low"), "high"))
    nfets.append(wta.fet(n_finger, n_gate, "vss", "vss", "vss"))

    # followers in one diffusion, each output between its own two gates and vc shared between cells
    followers = FOLLOWERS + FOLLOWERS[::-1]
    columns = [("vc", "high")]
    for cell in followers:
        columns += [(f"o{cell}", "high"), ("vc", "high")]
    gates = [f"n{cell}" for cell in followers for _ in range(2)]
    nfets.append(wta.fet(n_finger, n_gate, "vss", "vss", "vss"))
    nfets.append(lambda x: wta.strip(x, n_finger, n_gate, columns, gates, "low"))
    nfets.append(wta.fet(n_finger, n_gate, "vss", "vss", "vss"))
    n_end, n_lvt = wta.row(n_top, -1, lambda: wta.section(0, nfets))
    n_end, n_standard = wta.row(n_top, -1, lambda: wta.section(n_end - 500, [
        wta.fet(nm(TAIL_W), nm(TAIL_L), "vc", "vbn", "vss"),
        wta.fet(nm(PULL_W), nm(PULL_L), "shared", "sleep", "vss"),
        wta.fet(nm(PULL_W), nm(PULL_L), "vc", "sleep", "vss")]))

    # both inverters in one column, so one stripe carries resetb and one reset
    inverter_x = max(p_end, n_end) - 500
    p_end, p_standard = wta.section(inverter_x, [
        wta.fet(nm(INVERTER_P_W), nm(INVERTER_P_L), "resetb", "reset", "vdd")])
    n_end, n_inverter = wta.row(n_top, -1, lambda: wta.section(inverter_x, [
        wta.fet(nm(INVERTER_N_W), nm(INVERTER_N_L), "resetb", "reset", "vss")]))

    # wells, taps and implants
    for box, select, lvt in ((p_lvt, "psdm", True), (p_standard, "psdm", False), (n_lvt, "nsdm", True),
                             (n_standard, "nsdm", False), (n_inverter, "nsdm", False)):
        implants(wta, box, select, lvt)
    wta.tap_strip(0, p_end, "vdd", "nsdm")
    wta.tap_strip(0, p_end, "vdd", "nsdm", p_tap)
    wta.box("nwell", -400, -1460, p_end + 400, p_tap + 410 + 400)
    wta.row(n_top, -1, lambda: wta.tap_strip(0, n_end, "vss", "psdm", n_tap))

    # input capacitors over the first m7 pair of each cell, bottom plates to the upper shield
    heads = len(wta.drops)
    for cell in CELLS:
        wta.drops += wta.place_mim(mim_x[cell], 2700, nm(CIN_W), nm(CIN_L), nodes[cell], shields[0])
    mims = wta.drops[heads:]

    # mirror resistors above, sink resistors below, each interdigitated with a dummy at each end
    heads = len(wta.drops)
    resistors = {}
    for cell in CELLS:
        resistors[f"r7_{cell}"] = (R7_W, R7_L, "vdd", f"s7_{cell}")
        resistors[f"r8_{cell}"] = (R8_W, R8_L, "vdd", f"s8_{cell}")
    length = nm(R7_L) // R78_SEGMENTS
    wta.row(resistor_y, 1, lambda: wta.resistor_array(1000, resistors, "vdd", R78_SEGMENTS,
                                                      length + 2160 - 400, 0))
    resistors = {f"r1_{cell}": (R1_W, R1_L, f"s1_{cell}", "vss") for cell in CELLS}
    length = math.ceil(nm(R1_L) / R1_SEGMENTS)
    wta.row(sink_y, -1, lambda: wta.resistor_array(1000, resistors, "vss", R1_SEGMENTS,
                                                   length + 2160 - 400, 2160 + 400))

    # devices first, then the heads, capacitors and joins around them
    wta.reserve(wta.drops)
    devices = [drop for drop in wta.drops[:heads] if drop not in mims]
    wta.connect_jogged(devices)
    wta.connect_jogged(mims, via2=True)
    wta.connect_jogged(wta.drops[heads:])

    # shields tied at the left end
    # a node track stops at its own outer stripes, which with the orders above evens its vss coupling
    left = 300
    wta.stripe(left, wta.tracks[shields[0]][0], wta.tracks["vss"][0], "vss")
    for shield in shields + ["vss"]:
        wta.spans.setdefault(shield, []).append(left)
    node_right = max(max(wta.spans[net]) for net in nodes) + 300
    fixed = {net: (left - 300, node_right + 700) for net in shields}
    wta.draw_tracks(fixed)
    wta.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wta.gds")
