import csv
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

import make_vectors

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = make_vectors.crossings()
IB_UA = 20.0
DIVIDED_PER_V = 0.4 * 100.0 / 101.0
FILES = {"vectors_4pct.csv": 0.04 * IB_UA, "vectors_1p5pct.csv": 0.015 * IB_UA}
CROWDED_HIGH_UA = 0.06 * IB_UA


def read_rows(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def load_law(corner):
    rows = read_rows(CASES / f"dcell_law_{corner}.csv")
    x = np.array([float(row["x_v"]) for row in rows])
    t = np.array([float(row["t_v"]) for row in rows])
    current = np.array([float(row["current_ua"]) for row in rows])
    levels = np.unique(x)
    assert np.array_equal(levels, np.unique(t))
    grid = np.full((len(levels), len(levels)), np.nan)
    grid[np.searchsorted(levels, t), np.searchsorted(levels, x)] = current
    assert np.all(np.isfinite(grid))
    return levels, grid


def cell(law, x_pin, t_pin):
    levels, grid = law
    x, t = x_pin * DIVIDED_PER_V, t_pin * DIVIDED_PER_V
    assert levels[0] <= min(x, t) and max(x, t) <= levels[-1]
    row = min(np.searchsorted(levels, t, side="right") - 1, len(levels) - 2)
    lower = np.interp(x, levels, grid[row])
    upper = np.interp(x, levels, grid[row + 1])
    share = (t - levels[row]) / (levels[row + 1] - levels[row])
    return lower + share * (upper - lower)


def read_vectors(name):
    vectors = []
    for row in read_rows(CASES / name):
        vectors.append({
            "name": row["name"],
            "x": [float(row[f"x{k}"]) for k in range(4)],
            "t": [[float(row[f"t{i}{k}"]) for k in range(4)] for i in range(4)],
            "winner": int(row["winner"]),
        })
    return vectors


def row_gaps(law, vector):
    distance = [sum(cell(law, x, t) for x, t in zip(vector["x"], template))
                for template in vector["t"]]
    return [d - distance[vector["winner"]] for d in distance]


@pytest.fixture(scope="module")
def laws():
    return {corner: load_law(corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def crossing_laws():
    return {corner: load_law(corner) for corner in CROSSINGS}


@pytest.fixture(scope="module")
def listed_misses():
    return {(row["file"], row["vector"], row["corner"])
            for row in read_rows(CASES / make_vectors.MISSES)}


@pytest.mark.parametrize("name", FILES)
def test_layout_and_ranges(name):
    vectors = read_vectors(name)
    assert len(vectors) == 8
    assert len({vector["name"] for vector in vectors}) == 8
    for vector in vectors:
        for value in vector["x"] + sum(vector["t"], []):
            assert 0.6 <= value <= 1.2
    assert Counter(vector["winner"] for vector in vectors) == {0: 2, 1: 2, 2: 2, 3: 2}
    features = [value for vector in vectors for value in vector["x"]]
    assert min(features) == pytest.approx(0.6) and max(features) == pytest.approx(1.2)


@pytest.mark.parametrize("name", FILES)
def test_dominance(name):
    for vector in read_vectors(name):
        winner = vector["t"][vector["winner"]]
        for index, template in enumerate(vector["t"]):
            for x, near, far in zip(vector["x"], winner, template):
                assert abs(x - far) >= abs(x - near) - 1e-9, (vector["name"], index)


def test_crossings_are_judged():
    assert len(CROSSINGS) == 5 and not set(CROSSINGS) & set(CORNERS)


@pytest.mark.parametrize("name", FILES)
def test_gaps_match_listed_misses(name, laws, crossing_laws, listed_misses):
    gap_ua = FILES[name]
    found = set()
    for vector in read_vectors(name):
        for corner, law in {**laws, **crossing_laws}.items():
            gaps = row_gaps(law, vector)
            others = [gap for index, gap in enumerate(gaps) if index != vector["winner"]]
            if min(others) < gap_ua:
                found.add((name, vector["name"], corner))
    listed = {miss for miss in listed_misses if miss[0] == name}
    print(f"{name}: listed misses {sorted(listed) or 'none'}")
    assert found == listed


def test_crowded_vector_for_every_template(laws):
    crowded = set()
    for vector in read_vectors("vectors_4pct.csv"):
        spans = []
        for law in laws.values():
            gaps = row_gaps(law, vector)
            spans += [gap for index, gap in enumerate(gaps) if index != vector["winner"]]
        if min(spans) >= FILES["vectors_4pct.csv"] and max(spans) <= CROWDED_HIGH_UA:
            crowded.add(vector["winner"])
    assert crowded == {0, 1, 2, 3}


@pytest.mark.parametrize("number,name", list(enumerate(make_vectors.SETS)))
def test_files_follow_the_generator(number, name):
    rule = make_vectors.SETS[name]
    built = make_vectors.build(make_vectors.read_laws(CASES), rule["gap_ua"], rule["margin_ua"],
                               rule["crowded"], make_vectors.SEED + number)
    for vector, stored in zip(built, read_vectors(name)):
        assert vector["name"] == stored["name"]
        assert vector["winner"] == stored["winner"]
        assert [v / 1000 for v in vector["x"]] == pytest.approx(stored["x"])
        assert [v / 1000 for t in vector["t"] for v in t] == pytest.approx(sum(stored["t"], []))
