#!/usr/bin/env python3
"""Sweep one distance cell over the divided input range and write its law table."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import CONFIG, load_config  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("/opt/pdk/sky130A/libs.tech/combined")

# the grid runs a little past 0.24 to 0.48 V because the 1 kOhm pin source lowers the divided level by 1%
LOW_V = 0.23
HIGH_V = 0.49
STEP_V = 0.005
MAX_CURRENT_UA = 4.5
FULL_DIFFERENCE_V = 0.24
BUS_LOW_V = 0.2
BUS_HIGH_V = 0.8


class LawError(Exception):
    pass


def read_corners(config=CONFIG):
    """The corners of the crossing configuration and of the signoff one it includes."""
    corners, _, _ = load_config(config)
    return {corner["name"]: {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                             "passives": corner.get("res", "typical")}
            for corner in corners}


def grid():
    count = int(round((HIGH_V - LOW_V) / STEP_V)) + 1
    return np.round(LOW_V + STEP_V * np.arange(count), 6)


def models(setting):
    """The kit's model set for a process and a res and cap corner, as its library sections build it."""
    process = setting["process"]
    passives = setting["passives"]
    parameters = "nom" if passives == "typical" else passives
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice",
              f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return lines + [f".include {MODELS / name}" for name in files]


def deck(corner, levels, corners=None):
    setting = (corners or read_corners())[corner]
    spice = ROOT / "spice"
    lines = [f"dcell law at {corner}"] + models(setting) + [
        f".temp {setting['temp']}",
        f".include {spice / 'dcell.spice'}",
        f".include {spice / 'core.spice'}",
        f".include {spice / 'wta.spice'}",
        f".include {spice / 'comparator.spice'}",
        "",
        f"vdd vdd 0 {setting['vdd']}",
        "vss vss 0 0",
        "",
        "* the core holds the row buses and biases the cell, so the law is taken at the corner's own bus level",
        "iiref vdd iref 20u",
        "riref vdd iref 10meg",
        "xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbp vbpc vss vdd vdd vdd vss core",
        "",
        "* winner-take-all and comparators as the row load",
        "vreset resetsource vss 0",
        "rreset resetsource reset 1k",
        "xwta out0 out1 out2 out3 reset vc vc o0 o1 o2 o3 vbn vss vdd vss wta",
        "xcmp0 o0 decision0 vbn vss vdd vss comparator",
        "xcmp1 o1 decision1 vbn vss vdd vss comparator",
        "xcmp2 o2 decision2 vbn vss vdd vss comparator",
        "xcmp3 o3 decision3 vbn vss vdd vss comparator",
        "",
        "* cell on row 0",
        f"vx x 0 {levels[0]}",
        f"vt t 0 {levels[0]}",
        "vmeter cell row0 0",
        "xcell x t cell vbp vbpc vdd vss dcell",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, level in enumerate(levels):
        lines += [
            f"alter vt dc = {level}",
            f"dc vx {levels[0]} {levels[-1]} {STEP_V}",
            "let current = i(vmeter)*1e6",
            "let bus = v(row0)",
            f"wrdata sweep_{index}.txt current bus",
        ]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, levels):
    """Return the cell current in uA and the row-bus level in V at each x of the grid."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LawError(f"{path}: {error}")
    if data.shape != (len(levels), 3):
        raise LawError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                       f"expected {len(levels)} of 3")
    if not np.allclose(data[:, 0], levels, atol=1e-6):
        raise LawError(f"{path}: x does not follow the grid")
    current, bus = data[:, 1], data[:, 2]
    if not np.all(np.isfinite(data)):
        raise LawError(f"{path}: a value is not finite")
    # a cell whose pair source falls below the row bus takes current from it, so small negative
    # values are kept as measured; a sign error would make every value negative
    if current.max() <= 0 or np.abs(current).max() > MAX_CURRENT_UA:
        raise LawError(f"{path}: current {current.min():.3f} to {current.max():.3f} uA "
                       f"is not a cell's, which sources up to {MAX_CURRENT_UA} uA")
    if bus.min() < BUS_LOW_V or bus.max() > BUS_HIGH_V:
        raise LawError(f"{path}: row bus {bus.min():.3f} to {bus.max():.3f} V is not held")
    return current, bus


def table(folder, levels):
    rows = []
    buses = []
    for index, t_level in enumerate(levels):
        current, bus = read_sweep(folder / f"sweep_{index}.txt", levels)
        rows += [(x_level, t_level, value) for x_level, value in zip(levels, current)]
        buses += list(bus)
    return rows, (min(buses), max(buses))


def describe(corner, setting, bus):
    passives = "res and cap typical" if setting["passives"] == "typical" \
        else f"res and cap {setting['passives']}"
    return (f"{corner}: {setting['process']}, {setting['vdd']} V, {setting['temp']} C, {passives}, "
            f"row bus {bus[0]:.3f} to {bus[1]:.3f} V held by the core")


def write_table(path, title, rows):
    with open(path, "w") as handle:
        handle.write(f"# generated by scripts/dcell_law.py {title}\n")
        handle.write("x_v,t_v,current_ua\n")
        for x_level, t_level, value in rows:
            handle.write(f"{x_level:.3f},{t_level:.3f},{value:.5f}\n")


def sweep(corner, corners, out=None):
    folder = ROOT / "build" / "dcell_law" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()
    levels = grid()
    (folder / "law.sp").write_text(deck(corner, levels, corners))
    run = subprocess.run(["ngspice", "-b", "law.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "law.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed at {corner}, see {folder / 'law.log'}")

    try:
        rows, bus = table(folder, levels)
    except LawError as error:
        sys.exit(str(error))
    out = out or ROOT / "tests" / "cases" / f"dcell_law_{corner}.csv"
    title = describe(corner, corners[corner], bus)
    write_table(out, title, rows)

    balanced = [value for x_level, t_level, value in rows if x_level == t_level]
    full = [value for x_level, t_level, value in rows
            if abs(abs(x_level - t_level) - FULL_DIFFERENCE_V) < 1e-6]
    print(f"{title}; {min(balanced):.3f} to {max(balanced):.3f} uA at x = t, "
          f"{min(full):.3f} to {max(full):.3f} uA at |x - t| = {FULL_DIFFERENCE_V} V")


def main():
    corners = read_corners()
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="*",
                        help=f"one of {', '.join(sorted(corners))}; default: all of them")
    parser.add_argument("--out", type=Path, help="only with a single corner")
    args = parser.parse_args()
    chosen = args.corner or list(corners)
    unknown = sorted(set(chosen) - set(corners))
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    if args.out and len(chosen) != 1:
        parser.error("--out needs exactly one corner")
    for corner in chosen:
        sweep(corner, corners, args.out)


if __name__ == "__main__":
    main()
