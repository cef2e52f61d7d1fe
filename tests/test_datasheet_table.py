import pytest

from datasheet_table import BEGIN, END, TableError, insert, load_specs, main, read_values, table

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
