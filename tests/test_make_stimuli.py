import pytest

from make_stimuli import (CLOCK_PERIOD_NS, FAST_VECTOR_PERIOD_NS, RIPPLE_PERIOD_NS, first_strobe,
                          ripple_points, square, stimuli, strobe_times, wake_cycles)


def test_square_levels_and_edges():
    assert square(10.0, 0.0) == 1.0
    assert square(35.0, 0.0) == -1.0
    assert square(1.0, 0.0) == pytest.approx(0.0)
    assert square(26.0, 0.0) == pytest.approx(0.0)
    assert square(35.0, 25.0) == 1.0


def test_ripple_edges_are_two_ns():
    points = ripple_points(8)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if abs(v1 - v0) > 1e-9:
            assert (t1 - t0) >= 2.0 - 1e-9 or abs(v1 - v0) < 2.0


def test_captures_see_eight_ripple_phases():
    count = 8
    phases = []
    for k, strobe in enumerate(strobe_times(count)):
        sampling_edge = (int((strobe - 10.0) // CLOCK_PERIOD_NS) + 1) * CLOCK_PERIOD_NS + 10.0
        capture = sampling_edge + 7 * CLOCK_PERIOD_NS
        phases.append((capture + k * RIPPLE_PERIOD_NS / count) % RIPPLE_PERIOD_NS)
    steps = sorted(round(p, 3) for p in phases)
    assert len(set(steps)) == count
    gaps = [b - a for a, b in zip(steps, steps[1:])]
    assert all(gap == pytest.approx(RIPPLE_PERIOD_NS / count) for gap in gaps)


def test_first_strobe_follows_a_clock_edge():
    assert (first_strobe(45) - 10.0) % CLOCK_PERIOD_NS == pytest.approx(2.0)
    assert (first_strobe() - 10.0) % CLOCK_PERIOD_NS == pytest.approx(2.0)


def test_first_strobe_waits_for_ready():
    # reset released at 41 ns; the first rising edge after it is at 50.5 ns
    ready = 50.5 + (wake_cycles() - 1) * CLOCK_PERIOD_NS
    assert ready < first_strobe() < ready + CLOCK_PERIOD_NS + 2.0


def test_fast_captures_see_distinct_ripple_phases():
    count = 8
    phases = set()
    for k, strobe in enumerate(strobe_times(count, FAST_VECTOR_PERIOD_NS)):
        assert (strobe - 10.0) % CLOCK_PERIOD_NS == pytest.approx(2.0)
        sampling_edge = (int((strobe - 10.0) // CLOCK_PERIOD_NS) + 1) * CLOCK_PERIOD_NS + 10.0
        capture = sampling_edge + 4 * CLOCK_PERIOD_NS
        phases.add(round((capture + k * RIPPLE_PERIOD_NS / count) % RIPPLE_PERIOD_NS, 3))
    assert len(phases) == count


def test_mode_pins():
    vector = {"name": "a", "x": [0.6] * 4, "t": [[0.6] * 4] * 4, "winner": 0}
    assert "vsrc_fast src_fast 0 dc {vdd}" in stimuli([vector], ripple=False, fast=True)
    text = stimuli([vector], ripple=False)
    assert "vsrc_fast src_fast 0 dc 0" in text
    assert "vsrc_en src_en 0 dc {vdd}" in text
