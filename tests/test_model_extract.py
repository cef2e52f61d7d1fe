import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("extract", ROOT / "model" / "extract.py")
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)

KNOWN_LAW = {"law_a0": 0.9, "law_a1": 60.0, "law_a2": -500.0, "law_a3": 1800.0,
             "law_b0": 0.07, "law_b1": -1.3, "law_b2": 40.0, "law_b3": -480.0, "law_acc": -0.33}


def law_grid():
    levels = np.arange(0.23, 0.491, 0.02)
    x_div, t_div = np.meshgrid(levels, levels)
    return x_div.ravel(), t_div.ravel()


def test_law_fit_recovers_known_coefficients():
    x_div, t_div = law_grid()
    current = extract.law_current(KNOWN_LAW, x_div, t_div)
    fitted, error = extract.fit_law(x_div, t_div, current)
    assert error < 1e-9
    for name, value in KNOWN_LAW.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_law_fit_shows_an_odd_law_as_error():
    x_div, t_div = law_grid()
    even = extract.law_current(KNOWN_LAW, x_div, t_div)
    _, error = extract.fit_law(x_div, t_div, even + 5.0 * (x_div - t_div))
    # 5 uA/V over +-0.26 V cannot be absorbed by even terms
    assert error > 0.5


def test_line_and_ratio_fits():
    current = np.arange(0.0, 13.0)
    intercept, slope, error = extract.fit_line(current, 19.9 - 0.998 * current)
    assert intercept == pytest.approx(19.9) and slope == pytest.approx(-0.998) and error < 1e-9
    ratio, error = extract.fit_ratio([0.6, 0.9, 1.2], [0.2376, 0.3564, 0.4752])
    assert ratio == pytest.approx(0.396) and error < 1e-9
    with pytest.raises(extract.ExtractError):
        extract.fit_line([1.0, 1.0, 1.0], [2.0, 3.0, 4.0])


def test_softmax_fit_recovers_tail_and_width():
    sweep = np.linspace(15.0, 17.0, 81)
    rows = np.column_stack([sweep, np.full_like(sweep, 16.0), np.full_like(sweep, 12.0),
                            np.full_like(sweep, 12.0)])
    outputs = 8.3 * extract.softmax(rows, 0.09)
    tail, width, error = extract.fit_softmax(rows, outputs)
    assert tail == pytest.approx(8.3, rel=1e-4)
    assert width == pytest.approx(0.09, rel=1e-3)
    assert error < 1e-3


def test_softmax_fit_refuses_a_flat_sweep():
    rows = np.tile([16.0, 16.0, 12.0, 12.0], (10, 1))
    with pytest.raises(extract.ExtractError):
        extract.fit_softmax(rows, np.tile([8.0, 0.0, 0.0, 0.0], (10, 1)))


def test_crossing_direction_and_missing_edge():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert extract.crossing(x, [0.0, 0.0, 1.8, 1.8], 0.9) == pytest.approx(1.5)
    assert extract.crossing(x, [1.8, 1.8, 0.0, 0.0], 0.9, rising=False) == pytest.approx(1.5)
    with pytest.raises(extract.ExtractError):
        extract.crossing(x, [1.8, 1.8, 0.0, 0.0], 0.9, rising=True)
    with pytest.raises(extract.ExtractError):
        extract.crossing(x, [0.0, 1.8, 1.8, 1.8], 0.9, after=2.5)


@pytest.mark.parametrize("first, second", [(0.05, 0.40), (0.40, 0.05)])
def test_worst_difference_either_order(first, second):
    model = [[14.0, 13.0, 12.0, 11.0], [10.0, 11.0, 12.0, 13.0]]
    transistors = [[14.0 + first, 13.0, 12.0, 11.0], [10.0, 11.0, 12.0 - second, 13.0]]
    worst, position = extract.worst_difference(model, transistors)
    assert worst == pytest.approx(max(first, second))
    assert position == ((0, 0) if first > second else (1, 2))
    with pytest.raises(extract.ExtractError):
        extract.worst_difference(model, transistors[:1])


def test_single_high_and_decision_counts():
    assert extract.single_high([1.8, 0.0, 0.0, 0.0], 0.9) == 0
    assert extract.single_high([0.0, 0.0, 0.0, 1.8], 0.9) == 3
    assert extract.single_high([1.8, 1.8, 0.0, 0.0], 0.9) is None
    assert extract.single_high([0.0, 0.0, 0.0, 0.0], 0.9) is None
    results = [{"index": 1, "valid": True, "no_winner": False},
               {"index": 0, "valid": True, "no_winner": True},
               {"index": 2, "valid": False, "no_winner": False}]
    assert extract.count_mismatches(results, [1, None, 2]) == 1
    assert extract.count_correct(results, [{"winner": 1}, {"winner": 0}, {"winner": 2}]) == 1


def write_wrdata(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n"
                                                      for row in rows))


def test_read_sweep_known_file_and_failures(tmp_path):
    good = tmp_path / "good.txt"
    write_wrdata(good, ["i-sweep", "input_ua", "output_ua"], [[0, 0.0, 19.9], [1e-6, 1.0, 18.9]])
    table = extract.read_sweep(good, ["input_ua", "output_ua"], rows=2)
    assert table["output_ua"][1] == pytest.approx(18.9)

    with pytest.raises(extract.ExtractError):
        extract.read_sweep(tmp_path / "missing.txt", ["input_ua"])
    with pytest.raises(extract.ExtractError):
        extract.read_sweep(good, ["input_ua"], rows=3)
    with pytest.raises(extract.ExtractError):
        extract.read_sweep(good, ["current"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("i-sweep input_ua output_ua\n0 0 19.9\n1e-6 1.0 nan\n")
    with pytest.raises(extract.ExtractError):
        extract.read_sweep(garbled, ["input_ua", "output_ua"])
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("i-sweep input_ua output_ua\n0 0 19.9\n1e-6 1.0\n")
    with pytest.raises(extract.ExtractError):
        extract.read_sweep(ragged, ["input_ua", "output_ua"])


def test_vector_results_must_be_complete():
    log = "vector_result 0 14 13 13 13 1.8 0 0 0\nvector_result 1 12 13 12 12 0 1.8 0 0\n"
    assert extract.parse_vector_results(log, 2)[1][1] == pytest.approx(13.0)
    with pytest.raises(extract.ExtractError):
        extract.parse_vector_results(log, 3)
    with pytest.raises(extract.ExtractError):
        extract.parse_vector_results(log.replace("1.8 0 0\n", "x 0 0\n", 1), 2)


def sample_values():
    return {name: 1.0 for name in extract.PARAMETER_NAMES}


def test_params_round_trip_and_bad_tables(tmp_path):
    path = tmp_path / "params.txt"
    extract.write_params(path, "generated by a test", sample_values())
    assert extract.read_params(path) == sample_values()

    text = path.read_text()
    cases = {
        "missing": text.replace("law_acc 1\n", ""),
        "unknown": text + "law_a4 1\n",
        "repeated": text + "law_acc 1\n",
        "garbled": text.replace("row_gain 1", "row_gain one"),
        "no_value": text.replace("row_gain 1", "row_gain"),
    }
    for name, bad in cases.items():
        (tmp_path / name).write_text(bad)
        with pytest.raises(extract.ExtractError):
            extract.read_params(tmp_path / name)
    with pytest.raises(extract.ExtractError):
        extract.read_params(tmp_path / "absent.txt")
    with pytest.raises(extract.ExtractError):
        extract.write_params(path, "short", {"law_acc": 1.0})


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_committed_tables_read(corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    assert path.read_text().startswith(f"# generated by make model-params with model/extract.py at {corner} ")
    extract.read_params(path)


def model_program(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed by the model tests"
    program = tmp_path / "model.vvp"
    extract.subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "model_tb.sv"),
                            str(ROOT / "model" / "durvek_model.sv"), str(ROOT / "rtl" / "sequencer.sv")],
                           check=True)
    return program


def test_model_decides_the_vectors_on_the_tt_table(tmp_path):
    vectors = extract.read_vectors(extract.VECTOR_SETS["4pct"])
    outputs = extract.run_model(tmp_path, ROOT / "model" / "params" / "tt.txt", {"4pct": vectors}, 1.8)
    assert extract.count_correct(outputs["4pct"], vectors) == len(vectors)


@pytest.mark.parametrize("edit", ["drop", "add", "garble"])
def test_model_stops_on_a_bad_table(tmp_path, edit):
    program = model_program(tmp_path)
    lines = (ROOT / "model" / "params" / "tt.txt").read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("wta_width_ua")]
    elif edit == "add":
        lines.append("wta_gain 1")
    else:
        lines = [line.replace(line.split()[1], "abc") if line.startswith("row_gain") else line
                 for line in lines]
    table = tmp_path / "params.txt"
    table.write_text("\n".join(lines) + "\n")
    stimulus = tmp_path / "vectors.txt"
    stimulus.write_text(" ".join(["0.9"] * 20 + ["0"] * 8) + "\n")
    run = extract.subprocess.run(["vvp", "-n", str(program), f"+params={table}", f"+decisions={stimulus}",
                                  "+vdd=1.8"], capture_output=True, text=True)
    assert run.returncode != 0 and "FATAL" in run.stdout + run.stderr
