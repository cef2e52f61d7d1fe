#!/usr/bin/env python3
"""Write the PWL stimuli of the classify and idd benches from a vector file."""

import argparse
import csv
import re
import sys
from pathlib import Path

CLOCK_PERIOD_NS = 20.0
CLOCK_DELAY_NS = 10.0
EDGE_NS = 1.0
RESET_RELEASE_NS = 40.0
VECTOR_PERIOD_NS = 300.0
FAST_VECTOR_PERIOD_NS = 160.0
FAST_SETUP_NS = 30.0
STROBE_WIDTH_NS = 20.0
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"

RIPPLE_PERIOD_NS = 50.0
RIPPLE_EDGE_NS = 2.0
VDD_RIPPLE_V = 0.050
VSS_RIPPLE_V = 0.025

FEATURES = 4
TEMPLATES = 4


def read_vectors(path):
    rows = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        try:
            vector = {
                "name": row["name"],
                "x": [float(row[f"x{j}"]) for j in range(FEATURES)],
                "t": [[float(row[f"t{i}{j}"]) for j in range(FEATURES)]
                      for i in range(TEMPLATES)],
                "winner": int(row["winner"]),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"{path}: bad vector row {row}: {error}")
        for value in vector["x"] + sum(vector["t"], []):
            if not 0.6 <= value <= 1.2:
                raise SystemExit(f"{path}: {vector['name']} has {value} V, outside 0.6 to 1.2 V")
        if vector["winner"] not in range(TEMPLATES):
            raise SystemExit(f"{path}: {vector['name']} names winner {vector['winner']}")
        rows.append(vector)
    if not rows:
        raise SystemExit(f"{path}: no vectors")
    return rows


def wake_cycles(path=SEQUENCER):
    match = re.search(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", path.read_text())
    if not match:
        raise SystemExit(f"{path}: no WAKE_CYCLES parameter")
    return int(match.group(1))


def first_strobe(wake=None):
    """First strobe 12 ns past the clock edge that follows ready.

    ready rises on the WAKE_CYCLES-th rising edge after the reset release,
    while en is high from the start.
    """
    wake = wake_cycles() if wake is None else wake
    return 52.0 + CLOCK_PERIOD_NS * wake


def strobe_times(count, period=VECTOR_PERIOD_NS, start=None):
    start = first_strobe() if start is None else start
    return [start + k * period for k in range(count)]


def stop_time(count, period=VECTOR_PERIOD_NS, start=None):
    start = first_strobe() if start is None else start
    return start + count * period


def square(time_ns, phase_ns):
    """Unit ripple, +1 or -1 with straight edges, at a time and phase."""
    position = (time_ns + phase_ns) % RIPPLE_PERIOD_NS
    half = RIPPLE_PERIOD_NS / 2
    if position < RIPPLE_EDGE_NS:
        return -1 + 2 * position / RIPPLE_EDGE_NS
    if position < half:
        return 1.0
    if position < half + RIPPLE_EDGE_NS:
        return 1 - 2 * (position - half) / RIPPLE_EDGE_NS
    return -1.0


def ripple_points(count, period=VECTOR_PERIOD_NS, start=None):
    """Corner points of the unit ripple, its phase stepped once a vector.

    Each vector sees the ripple shifted by a further period/count, so the
    capture edges of the set sample the ripple at evenly spread phases.
    """
    end = stop_time(count, period, start)
    windows = []
    for k, strobe in enumerate(strobe_times(count, period, start)):
        start = 0.0 if k == 0 else strobe - 100.0
        windows.append((start, k * RIPPLE_PERIOD_NS / count))
    points = []
    for index, (start, phase) in enumerate(windows):
        finish = windows[index + 1][0] if index + 1 < len(windows) else end
        begin = start if index == 0 else start + RIPPLE_EDGE_NS
        corners = {begin, finish}
        first = int(begin // RIPPLE_PERIOD_NS) - 1
        for period in range(first, int(finish // RIPPLE_PERIOD_NS) + 2):
            base = period * RIPPLE_PERIOD_NS - phase
            for offset in (0.0, RIPPLE_EDGE_NS, RIPPLE_PERIOD_NS / 2,
                           RIPPLE_PERIOD_NS / 2 + RIPPLE_EDGE_NS):
                corner = base + offset
                if begin < corner < finish:
                    corners.add(corner)
        points.extend((time, square(time, phase)) for time in sorted(corners))
    return points


def pwl(points, scale):
    body = " ".join(f"{time:.3f}n {{{scale}*{value:.4f}}}" for time, value in points)
    return f"pwl({body})"


def step_points(levels, times, initial):
    points = [(0.0, initial)]
    previous = initial
    for time, level in zip(times, levels):
        if level != previous:
            points.append((time, previous))
            points.append((time + EDGE_NS, level))
        previous = level
    return points


def level_pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}n {value:.4f}" for time, value in points) + ")"


def driven_input(name, source):
    """A pin driven through 1 kOhm with 1 pF at the pin."""
    return [
        f"vsrc_{name} src_{name} 0 {source}",
        f"rsrc_{name} src_{name} {name} 1k",
        f"csrc_{name} {name} 0 1p",
    ]


def clock_and_reset():
    """The 50 MHz clock and the reset released at RESET_RELEASE_NS.

    The clock reaches nothing but the sequencer's input bridge, so it comes
    straight from its source: a 1 kOhm, 1 pF pin on it would add an RC tail
    at every edge that the solver follows in steps of tens of ps.
    """
    half = CLOCK_PERIOD_NS / 2 - EDGE_NS
    lines = [f"vsrc_clk clk 0 pulse(0 {{vdd}} {CLOCK_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n"
             f" {half}n {CLOCK_PERIOD_NS}n)"]
    release = RESET_RELEASE_NS
    return lines + driven_input("rst_n", f"pwl(0 0 {release}n 0 {release + EDGE_NS}n {{vdd}})")


def vector_inputs(vectors, times):
    """Feature and template pins stepping to each vector at its time, from the last vector's levels."""
    initial = vectors[-1]
    lines = []
    for j in range(FEATURES):
        levels = [v["x"][j] for v in vectors]
        lines += driven_input(f"x{j}", level_pwl(step_points(levels, times, initial["x"][j])))
    for i in range(TEMPLATES):
        for j in range(FEATURES):
            levels = [v["t"][i][j] for v in vectors]
            lines += driven_input(f"t{i}{j}", level_pwl(step_points(levels, times, initial["t"][i][j])))
    return lines


def stimuli(vectors, ripple, fast=False, start=None):
    count = len(vectors)
    start = first_strobe() if start is None else start
    period = FAST_VECTOR_PERIOD_NS if fast else VECTOR_PERIOD_NS
    times = strobe_times(count, period, start)
    lines = [
        f"* generated by scripts/make_stimuli.py from {len(vectors)} vectors; do not edit",
        f".param stop_ns={stop_time(count, period, start):.0f}",
        f".csparam stop_time={stop_time(count, period, start) * 1e-9:.6e} first_strobe_time={start * 1e-9:.6e}",
        f".param vector_count={count}",
    ]

    if ripple:
        points = ripple_points(count, period, start)
        lines.append(f".param vdd_ripple={{{VDD_RIPPLE_V}*ripple}} vss_ripple={{{VSS_RIPPLE_V}*ripple}}")
        lines.append(f"vsupply vdd_quiet 0 {{vdd}}")
        lines.append(f"vripple_vdd vdd vdd_quiet {pwl(points, 'vdd_ripple')}")
        lines.append(f"vripple_vss vss 0 {pwl(points, '-vss_ripple')}")
    else:
        lines.append("vsupply vdd 0 {vdd}")
        lines.append("vground vss 0 0")

    # the fast sequence needs its pins stable the input setup time before the strobe
    changes = [time - FAST_SETUP_NS for time in times] if fast else times
    lines.append("")
    lines += vector_inputs(vectors, changes)

    lines.append("")
    lines += clock_and_reset()
    strobe = [(0.0, 0.0)]
    for time in times:
        strobe += [(time, 0.0), (time + EDGE_NS, 1.0),
                   (time + STROBE_WIDTH_NS, 1.0), (time + STROBE_WIDTH_NS + EDGE_NS, 0.0)]
    body = " ".join(f"{t:.3f}n {'{vdd}' if v else 0}" for t, v in strobe)
    lines += driven_input("strobe", f"pwl({body})")
    lines += driven_input("en", "dc {vdd}")
    lines += driven_input("fast", "dc {vdd}" if fast else "dc 0")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vectors", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--first", type=int, help="keep only this many vectors")
    parser.add_argument("--quiet", action="store_true", help="no supply ripple sources")
    parser.add_argument("--fast", action="store_true", help="fast sequence, vectors 160 ns apart")
    args = parser.parse_args(argv)

    vectors = read_vectors(args.vectors)
    if args.first:
        vectors = vectors[: args.first]
    args.output.write_text(stimuli(vectors, ripple=not args.quiet, fast=args.fast))
    return 0


if __name__ == "__main__":
    sys.exit(main())
