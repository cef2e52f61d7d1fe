import pytest

import classify_figures
from classify_figures import NAMES, decisions, figures
from waves import WaveError, read_wrdata

VDD = 1.8
NS = 1e-9


def level(times, edges, start=0.0):
    """A logic waveform: list of (time_ns, level) steps with 0.5 ns edges."""
    points = [(0.0, start)]
    value = start
    for time, new in edges:
        points += [(time, value), (time + 0.5, new)]
        value = new
    points.append((times, value))
    return points


def sample(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def bench_waves(tmp_path, strobes, valids, indices, no_winner=(), comparators=None):
    stop = 700.0
    clock = []
    for cycle in range(int(stop / 20)):
        clock += [(10 + 20 * cycle, VDD), (20 + 20 * cycle, 0.0)]
    waves = {
        "strobe": level(stop, sum([[(s, VDD), (s + 20, 0.0)] for s in strobes], [])),
        "valid": level(stop, sum([[(s + 18, 0.0), (v, VDD)] for s, v in zip(strobes, valids)], [])),
        "index0": level(stop, [(v - 1, VDD * (i & 1)) for v, i in zip(valids, indices)]),
        "index1": level(stop, [(v - 1, VDD * (i >> 1)) for v, i in zip(valids, indices)]),
        "no_winner": level(stop, [(v - 1, VDD * (n in no_winner)) for n, v in enumerate(valids)]),
        "clk": level(stop, clock),
    }
    for k in range(4):
        waves[f"win{k}"] = level(stop, [(s + 60, VDD * (comparators is not None and comparators[n] == k))
                                       for n, s in enumerate(strobes)])
    rows = []
    time = 0.0
    while time <= stop:
        row = []
        for name in NAMES:
            row += [time * NS, sample(waves[name], time)]
        rows.append(row)
        time += 0.25
    path = tmp_path / "classify_waves"
    path.write_text("".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
    return read_wrdata(path, NAMES)


def test_correct_and_latency_on_a_known_pair(tmp_path):
    waves = bench_waves(tmp_path, [52, 352], [243, 541], [2, 1], comparators=[2, 1])
    records = decisions(waves, 2)
    assert [r["index"] for r in records] == [2, 1]
    assert [r["comparators"] for r in records] == [2, 1]
    correct, latency = figures(records, [2, 1])
    assert correct == 2
    assert latency == pytest.approx(191.0, abs=0.3)


@pytest.mark.parametrize("valids, worst", [([243, 501], 191.0), ([203, 541], 189.0)])
def test_latency_is_the_worst_in_either_order(tmp_path, valids, worst):
    waves = bench_waves(tmp_path, [52, 352], valids, [0, 3])
    _, latency = figures(decisions(waves, 2), [0, 3])
    assert latency == pytest.approx(worst, abs=0.3)


def test_swapped_index_bits_are_wrong(tmp_path):
    waves = bench_waves(tmp_path, [52, 352], [243, 541], [1, 2])
    correct, _ = figures(decisions(waves, 2), [2, 1])
    assert correct == 0


def test_no_winner_is_not_correct(tmp_path):
    waves = bench_waves(tmp_path, [52, 352], [243, 541], [0, 3], no_winner=[1])
    correct, _ = figures(decisions(waves, 2), [0, 3])
    assert correct == 1


def test_missing_valid_fails(tmp_path):
    waves = bench_waves(tmp_path, [52, 352], [243, 541], [0, 3])
    waves["valid"] = (waves["valid"][0], [0.0] * len(waves["valid"][0]))
    with pytest.raises(WaveError):
        decisions(waves, 2)


def test_main_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    vectors = tmp_path / "v.csv"
    vectors.write_text("name," + ",".join([f"x{j}" for j in range(4)] + [f"t{i}{j}" for i in range(4) for j in range(4)])
                       + ",winner\nv0," + ",".join(["0.9"] * 20) + ",0\n")
    assert classify_figures.main(["--vectors", str(vectors), "--waves", str(tmp_path / "none")]) == 1
