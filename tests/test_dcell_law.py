import numpy as np
import pytest

from dcell_law import LawError, deck, grid, read_sweep


def write_sweep(path, levels, current_a):
    path.write_text("".join(f" {x:.6e}  {value:.6e}\n" for x, value in zip(levels, current_a)))


def test_grid_covers_the_divided_range():
    levels = grid()
    assert levels[0] <= 0.6 * 0.4 * 100 / 101 and levels[-1] >= 0.48
    assert np.allclose(np.diff(levels), 0.005)


def test_sweep_known_answer(tmp_path):
    levels = grid()
    current = 1e-6 + 2e-6 * np.abs(levels - 0.36) / 0.12
    write_sweep(tmp_path / "sweep.txt", levels, current * 1e6)
    values = read_sweep(tmp_path / "sweep.txt", levels)
    assert values[np.argmin(np.abs(levels - 0.36))] == pytest.approx(1.0)
    assert values[np.argmin(np.abs(levels - 0.48))] == pytest.approx(3.0)


def test_sweep_refuses_reversed_sign_and_bad_files(tmp_path):
    levels = grid()
    write_sweep(tmp_path / "negative.txt", levels, -np.ones(len(levels)))
    with pytest.raises(LawError):
        read_sweep(tmp_path / "negative.txt", levels)
    write_sweep(tmp_path / "short.txt", levels[:-3], np.ones(len(levels) - 3))
    with pytest.raises(LawError):
        read_sweep(tmp_path / "short.txt", levels)
    (tmp_path / "garbled.txt").write_text("0.23 nope\n")
    with pytest.raises(LawError):
        read_sweep(tmp_path / "garbled.txt", levels)
    with pytest.raises(LawError):
        read_sweep(tmp_path / "absent.txt", levels)


def test_deck_holds_the_corner():
    text = deck("ss_cold", grid())
    assert "sky130.lib.spice ss" in text
    assert ".temp -40" in text
    assert "vdd vdd 0 1.71" in text
    assert "vbus bus 0 0.55" in text
    assert text.count("wrdata") == len(grid())
