#!/usr/bin/env python3
"""Figures of the classify and idd benches from the waveforms they write."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from make_stimuli import CLOCK_PERIOD_NS, read_vectors  # noqa: E402
from waves import WaveError, first_crossing, read_wrdata, value_at, winner  # noqa: E402

NAMES = ["strobe", "valid", "index0", "index1", "no_winner",
         "win0", "win1", "win2", "win3", "clk"]
CAPTURE_CYCLES = 7
# the fast sequence samples on the falling edge 3.5 cycles after its one-cycle reset
FAST_CAPTURE_CYCLES = 4.5
SETTLE_AFTER_VALID_NS = 2.0


def decisions(waves, count, capture_cycles=CAPTURE_CYCLES):
    """One record a strobe: its time, valid's time, index, no_winner, comparators."""
    clock_high = max(waves["clk"][1])
    threshold = clock_high / 2
    if clock_high < 1.0:
        raise WaveError(f"clock reaches only {clock_high} V")
    end = waves["clk"][0][-1]

    strobes = []
    start = 0.0
    for _ in range(count):
        time = first_crossing(waves["strobe"], threshold, True, start)
        strobes.append(time)
        start = time + 2 * CLOCK_PERIOD_NS * 1e-9

    records = []
    for number, strobe in enumerate(strobes):
        stop = strobes[number + 1] if number + 1 < count else end
        valid = first_crossing(waves["valid"], threshold, True, strobe, stop)
        sample = valid + SETTLE_AFTER_VALID_NS * 1e-9
        index = (int(value_at(waves["index0"], sample) > threshold)
                 + 2 * int(value_at(waves["index1"], sample) > threshold))
        no_winner = value_at(waves["no_winner"], sample) > threshold

        sampling_edge = first_crossing(waves["clk"], threshold, True, strobe)
        capture = sampling_edge + capture_cycles * CLOCK_PERIOD_NS * 1e-9
        levels = [value_at(waves[f"win{k}"], capture) > threshold for k in range(4)]
        try:
            comparators = winner(levels)
        except WaveError:
            comparators = None
        records.append({
            "strobe": strobe, "valid": valid, "index": index,
            "no_winner": no_winner, "comparators": comparators,
        })
    return records


def figures(records, expected):
    if len(records) != len(expected):
        raise WaveError(f"{len(records)} decisions for {len(expected)} vectors")
    correct = sum(
        1 for record, winner_index in zip(records, expected)
        if not record["no_winner"] and record["index"] == winner_index)
    latency = max(record["valid"] - record["strobe"] for record in records)
    return correct, latency * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vectors", type=Path, default=Path("tests/cases/vectors_4pct.csv"))
    parser.add_argument("--waves", type=Path)
    parser.add_argument("--first", type=int, help="the bench ran only this many vectors")
    parser.add_argument("--latency-only", action="store_true")
    parser.add_argument("--fast", action="store_true", help="the fast sequence's sampling instant")
    args = parser.parse_args(argv)

    waves_path = args.waves
    if waves_path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("classify_figures: no --waves and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        waves_path = Path(folder) / "classify_waves"

    vectors = read_vectors(args.vectors)
    if args.first:
        vectors = vectors[: args.first]
    expected = [vector["winner"] for vector in vectors]
    try:
        waves = read_wrdata(waves_path, NAMES)
        capture = FAST_CAPTURE_CYCLES if args.fast else CAPTURE_CYCLES
        records = decisions(waves, len(expected), capture)
        correct, latency = figures(records, expected)
    except WaveError as error:
        print(f"classify_figures: {error}", file=sys.stderr)
        return 1

    for vector, record in zip(vectors, records):
        comparators = "none" if record["comparators"] is None else record["comparators"]
        print(f"vector {vector['name']}: expected {vector['winner']} index {record['index']}"
              f" no_winner {int(record['no_winner'])} comparators {comparators}"
              f" latency {1e9 * (record['valid'] - record['strobe']):.1f} ns")
    if not args.latency_only:
        print(f"correct = {correct}")
    print(f"strobe_to_valid_ns = {latency:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
