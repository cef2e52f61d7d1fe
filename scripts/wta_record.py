#!/usr/bin/env python3
"""Headroom, offset shares, dead band, loop poles and the tie of the winner-take-all at one corner."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

IB = 20e-6
ROWS = 4
FREQUENCY = 1e6
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# kit matching constants (models_global.spice), V um and um
VTH_MATCH = {
    "sky130_fd_pr__nfet_01v8": ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", 3.356e-3),
    "sky130_fd_pr__nfet_01v8_lvt": ("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", 5.456e-3),
    "sky130_fd_pr__pfet_01v8_lvt": ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", 1.089e-2),
}
BODY_MATCH = 2.060e-2
HEAD_MATCH = 6.300e-2
HEAD_WIDTH = 0.1558
LENGTH_BIAS = 0.247
RECORD = re.compile(r"^rec (\S+) (\S+)\s*$")


class RecordError(Exception):
    pass


class Device:
    def __init__(self, tokens):
        self.name = tokens[0]
        index = next(i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
        self.nets = tokens[1:index]
        self.model = tokens[index]
        self.params = " ".join(tokens[index + 1:])
        values = dict(re.findall(r"(\w+)=([-\w.]+)", self.params))
        self.w = float(values.get("w", 0))
        self.l = float(values.get("l", 0))
        base = re.sub(r"_\d+p\d+$", "", self.model)
        if base != self.model:
            self.w = float(self.model.rsplit("_", 1)[1].replace("p", "."))
        self.kind = "mos" if "fet" in self.model else "res" if "res_" in self.model else "cap"
        self.inner = ".x0" if base != self.model else ""

    def path(self, part="rbody"):
        name = self.name.lower()
        if self.kind == "mos":
            return f"@m.xwta.{name}.m{self.model}"
        return f"@r.xwta.{name}{self.inner}.{part}"

    def line(self, name, nets):
        return f"{name} {' '.join(nets)} {self.model} {self.params}"


class Cell:
    """The winner-take-all subcircuit of cells.spice, its devices grouped by role and row."""

    def __init__(self, text):
        body = re.search(r"^\.subckt wta .*?$(.*?)^\.ends", text, re.S | re.M | re.I)
        if not body:
            raise RecordError("no wta subcircuit in cells.spice")
        lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
        self.devices = [Device(line.split()) for line in lines if line[:1] in ("x", "X")]
        self.wiring = []
        for line in lines:
            if line[:1] in ("c", "C"):
                name, first, second, value = line.split()[:4]
                self.wiring.append((first, second, float(value)))
        self.roles = {}
        for row in range(ROWS):
            self.roles[f"M7_{row}"] = self.mos(d=f"in{row}", g=f"in{row}")
            self.roles[f"M8_{row}"] = self.mos(d=f"n{row}", g=f"in{row}")
            self.roles[f"T1_{row}"] = self.mos(d=f"n{row}", g="vcg")
            self.roles[f"T2_{row}"] = self.mos(d=f"o{row}", g=f"n{row}")
            self.roles[f"R7_{row}"] = self.chain(f"s7_{row}", "vdd")
            self.roles[f"R8_{row}"] = self.chain(f"s8_{row}", "vdd")
            self.roles[f"R1_{row}"] = self.chain(f"s1_{row}", "vss")
            self.roles[f"MIM_{row}"] = [d for d in self.devices if d.kind == "cap" and f"n{row}" in d.nets]
            self.roles[f"reset_{row}"] = [d for d in self.devices if d.kind == "mos" and f"n{row}" in d.nets[::2]
                                          and d.nets[1] in ("reset", "resetb")]
        self.roles["tail"] = self.mos(d="vc", g="vbn")
        self.roles["sleep_vc"] = self.mos(d="vc", g="sleep")
        for role, found in self.roles.items():
            if not found and not role.startswith(("reset", "sleep")):
                raise RecordError(f"{role} not found in cells.spice")

    def mos(self, d, g):
        # shared diffusions leave some fingers with drain and source swapped
        return [x for x in self.devices if x.kind == "mos" and x.nets[1] == g and d in (x.nets[0], x.nets[2])]

    def chain(self, start, end):
        resistors = [x for x in self.devices if x.kind == "res" and x.nets[0] != x.nets[1]]
        found, node = [], start
        while node != end:
            step = [x for x in resistors if node in x.nets[:2] and x not in found]
            if len(step) != 1:
                raise RecordError(f"resistor chain from {start} is not a single path")
            found.append(step[0])
            node = step[0].nets[1] if step[0].nets[0] == node else step[0].nets[0]
        return found

    def wiring_on(self, nets):
        parts = {}
        for first, second, value in self.wiring:
            if first in nets and second in nets:
                continue
            if first in nets or second in nets:
                other = second if first in nets else first
                parts[other] = parts.get(other, 0.0) + value
        return parts


class Runner:
    def __init__(self, case, work):
        self.case = case
        self.work = work
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(case / "cells.spice", work / "cells.spice")
        (work / ".spiceinit").write_text(SPICEINIT)
        text = (case / "run.sp").read_text()
        cut = text.index(".include cells.spice")
        self.header = text[:cut] + ".include cells.spice\n"
        self.bench = text
        self.corner = re.search(r"^\* run at (\w+)", text).group(1)
        self.cell = Cell((case / "cells.spice").read_text())

    def cells_with(self, line):
        """A copy of cells.spice with one more element in the wta subcircuit."""
        text = (self.work / "cells.spice").read_text()
        text = re.sub(r"^\.ends wta", line + "\n.ends wta", text, count=1, flags=re.M)
        name = f"cells_{len(list(self.work.glob('cells_*.spice')))}.spice"
        (self.work / name).write_text(text)
        return name

    def run(self, name, deck):
        path = self.work / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.work, capture_output=True, text=True)
        (self.work / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RecordError(f"ngspice failed on {path}")
        records = {}
        for line in result.stdout.splitlines():
            match = RECORD.match(line)
            if match:
                records[match.group(1).replace("~", " ")] = float(match.group(2))
        return records, result.stdout

    def table(self, name):
        lines = (self.work / name).read_text().split("\n")
        heads = lines[0].split()
        rows = [[float(v) for v in line.split()] for line in lines[1:] if line.strip()]
        return {head: [row[i] for row in rows] for i, head in enumerate(heads)}


def circuit(rows, vdd="{vdd}", vss="0", loop=False, extra=""):
    """Reference diode, rows, the cell and its comparators, reset released."""
    text = [f"vsupply vdd 0 {vdd}", f"vground vss 0 {vss}", "iref vdd vbn 20u", "rref vdd vbn 10meg"]
    text += [f"xref{i} vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58"
             for i in range(4)]
    for row, current in enumerate(rows):
        if "=" in current:
            text.append(f"bin{row} in{row} vss {current}")
        else:
            text.append(f"iin{row} in{row} vss {current}")
        text.append(f"rin{row} in{row} vss 10meg")
    gate = "vcg" if loop else "vc"
    text.append(f"xwta in0 in1 in2 in3 vss vc {gate} o0 o1 o2 o3 vbn vss vdd vss wta")
    for row in range(ROWS):
        text.append(f"vo{row} o{row} c{row} 0")
        text.append(f"xcomp{row} c{row} out{row} vbn vss vdd vss comparator")
    return "\n".join(text) + "\n" + extra


def rec(key, expression):
    vector = "r_" + re.sub(r"\W", "_", key)
    return f"let {vector} = {expression}\necho \"rec {key.replace(' ', '~')} $&{vector}\"\n"


def deck(runner, body, control, header=None):
    return (header or runner.header) + body + ".control\nset num_threads=1\n" + control + "quit 0\n.endc\n.end\n"


def node(net):
    top = net in ("vdd", "vss", "vc", "vcg", "vbn", "reset") or re.fullmatch(r"(in|o|out)\d", net)
    return f"v({net})" if top else f"v(xwta.{net})"


# headroom

def headroom(runner):
    cell, row = runner.cell, 3
    rows = ["15.8u"] * 3 + ["16.6u"]
    body = circuit(rows, vdd="{vdd-0.05}", vss="0.025")
    nets = ["vdd", "vss", f"in{row}", f"s7_{row}", f"s8_{row}", f"n{row}", f"s1_{row}", "vc", f"o{row}"]
    control = "op\n" + "".join(rec(net, node(net)) for net in nets)
    control += rec("out", f"v(out{row})")
    for role in ("M7", "M8", "T1", "T2"):
        control += rec(role, cell.roles[f"{role}_{row}"][0].path() + "[vdsat]")
    control += rec("tail", cell.roles["tail"][0].path() + "[vdsat]")
    values, _ = runner.run("headroom", deck(runner, body, control))
    v = values
    drops = [
        ("M7", v[f"s7_{row}"] - v[f"in{row}"], v["M7"]),
        ("R7", v["vdd"] - v[f"s7_{row}"], None),
        ("M8", v[f"s8_{row}"] - v[f"n{row}"], v["M8"]),
        ("R8", v["vdd"] - v[f"s8_{row}"], None),
        ("T1", v[f"n{row}"] - v[f"s1_{row}"], v["T1"]),
        ("R1", v[f"s1_{row}"] - v["vss"], None),
        ("T2", v[f"o{row}"] - v["vc"], v["T2"]),
        ("Tail", v["vc"] - v["vss"], v["tail"]),
    ]
    table = []
    for name, vds, vdsat in drops:
        if vdsat is None:
            table.append([name, f"{1e3 * vds:.0f} (drop)", "", ""])
        else:
            margin = abs(vds) - abs(vdsat)
            table.append([name, f"{1e3 * abs(vds):.0f}", f"{1e3 * abs(vdsat):.0f}", f"{1e3 * margin:.0f}"])
    note = (f"vdd {v['vdd']:.3f} V, vss {v['vss']:.3f} V, winner 16.6 uA, rivals 15.8 uA, "
            f"out{row} {'high' if v['out'] > 0.5 * (v['vdd'] + v['vss']) else 'low'}")
    return table, note


# offset shares

def mismatch_sigma(device_list, values):
    """Sigma of the difference between two cells, V for a device or relative for a resistor."""
    first = device_list[0]
    if first.kind == "mos":
        area = sum(x.w * x.l for x in device_list)
        name, constant = VTH_MATCH[first.model]
        return math.sqrt(2) * constant / math.sqrt(area), name
    variance, total = 0.0, 0.0
    for index, segment in enumerate(device_list):
        body, head = values[f"body{index}"], values[f"head{index}"]
        variance += (body * BODY_MATCH / math.sqrt(segment.w * (segment.l + LENGTH_BIAS))) ** 2
        variance += (head * HEAD_MATCH / math.sqrt(segment.w + HEAD_WIDTH)) ** 2
        total += body + head
    return math.sqrt(2 * variance) / total, "sw_mm_sky130_fd_pr__res_high_po, sw_mm_sky130_fd_pr__res_generic_po_head"


def offsets(runner):
    cell = runner.cell
    rows = ["i = 16u + 0.5*v(delta)*1e-6", "i = 16u - 0.5*v(delta)*1e-6", "12u", "12u"]
    body = circuit(rows, extra="vdelta delta 0 0\n")
    sweep = ("dc vdelta -2 2 0.05\nlet balance = i(vo0) - i(vo1)\nlet crossing = -100\n"
             "meas dc crossing when balance=0 cross=1\n")
    control = "op\n" + "".join(rec(net, node(net)) for net in ("vdd", "vss", "s7_0", "s8_0", "s1_0"))
    for role in ("M7", "M8", "T1", "T2"):
        for part in ("gm", "gmbs", "id"):
            control += rec(f"{role}_{part}", " + ".join(f"abs({x.path()}[{part}])" for x in cell.roles[f"{role}_0"]))
    for role in ("R7", "R8", "R1"):
        for index, segment in enumerate(cell.roles[f"{role}_0"]):
            control += rec(f"{role}_body{index}", segment.path("rbody") + "[resistance]")
            control += rec(f"{role}_head{index}", segment.path("rhead") + "[resistance]")
    control += sweep + rec("base", "crossing")

    # 5 mV on every finger of one device, or 2% on every segment of one resistor
    steps = {"M7": 5e-3, "M8": 5e-3, "T1": 5e-3, "T2": 5e-3, "R7": 0.02, "R8": 0.02, "R1": 0.02}
    for role, step in steps.items():
        targets = []
        for index, device in enumerate(cell.roles[f"{role}_0"]):
            if role[0] != "R":
                targets.append((f"keep{index}", device.path() + "[delvto]", f"keep{index} + {step}"))
            else:
                for part in ("rbody", "rhead"):
                    keep = f"keep{index}{part}"
                    targets.append((keep, device.path(part) + "[resistance]", f"{keep} * {1 + step}"))
        for keep, target, new in targets:
            control += f"setplot const\nlet {keep} = {target}\nalter {target} = {new}\n"
        control += sweep + rec(f"{role}_shift", "crossing") + "setplot const\n"
        control += "".join(f"alter {target} = {keep}\n" for keep, target, _ in targets)
    values, _ = runner.run("offset", deck(runner, body, control))

    table, hand_sum, simulated_sum = [], 0.0, 0.0
    resistor_of = {"M7": "R7", "M8": "R8", "T1": "R1"}
    v = values
    drop = {"R7": (v["vdd"] - v["s7_0"]) / abs(v["M7_id"]), "R8": (v["vdd"] - v["s8_0"]) / abs(v["M8_id"]),
            "R1": (v["s1_0"] - v["vss"]) / abs(v["T1_id"])}
    for role, step in steps.items():
        devices = cell.roles[f"{role}_0"]
        shift = (values[f"{role}_shift"] - values["base"]) * 1e-6
        if role[0] == "R":
            segments = {k[len(role) + 1:]: v for k, v in values.items() if k.startswith(role + "_")}
            sigma, source = mismatch_sigma(devices, segments)
            device = role.replace("R", "M") if role != "R1" else "T1"
            gm, gmb, current = (values[f"{device}_{p}"] for p in ("gm", "gmbs", "id"))
            resistance = drop[role]
            gm_eff = gm / (1 + (gm + gmb) * resistance)
            hand = gm_eff * abs(current) * resistance * sigma
            gm_over_i = ""
            sigma_text = f"{100 * sigma:.3f}% of R"
        else:
            sigma, source = mismatch_sigma(devices, values)
            gm, gmb, current = (values[f"{role}_{p}"] for p in ("gm", "gmbs", "id"))
            resistor = resistor_of.get(role)
            if resistor:
                resistance = drop[resistor]
                hand = gm / (1 + (gm + gmb) * resistance) * sigma
            else:
                hand = None
            gm_over_i = f"{gm / abs(current):.1f}"
            sigma_text = f"{1e3 * sigma:.2f} mV"
        simulated = abs(shift) / step * sigma
        simulated_sum += simulated ** 2
        hand_text = "" if hand is None else f"{100 * hand / IB:.3f}"
        if hand is not None:
            hand_sum += hand ** 2
        table.append([role, gm_over_i, sigma_text, hand_text, f"{100 * simulated / IB:.3f}", source])
    table.append(["Sum in quadrature", "", "", f"{100 * math.sqrt(hand_sum) / IB:.2f}",
                  f"{100 * math.sqrt(simulated_sum) / IB:.2f}", ""])
    return table


# node capacitances from device copies held at the operating point

def probe(runner, voltages, items, name):
    """Capacitance of each item (key, device, driven net, cell nets) held at the given voltages."""
    lines, control = [], f"ac lin 1 {FREQUENCY} {FREQUENCY}\n"
    for index, (key, device, target, nets) in enumerate(items):
        driven = [position for position, net in enumerate(nets) if net == target]
        local = []
        for position, net in enumerate(nets):
            local_net = f"p{index}_{position}"
            ac = " ac 1" if position in driven else ""
            lines.append(f"vp{index}_{position} {local_net} 0 dc {voltages[net]:.6f}{ac}")
            local.append(local_net)
        lines.append(device.line(f"xp{index}", local))
        current = " + ".join(f"i(vp{index}_{position})" for position in driven)
        control += rec(key, f"abs(imag({current}))/(2*pi*{FREQUENCY})")
    values, _ = runner.run(name, deck(runner, "\n".join(lines) + "\n", control))
    return values


def operating_point(runner, body, name, nets):
    control = "op\n" + "".join(rec(net, node(net)) for net in nets)
    values, _ = runner.run(name, deck(runner, body, control))
    missing = [net for net in nets if net not in values]
    if missing:
        raise RecordError(f"{name}: no voltage for {', '.join(missing)}")
    values.update(vcg=values["vc"], reset=values["vss"], sleep=values["vss"])
    return values


def cell_nets(row):
    return ["vdd", "vss", "vc", "vbn", f"in{row}", f"n{row}", f"s7_{row}", f"s8_{row}",
            f"s1_{row}", f"o{row}", "shared", "resetb"]


def decision_node(runner, voltages, row, name):
    """Capacitance on n_row by part, farads."""
    cell = runner.cell
    items = []
    parts = [("M8 drain", f"M8_{row}"), ("T1 drain", f"T1_{row}"), ("T2 gate", f"T2_{row}"),
             ("MIM", f"MIM_{row}"), ("Reset switches", f"reset_{row}")]
    for label, role in parts:
        for index, device in enumerate(cell.roles[role]):
            items.append((f"{label}|{index}", device, f"n{row}", device.nets))
    values = probe(runner, voltages, items, name)
    result = {}
    for key, value in values.items():
        label = key.split("|")[0]
        result[label] = result.get(label, 0.0) + value
    wiring = cell.wiring_on({f"n{row}"})
    return result, wiring


def input_node(runner, voltages, row, name):
    cell = runner.cell
    items = [(f"M7|{i}", d, f"in{row}", d.nets) for i, d in enumerate(cell.roles[f"M7_{row}"])]
    items += [(f"M8|{i}", d, f"in{row}", d.nets) for i, d in enumerate(cell.roles[f"M8_{row}"])]
    values = probe(runner, voltages, items, name)
    devices = sum(values.values())
    wiring = sum(cell.wiring_on({f"in{row}"}).values())
    return devices, wiring


# dead band

def alone(data):
    """Sweep points where out3 alone is above mid-supply."""
    for index, value in enumerate(data["v-sweep"]):
        middle = 0.5 * data["v(vdd)"][index]
        if data["v(out3)"][index] > middle and all(data[f"v(out{k})"][index] < middle for k in range(3)):
            yield index, value


def dc_sweep(runner, name, rows, source, stop, step, probes=""):
    """A DC sweep of source (a voltage standing for uA) with the row currents given, its table."""
    body = circuit(rows, extra=f"v{source} {source} 0 0\n")
    control = (f"dc v{source} 0 {stop} {step}\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata {name}.txt v(out0) v(out1) v(out2) v(out3) v(vdd) {probes}\n")
    runner.run(name, deck(runner, body, control))
    return runner.table(f"{name}.txt")


def static_resolution(runner):
    data = dc_sweep(runner, "resolution", ["i = 16u - v(gap)*1e-6"] * 3 + ["16u"], "gap", 1.5, 0.002)
    for _, gap in alone(data):
        return gap * 1e-6
    raise RecordError("no static resolution below 1.5 uA")


def bench_deadband(runner):
    log = runner.case / "run.log"
    text = log.read_text() if log.exists() else runner.run("deadband", runner.bench)[1]
    found = dict(re.findall(r"deadband_(\w+?)(?:ns)?_pct_ib = (\S+)", text))
    return {int(k) if k.isdigit() else k: float(v) for k, v in found.items()}


def input_tau(runner, body, row):
    control = (f"ac dec 40 1k 10g\nlet z = abs(v(in{row}))\nlet z0 = z[0]\nlet corner = -1\n"
               "meas ac corner when z=z0/sqrt(2) fall=1\n")
    control += rec("z0", "z0") + rec("corner", "corner")
    values, _ = runner.run("input_tau", deck(runner, body, control))
    return values["z0"], values["corner"]


def deadband(runner):
    cell = runner.cell
    resolution = static_resolution(runner)
    row = 3
    rows = [f"{16e-6 - resolution:.9g}"] * 3 + ["16u"]
    body = circuit(rows)
    voltages = operating_point(runner, body, "lead_op", cell_nets(row))
    parts, wiring = decision_node(runner, voltages, row, "lead_probe")
    devices, input_wiring = input_node(runner, voltages, row, "input_probe")
    ac_body = circuit(rows, extra=f"iac in{row} vss dc 0 ac 1\n")
    z0, corner = input_tau(runner, ac_body, row)

    capacitance = [[f"wiring to {other}", f"{1e15 * value:.1f}"]
                   for other, value in sorted(wiring.items(), key=lambda item: -item[1])]
    for label, value in parts.items():
        capacitance.append([label, f"{1e15 * value:.1f}"])
    total = sum(wiring.values()) + sum(parts.values())
    capacitance.append(["Total", f"{1e15 * total:.1f}"])

    bench = bench_deadband(runner)
    figures = [
        ["Input node capacitance (wiring, devices)",
         f"{1e15 * (input_wiring + devices):.0f} fF ({1e15 * input_wiring:.0f}, {1e15 * devices:.0f})"],
        ["Input node conductance", f"{1e6 / z0:.1f} uS"],
        ["Input node time constant, C/G", f"{1e9 * (input_wiring + devices) * z0:.2f} ns"],
        ["Input node time constant, AC corner", f"{1e9 / (2 * math.pi * corner):.2f} ns"],
        ["Static resolution, DC", f"{100 * resolution / IB:.2f}% of IB"],
    ]
    missing = [str(read) for read in (100, 60, "fast") if read not in bench]
    if missing:
        raise RecordError(f"the wta_deadband run printed no dead band for {', '.join(missing)}")
    for window in (100, 60):
        figures.append([f"Dead band at {window} ns (bench)", f"{bench[window]:.2f}% of IB"])
        figures.append([f"Time term at {window} ns", f"{bench[window] - 100 * resolution / IB:.2f}% of IB"])
    figures.append(["Fast sequence, 80 ns read (bench)", f"{bench['fast']:.2f}% of IB"])
    figures.append(["Time term, fast sequence", f"{bench['fast'] - 100 * resolution / IB:.2f}% of IB"])
    return capacitance, figures, total


# loop poles

def loop(runner, iwin, extra="", cells=None):
    rows = [f"{(iwin - 0.8 * k) * 1e-6:.9g}" for k in range(ROWS)]
    body = circuit(rows, loop=True, extra="vprobe vcg vc dc 0 ac 1\niprobe 0 vc dc 0 ac 0\n" + extra)
    control = """ac dec 40 10k 10g
let tv = -v(vc)/v(vcg)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = 1/(1/(1 + ac1.tv) + 1/(1 + ti)) - 1
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let fc = -1
meas ac fc when loop_db=0 fall=1
meas ac phase_c find loop_phase at=fc
"""
    control += rec("dc_db", "loop_db[0]") + rec("fc", "fc") + rec("pm", "180 + phase_c")
    name = f"loop_{iwin}" if cells is None and not extra else f"loop_{iwin}_{'node' if cells else 'vc'}"
    header = None if cells is None else runner.header.replace(".include cells.spice", f".include {cells}")
    values, _ = runner.run(name, deck(runner, body, control, header))
    return values, body


def model_loop(dc_gain, integrator, second, zero=None, pole=None):
    """Crossover and margin of A0 (1 + s/z)/(1 + s/pz) / ((1 + s/p1)(1 + s/p2)), A0 p1 = integrator."""
    def response(omega):
        value = dc_gain / complex(1, omega * dc_gain / integrator) / complex(1, omega / second)
        if zero:
            value *= complex(1, omega / zero) / complex(1, omega / pole)
        return value

    low, high = integrator / dc_gain, 1e3 * integrator
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > 1 else (low, middle)
    return middle, 180 + math.degrees(math.atan2(response(middle).imag, response(middle).real))


def loop_poles(runner):
    cell = runner.cell
    table = []
    for iwin in (4, 16):
        measured, body = loop(runner, iwin)
        op_body = body.replace("vprobe vcg vc dc 0 ac 1", "vprobe vcg vc dc 0")
        nets = sorted(set(sum((cell_nets(row) for row in range(ROWS)), [])) | {"vcg"})
        control = "op\n" + "".join(rec(net, node(net)) for net in nets)
        for part in ("gm", "gmbs", "id"):
            for role in ("T1_0", "T2_0", "T2_1", "T2_2", "T2_3"):
                control += rec(f"{role}_{part}", " + ".join(f"abs({x.path()}[{part}])" for x in cell.roles[role]))
        values, _ = runner.run(f"loop_op_{iwin}", deck(runner, op_body, control))
        values.update(reset=values["vss"], sleep=values["vss"])
        parts, wiring = decision_node(runner, values, 0, f"loop_probe_{iwin}")
        node_c = sum(parts.values()) + sum(wiring.values())

        items = []
        for row in range(ROWS):
            items += [(f"T1 gates|{row}{i}", d, "vcg", d.nets) for i, d in enumerate(cell.roles[f"T1_{row}"])]
            items += [(f"T2 sources|{row}{i}", d, "vc", d.nets) for i, d in enumerate(cell.roles[f"T2_{row}"])]
        items += [(f"Tail drain|{i}", d, "vc", d.nets) for i, d in enumerate(cell.roles["tail"])]
        items += [(f"Sleep switch|{i}", d, "vc", d.nets) for i, d in enumerate(cell.roles["sleep_vc"])]
        probed = probe(runner, values, items, f"vc_probe_{iwin}")
        vc_wiring = sum(cell.wiring_on({"vc", "vcg"}).values())
        vc_c = sum(probed.values()) + vc_wiring

        r1 = (values["s1_0"] - values["vss"]) / values["T1_0_id"]
        gm1, gmb1 = values["T1_0_gm"], values["T1_0_gmbs"]
        gm1_eff = gm1 / (1 + (gm1 + gmb1) * r1)
        gm2 = sum(values[f"T2_{row}_gm"] + values[f"T2_{row}_gmbs"] for row in range(ROWS))
        integrator = gm1_eff / node_c
        second = gm2 / vc_c
        dc_gain = 10 ** (measured["dc_db"] / 20)
        crossover, margin = model_loop(dc_gain, integrator, second)
        _, margin_node = model_loop(dc_gain, gm1_eff / (node_c + 50e-15), second)
        _, margin_vc = model_loop(dc_gain, integrator, gm2 / (vc_c + 50e-15))

        # r1 is bypassed by the capacitance on s1, which lifts T1's Gm above the integrator's crossover
        items = [(f"T1 source|{i}", d, "s1_0", d.nets) for i, d in enumerate(cell.roles["T1_0"])]
        source_c = sum(probe(runner, values, items, f"s1_probe_{iwin}").values())
        source_c += sum(cell.wiring_on({"s1_0"}).values())
        zero = 1 / (r1 * source_c)
        lead_crossover, lead_margin = model_loop(dc_gain, integrator, second, zero, zero * (1 + (gm1 + gmb1) * r1))

        # the T1 gates as driven in place, where each source follows its gate through r1
        rows = [f"{(iwin - 0.8 * k) * 1e-6:.9g}" for k in range(ROWS)]
        driven = circuit(rows, loop=True, extra=f"vdrive vcg 0 dc {values['vc']:.6f} ac 1\n")
        control = f"ac lin 1 {measured['fc']} {measured['fc']}\n" + rec("c", f"abs(imag(i(vdrive)))/(2*pi*{measured['fc']})")
        gates = runner.run(f"vcg_driven_{iwin}", deck(runner, driven, control))[0]["c"]
        vc_side = sum(value for key, value in probed.items() if not key.startswith("T1 gates"))
        vc_side += sum(value for other, value in cell.wiring_on({"vc"}).items() if other != "vcg")
        in_place = gm2 / (vc_side + gates)
        place_crossover, place_margin = model_loop(dc_gain, integrator, in_place, zero, zero * (1 + (gm1 + gmb1) * r1))
        with_node, _ = loop(runner, iwin, cells=runner.cells_with("cextra n0 vss 50f"))
        with_vc, _ = loop(runner, iwin, extra="cextra vc vss 50f\n")
        table.append([f"{iwin}", f"{1e15 * node_c:.0f}", f"{1e6 * gm1_eff:.0f}", f"{integrator / 2e6 / math.pi:.1f}",
                      f"{1e15 * vc_c:.0f}", f"{1e6 * gm2:.0f}", f"{second / 2e6 / math.pi:.1f}",
                      f"{crossover / 2e6 / math.pi:.1f}", f"{margin:.1f}",
                      f"{1e15 * source_c:.0f}", f"{zero / 2e6 / math.pi:.0f}",
                      f"{lead_crossover / 2e6 / math.pi:.1f}", f"{lead_margin:.1f}",
                      f"{1e15 * (vc_side + gates):.0f}", f"{in_place / 2e6 / math.pi:.1f}",
                      f"{place_crossover / 2e6 / math.pi:.1f}", f"{place_margin:.1f}",
                      f"{measured['fc'] / 1e6:.1f}", f"{measured['pm']:.1f}",
                      f"{margin_node - margin:+.1f} / {with_node['pm'] - measured['pm']:+.1f}",
                      f"{margin_vc - margin:+.1f} / {with_vc['pm'] - measured['pm']:+.1f}"])
    return table


# the tie

def tie(runner, node_capacitance):
    rows = ["15.2u", "15.2u", "i = 16u - 0.5*v(split)*1e-6", "i = 16u + 0.5*v(split)*1e-6"]
    data = dc_sweep(runner, "tie", rows, "split", 1, 0.001, "v(xwta.n2) v(xwta.n3) i(vo2) i(vo3)")
    for index, difference in alone(data):
        split = data["v(xwta.n3)"][index] - data["v(xwta.n2)"][index]
        return [["Input difference that trips out3 alone", f"{100 * difference * 1e-6 / IB:.2f}% of IB"],
                ["Split, n3 less n2", f"{1e3 * split:.1f} mV"],
                ["Decision nodes at the trip", f"{data['v(xwta.n3)'][index]:.3f} and {data['v(xwta.n2)'][index]:.3f} V"],
                ["Tail shares at the trip", f"{1e6 * abs(data['i(vo3)'][index]):.2f} and {1e6 * abs(data['i(vo2)'][index]):.2f} uA"],
                ["Decision node capacitance", f"{1e15 * node_capacitance:.0f} fF"],
                ["Unequal charge, split times capacitance", f"{1e15 * split * node_capacitance:.2f} fC"]]
    raise RecordError("the tie does not resolve within 5% of IB")


def coupling(runner):
    """Extracted wiring of each decision node to the nets that a tie's charge comes from, fF."""
    nodes = [f"n{row}" for row in range(ROWS)]
    nets = ["reset", "resetb", "vdd", "vss", "vcg", "vc", "shared", "own input"] + nodes
    rows = []
    for row, decision in enumerate(nodes):
        wiring = runner.cell.wiring_on({decision})
        values = []
        for net in nets:
            key = f"in{row}" if net == "own input" else net
            values.append("" if net == decision else f"{1e15 * wiring.get(key, 0.0):.2f}")
        rows.append([decision] + values + [f"{1e15 * sum(wiring.values()):.1f}"])
    spread = ["spread"]
    for column in range(1, len(nets) + 1):
        numbers = [float(row[column]) for row in rows if row[column]]
        spread.append(f"{max(numbers) - min(numbers):.2f}")
    return ["Node"] + nets + ["total"], rows + [spread + [""]]


def rst(title, heads, rows):
    text = [title, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        text.append("   * - " + str(row[0]))
        text += ["     - " + str(cell) for cell in row[1:]]
    return "\n".join(text) + "\n"


def read_tables(path):
    """Tables of one corner's record: title -> list of rows, the heads first."""
    tables = {}
    title = None
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            tables[title].append([line[7:]])
        elif line.startswith("     - "):
            tables[title][-1].append(line[7:])
        elif line and not line.startswith((" ", "..")):
            title = line
            tables[title] = []
    return tables


def table_of(tables, start):
    for title, rows in tables.items():
        if title.startswith(start):
            return rows
    raise RecordError(f"no table '{start}' in the record")


def gathered(paths):
    """One table a part with a column a corner, from the records of the corners."""
    corners = [path.stem for path in paths]
    records = [read_tables(path) for path in paths]
    heads = ["Figure"] + corners
    out = []

    def by_row(start, column, keep=lambda name, values: True):
        names = []
        for record in records:
            for row in table_of(record, start)[1:]:
                if row[0] not in names:
                    names.append(row[0])
        rows = []
        for name in names:
            values = []
            for record in records:
                found = [row for row in table_of(record, start)[1:] if row[0] == name]
                values.append(found[0][column] if found else "")
            if keep(name, values):
                rows.append([name] + values)
        return rows

    def large(name, values):
        numbers = [float(value) for value in values if value]
        return not name.startswith("wiring") or max(numbers, default=0) >= 0.5

    coupled = table_of(records[0], "Decision node coupling")
    out.append(rst("Decision node coupling, extracted wiring in fF", coupled[0], coupled[1:]))
    out.append(rst("Headroom in the ripple trough: VDS less vdsat, or the resistor's drop, in mV", heads,
                   by_row("Headroom", 3, lambda name, values: name[0] != "R")
                   + [[name + " (drop)"] + [value.split()[0] for value in values]
                      for name, *values in by_row("Headroom", 1, lambda name, values: name[0] == "R")]))
    out.append(rst("Offset shares near 16 uA, sigma of two cells in % of IB, from the sensitivity", heads,
                   by_row("Offset shares", 4)))
    out.append(rst("Offset shares from gm/I, sigma of two cells in % of IB", heads,
                   by_row("Offset shares", 3, lambda name, values: any(values))))
    out.append(rst("Decision node n3 with row 3 leading, fF (wiring of 0.5 fF or more)", heads,
                   by_row("Decision node", 1, large)))
    out.append(rst("Dead band", heads, by_row("Dead band", 1)))
    out.append(rst("Tie of rows 2 and 3 at 16 uA, rows 0 and 1 at 15.2 uA", heads, by_row("Tie", 1)))
    # the loop's poles at the fast corner, where its margin is least
    if "ff_hot" not in corners:
        raise RecordError("no ff_hot record for the loop poles")
    loop = table_of(records[corners.index("ff_hot")], "Loop poles")
    columns = [[row[index] for row in loop] for index in range(len(loop[0]))]
    out.append(rst("Loop poles at ff_hot, frequencies in MHz",
                   ["Figure"] + [f"winner {value} uA" for value in columns[0][1:]], columns[1:]))
    return "\n".join(out)


def main():
    if sys.argv[1:2] == ["--gather"]:
        try:
            print(gathered([Path(name) for name in sys.argv[2:]]))
        except (OSError, RecordError, IndexError, ValueError) as error:
            sys.exit(f"wta_record: {error}")
        return

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", type=Path,
                        help="a wta_deadband run folder, DIR/spec/wta_deadband/CORNER from signoff sim")
    parser.add_argument("--work", type=Path, help="folder for the decks, default build/wta_record/CORNER")
    parser.add_argument("--sampled", type=float, help="sampled wta_offset sigma to print beside the shares")
    parser.add_argument("--parts", default="coupling,headroom,offset,deadband,loop",
                        help="sections to run, with commas; the tie comes with the dead band")
    arguments = parser.parse_args()

    work = arguments.work or Path("build") / "wta_record" / arguments.case.name
    try:
        runner = Runner(arguments.case, work)
        print(f"Winner-take-all record, {arguments.case.name} ({runner.corner} models), {arguments.case}\n")

        parts = arguments.parts.split(",")
        if "coupling" in parts:
            heads, rows = coupling(runner)
            print(rst("Decision node coupling, extracted wiring in fF", heads, rows))

        if "headroom" in parts:
            rows, note = headroom(runner)
            print(rst(f"Headroom in the ripple trough, mV ({note})",
                      ["Device", "abs(vds)", "vdsat", "Margin"], rows))

        if "offset" in parts:
            rows = offsets(runner)
            if arguments.sampled is not None:
                rows.append(["mismatch_wta, 40 samples", "", "", "", f"{arguments.sampled:.2f}", ""])
            print(rst("Offset shares near 16 uA, sigma of two cells in % of IB",
                      ["Device", "gm/I (1/V)", "Sigma of the difference", "Share, gm/I", "Share, simulated",
                       "Kit parameter"], rows))

        if "deadband" in parts:
            capacitance, figures, total = deadband(runner)
            print(rst("Decision node n3 with row 3 leading, fF", ["Part", "Capacitance"], capacitance))
            print(rst("Dead band", ["Figure", "Value"], figures))
            print(rst("Tie of rows 2 and 3 at 16 uA, rows 0 and 1 at 15.2 uA", ["Figure", "Value"],
                      tie(runner, total)))

        if "loop" in parts:
            rows = loop_poles(runner)
            print(rst("Loop poles, runner-up 0.8 uA behind, frequencies in MHz",
                      ["Winner (uA)", "C n0 (fF)", "T1 Gm (uS)", "Gm/C", "C vc (fF)", "T2 gm (uS)", "gm/C",
                       "Model crossover", "Model margin (deg)", "C s1 (fF)", "Zero of R1",
                       "With zero, crossover", "With zero, margin (deg)", "C vc in place (fF)", "gm/C in place",
                       "In place, crossover", "In place, margin (deg)", "wta_loop crossover",
                       "wta_loop margin (deg)", "50 fF on n0, model / sim", "50 fF on vc, model / sim"], rows))
    except RecordError as error:
        sys.exit(f"wta_record: {error}")


if __name__ == "__main__":
    main()
