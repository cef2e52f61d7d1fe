import numpy as np
import pytest

from make_vectors import DIVIDED_PER_V, Law, VectorError, gaps, misses, read_law

LEVELS = np.round(np.arange(0.23, 0.4901, 0.01), 6)


def linear_law():
    x, t = np.meshgrid(LEVELS, LEVELS)
    return Law(LEVELS, 2.0 * x + 10.0 * t)


def test_interpolation_known_answer():
    law = linear_law()
    assert law.at_divided(0.3037, 0.4512) == pytest.approx(2.0 * 0.3037 + 10.0 * 0.4512)
    assert law.at_divided(0.49, 0.23) == pytest.approx(2.0 * 0.49 + 10.0 * 0.23)
    assert law.at_pins(1.0, 0.75) == pytest.approx((2.0 * 1.0 + 10.0 * 0.75) * DIVIDED_PER_V)


def test_interpolation_refuses_outside_grid():
    with pytest.raises(VectorError):
        linear_law().at_divided(0.20, 0.30)
    with pytest.raises(VectorError):
        linear_law().at_pins(1.3, 0.9)


def test_gap_sign_and_size():
    laws = {"tt": linear_law()}
    x = [900, 900, 900, 900]
    templates = [[900] * 4, [950] * 4, [1000, 900, 900, 900], [850] * 4]
    result = gaps(laws, x, templates, 0)["tt"]
    assert result[0] == pytest.approx(0.0)
    assert result[1] == pytest.approx(10.0 * 0.200 * DIVIDED_PER_V, rel=1e-6)
    assert result[2] == pytest.approx(10.0 * 0.100 * DIVIDED_PER_V, rel=1e-6)
    assert result[3] == pytest.approx(-10.0 * 0.200 * DIVIDED_PER_V, rel=1e-6)


@pytest.mark.parametrize("near,far", [(960, 1000), (1000, 960)])
def test_miss_takes_the_closest_loser_in_either_order(near, far):
    steep = linear_law()
    steep.current = 2.0 * steep.current
    laws = {"tt": linear_law(), "ss_cold": steep}
    vector = {"name": "v", "x": [900] * 4, "winner": 1,
              "t": [[near] + [900] * 3, [900] * 4, [far] + [900] * 3, [1100] * 4]}
    found = misses(laws, [vector], gap_ua=1.0)
    closest = 10.0 * (min(near, far) - 900) / 1000 * DIVIDED_PER_V
    assert [(name, corner) for name, corner, _ in found] == [("v", "tt"), ("v", "ss_cold")]
    assert found[0][2] == pytest.approx(closest, rel=1e-6)
    assert found[1][2] == pytest.approx(2 * closest, rel=1e-6)


def test_garbled_or_missing_law_fails(tmp_path):
    with pytest.raises(OSError):
        read_law(tmp_path / "absent.csv")
    path = tmp_path / "law.csv"
    path.write_text("# law\nx_v,t_v,current_ua\n0.23,0.23,1.0\n0.23,0.24,abc\n")
    with pytest.raises(VectorError):
        read_law(path)
    path.write_text("# law\nx_v,t_v,current_ua\n0.23,0.23,1.0\n0.24,0.23,1.1\n0.23,0.24,1.1\n")
    with pytest.raises(VectorError):
        read_law(path)
