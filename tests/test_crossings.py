import pytest

from crossings import CrossingError, combinations, lines_of, read_values, worst

SPECS = [
    {"name": "settling", "figure": "step.settle_ns", "max": 50, "unit": "ns"},
    {"name": "margin", "figure": "loop.phase_margin_deg", "min": 60, "unit": "deg",
     "at": {"iin_pct": [0, 80]}},
]


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows))


def test_known_answer(tmp_path):
    write_values(tmp_path / "values.csv", [
        ("settling", "hot", "12.5"), ("settling", "cold", "61"),
        ("margin", "hot iin_pct=0", "86.2"), ("margin", "hot iin_pct=80", "59.5"),
        ("margin", "cold iin_pct=0", "80"), ("margin", "cold iin_pct=80", "77.3"),
    ])
    values = read_values(tmp_path / "values.csv")
    assert values[("margin", "hot", "iin_pct=80")] == pytest.approx(59.5)
    lines = lines_of(SPECS, values, ["settling", "margin"], ["hot", "cold"], {})
    verdicts = {(line["row"], line["setting"]): line["verdict"] for line in lines}
    assert verdicts == {("settling", ""): "missed", ("margin", "iin_pct=0"): "met",
                        ("margin", "iin_pct=80"): "missed"}
    assert lines[0]["worst"] == ("cold", 61.0)
    assert lines[0]["limit"] == "at most 50"
    assert lines[2]["worst"] == ("hot", 59.5)


@pytest.mark.parametrize("first,second", [(10.0, 30.0), (30.0, 10.0)])
def test_worst_in_either_order(first, second):
    figures = {"hot": first, "cold": second}
    assert worst(SPECS[0], figures) == (("hot", 30.0) if first > second else ("cold", 30.0))
    assert worst(SPECS[1], figures) == (("hot", 10.0) if first < second else ("cold", 10.0))


def test_missing_figure_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("settling", "hot", "12.5"), ("settling", "cold", "")])
    values = read_values(tmp_path / "values.csv")
    line = lines_of(SPECS, values, ["settling"], ["hot", "cold"], {})[0]
    assert line["verdict"] == "no figure"
    assert line["worst"] == ("cold", None)
    line = lines_of(SPECS, values, ["settling"], ["hot", "warm"], {})[0]
    assert line["verdict"] == "no figure"


def test_garbled_or_absent_table_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_values(tmp_path / "absent.csv")
    write_values(tmp_path / "values.csv", [("settling", "hot", "fast")])
    with pytest.raises(CrossingError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "other.csv").write_text("name;value\nsettling;12\n")
    with pytest.raises(CrossingError):
        read_values(tmp_path / "other.csv")


def test_settings_and_forced_parameters(tmp_path):
    assert combinations({"iin_pct": [0, 80]}) == ["iin_pct=0", "iin_pct=80"]
    assert combinations({}) == [""]
    write_values(tmp_path / "values.csv", [("margin", "hot iin_pct=0 ripple=1.0", "70"),
                                           ("margin", "hot iin_pct=80 ripple=1.0", "65")])
    lines = lines_of(SPECS, read_values(tmp_path / "values.csv"), ["margin"], ["hot"], {"ripple": 1.0})
    assert [(line["setting"], line["verdict"]) for line in lines] == \
        [("iin_pct=0 ripple=1.0", "met"), ("iin_pct=80 ripple=1.0", "met")]
