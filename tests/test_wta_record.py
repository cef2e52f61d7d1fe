import pytest

from wta_record import RecordError, gathered, read_tables, rst


def corner_record(path, corner, margin, share):
    tables = [
        rst("Decision node coupling, extracted wiring in fF", ["Node", "vss", "total"],
            [["n0", "14.61", "38.0"], ["spread", "0.47", ""]]),
        rst("Headroom in the ripple trough, mV (vdd 1.750 V)", ["Device", "abs(vds)", "vdsat", "Margin"],
            [["M8", "400", "80", str(margin)], ["R8", "156 (drop)", "", ""]]),
        rst("Offset shares near 16 uA, sigma of two cells in % of IB",
            ["Device", "gm/I (1/V)", "Sigma of the difference", "Share, gm/I", "Share, simulated", "Kit parameter"],
            [["T1", "18.6", "1.73 mV", "0.94", str(share), "sw_mm"], ["T2", "20.7", "1.73 mV", "", "0.02", "sw_mm"]]),
        rst("Decision node n3 with row 3 leading, fF", ["Part", "Capacitance"],
            [["wiring to vss", "14.8"], ["wiring to in2", "0.1"], ["T2 gate", "92.2"]]),
        rst("Dead band", ["Figure", "Value"], [["Static resolution, DC", "0.66% of IB"]]),
        rst("Tie of rows 2 and 3 at 16 uA", ["Figure", "Value"], [["Split, n3 less n2", "12.4 mV"]]),
        rst("Loop poles, runner-up 0.8 uA behind", ["Winner (uA)", "C n0 (fF)", "wta_loop margin (deg)"],
            [["4", "205", "54.7"], ["16", "205", "62.2"]]),
    ]
    file = path / f"{corner}.rst"
    file.write_text(f"Winner-take-all record, {corner}\n\n" + "\n".join(tables))
    return file


def test_gathered_known_answer(tmp_path):
    files = [corner_record(tmp_path, "tt", 321, 0.915), corner_record(tmp_path, "ff_hot", 577, 0.938)]
    assert read_tables(files[0])["Dead band"][1] == ["Static resolution, DC", "0.66% of IB"]
    text = gathered(files)
    # a corner a column, resistors by their drop, small wiring left out, the loop turned on its side
    assert "   * - M8\n     - 321\n     - 577" in text
    assert "   * - R8 (drop)\n     - 156\n     - 156" in text
    assert "   * - T1\n     - 0.915\n     - 0.938" in text
    assert "wiring to in2" not in text
    assert "   * - wta_loop margin (deg)\n     - 54.7\n     - 62.2" in text
    assert "   * - spread\n     - 0.47" in text


def test_gathered_needs_ff_hot(tmp_path):
    with pytest.raises(RecordError):
        gathered([corner_record(tmp_path, "tt", 321, 0.915)])
