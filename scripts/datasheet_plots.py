#!/usr/bin/env python3
"""Draw the datasheet plots from the committed law tables, the model records and a signoff run folder."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from classify_figures import NAMES  # noqa: E402
from make_vectors import CASES, CORNERS, VectorError, read_laws  # noqa: E402
from waves import WaveError, read_wrdata  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("datasheet_plots: matplotlib is not installed for this python3")

DOC = Path("doc")
SIZE = (6.0, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:orange"}
TEMPLATE_PINS_V = [0.6, 0.9, 1.2]
GAP_RECORD = DOC / "model_records_gap.csv"
CLASSIFY_WAVES = Path("spec") / "classify" / "tt_ripple_0" / "classify_waves"
FAST_WAVES = Path("spec") / "classify_fast" / "tt_ripple_1" / "classify_waves"
NORMAL_RIPPLE_WAVES = Path("spec") / "classify" / "tt_ripple_1" / "classify_waves"
TIMING_TRACES = ["clk", "strobe", "win0", "win1", "win2", "win3", "valid", "index0", "index1"]
TIMING_SPAN_NS = 240.0
TRACES = ["strobe", "win0", "win1", "win2", "win3", "valid", "index0", "index1", "no_winner"]


class PlotError(Exception):
    pass


def save(figure, path, note):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": note})
    plt.close(figure)
    print(f"{path}: {note}")


def distance_law(path):
    laws = read_laws(CASES, CORNERS)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for template in TEMPLATE_PINS_V:
            x = np.linspace(0.6, 1.2, 241)
            current = laws[corner].at_pins(x, np.full_like(x, template))
            centre = template == 0.9
            axes.plot(x - template, current, color=COLOURS[corner], linewidth=1.6 if centre else 0.8,
                      linestyle="-" if centre else ":", label=corner if centre else None)
    axes.set_xlabel("x - t at the pins (V)")
    axes.set_ylabel("cell current (uA)")
    axes.set_title("Distance cell law, schematic sweeps\nt = 0.9 V solid, 0.6 and 1.2 V dotted")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, path, "schematic sweeps of tests/cases/dcell_law_{tt,ss_cold,ff_hot}.csv")


def read_columns(path, names):
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(names) <= set(reader.fieldnames):
        raise PlotError(f"{path}: needs the columns {', '.join(names)}")
    rows = list(reader)
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}")
    if not rows:
        raise PlotError(f"{path}: no rows")
    return columns, rows


def row_sweep(folders, corner):
    for folder in folders:
        path = Path(folder) / "spec" / "model" / corner / "row.csv"
        if path.is_file():
            return path
    raise PlotError(f"no row sweep of the model bench at {corner} in {', '.join(map(str, folders))}")


def row_transfer(path, folders):
    sweeps = {corner: row_sweep(folders, corner) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, sweep in sweeps.items():
        columns, _ = read_columns(sweep, ["input_ua", "output_ua"])
        axes.plot(columns["input_ua"], columns["output_ua"], color=COLOURS[corner], marker=".", label=corner)
    axes.set_xlabel("row input current (uA)")
    axes.set_ylabel("row output current (uA)")
    axes.set_title("Row transfer, extracted core and cells (model bench sweep)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, path, "row sweeps " + ", ".join(str(sweep) for sweep in sweeps.values()))


def classify_waveform(path, run):
    waves_path = Path(run) / CLASSIFY_WAVES
    try:
        waves = read_wrdata(waves_path, NAMES)
    except WaveError as error:
        raise PlotError(str(error))
    figure, axes = plt.subplots(figsize=SIZE)
    supply = max(waves["clk"][1])
    for number, name in enumerate(TRACES):
        times, values = waves[name]
        level = len(TRACES) - 1 - number
        axes.plot(np.array(times) * 1e9, level * 1.3 + np.array(values) / supply,
                  linewidth=0.9, color="tab:blue" if name.startswith("win") else "black")
    axes.set_yticks([1.3 * (len(TRACES) - 1 - number) + 0.5 for number in range(len(TRACES))])
    axes.set_yticklabels(TRACES)
    axes.set_xlabel("time (ns)")
    axes.set_title("Classify at tt, quiet supplies, eight 4% vectors\n(extracted core, cells and "
                   "winner-take-all; dividers and comparators schematic)", fontsize=10)
    axes.set_xlim(0, waves["clk"][0][-1] * 1e9)
    save(figure, path, f"classify run {waves_path}")


def first_strobe_ns(waves):
    times, values = waves["strobe"]
    threshold = max(waves["clk"][1]) / 2
    for time, value in zip(times, values):
        if value > threshold:
            return time * 1e9
    raise PlotError("no strobe in the waveforms")


def modes_timing(path, run):
    figure, panels = plt.subplots(2, 1, figsize=(6.0, 6.0), sharex=True)
    sources = []
    for axes, (title, relative) in zip(panels, [("normal sequence", NORMAL_RIPPLE_WAVES),
                                                ("fast sequence", FAST_WAVES)]):
        waves_path = Path(run) / relative
        try:
            waves = read_wrdata(waves_path, NAMES)
        except WaveError as error:
            raise PlotError(str(error))
        sources.append(str(waves_path))
        start = first_strobe_ns(waves) - 20.0
        supply = max(waves["clk"][1])
        for number, name in enumerate(TIMING_TRACES):
            times = np.array(waves[name][0]) * 1e9 - start
            keep = (times >= 0) & (times <= TIMING_SPAN_NS)
            level = len(TIMING_TRACES) - 1 - number
            axes.plot(times[keep], level * 1.3 + np.array(waves[name][1])[keep] / supply,
                      linewidth=0.9, color="tab:blue" if name.startswith("win") else "black")
        axes.set_yticks([1.3 * (len(TIMING_TRACES) - 1 - number) + 0.5
                         for number in range(len(TIMING_TRACES))])
        axes.set_yticklabels(TIMING_TRACES, fontsize=8)
        axes.set_title(f"{title}, first vector", fontsize=10)
        axes.grid(True, axis="x", alpha=0.3)
    panels[-1].set_xlabel("time from 20 ns before the strobe (ns)")
    panels[-1].set_xlim(0, TIMING_SPAN_NS)
    figure.suptitle("classify and classify_fast at tt with ripple\n(extracted core, cells and "
                    "winner-take-all; dividers and comparators schematic)", fontsize=10)
    save(figure, path, "classify runs " + ", ".join(sources))


def decision_gap(path, record=GAP_RECORD):
    columns, rows = read_columns(record, ["gap_pct_ib", "vectors", "right", "samples", "samples_right"])
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {("close", False): "-", ("crowded", False): "--", ("close", True): ":", ("crowded", True): "-."}
    for (kind, mismatch), style in styles.items():
        for corner in CORNERS:
            chosen = [row for row in rows if row["kind"] == kind and row["corner"] == corner]
            if not chosen:
                raise PlotError(f"{record}: no {kind} rows at {corner}")
            gap = [float(row["gap_pct_ib"]) for row in chosen]
            if mismatch:
                right = [int(row["samples_right"]) / int(row["samples"]) for row in chosen]
            else:
                right = [int(row["right"]) / int(row["vectors"]) for row in chosen]
            axes.plot(gap, right, linestyle=style, marker=".", color=COLOURS[corner],
                      label=corner if (kind, mismatch) == ("close", False) else None)
    axes.set_xlabel("distance gap (% of IB)")
    axes.set_ylabel("fraction decided right")
    axes.set_ylim(-0.02, 1.02)
    axes.set_title("Decision against gap, behavioural model\nclose solid, crowded dashed, "
                   "under mismatch dotted and dash-dotted", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path, f"model records {record}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/durvek"),
                        help="signoff run folder with the classify waveforms and the model bench sweeps")
    parser.add_argument("--model-run", type=Path, action="append", default=[],
                        help="further run folders to search for the model bench's row sweeps")
    parser.add_argument("--only", action="append", choices=["distance_law", "row_transfer",
                                                          "classify_waveform", "modes_timing",
                                                          "decision_gap"])
    parser.add_argument("--gap-record", type=Path, default=GAP_RECORD)
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    plots = {
        "distance_law": lambda path: distance_law(path),
        "row_transfer": lambda path: row_transfer(path, [args.run] + args.model_run),
        "classify_waveform": lambda path: classify_waveform(path, args.run),
        "modes_timing": lambda path: modes_timing(path, args.run),
        "decision_gap": lambda path: decision_gap(path, args.gap_record),
    }
    failed = []
    for name, draw in plots.items():
        if args.only and name not in args.only:
            continue
        try:
            draw(args.out / f"{name}.png")
        except (PlotError, VectorError, OSError) as error:
            print(f"datasheet_plots: {name}.png not drawn: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
