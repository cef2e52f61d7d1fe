import numpy as np
import pytest

from dcell_law import LawError, deck, grid, read_corners, read_sweep


def write_sweep(path, levels, current_ua, bus_v=0.45):
    bus = np.broadcast_to(bus_v, np.shape(levels))
    path.write_text("".join(f" {x:.6e}  {value:.6e}  {level:.6e}\n"
                            for x, value, level in zip(levels, current_ua, bus)))


def test_grid_covers_the_divided_range():
    levels = grid()
    assert levels[0] <= 0.6 * 0.4 * 100 / 101 and levels[-1] >= 0.48
    assert np.allclose(np.diff(levels), 0.005)


def test_sweep_known_answer(tmp_path):
    levels = grid()
    current = 1.0 + 2.0 * np.abs(levels - 0.36) / 0.12
    bus = 0.40 + 0.1 * (levels - levels[0])
    write_sweep(tmp_path / "sweep.txt", levels, current, bus)
    values, held = read_sweep(tmp_path / "sweep.txt", levels)
    assert values[np.argmin(np.abs(levels - 0.36))] == pytest.approx(1.0)
    assert values[np.argmin(np.abs(levels - 0.48))] == pytest.approx(3.0)
    assert held[0] == pytest.approx(0.40) and held[-1] == pytest.approx(0.426)


def test_sweep_refuses_reversed_sign_and_bad_files(tmp_path):
    levels = grid()
    write_sweep(tmp_path / "negative.txt", levels, -np.ones(len(levels)))
    with pytest.raises(LawError):
        read_sweep(tmp_path / "negative.txt", levels)
    write_sweep(tmp_path / "loose.txt", levels, np.ones(len(levels)), bus_v=1.7)
    with pytest.raises(LawError):
        read_sweep(tmp_path / "loose.txt", levels)
    write_sweep(tmp_path / "short.txt", levels[:-3], np.ones(len(levels) - 3))
    with pytest.raises(LawError):
        read_sweep(tmp_path / "short.txt", levels)
    (tmp_path / "garbled.txt").write_text("0.23 nope 0.45\n")
    with pytest.raises(LawError):
        read_sweep(tmp_path / "garbled.txt", levels)
    with pytest.raises(LawError):
        read_sweep(tmp_path / "absent.txt", levels)


def test_corners_come_from_the_configurations():
    corners = read_corners()
    assert corners["ss_cold"] == {"process": "ss", "vdd": 1.71, "temp": -40, "passives": "high"}
    assert corners["ff_low_hot"] == {"process": "ff", "vdd": 1.71, "temp": 105, "passives": "typical"}
    assert {"tt", "ff_hot", "ss_low_hot", "ss_high_cold", "ss_cold_passives_low",
            "ff_hot_passives_high"} <= set(corners)


def test_deck_holds_the_corner():
    text = deck("ss_cold_passives_low", grid())
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp -40" in text
    assert "vdd vdd 0 1.71" in text
    assert " core" in text and "vmeter cell row0 0" in text
    assert "vbus" not in text
    assert text.count("wrdata") == len(grid())
    text = deck("tt", grid())
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text
