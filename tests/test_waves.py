import pytest

from waves import WaveError, crossings, first_crossing, read_wrdata, value_at, winner


def write_wrdata(path, rows):
    path.write_text("".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))


def test_read_two_vectors(tmp_path):
    path = tmp_path / "w"
    write_wrdata(path, [(0, 0.0, 0, 1.0), (1e-9, 0.5, 1e-9, 2.0)])
    waves = read_wrdata(path, ["a", "b"])
    assert waves["a"] == ([0.0, 1e-9], [0.0, 0.5])
    assert waves["b"][1] == [1.0, 2.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent", ["a"])


@pytest.mark.parametrize("line", ["0 1 2\n", "0 x\n", "0 nan\n"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "w"
    path.write_text("0 0\n" + line + "2e-9 1\n")
    with pytest.raises(WaveError):
        read_wrdata(path, ["a"])


def test_crossing_of_a_ramp():
    ramp = ([0.0, 10e-9, 20e-9], [0.0, 1.0, 0.0])
    assert first_crossing(ramp, 0.25) == pytest.approx(2.5e-9)
    assert first_crossing(ramp, 0.25, rising=False) == pytest.approx(17.5e-9)
    assert crossings(ramp, 0.25, start=5e-9) == []


def test_no_crossing_fails():
    with pytest.raises(WaveError):
        first_crossing(([0.0, 1.0], [0.0, 0.1]), 0.5)


def test_value_at_interpolates_and_bounds():
    wave = ([0.0, 2.0], [1.0, 3.0])
    assert value_at(wave, 0.5) == pytest.approx(1.5)
    with pytest.raises(WaveError):
        value_at(wave, 2.5)


@pytest.mark.parametrize("index", range(4))
def test_winner_names_the_single_high_input(index):
    levels = [False] * 4
    levels[index] = True
    assert winner(levels) == index


@pytest.mark.parametrize("pair", [(0, 3), (3, 0), (1, 2), (2, 1)])
def test_winner_fails_on_two_equal_high_inputs(pair):
    levels = [False] * 4
    for index in pair:
        levels[index] = True
    with pytest.raises(WaveError):
        winner(levels)


def test_winner_fails_on_no_high_input():
    with pytest.raises(WaveError):
        winner([False] * 4)


@pytest.mark.parametrize("missing", [0, 3])
def test_winner_fails_on_a_missing_waveform(missing):
    levels = [False, True, False, False] if missing != 1 else [True, False, False, False]
    levels[missing] = None
    with pytest.raises(WaveError):
        winner(levels)
