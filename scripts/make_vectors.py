#!/usr/bin/env python3
"""Build the dominance test vectors from the extracted distance-cell laws."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS_CONFIG = ROOT / "signoff" / "crossings" / "durvek.toml"

IB_UA = 20.0
FEATURES = 4
TEMPLATES = 4
VECTORS = 8
PIN_LOW_MV = 600
PIN_HIGH_MV = 1200

# the divider gives 0.4 of the pin, less 1% for the 1 kOhm pin source against its 100 kOhm
DIVIDED_PER_V = 0.4 * 100.0 / 101.0

# crowded vectors need the winner well off x, where the law's corner spread is smallest
WINNER_OFFSET_MV = {"crowded": 500, "close": 300}
CROWDED_HIGH_UA = 0.06 * IB_UA
FAR_UA = 2.0
SEED = 20

SETS = {
    "vectors_4pct.csv": {"gap_ua": 0.04 * IB_UA, "margin_ua": 0.05, "crowded": True},
    "vectors_1p5pct.csv": {"gap_ua": 0.015 * IB_UA, "margin_ua": 0.03, "crowded": False},
}
MISSES = "vector_misses.csv"


class VectorError(Exception):
    pass


class Law:
    """Cell current in uA on a square grid of divided x and t levels."""

    def __init__(self, levels, current):
        self.levels = np.asarray(levels, dtype=float)
        self.current = np.asarray(current, dtype=float)
        self.step = self.levels[1] - self.levels[0]
        if not np.allclose(np.diff(self.levels), self.step):
            raise VectorError("law grid is not evenly spaced")

    def at_divided(self, x, t):
        x = np.asarray(x, dtype=float)
        t = np.asarray(t, dtype=float)
        low, high = self.levels[0], self.levels[-1]
        if np.any(x < low - 1e-9) or np.any(x > high + 1e-9) or \
                np.any(t < low - 1e-9) or np.any(t > high + 1e-9):
            raise VectorError(f"divided level outside the law's {low} to {high} V")
        last = len(self.levels) - 2
        column = np.clip(np.floor((x - low) / self.step).astype(int), 0, last)
        row = np.clip(np.floor((t - low) / self.step).astype(int), 0, last)
        u = (x - self.levels[column]) / self.step
        v = (t - self.levels[row]) / self.step
        grid = self.current
        return ((1 - u) * (1 - v) * grid[row, column] + u * (1 - v) * grid[row, column + 1]
                + (1 - u) * v * grid[row + 1, column] + u * v * grid[row + 1, column + 1])

    def at_pins(self, x_pin, t_pin):
        return self.at_divided(np.asarray(x_pin) * DIVIDED_PER_V, np.asarray(t_pin) * DIVIDED_PER_V)


def read_law(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    try:
        rows = [(float(row["x_v"]), float(row["t_v"]), float(row["current_ua"]))
                for row in csv.DictReader(lines)]
    except (KeyError, TypeError, ValueError) as error:
        raise VectorError(f"{path}: bad law row: {error}")
    if not rows:
        raise VectorError(f"{path}: no law rows")
    levels = sorted({round(x, 6) for x, _, _ in rows})
    if sorted({round(t, 6) for _, t, _ in rows}) != levels or len(rows) != len(levels) ** 2:
        raise VectorError(f"{path}: law is not a full square grid")
    index = {level: k for k, level in enumerate(levels)}
    current = np.full((len(levels), len(levels)), np.nan)
    for x, t, value in rows:
        current[index[round(t, 6)], index[round(x, 6)]] = value
    if not np.all(np.isfinite(current)):
        raise VectorError(f"{path}: law has gaps")
    return Law(levels, current)


def crossings(path=CROSSINGS_CONFIG):
    """The crossing corners, whose laws judge the vectors but never shape them."""
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def read_laws(folder=CASES, corners=CORNERS):
    return {corner: read_law(Path(folder) / f"dcell_law_{corner}.csv") for corner in corners}


def row_distances(law, x_mv, templates_mv):
    x = np.asarray(x_mv, dtype=float) / 1000.0
    t = np.asarray(templates_mv, dtype=float) / 1000.0
    return law.at_pins(np.broadcast_to(x, t.shape), t).sum(axis=-1)


def gaps(laws, x_mv, templates_mv, winner):
    """Each template's distance above the winner's, in uA, at each corner."""
    result = {}
    for corner, law in laws.items():
        distance = row_distances(law, x_mv, templates_mv)
        result[corner] = distance - distance[winner]
    return result


def losers(x_mv, offset_mv, weight, side, scales_mv):
    """Loser templates for each spread, each feature at least as far from x as the winner's."""
    x = np.asarray(x_mv)[None, :]
    reach = np.abs(np.asarray(offset_mv))[None, :] + np.rint(np.outer(scales_mv, weight)).astype(int)
    near = x + side[None, :] * reach
    far = x - side[None, :] * reach
    end = np.where(x - PIN_LOW_MV > PIN_HIGH_MV - x, PIN_LOW_MV, PIN_HIGH_MV)
    inside = lambda t: (t >= PIN_LOW_MV) & (t <= PIN_HIGH_MV)
    return np.where(inside(near), near, np.where(inside(far), far, np.broadcast_to(end, near.shape)))


def fit_loser(laws, x_mv, winner_mv, offset_mv, rng, low_ua, high_ua, tries=20):
    """A loser whose gap lies between low_ua and high_ua at every corner, at its smallest spread."""
    scales = np.arange(PIN_HIGH_MV - PIN_LOW_MV + 1)
    for _ in range(tries):
        weight = rng.uniform(0.0, 1.0, FEATURES)
        weight /= weight.max()
        side = rng.choice([-1, 1], FEATURES)
        candidates = losers(x_mv, offset_mv, weight, side, scales)
        spread = np.array([row_distances(law, x_mv, candidates)
                           - row_distances(law, x_mv, [winner_mv])[0] for law in laws.values()])
        reached = np.nonzero(spread.min(axis=0) >= low_ua)[0]
        if len(reached) and spread[:, reached[0]].max() <= high_ua:
            return [int(v) for v in candidates[reached[0]]]
    return None


def make_vector(laws, rng, winner, kind, gap_ua, margin_ua, ends):
    x_mv = [int(v) for v in rng.integers(PIN_LOW_MV, PIN_HIGH_MV + 1, FEATURES)]
    for feature, end in ends.items():
        x_mv[feature] = end
    winner_mv = []
    for x, size, sign in zip(x_mv, rng.integers(0, WINNER_OFFSET_MV[kind] + 1, FEATURES),
                             rng.choice([-1, 1], FEATURES)):
        t = x + sign * int(size)
        if not PIN_LOW_MV <= t <= PIN_HIGH_MV:
            t = x - sign * int(size)
        winner_mv.append(min(max(t, PIN_LOW_MV), PIN_HIGH_MV))
    offset_mv = [w - x for w, x in zip(winner_mv, x_mv)]
    close_ua = gap_ua + margin_ua
    if kind == "crowded":
        bounds = [(close_ua, CROWDED_HIGH_UA)] * 3
    else:
        bounds = [(close_ua, 2 * close_ua), (FAR_UA, np.inf), (FAR_UA, np.inf)]
    found = []
    for low_ua, high_ua in bounds:
        t = fit_loser(laws, x_mv, winner_mv, offset_mv, rng, low_ua, high_ua)
        if t is None:
            return None
        found.append(t)
    templates = found[:winner] + [winner_mv] + found[winner:]
    return x_mv, templates


def build(laws, gap_ua, margin_ua, crowded, seed):
    rng = np.random.default_rng(seed)
    vectors = []
    for number in range(VECTORS):
        winner = number % TEMPLATES
        kind = "crowded" if crowded and number < TEMPLATES else "close"
        # the first vectors put a feature on each end of the input range
        ends = {}
        if number < TEMPLATES:
            ends = {number: PIN_LOW_MV if number % 2 == 0 else PIN_HIGH_MV}
        for _ in range(200):
            made = make_vector(laws, rng, winner, kind, gap_ua, margin_ua, ends)
            if made is not None:
                break
        else:
            raise VectorError(f"no {kind} vector found for template {winner}")
        x_mv, templates = made
        vectors.append({"name": f"{kind}{number}", "x": x_mv, "t": templates, "winner": winner})
    return vectors


def misses(laws, vectors, gap_ua):
    found = []
    for vector in vectors:
        for corner, gap in gaps(laws, vector["x"], vector["t"], vector["winner"]).items():
            others = np.delete(gap, vector["winner"])
            if others.min() < gap_ua - 1e-9:
                found.append((vector["name"], corner, float(others.min())))
    return found


def write_vectors(path, vectors):
    header = ["name"] + [f"x{k}" for k in range(FEATURES)] + \
        [f"t{i}{k}" for i in range(TEMPLATES) for k in range(FEATURES)] + ["winner"]
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/make_vectors.py from tests/cases/dcell_law_*.csv\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for vector in vectors:
            pins = [f"{v / 1000:.3f}" for v in vector["x"] + sum(vector["t"], [])]
            writer.writerow([vector["name"]] + pins + [vector["winner"]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--laws", type=Path, default=CASES)
    parser.add_argument("--out", type=Path, default=CASES)
    args = parser.parse_args()
    try:
        laws = read_laws(args.laws)
        judged = {**laws, **read_laws(args.laws, crossings())}
    except (OSError, VectorError, tomllib.TOMLDecodeError) as error:
        sys.exit(str(error))

    rows = []
    for number, (name, rule) in enumerate(SETS.items()):
        try:
            vectors = build(laws, rule["gap_ua"], rule["margin_ua"], rule["crowded"], SEED + number)
        except VectorError as error:
            sys.exit(f"{name}: {error}")
        write_vectors(args.out / name, vectors)
        rows += [(name,) + miss for miss in misses(judged, vectors, rule["gap_ua"])]
        for vector in vectors:
            spread = gaps(judged, vector["x"], vector["t"], vector["winner"])
            closest = {corner: np.delete(gap, vector["winner"]).min() for corner, gap in spread.items()}
            print(f"{name} {vector['name']}: winner {vector['winner']}, gap "
                  + " ".join(f"{corner} {value:.3f}" for corner, value in closest.items()) + " uA")

    with open(args.out / MISSES, "w") as handle:
        handle.write("# generated by scripts/make_vectors.py: vectors under their gap at a corner\n")
        handle.write("file,vector,corner,gap_ua\n")
        for name, vector, corner, value in rows:
            handle.write(f"{name},{vector},{corner},{value:.4f}\n")
    print(f"{len(rows)} misses")


if __name__ == "__main__":
    main()
