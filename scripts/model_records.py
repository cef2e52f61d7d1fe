#!/usr/bin/env python3
"""Decision records on the behavioural model, against the distance gap and under the mismatch budget."""

import argparse
import csv
import hashlib
import json
import re
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402
from make_vectors import (CASES, CORNERS, CROWDED_HIGH_UA, FAR_UA, IB_UA, TEMPLATES, VectorError, gaps,  # noqa: E402
                          make_vector, read_laws)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "durvek.limits.toml"
MODEL_SOURCES = ["model/durvek_model.sv", "rtl/sequencer.sv", "model/model_tb.sv"]
COMMAND = "make model-records"

GAPS_PCT = [0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0]
KINDS = ["close", "crowded"]
VECTORS = 200
DRAWS = 10
VECTOR_SEED = 41
OFFSET_SEED = 43
TRIES = 200

# mismatch rows of a signoff run; a row measured at tt alone stands for every corner
OFFSET_ROWS = ["cell_offset", "wta_offset", "comparator_offset", "row_spread"]
TYPICAL_ONLY = {"row_spread"}

RESULT_LINE = re.compile(r"^decision (\d+) index (\S+) valid (\S+) no_winner (\S+) row_ua( \S+){4}\s*$")
COUNT_LINE = re.compile(r"^decisions (\d+)\s*$")


class RecordError(Exception):
    pass


def read_sigmas(path, corner="tt"):
    """Sigmas in % of IB of the four mismatch rows of a values.csv at one corner.

    The cell figure is the largest over the distances the row was run at.
    """
    try:
        figures = crossings.read_values(path)
    except crossings.CrossingError as error:
        raise RecordError(str(error))
    sigmas = {}
    for name in OFFSET_ROWS:
        at = "tt" if name in TYPICAL_ONLY else corner
        found = [(f"{where} {setting}".strip(), value)
                 for (row, where, setting), value in figures.items()
                 if row == name and where.rstrip(",") == at]
        if not found or (len(found) > 1 and name != "cell_offset"):
            raise RecordError(f"{path}: {len(found)} figures of {name} at {at}, expected one")
        for where, value in found:
            if value is None or not np.isfinite(value) or value < 0:
                raise RecordError(f"{path}: {name} at {where} has value {value}")
        where, value = max(found, key=lambda item: item[1])
        sigmas[name] = {"value": value, "where": where}
    return sigmas


def offset_sigmas_ua(sigmas):
    """Per-row and per-comparator sigmas in uA.

    The cell and winner-take-all figures are sigmas of the difference between two rows,
    so each row carries 1/sqrt(2) of them.
    """
    scale = IB_UA / 100.0
    return {
        "cell": sigmas["cell_offset"]["value"] * scale / np.sqrt(2.0),
        "wta": sigmas["wta_offset"]["value"] * scale / np.sqrt(2.0),
        "row": sigmas["row_spread"]["value"] * scale,
        "comparator": sigmas["comparator_offset"]["value"] * scale,
    }


def draw_offsets(sigmas_ua, rng, count):
    """Row and comparator offsets in uA, one set of four each a sample."""
    row = (rng.normal(0.0, sigmas_ua["cell"], (count, TEMPLATES))
           + rng.normal(0.0, sigmas_ua["wta"], (count, TEMPLATES))
           + rng.normal(0.0, sigmas_ua["row"], (count, TEMPLATES)))
    comparator = rng.normal(0.0, sigmas_ua["comparator"], (count, TEMPLATES))
    return row, comparator


def closest_gap(law, x_mv, templates_mv, winner):
    """Distance of the nearest loser above the winner's, in uA."""
    gap = gaps({"corner": law}, x_mv, templates_mv, winner)["corner"]
    return float(np.delete(gap, winner).min())


def fresh_vectors(law, kind, gap_ua, count, seed):
    """Vectors whose nearest loser lies just above gap_ua under one corner's law."""
    rng = np.random.default_rng(seed)
    laws = {"corner": law}
    vectors = []
    for number in range(count):
        winner = number % TEMPLATES
        for _ in range(TRIES):
            made = make_vector(laws, rng, winner, kind, gap_ua, 0.0, {})
            if made is not None:
                break
        else:
            raise RecordError(f"no {kind} vector at {gap_ua:.3f} uA after {TRIES} tries")
        x_mv, templates = made
        vectors.append({"x": x_mv, "t": templates, "winner": winner,
                        "gap_ua": closest_gap(law, x_mv, templates, winner)})
    return vectors


def cases(kinds=KINDS, gaps_pct=GAPS_PCT):
    """The (kind, gap) pairs that the generator can make; crowded losers stay under CROWDED_HIGH_UA."""
    return [(kind, gap) for kind in kinds for gap in gaps_pct
            if kind != "crowded" or gap * IB_UA / 100.0 < CROWDED_HIGH_UA]


def record_line(vector, row_offset, comparator_offset):
    pins = [v / 1000.0 for v in vector["x"] + sum(vector["t"], [])]
    offsets = list(row_offset) + list(comparator_offset)
    return " ".join([f"{v:.3f}" for v in pins] + [f"{v:.6f}" for v in offsets])


def read_results(text, count):
    """(index, valid, no_winner) of each record from the driver's output."""
    results = {}
    total = None
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if match:
            number, index, valid, no_winner = match.groups()[:4]
            results[int(number)] = (int(index) if index.isdigit() else None,
                                    valid == "1", no_winner == "1")
            continue
        match = COUNT_LINE.match(line)
        if match:
            total = int(match.group(1))
    if total != count or sorted(results) != list(range(count)):
        raise RecordError(f"the model gave {len(results)} results and a count of {total} "
                          f"for {count} records")
    return [results[number] for number in range(count)]


def tally(results, winners):
    """Counts of right, wrong, no-winner and never-valid decisions."""
    if len(results) != len(winners):
        raise RecordError(f"{len(results)} results for {len(winners)} vectors")
    counts = {"right": 0, "wrong": 0, "no_winner": 0, "no_valid": 0}
    for (index, valid, no_winner), winner in zip(results, winners):
        if not valid:
            counts["no_valid"] += 1
        elif no_winner:
            counts["no_winner"] += 1
        elif index == winner:
            counts["right"] += 1
        else:
            counts["wrong"] += 1
    return counts


def worst_corner(fractions):
    """The corner with the smallest fraction right, the first listed on a tie."""
    if not fractions:
        raise RecordError("no corners to compare")
    return min(fractions, key=lambda corner: (fractions[corner], list(fractions).index(corner)))


def corner_settings(path=LIMITS):
    with open(path, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RecordError(f"{path}: no corner {', '.join(missing)}")
    return {name: corners[name]["vdd"] for name in CORNERS}


def read_params_title(path):
    try:
        first = Path(path).read_text().splitlines()[0]
    except (OSError, IndexError):
        raise RecordError(f"{path}: missing or empty parameter table")
    return first.lstrip("# ").strip()


def run_corner(job):
    """Generate the vectors of one corner, run them through the model and tally them."""
    corner, corner_number, vdd, params, sigmas_ua, vvp, folder = job
    law = read_laws(CASES, [corner])[corner]
    lines, plan = [], []
    for case_number, (kind, gap_pct) in enumerate(cases()):
        vectors = fresh_vectors(law, kind, gap_pct * IB_UA / 100.0, VECTORS,
                                [VECTOR_SEED, corner_number, case_number])
        offsets = np.random.default_rng([OFFSET_SEED, corner_number, case_number])
        row, comparator = draw_offsets(sigmas_ua, offsets, VECTORS * DRAWS)
        zero = [0.0] * TEMPLATES
        start = len(lines)
        lines += [record_line(vector, zero, zero) for vector in vectors]
        lines += [record_line(vectors[sample // DRAWS], row[sample], comparator[sample])
                  for sample in range(VECTORS * DRAWS)]
        plan.append((kind, gap_pct, vectors, start))

    records = folder / f"records_{corner}.txt"
    records.write_text("\n".join(lines) + "\n")
    command = ["vvp", "-n", str(vvp), f"+decisions={records}", f"+vdd={vdd}", f"+params={params}"]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"model_{corner}.log").write_text(log)
    if done.returncode != 0:
        raise RecordError(f"{corner}: the model stopped with code {done.returncode}: {log.strip()[-300:]}")
    results = read_results(done.stdout, len(lines))

    rows = []
    for kind, gap_pct, vectors, start in plan:
        winners = [vector["winner"] for vector in vectors]
        plain = tally(results[start:start + VECTORS], winners)
        samples = results[start + VECTORS:start + VECTORS * (1 + DRAWS)]
        mismatch = tally(samples, [w for w in winners for _ in range(DRAWS)])
        measured = [vector["gap_ua"] for vector in vectors]
        rows.append({"kind": kind, "corner": corner, "gap_pct_ib": gap_pct, "vectors": VECTORS,
                     **plain, "gap_mean_ua": float(np.mean(measured)),
                     "gap_min_ua": float(np.min(measured)), "gap_max_ua": float(np.max(measured)),
                     "samples": len(samples), "samples_right": mismatch["right"],
                     "samples_wrong": mismatch["wrong"], "samples_no_winner": mismatch["no_winner"],
                     "samples_no_valid": mismatch["no_valid"]})
    return rows


CSV_FIELDS = ["kind", "corner", "gap_pct_ib", "vectors", "right", "wrong", "no_winner", "no_valid",
              "gap_mean_ua", "gap_min_ua", "gap_max_ua", "samples", "samples_right", "samples_wrong",
              "samples_no_winner", "samples_no_valid"]


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by scripts/model_records.py ({COMMAND}), from the behavioural model\n")
        writer = csv.DictWriter(handle, CSV_FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def percent(part, whole):
    return f"{100.0 * part / whole:.2f}%"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def outcome(right, wrong, no_winner, no_valid):
    parts = [f"{right} right"]
    parts += [f"{count} {label}" for count, label in
              [(wrong, "wrong"), (no_winner, "no winner"), (no_valid, "never valid")] if count]
    return ", ".join(parts)


def corner_table(rows, kind, text):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    body = []
    for gap in dict.fromkeys(row["gap_pct_ib"] for row in rows if row["kind"] == kind):
        cells = [f"{gap:g}%"]
        for corner in corners:
            found = [row for row in rows if row["kind"] == kind and row["corner"] == corner
                     and row["gap_pct_ib"] == gap]
            cells.append(text(found[0]) if found else "not run")
        body.append(cells)
    return list_table(["Gap, % of IB"] + corners, body)


def gap_table(rows, kind):
    return corner_table(rows, kind, lambda row: outcome(row["right"], row["wrong"], row["no_winner"],
                                                          row["no_valid"]))


def yield_table(rows, kind):
    return corner_table(rows, kind, lambda row: f"{percent(row['samples_right'], row['samples'])} ("
                        + outcome(row["samples_right"], row["samples_wrong"], row["samples_no_winner"],
                                  row["samples_no_valid"]) + ")")


def misses(rows):
    """Sentences naming every record short of all right."""
    found = []
    for row in rows:
        lost = row["vectors"] - row["right"]
        if lost:
            found.append(f"{row['kind']} vectors at {row['gap_pct_ib']:g}% and {row['corner']}: "
                         f"{row['wrong']} wrong, {row['no_winner']} without a winner and "
                         f"{row['no_valid']} never valid, of {row['vectors']}.")
    return found


def lowest_clean_gap(rows, key="right", total="vectors"):
    """The smallest gap from which every larger gap of every kind and corner is all right."""
    clean = None
    for gap in sorted({row["gap_pct_ib"] for row in rows}, reverse=True):
        if all(row[key] == row[total] for row in rows if row["gap_pct_ib"] == gap):
            clean = gap
        else:
            break
    return clean


def worst_yield(rows, kind, gap):
    """The samples right at the corner where the fewest were, as text."""
    chosen = {row["corner"]: row for row in rows if row["kind"] == kind and row["gap_pct_ib"] == gap}
    if not chosen:
        return None
    corner = worst_corner({name: row["samples_right"] / row["samples"] for name, row in chosen.items()})
    row = chosen[corner]
    return (f"{row['samples_right']} of {row['samples']} samples "
            f"({percent(row['samples_right'], row['samples'])}) at {corner}")


def paragraph(text, width=88):
    return textwrap.wrap(text, width) + [""]


def summary(rows):
    clean = lowest_clean_gap(rows)
    if clean is None:
        text = "Without offsets, the model misses vectors even at the widest gap recorded."
    else:
        text = (f"Without offsets, the model decides every vector right from a gap of {clean:g}% of IB "
                "up, close and crowded, at every corner.")
    for gap in (4.0, 1.5):
        close, crowded = worst_yield(rows, "close", gap), worst_yield(rows, "crowded", gap)
        if close and crowded:
            text += (f" Under the mismatch budget at a {gap:g}% gap, the worst corner decides close "
                     f"vectors right in {close} and crowded ones in {crowded}.")
    return paragraph(text)


def document(rows, context):
    sigmas = context["sigmas"]
    ua = {corner: offset_sigmas_ua(figures) for corner, figures in sigmas.items()}
    row_sigma = {corner: float(np.sqrt(each["cell"] ** 2 + each["wta"] ** 2 + each["row"] ** 2))
                 for corner, each in ua.items()}
    low = min(row["gap_min_ua"] - row["gap_pct_ib"] * IB_UA / 100.0 for row in rows)
    high = max(row["gap_max_ua"] - row["gap_pct_ib"] * IB_UA / 100.0 for row in rows)
    lines = [f".. generated by scripts/model_records.py ({COMMAND}); do not edit", "",
             "Decision records on the model", "=============================", ""]
    lines += paragraph(
        "These records run the behavioural model (model/durvek_model.sv with the sequencer RTL) "
        "in Icarus, not the transistors. Every figure below comes from the model, with the "
        "parameter table of each corner:")
    lines += [f"* {corner}: {path} (SHA-256 {digest[:16]}), \"{title}\""
              for corner, (path, title, digest) in context["params"].items()] + [""]
    lines += summary(rows)
    lines += paragraph(
        f"Vectors are fresh dominance vectors from the generator of the test vectors "
        f"(scripts/make_vectors.py), {VECTORS} a gap and corner, with fixed seeds. Each is made "
        "against the cell law table of its own corner (tests/cases) and its gap is measured there, "
        "as the distance of the nearest loser above the winner's. Close vectors have one loser at "
        f"the gap and two at least {FAR_UA:g} uA above the winner. Crowded vectors have all three "
        f"losers between the gap and {CROWDED_HIGH_UA:g} uA, so they stop at 5%. A decision is right "
        "when valid rises without no_winner and the index names the vector's winner. IB is 20 uA.")

    lines += ["Decision against the gap", "------------------------", ""]
    lines += paragraph(
        f"No offsets are applied here. Each cell counts {VECTORS} vectors. The measured gaps lie "
        f"from {low:+.3f} to {high:+.3f} uA about the nominal gap.")
    for kind in KINDS:
        lines += [f"{kind.capitalize()} vectors:", ""] + gap_table(rows, kind)

    lines += ["Decision yield under mismatch", "-----------------------------", ""]
    lines += paragraph(
        f"Each vector above is decided {DRAWS} more times with fresh random offsets, so every gap "
        f"and corner has {VECTORS * DRAWS} samples. The offsets are normal and drawn with a fixed "
        "seed from the sigmas of the mismatch rows of a signoff run, each corner with its own. "
        "row_spread is measured at tt alone and stands for every corner, and the cell figure is "
        "the largest over the distances of cell_offset.")
    taken = {"cell_offset": ("difference of two rows, row_offset_ua", "cell", "a row"),
             "wta_offset": ("difference of two inputs, row_offset_ua", "wta", "a row"),
             "row_spread": ("one row, row_offset_ua", "row", "a row"),
             "comparator_offset": ("one comparator, comparator_offset_ua", "comparator", "a comparator")}
    table = []
    for name in OFFSET_ROWS:
        meaning, key, unit = taken[name]
        for corner in sigmas:
            figure = sigmas[corner][name]
            table.append([name, corner, f"{figure['value']:.4f} ({figure['where']})", meaning,
                          f"{ua[corner][key]:.4f} {unit}"])
    lines += list_table(["Row", "Corner", "Figure, % of IB", "Taken as", "Sigma in the model, uA"], table)
    summed = ", ".join(f"{value:.4f} uA at {corner}" for corner, value in row_sigma.items())
    lines += paragraph(
        f"The three row terms are drawn separately and add to {summed} a row. The sigmas "
        f"were read from {context['values']} (SHA-256 {context['values_hash'][:16]}), "
        f"{context['verdict']}. A sigma from 40 samples has a standard error of about "
        "11%, so the yields are estimates of that accuracy.")
    lines += ["Fraction of samples decided right:", ""]
    for kind in KINDS:
        lines += [f"{kind.capitalize()} vectors:", ""] + yield_table(rows, kind)

    lines += ["Misses", "------", ""]
    found = misses(rows)
    if found:
        lines += ["Without offsets, these records were not all right:", ""]
        lines += [f"* {sentence}" for sentence in found] + [""]
    else:
        lines += ["Without offsets, every vector of every record was decided right.", ""]
    worst_lines = []
    for kind in KINDS:
        for gap in GAPS_PCT:
            if any(row["samples_right"] < row["samples"] for row in rows
                   if row["kind"] == kind and row["gap_pct_ib"] == gap):
                worst_lines.append(f"* {kind} vectors at {gap:g}%: right in {worst_yield(rows, kind, gap)},"
                                   " the worst corner.")
    if worst_lines:
        lines += ["Under mismatch, these records had samples decided wrong or without a winner:", ""]
        lines += worst_lines + [""]
    else:
        lines += ["Under mismatch, every sample was decided right.", ""]

    lines += ["Running the records", "-------------------", ""]
    lines += paragraph(
        f"The records are made by ``{COMMAND}`` outside continuous integration, in under a minute "
        "on two processes. The gap record is also written to doc/model_records_gap.csv for the "
        "datasheet plot. The command line was::")
    lines += [f"   {context['command']}"]
    return "\n".join(lines) + "\n"


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/durvek"),
                        help="signoff run folder whose spec/values.csv gives the mismatch sigmas")
    parser.add_argument("--params", type=Path, default=Path("model/params"),
                        help="folder of the CORNER.txt parameter tables")
    parser.add_argument("--out", type=Path, default=Path("build/model_records"))
    parser.add_argument("--doc", type=Path, default=Path("doc/model_records.rst"))
    parser.add_argument("--csv", type=Path, default=Path("doc/model_records_gap.csv"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        values = args.run / "spec" / "values.csv"
        sigmas = {corner: read_sigmas(values, corner) for corner in CORNERS}
        verdict = "whose run left no report.json"
        report = args.run / "report.json"
        if report.is_file():
            ended = json.loads(report.read_text()).get("verdict", "without a verdict")
            verdict = f"whose run ended SIGNOFF {ended}"
        vdd = corner_settings()
        params = {}
        for corner in CORNERS:
            path = args.params / f"{corner}.txt"
            params[corner] = (str(path), read_params_title(path), file_hash(path))

        args.out.mkdir(parents=True, exist_ok=True)
        vvp = args.out / "records.vvp"
        sources = [str(ROOT / name) for name in MODEL_SOURCES]
        built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, capture_output=True, text=True)
        if built.returncode != 0:
            raise RecordError(f"iverilog failed: {built.stderr.strip()}")

        jobs = [(corner, number, vdd[corner], params[corner][0], offset_sigmas_ua(sigmas[corner]), vvp, args.out)
                for number, corner in enumerate(CORNERS)]
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            rows = [row for found in pool.map(run_corner, jobs) for row in found]
    except (RecordError, VectorError, OSError, ValueError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    rows.sort(key=lambda row: (KINDS.index(row["kind"]), row["gap_pct_ib"], CORNERS.index(row["corner"])))
    given = argv if argv is not None else sys.argv[1:]
    context = {"sigmas": sigmas, "params": params, "values": values, "values_hash": file_hash(values),
               "verdict": verdict, "command": shlex.join(["python3", "scripts/model_records.py"] + given)}
    write_csv(args.csv, rows)
    args.doc.write_text(document(rows, context))
    for row in rows:
        print(f"{row['kind']} {row['gap_pct_ib']:g}% {row['corner']}: right {row['right']} of {row['vectors']},"
              f" under mismatch {row['samples_right']} of {row['samples']}")
    print(f"model_records: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
