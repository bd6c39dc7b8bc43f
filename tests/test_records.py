import numpy as np
import pytest

from dipvane import records, waves
from tests import detector


def flag(time, vdd, lows):
    """Flag released at 0.5 ms and low over each (start, end)."""
    high = time > 0.5e-3
    for start, end in lows:
        high &= ~((time >= start) & (time < end))
    return np.where(high, vdd, 0.0)


def test_flag_runs_in_order_with_open_end():
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (10e-3, 1.8)])
    runs = records.flag_runs(time, vdd, flag(time, vdd, [(2e-3, 3e-3), (6e-3, 20e-3)]))
    assert len(runs) == 2
    assert runs[0] == pytest.approx((2e-3, 3e-3), abs=2e-6)
    assert runs[1][0] == pytest.approx(6e-3, abs=2e-6) and runs[1][1] is None


def test_flag_runs_without_release_fails():
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (2e-3, 1.8)])
    with pytest.raises(waves.WaveformError, match="never releases"):
        records.flag_runs(time, vdd, np.zeros_like(vdd))


def test_power_up_figures():
    time, vdd = detector.supply([(0, 0), (1e-2, 1.8), (1.2e-2, 1.8)])
    reset_n = np.where(vdd > 1.54, vdd, 0.0)
    result = records.power_up_figures(time, vdd, reset_n)
    assert result["release_v"] == pytest.approx(1.54, abs=1e-3)
    assert result["later_resets"] == 0


def test_discharge_figures_first_and_shortest():
    time, vdd = detector.supply([(0, 0), (100e-6, 1.95), (20e-3, 1.2)])
    reset_n = flag(time, vdd, [(5e-3, 5.6e-3), (8e-3, 8.3e-3), (12e-3, 30e-3)])
    result = records.discharge_figures(time, vdd, reset_n, 20e-3)
    assert result["first_assert_s"] == pytest.approx(5e-3, abs=2e-6)
    assert result["resets"] == 3
    assert result["shortest_reset_us"] == pytest.approx(300, abs=2)
    assert result["low_at_end"] == 1


def test_brownout_figures_count_missed_and_spurious():
    # three dips: deep and long with a reset, deep and long with none (missed),
    # shallow with a reset (spurious)
    dips = [(2e-3, 1.0, 200e-6), (5e-3, 1.0, 200e-6), (8e-3, 1.7, 50e-6)]
    points = [(0, 0), (100e-6, 1.8)]
    for start, depth, width in dips:
        edge = records.EDGE
        points += [(start, 1.8), (start + edge, depth), (start + edge + width, depth),
                   (start + 2 * edge + width, 1.8)]
    points.append((11e-3, 1.8))
    time, vdd = detector.supply(points)
    reset_n = flag(time, vdd, [(2.02e-3, 2.7e-3), (8.02e-3, 8.5e-3)])
    result = records.brownout_figures(time, vdd, reset_n, dips, fall_v=1.50, rise_v=1.54)
    assert result["resets"] == 2
    assert result["missed"] == 1
    assert result["spurious"] == 1
    # first reset: back at 2.22 ms, released at 2.7 ms
    assert result["shortest_reset_us"] == pytest.approx(430, abs=5)


def test_brownout_profile_is_fixed_and_ordered():
    first, dips = records.brownout(cycles=50)
    again, _ = records.brownout(cycles=50)
    assert first == again
    assert len(dips) == 50
    times = [t for t, _ in first]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert all(0.0 <= depth <= 1.7 and 10e-6 <= width <= 1e-3 for _, depth, width in dips)


def test_discharge_profile_spans_the_battery():
    points = records.discharge()
    times = [t for t, _ in points]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert max(v for _, v in points) == pytest.approx(1.95)
    assert points[-1][1] == pytest.approx(1.1)
    assert min(v for t, v in points if t > 1e-3) == pytest.approx(1.1 - 0.1, abs=0.01)
