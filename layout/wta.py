"""Winner-take-all layout in klayout.db, drawn with the core's primitives: the pfets and
their resistors above a channel of metal1 tracks, the nfets, MIM capacitors and the
sink resistors mirrored below it."""

import math
import sys

import klayout.db as db

sys.dont_write_bytecode = True
from core import HEAD, IMPLANT_MARGIN, Core, SECTION_GAP, TAP_BOTTOM, TAP_TOP, TRACK_TOP, nm, split  # noqa: E402

# device sizes in um, as in spice/wta.spice
M7_W, M7_L = 80, 1
M8_W, M8_L = 80, 1
R7_W, R7_L = 2.85, 80
R8_W, R8_L = 2.85, 80
T1_W, T1_L = 80, 0.5
R1_W, R1_L = 2.85, 44.7
T2_W, T2_L = 20, 0.5
CIN_W, CIN_L = 4, 4
TAIL_W, TAIL_L = 8, 8
SWITCH_N_W, SWITCH_N_L = 1, 0.15
SWITCH_P_W, SWITCH_P_L = 1, 0.35
INVERTER_N_W, INVERTER_N_L = 0.42, 0.15
INVERTER_P_W, INVERTER_P_L = 0.84, 0.15
PULL_W, PULL_L = 1, 0.15

# drawing limits in um
FINGER_MAX = 20
SEGMENT_MAX = 40

PORTS = ["in0", "in1", "in2", "in3", "reset", "vc", "vcg", "o0", "o1", "o2", "o3",
         "vbn", "sleep", "vdd", "vss"]

RESISTOR_SPACE = 600


def even_count(total, limit):
    return 2 * math.ceil(total / (2 * limit))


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
        self.flip = None

    # rows below the channel are drawn in row coordinates and mirrored about y = flip
    def y(self, value):
        return value if self.flip is None else self.flip - value

    def box(self, layer, x1, y1, x2, y2):
        return super().box(layer, x1, self.y(y1), x2, self.y(y2))

    def mirrored(self, flip, draw):
        first = len(self.drops)
        self.flip = flip
        result = draw()
        self.flip = None
        self.drops[first:] = [(x, flip - y, net) for x, y, net in self.drops[first:]]
        return result

    def mos(self, x0, w, l, drain, gate, source, gap=100):
        end = super().mos(x0, w, l, drain, gate, source, gap)

        # poly pad under the head contact of a short gate
        if l < 330:
            centre = x0 + gap + 230 + l // 2
            self.box("poly", centre - 165, w + 435, centre + 165, w + 765)
        return end

    def fet(self, w, l, drain, gate, source):
        return (w, l, drain, gate, source, gate_gap(l))

    def arrayed(self, units, rail):
        """units: key -> (w, l, drain, gate, source); fingers about one centre, dummies at the ends"""
        counts = {key: even_count(w, FINGER_MAX) for key, (w, *_) in units.items()}
        widths = {key: split(units[key][0], count) for key, count in counts.items()}
        used = {key: 0 for key in units}
        devices = []
        for key in centroid_order(counts):
            w, l, drain, gate, source = units[key]
            devices.append(self.fet(widths[key][used[key]], l, drain, gate, source))
            used[key] += 1
        width = max(max(parts) for parts in widths.values())
        l = max(unit[1] for unit in units.values())
        dummy = self.fet(width, l, rail, rail, rail)
        return [dummy] + devices + [dummy]

    def resistor_array(self, x0, resistors, rail):
        """resistors: name -> (w, l, net_a, net_b); returns the array's right edge"""
        segments = {name: split(l, even_count(l, SEGMENT_MAX))
                    for name, (w, l, a, b) in resistors.items()}
        order = centroid_order({name: len(parts) for name, parts in segments.items()})
        dummy_w = max(nm(w) for w, *_ in resistors.values())
        dummy_l = max(max(parts) for parts in segments.values())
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
                count = len(segments[name])
                nodes = [a] + [f"{name}_{k}" for k in range(1, count)] + [b]
                width, length = nm(w), segments[name][index]
                low, high = nodes[index], nodes[index + 1]
                bottom, upper = (low, high) if index % 2 == 0 else (high, low)
            top = max(top, self.segment(x, width, length, bottom, upper))
            x += width + RESISTOR_SPACE
        right = x - RESISTOR_SPACE

        # joins of each resistor's two segments, on tracks beyond the far heads
        joins = sorted({net for _, _, net in self.drops if net.startswith(tuple(resistors))})
        for index, net in enumerate(joins):
            self.tracks[net] = (self.y(top + 1150 + 600 * index), 300)

        for layer in ("rpm", "psdm"):
            self.box(layer, x0 - IMPLANT_MARGIN, -IMPLANT_MARGIN, right + IMPLANT_MARGIN, top + IMPLANT_MARGIN)
        self.box("npc", x0 - 100, -100, right + 100, top + 100)
        return right

    # one cap_mim_m3_1, top plate out to a metal3 island beside it
    def place_mim(self, x0, top, width, length, plate_net, bottom_net):
        while True:
            bottom_via = (x0 + 1000, top + 600)
            island = x0 + width + 1600
            plate_via = (island + 350, top + 600)
            if self.is_free(*bottom_via, bottom_net) and self.is_free(*plate_via, plate_net):
                break
            x0 += 100
        self.mim_plates(x0, top, width, length)
        self.square("via2", *bottom_via, 200)
        self.box("m4", x0 + width - 500, top - 1500, island + 700, top - 200)
        self.box("m3", island, top - 1500, island + 700, top + 900)
        self.square("via3", island + 350, top - 850, 200)
        self.square("via2", *plate_via, 200)
        self.connect([(*bottom_via, bottom_net), (*plate_via, plate_net)], via2=True)
        return island + 700

    # a net used on both sides of the channel has a track on each side, joined in a free column
    def join(self, nets, x):
        for net in nets:
            upper, lower = self.tracks[net + ".p"][0], self.tracks[net][0]
            x = self.free_column(x, upper, lower, net)
            self.stripe(x, upper, lower, net)
            self.spans[net].append(x)
            self.spans[net + ".p"].append(x)
            x += 700


def build(path):
    wta = Wta()
    cells = range(4)

    # channel, each row's own nets nearest it and the input nodes spaced apart
    split = [f"n{cell}" for cell in cells] + ["shared", "reset", "resetb"]
    order = [f"in{cell}" for cell in cells]
    order += [f"s{device}_{cell}" for device in (7, 8) for cell in cells]
    order += ["vdd", "resetb.p", "reset.p", "shared.p"] + [f"n{cell}.p" for cell in cells]
    order += [f"n{cell}" for cell in cells] + ["shared", "reset", "resetb"]
    order += [f"o{cell}" for cell in cells] + ["vcg", "vc"]
    order += [f"s1_{cell}" for cell in cells] + ["sleep", "vbn", "vss"]
    spaced = [f"in{cell}" for cell in cells] + [f"n{cell}" for cell in cells] + ["vc"]
    spaced += [f"n{cell}.p" for cell in cells] + ["shared.p"]
    channel_bottom = wta.plan_tracks(order, ("vdd", "vss"), spaced)
    flip = channel_bottom - 2200

    # input mirrors, m7 and m8 fingers of the four cells about one centre
    mirror = {}
    for cell in cells:
        mirror[(7, cell)] = (M7_W, nm(M7_L), f"in{cell}", f"in{cell}", f"s7_{cell}")
        mirror[(8, cell)] = (M8_W, nm(M8_L), f"n{cell}", f"in{cell}", f"s8_{cell}")
    devices = wta.arrayed(mirror, "vdd")
    devices += [wta.fet(nm(SWITCH_P_W), nm(SWITCH_P_L), f"n{cell}", "resetb", "shared") for cell in cells]
    p_end, lvt = wta.section(0, devices)
    x, standard = wta.section(p_end + SECTION_GAP - 1000, [
        wta.fet(nm(INVERTER_P_W), nm(INVERTER_P_L), "resetb", "reset", "vdd")])
    for box in (lvt, standard):
        wta.box("psdm", box.left - 125, box.bottom - 125, box.right + 125, box.top + 125)
    wta.box("lvtn", lvt.left - 250, lvt.bottom - 250, lvt.right + 250, lvt.top + 250)
    wta.tap_strip(0, x, "vdd", "nsdm")

    # second tap, since the 20 um fingers reach past the latch-up distance
    top_tap = lvt.top + 1300
    wta.tap_strip(0, x, "vdd", "nsdm", top_tap)
    wta.box("nwell", -400, -1460, x + 400, top_tap + TAP_TOP - TAP_BOTTOM + 400)

    # degeneration of the mirrors, interdigitated with a dummy at each end
    resistors = {}
    for cell in cells:
        resistors[f"r7_{cell}"] = (R7_W, R7_L, "vdd", f"s7_{cell}")
        resistors[f"r8_{cell}"] = (R8_W, R8_L, "vdd", f"s8_{cell}")
    wta.resistor_array(x + SECTION_GAP, resistors, "vdd")

    # below the channel: input capacitors, reset nfets, lazzaro cells, tail, sinks
    def lower_row():
        capacitors = []
        for cell in cells:
            capacitors.append((cell // 2 * (nm(CIN_W) + 4300), 1000 + cell % 2 * (nm(CIN_L) + 3100), f"n{cell}"))
        n_start = 2 * (nm(CIN_W) + 4300) + SECTION_GAP - 1000
        sink = {cell: (T1_W, nm(T1_L), f"n{cell}", "vcg", f"s1_{cell}") for cell in cells}
        follower = {cell: (T2_W, nm(T2_L), f"o{cell}", f"n{cell}", "vc") for cell in cells}
        devices = [wta.fet(nm(SWITCH_N_W), nm(SWITCH_N_L), f"n{cell}", "reset", "shared") for cell in cells]
        devices += wta.arrayed(sink, "vss") + wta.arrayed(follower, "vss")
        x, lvt = wta.section(n_start, devices)
        x, standard = wta.section(x + SECTION_GAP - 1000, [
            wta.fet(nm(TAIL_W), nm(TAIL_L), "vc", "vbn", "vss"),
            wta.fet(nm(INVERTER_N_W), nm(INVERTER_N_L), "resetb", "reset", "vss"),
            wta.fet(nm(PULL_W), nm(PULL_L), "shared", "sleep", "vss"),
            wta.fet(nm(PULL_W), nm(PULL_L), "vc", "sleep", "vss")])
        wta.tap_strip(n_start, x, "vss", "psdm")
        wta.tap_strip(n_start, x, "vss", "psdm", flip - lvt.bottom + 1300)
        resistors = {f"r1_{cell}": (R1_W, R1_L, f"s1_{cell}", "vss") for cell in cells}
        wta.resistor_array(x + SECTION_GAP, resistors, "vss")
        return capacitors, lvt, standard

    capacitors, lvt, standard = wta.mirrored(flip, lower_row)
    wta.box("nsdm", lvt.left - 125, lvt.bottom - 125, lvt.right + 125, lvt.top + 125)
    wta.box("lvtn", lvt.left - 250, lvt.bottom - 250, lvt.right + 250, lvt.top + 250)
    wta.box("nsdm", standard.left - 125, standard.bottom - 125, standard.right + 125, standard.top + 125)
    wta.drops = [(x, y, net + ".p" if y > TRACK_TOP and net in split else net)
                 for x, y, net in wta.drops]
    wta.connect(wta.drops)

    for x, depth, plate_net in capacitors:
        wta.place_mim(x, flip - depth, nm(CIN_W), nm(CIN_L), plate_net, "vss")
    wta.join(split, (lvt.left + lvt.width() // 3) // 100 * 100)
    wta.draw_tracks()
    wta.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wta.gds")
