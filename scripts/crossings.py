#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's ranges and write doc/crossings.rst."""

import argparse
import csv
import hashlib
import itertools
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/durvek.toml"
OUT = Path("build") / "crossings"
DOC = Path("doc") / "crossings.rst"

# one signoff sim a group, each bench once a crossing
GROUPS = {
    "short": {
        "benches": ["divider_step", "row_dc", "row_step", "row_loop", "row_supply",
                    "wta_loop", "wta_step", "idd"],
        "at": {},
        "rows": ["divider_settling", "row_gain", "row_settling", "row_loop_stability",
                 "row_supply_sensitivity", "wta_loop_stability", "wta_release", "wta_tie",
                 "supply_current"],
    },
    "classify": {
        "benches": ["classify"],
        "at": {"ripple": 1.0},
        "rows": ["decision_ripple", "strobe_to_valid"],
    },
}


class CrossingError(Exception):
    pass


def load_config(path, root=ROOT):
    """A configuration with its includes, as lists of corners and spec rows."""
    with open(root / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, specs = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs, _ = load_config(name, root)
        corners += more_corners
        specs += more_specs
    own = data.get("corner", [])
    return corners + own, specs + data.get("spec", []), own


def drawn_cells(path, root=ROOT):
    """Names of the cells that a configuration or its includes give a layout."""
    with open(root / path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    names = []
    for name in [included] if isinstance(included, str) else included:
        names += drawn_cells(name, root)
    return names + [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def source_lines(drawn):
    if not drawn:
        return ["The figures come from the schematic netlists with estimated wire loads.",
                "No extracted layout is simulated here."]
    return [f"The {', '.join(sorted(drawn))} netlist is extracted from its layout, and every",
            "other block is simulated from its schematic with estimated wire loads."]


def combinations(at):
    """Each setting of a row's at table, written as signoff writes it."""
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [" ".join(f"{name}={value}" for name, value in zip(names, chosen))
            for chosen in itertools.product(*values)]


def read_values(path):
    """Figures of a signoff values.csv, keyed by (row, corner, setting)."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CrossingError(f"{path}: not a values table")
            rows = list(reader)
    except OSError as error:
        raise CrossingError(f"{path}: {error}")
    values = {}
    for row in rows:
        where = (row["where"] or "").split()
        if not row["row"] or not where:
            raise CrossingError(f"{path}: row without a name or a corner")
        text = (row["value"] or "").strip()
        if text in ("", "nan", "None"):
            value = None
        else:
            try:
                value = float(text)
            except ValueError:
                raise CrossingError(f"{path}: {row['row']} at {row['where']}: value {text!r}")
        values[(row["row"], where[0], " ".join(where[1:]))] = value
    return values


def judge(spec, value):
    if value is None:
        return "no figure"
    if "min" in spec and value < spec["min"]:
        return "missed"
    if "max" in spec and value > spec["max"]:
        return "missed"
    return "met"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def worst(spec, figures):
    """The figure furthest on the wrong side of the limit; a missing figure is worst of all."""
    if any(value is None for value in figures.values()):
        return next(corner for corner, value in figures.items() if value is None), None
    if "max" in spec:
        corner = max(figures, key=lambda name: figures[name])
    else:
        corner = min(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def lines_of(specs, values, rows, crossings, forced):
    """One line a row and setting: its figure at each crossing, the worst and the verdict."""
    table = {spec["name"]: spec for spec in specs}
    lines = []
    for row in rows:
        spec = table[row]
        at = dict(spec.get("at", {}))
        at.update(forced)
        for setting in combinations(at):
            figures = {corner: values.get((row, corner, setting)) for corner in crossings}
            corner, value = worst(spec, figures)
            status = [judge(spec, figure) for figure in figures.values()]
            verdict = "no figure" if "no figure" in status else \
                ("missed" if "missed" in status else "met")
            lines.append({"row": row, "setting": setting, "spec": spec, "unit": spec.get("unit", ""),
                          "limit": limit_text(spec), "figures": figures,
                          "worst": (corner, value), "verdict": verdict})
    return lines


def number(value):
    return "no figure" if value is None else f"{value:.4g}"


def command(group, crossings, cores):
    setting = GROUPS[group]
    words = ["signoff", "sim", CONFIG] + setting["benches"] + ["--corner", ",".join(crossings)]
    for name, value in setting["at"].items():
        words += ["--at", f"{name}={value}"]
    return words + ["--out", str(OUT / group), "-j", str(cores)]


def block_sums(root=ROOT):
    return [(path.relative_to(root).as_posix(), hashlib.md5(path.read_bytes()).hexdigest())
            for path in sorted((root / "spice").glob("*.spice")) + sorted((root / "benches").glob("*.sp*"))]


def gap_lines(crossings, root=ROOT):
    """Smallest vector gap of each set under each crossing's cell law."""
    sys.path.insert(0, str(root / "scripts"))
    import make_stimuli
    import make_vectors
    lines = []
    for name, rule in make_vectors.SETS.items():
        vectors = [dict(vector, x=[round(1000 * v) for v in vector["x"]],
                        t=[[round(1000 * v) for v in template] for template in vector["t"]])
                   for vector in make_stimuli.read_vectors(root / "tests" / "cases" / name)]
        for corner in crossings:
            law = make_vectors.read_law(root / "tests" / "cases" / f"dcell_law_{corner}.csv")
            smallest = min(
                min(gap for index, gap in enumerate(
                    make_vectors.gaps({corner: law}, vector["x"], vector["t"], vector["winner"])[corner])
                    if index != vector["winner"])
                for vector in vectors)
            under = sum(1 for miss in make_vectors.misses({corner: law}, vectors, rule["gap_ua"]))
            lines.append((name, corner, rule["gap_ua"], smallest, under))
    return lines


def law_lines(corners, root=ROOT):
    """Row-bus level and cell current at the ends of the range, from each law table."""
    sys.path.insert(0, str(root / "scripts"))
    import make_vectors
    lines = []
    for corner in corners:
        path = root / "tests" / "cases" / f"dcell_law_{corner}.csv"
        with open(path) as handle:
            title = handle.readline()
        bus = title.split("row bus ")[-1].split(" V held")[0].strip() if "row bus " in title else "not given"
        law = make_vectors.read_law(path)
        low, high, full = (float(law.at_pins(x, t)) for x, t in ((0.6, 0.6), (1.2, 1.2), (0.6, 1.2)))
        lines.append((corner, bus, low, high, full))
    return lines


def list_table(header, rows, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for row in [header] + rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return text + [""]


def write_doc(path, corners, crossings, lines, commands, sums, gaps, laws):
    names = list(crossings)
    text = [".. generated by scripts/crossings.py (make crossings); rerun it rather than edit this page", "",
            "Crossing runs", "=============", "",
            "The signoff corners pair slow devices with low supply, cold and high",
            "resistance and capacitance, and fast devices with high supply, heat and low",
            "passives. The specification's ranges also allow the crossings below, where",
            "a fast process meets a low supply or a slow one meets heat, and where the",
            "passives lean against the transistors. Each block's shortest bench is run",
            "once at each crossing, and classify once with ripple on."] + source_lines(drawn_cells(CONFIG)) + [
            "Continuous integration does not run these corners.", "",
            "Crossings", "---------", ""]
    text += list_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner.get("res", "typical")] for corner in corners if corner["name"] in crossings])
    text += ["Figures", "-------", "",
             "Each figure is held to the limit of its signoff row. The worst column gives",
             "the figure furthest towards its limit and the crossing where it occurred. A",
             "bench that printed nothing shows as no figure, which counts as a failure.", ""]
    header = ["Row", "Limit"] + names + ["Worst", "Result"]
    rows = []
    for line in lines:
        label = line["row"] + (f" ({line['setting']})" if line["setting"] else "")
        corner, value = line["worst"]
        rows.append([label, f"{line['limit']} {line['unit']}".strip()]
                    + [number(line["figures"][name]) for name in names]
                    + [f"{number(value)} at {corner}", line["verdict"]])
    text += list_table(header, rows)
    failed = [line for line in lines if line["verdict"] != "met"]
    if failed:
        text += ["These lines fail at one or more crossings:", ""]
        for line in failed:
            bad = [f"{name} ({judge(line['spec'], value)})" for name, value in line["figures"].items()
                   if judge(line["spec"], value) != "met"]
            text.append(f"* {line['row']} {line['setting']}".rstrip() + ": " + ", ".join(bad) + ".")
        text.append("")
    else:
        text += ["Every figure meets its limit at every crossing.", ""]

    text += ["Distance cell", "-------------", "",
             "The distance cell is swept at every corner by scripts/dcell_law.py with the",
             "row bus held by the core and the tails fed by its bias. The table gives the",
             "bus level and the cell current at both ends of the input range (pins at",
             "0.6 and 1.2 V) and at full difference. The signoff corners are included for",
             "comparison.", ""]
    text += list_table(["Corner", "Row bus (V)", "x = t = 0.6 V (uA)", "x = t = 1.2 V (uA)",
                        "x = 0.6 V, t = 1.2 V (uA)"],
                       [[corner, bus, f"{low:.3f}", f"{high:.3f}", f"{full:.3f}"]
                        for corner, bus, low, high, full in laws])
    text += ["Vector gaps", "-----------", "",
             "The gaps of the committed vectors are recomputed from the law tables of the",
             "crossings. A vector under its gap at a crossing is listed in",
             "tests/cases/vector_misses.csv.", ""]
    text += list_table(["Vector set", "Corner", "Gap (uA)", "Smallest gap (uA)", "Vectors under the gap"],
                       [[name, corner, f"{gap:.2f}", f"{smallest:.3f}", str(under)]
                        for name, corner, gap, smallest, under in gaps])

    text += ["Commands", "--------", "",
             "The figures above were made by these commands, from the project's root:", ""]
    for words in commands:
        text += ["::", "", "   " + " ".join(words), ""]
    text += ["Block files", "-----------", "",
             "The runs used the block and bench files with these MD5 sums.", ""]
    text += list_table(["File", "MD5"], [[name, digest] for name, digest in sums])
    path.write_text("\n".join(text).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, dest="cores")
    parser.add_argument("--report", action="store_true", help="write the page from the last runs")
    args = parser.parse_args()

    corners, specs, own = load_config(CONFIG)
    crossings = [corner["name"] for corner in own]
    commands = {group: command(group, crossings, args.cores) for group in GROUPS}
    sums_file = ROOT / OUT / "block_sums.csv"
    failures = []

    if not args.report:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        with open(sums_file, "w") as handle:
            handle.writelines(f"{name},{digest}\n" for name, digest in block_sums())
        for corner in crossings:
            law = subprocess.run([sys.executable, "scripts/dcell_law.py", corner], cwd=ROOT)
            if law.returncode != 0:
                failures.append(f"dcell law at {corner}")
        vectors = subprocess.run([sys.executable, "scripts/make_vectors.py"], cwd=ROOT)
        if vectors.returncode != 0:
            failures.append("make_vectors")
        for group, words in commands.items():
            with open(ROOT / OUT / f"{group}.log", "w") as log:
                subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

    lines = []
    for group, setting in GROUPS.items():
        try:
            values = read_values(ROOT / OUT / group / "spec" / "values.csv")
        except CrossingError as error:
            print(error, file=sys.stderr)
            values = {}
        lines += lines_of(specs, values, setting["rows"], crossings, setting["at"])

    try:
        with open(sums_file) as handle:
            sums = [tuple(line.strip().split(",")) for line in handle if line.strip()]
        gaps = gap_lines(crossings)
        laws = law_lines([corner["name"] for corner in corners])
    except (OSError, ValueError) as error:
        sys.exit(f"crossings: {error}")
    write_doc(ROOT / DOC, corners, crossings, lines, list(commands.values()), sums, gaps, laws)

    failures += [f"{line['row']} {line['setting']}".strip() + f": {line['verdict']}"
                 for line in lines if line["verdict"] != "met"]
    for failure in failures:
        print(f"crossings: {failure}")
    print(f"crossings: {len(lines)} lines, {len(failures)} failing, written to {DOC}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
