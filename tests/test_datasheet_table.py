import os

import pytest

from datasheet_table import (BEGIN, END, README_BEGIN, README_END, TIMES_BEGIN, TIMES_END, TableError,
                             bench_times, insert, load_specs, main, read_values, results, table)

CONFIG = """
[[spec]]
name = "gain"
about = "row gain error"
figure = "row_dc.gain_error_pct"
max = 2
unit = "%"

[[spec]]
name = "margin"
about = "loop phase margin"
figure = "wta_loop.phase_margin_deg"
min = 45
unit = "deg"
at = {iwin_ua = [4, 16]}

[[spec]]
name = "gap"
about = "model gap"
figure = "model.correct_1p5pct"
min = 8
unit = "vectors"
stretch = true
"""

VALUES = """row,where,value,unit,netlist
gain,tt,0.5,%,schematic
gain,ss_cold,1.25,%,schematic
gain,ff_hot,0.25,%,schematic
margin,tt iwin_ua=4,62,deg,schematic
margin,tt iwin_ua=16,64,deg,schematic
margin,ff_hot iwin_ua=4,58,deg,schematic
"""

DATASHEET = f"# Datasheet\n\nText above.\n\n{BEGIN}\nold rows\n{END}\n\nText below.\n"


def write(tmp_path, values=VALUES):
    (tmp_path / "durvek.toml").write_text(CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(DATASHEET)
    return run, sheet


def test_known_answer(tmp_path):
    run, sheet = write(tmp_path)
    assert main([str(run), "--config", str(tmp_path / "durvek.toml"), "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert text.startswith("# Datasheet\n\nText above.\n\n" + BEGIN + "\n")
    assert text.endswith(END + "\n\nText below.\n")
    assert "old rows" not in text
    assert "| gain | row gain error | 0.25 | 0.5 | 1.25 | at most 2 | % | extracted core, cells and winner-take-all |" in text
    assert "| margin | loop phase margin | 58 | 62 to 64 | 64 | at least 45 | deg | extracted winner-take-all |" in text
    assert ("| gap | model gap | not measured | not measured | not measured | at least 8 (stretch)"
            " | vectors | model |") in text


@pytest.mark.parametrize("first,second", [("0.1", "3.5"), ("3.5", "0.1")])
def test_min_and_max_in_both_orders(tmp_path, first, second):
    run, _ = write(tmp_path, f"row,where,value\ngain,ss_cold,{first}\ngain,ff_hot,{second}\n")
    specs = load_specs("durvek.toml", tmp_path)
    lines = table(specs, read_values(run / "spec" / "values.csv"), run)
    assert "| gain | row gain error | 0.1 | not measured | 3.5 | at most 2 | % | extracted core, cells and winner-take-all |" in lines


def test_missing_or_garbled_values_fail(tmp_path):
    run, sheet = write(tmp_path, "row,where,value\ngain,tt,fast\n")
    with pytest.raises(TableError):
        read_values(run / "spec" / "values.csv")
    assert main([str(run), "--config", str(tmp_path / "durvek.toml"), "--datasheet", str(sheet)]) == 1
    assert sheet.read_text() == DATASHEET
    with pytest.raises(TableError):
        read_values(tmp_path / "absent.csv")
    (run / "spec" / "values.csv").write_text("name,value\ngain,1\n")
    with pytest.raises(TableError):
        read_values(run / "spec" / "values.csv")


def test_stale_row_fails(tmp_path):
    run, _ = write(tmp_path, VALUES + "removed,tt,1.0,%,schematic\n")
    with pytest.raises(TableError):
        table(load_specs("durvek.toml", tmp_path), read_values(run / "spec" / "values.csv"), run)


def test_markers_are_required():
    with pytest.raises(TableError):
        insert("# Datasheet\n" + BEGIN + "\n", ["row"])
    with pytest.raises(TableError):
        insert(f"{END}\n{BEGIN}\n", ["row"])
    assert insert(f"a\n{BEGIN}\n{END}\nb", ["row"]) == f"a\n{BEGIN}\nrow\n{END}\nb"


README = f"# Macro\n\n{README_BEGIN}\nold results\n{README_END}\n\n{TIMES_BEGIN}\n{TIMES_END}\n"


def test_readme_results_known_answer(tmp_path):
    run, sheet = write(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    folder = run / "spec" / "row_dc" / "tt"
    folder.mkdir(parents=True)
    for name, when in (("run.sp", 1000), ("run.log", 1090)):
        (folder / name).write_text(name)
        os.utime(folder / name, (when, when))
    assert main([str(run), "--config", str(tmp_path / "durvek.toml"), "--datasheet", str(sheet),
                 "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old results" not in text
    assert "| row_dc | 1 | 1.5 |" in text
    assert ("| gain | row gain error | at most 2 % | 1.25 % | ss_cold | met"
            " | extracted core, cells and winner-take-all |") in text
    assert "| margin | loop phase margin | at least 45 deg | 58 deg | ff_hot iwin_ua=4 | met |" in text
    assert "| gap | model gap | at least 8 (stretch) vectors | not measured |  | not met | model |" in text


@pytest.mark.parametrize("first,second", [("1.5", "2.5"), ("2.5", "1.5")])
def test_readme_worst_in_both_orders(tmp_path, first, second):
    run, _ = write(tmp_path, f"row,where,value\ngain,ss_cold,{first}\ngain,ff_hot,{second}\n"
                             f"margin,tt iwin_ua=4,{40 + float(first)}\nmargin,tt iwin_ua=16,{40 + float(second)}\n")
    specs = load_specs("durvek.toml", tmp_path)
    lines = results(specs, read_values(run / "spec" / "values.csv"), run)
    gain_where = "ss_cold" if first == "2.5" else "ff_hot"
    margin_where = "tt iwin_ua=4" if first == "1.5" else "tt iwin_ua=16"
    assert any(line.startswith(f"| gain | row gain error | at most 2 % | 2.5 % | {gain_where} | not met |")
               for line in lines)
    assert any(line.startswith(f"| margin | loop phase margin | at least 45 deg | 41.5 deg | {margin_where} | not met |")
               for line in lines)


def test_readme_without_markers_fails_and_writes_nothing(tmp_path):
    run, sheet = write(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("# Macro\n\nno markers\n")
    assert main([str(run), "--config", str(tmp_path / "durvek.toml"), "--datasheet", str(sheet),
                 "--readme", str(readme)]) == 1
    assert sheet.read_text() == DATASHEET
    assert readme.read_text() == "# Macro\n\nno markers\n"


OFFSET_VALUES = """row,where,value
cell_offset,"tt distance=0, sigma of 40 samples",0.3
cell_offset,"tt distance=1, sigma of 40 samples",0.4
cell_offset,"ss_cold distance=0, sigma of 40 samples",0.5
cell_offset,"ff_hot distance=0, sigma of 40 samples",0.6
row_amp_offset,"tt distance=0, sigma of 40 samples",0.0
row_amp_offset,"ss_cold distance=0, sigma of 40 samples",1.2
row_amp_offset,"ff_hot distance=0, sigma of 40 samples",0.8
wta_offset,"tt, sigma of 40 samples",0.0
wta_offset,"ss_cold, sigma of 40 samples",0.0
wta_offset,"ff_hot, sigma of 40 samples",0.0
comparator_offset,"tt, sigma of 40 samples",1.0
comparator_offset,"ss_cold, sigma of 40 samples",1.1
comparator_offset,"ff_hot, sigma of 40 samples",1.2
wta_deadband,tt,1.5
wta_deadband,ss_cold,1.6
wta_deadband,ff_hot,1.7
wta_deadband_fast,tt,2.0
wta_deadband_fast,ss_cold,2.1
wta_deadband_fast,ff_hot,2.2
"""


def test_offsets_known_answer():
    from datasheet_table import offsets
    values = {}
    for line in OFFSET_VALUES.splitlines()[1:]:
        row, rest = line.split(",", 1)
        where, value = rest.rsplit(",", 1)
        values.setdefault(row, []).append((where.strip('"'), float(value)))
    lines = offsets(values, "run")
    # cells worst of their distances; the sum is cells, row amplifier and winner-take-all only
    assert "| cells, worst of x = t, 40% and full difference | 0.40 | 0.50 | 0.60 |" in lines
    assert "| sum in quadrature | 0.40 | 1.30 | 1.00 |" in lines
    assert "| comparator trip | 1.00 | 1.10 | 1.20 |" in lines
    assert "| dead band at the fast sequence's 80 ns read | 2.00 | 2.10 | 2.20 |" in lines
    values["wta_deadband"] = values["wta_deadband"][:2]
    with pytest.raises(TableError):
        offsets(values, "run")


def stamp_run(tmp_path, spans):
    """A run folder whose run folders span the given seconds, with a link of another time."""
    run = tmp_path / "timed"
    for bench, seconds in spans.items():
        for index, span in enumerate(seconds):
            folder = run / "spec" / bench / f"tt_{index}"
            folder.mkdir(parents=True)
            for name, offset in (("run.sp", 0), ("run.log", span)):
                (folder / name).write_text(name)
                os.utime(folder / name, (1000 + offset, 1000 + offset))
            (folder / "cosim").symlink_to(tmp_path)
    return run


def test_bench_times_known_answer(tmp_path):
    run = stamp_run(tmp_path, {"short": [60, 30], "long": [600]})
    os.utime(tmp_path, (10, 10))
    assert bench_times(run) == ["| Testbench | Runs | Minutes, summed |", "|---|---|---|",
                                "| long | 1 | 10.0 |", "| short | 2 | 1.5 |"]


def test_bench_times_missing_run_fails(tmp_path):
    with pytest.raises(TableError):
        bench_times(tmp_path / "absent")
    run = stamp_run(tmp_path, {"short": [60]})
    (run / "spec" / "short" / "tt_0" / "run.log").unlink()
    with pytest.raises(TableError):
        bench_times(run)
