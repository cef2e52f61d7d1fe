import numpy as np
import pytest

from make_vectors import DIVIDED_PER_V, Law
from model_records import (RecordError, closest_gap, draw_offsets, lowest_clean_gap, main, offset_sigmas_ua,
                           read_results, read_sigmas, tally, worst_corner)

VALUES = """row,where,value,unit,netlist
cell_offset,"tt distance=0, sigma of 40 samples",0.5,% of IB,schematic
cell_offset,"tt distance=1, sigma of 40 samples",1.0,% of IB,schematic
wta_offset,"tt, sigma of 40 samples",2.0,% of IB,schematic
comparator_offset,"tt, sigma of 40 samples",1.5,% of IB,schematic
row_spread,"tt, sigma of 40 samples",0.25,% of IB,schematic
"""


def test_sigmas_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    sigmas = read_sigmas(path)
    assert sigmas["cell_offset"]["value"] == 1.0
    ua = offset_sigmas_ua(sigmas)
    assert ua["cell"] == pytest.approx(0.2 / np.sqrt(2))
    assert ua["wta"] == pytest.approx(0.4 / np.sqrt(2))
    assert ua["row"] == pytest.approx(0.05)
    assert ua["comparator"] == pytest.approx(0.3)


def test_offset_draw_spread():
    sigmas = {"cell": 0.1, "wta": 0.2, "row": 0.05, "comparator": 0.3}
    row, comparator = draw_offsets(sigmas, np.random.default_rng(1), 50000)
    assert row.shape == comparator.shape == (50000, 4)
    assert row.std() == pytest.approx(np.sqrt(0.1 ** 2 + 0.2 ** 2 + 0.05 ** 2), rel=0.02)
    assert comparator.std() == pytest.approx(0.3, rel=0.02)
    assert abs(row.mean()) < 0.01
    again, _ = draw_offsets(sigmas, np.random.default_rng(1), 50000)
    assert np.array_equal(row, again)


def test_tally_known_answer():
    results = [(2, True, False), (1, True, False), (0, True, True), (None, False, False), (3, True, False)]
    counts = tally(results, [2, 2, 0, 1, 3])
    assert counts == {"right": 2, "wrong": 1, "no_winner": 1, "no_valid": 1}
    with pytest.raises(RecordError):
        tally(results, [0, 1])


@pytest.mark.parametrize("order", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]])
def test_worst_corner_in_both_orders(order):
    fractions = {"tt": 0.9, "ss_cold": 0.7, "ff_hot": 0.95}
    assert worst_corner({corner: fractions[corner] for corner in order}) == "ss_cold"


@pytest.mark.parametrize("near,far", [(960, 1000), (1000, 960)])
def test_closest_gap_in_both_orders(near, far):
    levels = np.round(np.arange(0.23, 0.4901, 0.01), 6)
    x, t = np.meshgrid(levels, levels)
    law = Law(levels, 10.0 * t)
    templates = [[near] * 4, [900] * 4, [far] * 4, [1100] * 4]
    gap = closest_gap(law, [900] * 4, templates, 1)
    assert gap == pytest.approx(10.0 * 4 * 0.060 * DIVIDED_PER_V, rel=1e-6)


def test_results_must_be_complete():
    text = ("decision 0 index 1 valid 1 no_winner 0 row_ua 16.1 15.2 14.0 13.0\n"
            "decision 1 index x valid 0 no_winner 0 row_ua 0.0 0.0 0.0 0.0\ndecisions 2\n")
    assert read_results(text, 2) == [(1, True, False), (None, False, False)]
    with pytest.raises(RecordError):
        read_results(text, 3)
    with pytest.raises(RecordError):
        read_results(text.replace("decisions 2\n", ""), 2)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(RecordError):
        read_sigmas(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("row_spread", "row_other"))
    with pytest.raises(RecordError):
        read_sigmas(path)
    path.write_text(VALUES.replace("2.0,%", "two,%"))
    with pytest.raises(RecordError):
        read_sigmas(path)
    path.write_text("not,a,table\n1,2,3\n")
    with pytest.raises(RecordError):
        read_sigmas(path)
    assert main(["--run", str(tmp_path / "absent"), "--out", str(tmp_path / "out"),
                 "--doc", str(tmp_path / "doc.rst"), "--csv", str(tmp_path / "gap.csv")]) == 1
    assert not (tmp_path / "doc.rst").exists()


def test_lowest_clean_gap_needs_every_wider_gap_right():
    rows = [{"gap_pct_ib": gap, "right": right, "vectors": 10}
            for gap, right in [(0.5, 10), (1.0, 9), (2.0, 10), (4.0, 10)]]
    assert lowest_clean_gap(rows) == 2.0
    rows[1]["right"] = 10
    assert lowest_clean_gap(rows) == 0.5
    rows[3]["right"] = 0
    assert lowest_clean_gap(rows) is None


def test_sigmas_follow_the_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + VALUES.split("\n", 1)[1].replace('"tt', '"ss_cold').replace("0.5,", "0.7,")
                    .replace("2.0,", "3.0,"))
    typical, cold = read_sigmas(path, "tt"), read_sigmas(path, "ss_cold")
    assert typical["wta_offset"]["value"] == 2.0
    assert cold["wta_offset"]["value"] == 3.0
    assert cold["cell_offset"]["value"] == 1.0
    assert cold["row_spread"]["value"] == 0.25
    with pytest.raises(RecordError):
        read_sigmas(path, "ff_hot")
