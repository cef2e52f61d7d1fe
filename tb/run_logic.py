#!/usr/bin/env python3

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "model/durvek_model.sv"]
PARAMS = ROOT / "model/params/tt.txt"
VECTORS = ROOT / "tests/cases/vectors_4pct.csv"


class BenchError(Exception):
    pass


def summary(text, name):
    """The count on the one line 'name = N' of a bench's output."""
    found = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0].strip())
    if not match:
        raise BenchError(f"garbled summary line: {found[0]!r}")
    return int(match.group(1))


def model_counts(text):
    checks = summary(text, "checks")
    if checks == 0:
        raise BenchError("the model bench made no checks")
    return summary(text, "failures"), checks


def reset_count(text):
    return summary(text, "unknown_outputs")


def simulate(work, bench, plusargs):
    image = work / f"{bench}.vvp"
    sources = [str(path) for path in SOURCES + [ROOT / f"tb/{bench}.sv"]]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work)
    (work / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"{bench} stopped (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        work = Path(signoff_dir)
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="durvek_logic_"))

    try:
        model_output = simulate(work, "durvek_tb", [f"+params={PARAMS}", f"+vectors={VECTORS}"])
        failures, checks = model_counts(model_output)
        for line in model_output.splitlines():
            if line.startswith("FAIL"):
                print(line)
        reset_output = simulate(work, "reset_tb", [f"+params={PARAMS}"])
        unknown = reset_count(reset_output)
        for line in reset_output.splitlines():
            if line.startswith("UNKNOWN"):
                print(line)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
