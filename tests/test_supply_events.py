import os
import subprocess
import sys

import numpy as np
import pytest

from dipvane import bounce, dip, fallrate, fastedge, sag, slowup
from tests import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# fallrate

def fall_waves(trip, rate=1e3):
    t_fall = 2e-3
    t_bottom = t_fall + 0.5 / rate
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (t_fall, 1.8), (t_bottom, 1.3),
                                 (t_bottom + 200e-6, 1.3)])
    t_trip = t_fall + (1.8 - trip) / rate
    reset_n = np.where((time > 500e-6) & (time < t_trip), vdd, 0.0)
    return time, vdd, reset_n


@pytest.mark.parametrize("trip", [1.45, 1.55])
def test_fallrate_reads_the_supply_at_assertion(trip):
    result = dict(fallrate.measure_waves(*fall_waves(trip)))
    assert result["fall_v"] == pytest.approx(trip, abs=2e-3)
    assert result["assert_us"] == pytest.approx((1.8 - 5e-3 - trip) * 1e3, abs=2)


def test_fallrate_flag_that_never_asserts_fails():
    time, vdd, _ = fall_waves(1.5)
    with pytest.raises(Exception, match="never asserts"):
        fallrate.measure_waves(time, vdd, np.where(time > 500e-6, vdd, 0.0))


def test_fallrate_rising_flag_is_no_assertion():
    time, vdd, reset_n = fall_waves(1.5)
    # flag low before the fall and rising during it: the wrong edge
    swapped = np.where(reset_n > 0, 0.0, vdd)
    with pytest.raises(Exception):
        fallrate.measure_waves(time, vdd, swapped)


# slowup

def slow_ramp(**comparator):
    time, vdd = detector.supply([(0, 0), (10e-3, 1.8), (12e-3, 1.8)], step=2e-6)
    cmp_out = detector.comparator(vdd, **comparator)
    return time, vdd, cmp_out


def test_slowup_good_detector():
    time, vdd, cmp_out = slow_ramp()
    reset_n = detector.driver(time, vdd, cmp_out, t_ready=400e-6)
    result = dict(slowup.measure_waves(time, vdd, reset_n, cmp_out))
    # the comparator rises at 1.54 V and the flag 400 us, 72 mV, later
    assert result["rise_v"] == pytest.approx(1.54, abs=2e-3)
    assert result["release_v"] == pytest.approx(1.612, abs=3e-3)
    assert result["startup_margin_mv"] == pytest.approx(72, abs=3)
    assert result["errors"] == 0
    assert result["cmp_errors"] == 0


def test_slowup_comparator_good_from_0v6_fails():
    # cmp_out high from 0.6 V on, so the timer runs from there and the flag releases at 0.67 V
    time, vdd, cmp_out = slow_ramp(floor=1.6)
    reset_n = detector.driver(time, vdd, cmp_out, t_ready=400e-6)
    result = dict(slowup.measure_waves(time, vdd, reset_n, cmp_out))
    assert result["rise_v"] < 0.7
    assert result["early_errors"] == 1
    assert result["low_errors"] == 1
    assert result["errors"] >= 2


def test_slowup_timer_held_until_the_bias_runs():
    # cmp_out is wrong from 0.6 to 1.27 V, the flag is held low, then the trip is read right
    time, vdd, cmp_out = slow_ramp(floor=1.27)
    reset_n = detector.driver(time, vdd, np.where(vdd > 1.3, cmp_out, 0.0), t_ready=400e-6)
    result = dict(slowup.measure_waves(time, vdd, reset_n, cmp_out))
    assert result["rise_v"] == pytest.approx(1.54, abs=2e-3)
    assert result["errors"] == 0
    # the comparator itself was wrong from 1.1 to 1.27 V
    assert result["cmp_errors"] == 1


def test_slowup_flag_lost_after_release_counts():
    time, vdd, cmp_out = slow_ramp()
    reset_n = detector.driver(time, vdd, cmp_out, t_ready=400e-6)
    reset_n = np.where((time > 11e-3) & (time < 11.1e-3), 0.0, reset_n)
    result = dict(slowup.measure_waves(time, vdd, reset_n, cmp_out))
    assert result["drop_errors"] == 1


# bounce

CONTACTS = [(20e-6, 10e-6), (37e-6, 30e-6), (89e-6, 100e-6), (201e-6, 300e-6)]


def bounce_supply():
    points = [(0, 0)]
    for start, length in CONTACTS:
        points += [(start, 0), (start + 1e-6, 1.8), (start + 1e-6 + length, 1.8),
                   (start + 2e-6 + length, 0)]
    points += [(553e-6, 0), (554e-6, 1.8), (3.5e-3, 1.8), (3.501e-3, 0), (3.503e-3, 0),
               (3.504e-3, 1.8), (6.5e-3, 1.8), (6.501e-3, 0), (6.511e-3, 0), (6.512e-3, 1.8),
               (9.5e-3, 1.8)]
    return detector.supply(points, step=0.05e-6)


def bounce_flag(time, vdd, resets):
    """Flag released resets[k] after the k-th held return (554 us, 3.504 ms, 6.512 ms)."""
    high = np.zeros_like(time, dtype=bool)
    for t_up, t_down, reset in zip((554e-6, 3.504e-3, 6.512e-3), (3.5e-3, 6.5e-3, 9.5e-3), resets):
        back = t_up - 0.01 / 1.8 * 1e-6
        high |= (time > back + reset) & (time < t_down)
    return np.where(high, vdd, 0.0)


@pytest.mark.parametrize("resets", [(300e-6, 250e-6, 400e-6), (400e-6, 300e-6, 250e-6)])
def test_bounce_shortest_reset(resets):
    time, vdd = bounce_supply()
    result = dict(bounce.measure_waves(time, vdd, bounce_flag(time, vdd, resets)))
    assert result["min_reset_us"] == pytest.approx(250, abs=1)
    assert result["max_reset_us"] == pytest.approx(400, abs=1)
    assert result["low_edges"] == 0
    assert result["releases"] == 3


def test_bounce_glitch_at_a_break_is_caught():
    # the flag flips high for 0.3 us while the 100 us contact breaks, near 1.5 V
    time, vdd = bounce_supply()
    reset_n = bounce_flag(time, vdd, (300e-6, 300e-6, 300e-6))
    t_break = 190e-6 + 0.3 / 1.8 * 1e-6
    reset_n = np.where((time > t_break) & (time < t_break + 0.3e-6), vdd, reset_n)
    result = dict(bounce.measure_waves(time, vdd, reset_n))
    assert result["low_edges"] == 1
    assert result["min_reset_us"] == pytest.approx(100, abs=2)


def test_bounce_release_within_a_short_contact_is_a_short_reset():
    time, vdd = bounce_supply()
    reset_n = bounce_flag(time, vdd, (300e-6, 300e-6, 300e-6))
    reset_n = np.where((time > 400e-6) & (time < 502e-6), vdd, reset_n)
    result = dict(bounce.measure_waves(time, vdd, reset_n))
    assert result["min_reset_us"] < 200


def test_bounce_missing_release_fails():
    time, vdd = bounce_supply()
    reset_n = bounce_flag(time, vdd, (300e-6, 300e-6, 3e-3))
    with pytest.raises(Exception, match="never releases"):
        bounce.measure_waves(time, vdd, reset_n)


# dip

def test_dip_flag_that_never_releases_fails():
    points = [(0, 0), (100e-6, 1.8), (1.0e-3, 1.8), (1.001e-3, 0.8), (1.021e-3, 0.8),
              (1.023e-3, 1.8), (2.0e-3, 1.8), (2.001e-3, 0.0), (2.051e-3, 0.0),
              (2.151e-3, 1.8), (3.5e-3, 1.8)]
    time, vdd = detector.supply(points)
    reset_n = np.where((time > 500e-6) & (time < 1.0005e-3), vdd, 0.0)
    with pytest.raises(Exception, match="never releases"):
        dip.measure_waves(time, vdd, reset_n)


# fastedge

# The bench's falls start at 1 ms and 2.302 ms and are held for 1 ms
FAST_FALLS = (1e-3, 2.302e-3)


def fastedge_supply():
    points = [(0, 0), (100e-6, 1.95)]
    for start, low in zip(FAST_FALLS, (1.61, 1.65)):
        points += [(start, 1.95), (start + 1e-6, low), (start + 1.001e-3, low),
                   (start + 1.002e-3, 1.95)]
    points += [(3.604e-3, 1.95)]
    return detector.supply(points, step=0.5e-6)


def fastedge_flag(time, vdd, lows=(), release=500e-6):
    """Flag released at release and pulled low over each (start, end) of lows."""
    high = time > release
    for start, end in lows:
        high &= (time < start) | (time > end)
    return np.where(high, vdd, 0.0)


def test_fastedge_quiet_flag():
    time, vdd = fastedge_supply()
    result = dict(fastedge.measure_waves(time, vdd, fastedge_flag(time, vdd)))
    assert result["edges"] == 0


@pytest.mark.parametrize("lows, edges", [
    ([(1.004e-3, 1.341e-3)], 2),
    ([(2.306e-3, 2.645e-3)], 2),
    ([(1.004e-3, 1.341e-3), (2.306e-3, 2.645e-3)], 4),
    ([(1.2e-3, 1.2005e-3)], 2),
    ([(2.5e-3, 4e-3)], 1),
])
def test_fastedge_counts_every_edge(lows, edges):
    time, vdd = fastedge_supply()
    result = dict(fastedge.measure_waves(time, vdd, fastedge_flag(time, vdd, lows)))
    assert result["edges"] == edges


def test_fastedge_flag_that_never_releases_fails():
    time, vdd = fastedge_supply()
    with pytest.raises(Exception, match="never releases"):
        fastedge.measure_waves(time, vdd, np.zeros_like(vdd))


def test_fastedge_release_after_the_first_fall_fails():
    time, vdd = fastedge_supply()
    with pytest.raises(Exception, match="not released before the first fall"):
        fastedge.measure_waves(time, vdd, fastedge_flag(time, vdd, release=1.5e-3))


def test_fastedge_supply_without_falls_fails():
    time, vdd = detector.supply([(0, 0), (100e-6, 1.95), (3.6e-3, 1.95)])
    with pytest.raises(Exception, match="expected 2 supply falls"):
        fastedge.measure_waves(time, vdd, fastedge_flag(time, vdd))
# sag

SAG_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9)
SAG_EDGE = 10e-6
SAG_HOLD = 2e-3
SAG_PERIOD = 2 * SAG_EDGE + SAG_HOLD + 2.2e-3


def sag_starts(count):
    return [1e-3 + k * SAG_PERIOD for k in range(count)]


def sag_waves(lows, levels=SAG_LEVELS):
    """The sag bench's supply, and a flag released lows[k] after the k-th return.

    The flag falls 5 us after each sag starts, and a release that would come after the next
    sag never happens.
    """
    starts = sag_starts(len(levels))
    points = [(0, 0), (100e-6, 1.8)]
    for start, level in zip(starts, levels):
        points += [(start, 1.8), (start + SAG_EDGE, level), (start + SAG_EDGE + SAG_HOLD, level),
                   (start + 2 * SAG_EDGE + SAG_HOLD, 1.8)]
    points.append((starts[-1] + SAG_PERIOD, 1.8))
    time, vdd = detector.supply(points)

    ends = [start + 5e-6 for start in starts[1:]] + [time[-1] + 1.0]
    high = (time > 600e-6) & (time < starts[0] + 5e-6)
    for start, level, low, end in zip(starts, levels, lows, ends):
        rise = start + SAG_EDGE + SAG_HOLD
        back = rise + SAG_EDGE * (dip.RETURNED - level) / (1.8 - level)
        high |= (time > back + low) & (time < end)
    return time, vdd, np.where(high, vdd, 0.0)


def test_sag_reads_each_reset():
    lows = (410e-6, 530e-6, 620e-6, 450e-6, 1.5e-3)
    result = dict(sag.measure_waves(*sag_waves(lows)))
    for level, low in zip(SAG_LEVELS, lows):
        assert result[sag.name(level)] == pytest.approx(low * 1e6, abs=2)
    assert sag.name(0.5) == "low_0v5_us"
    assert result["low_us"] == pytest.approx(410, abs=2)
    assert result["release_us"] == pytest.approx(1500, abs=2)


@pytest.mark.parametrize("lows", [(300e-6, 400e-6, 500e-6, 600e-6, 1.9e-3),
                                  (1.9e-3, 600e-6, 500e-6, 400e-6, 300e-6)])
def test_sag_picks_the_shortest_reset_and_the_longest_release(lows):
    result = dict(sag.measure_waves(*sag_waves(lows)))
    assert result["low_us"] == pytest.approx(300, abs=2)
    assert result["release_us"] == pytest.approx(1900, abs=2)


def test_sag_flag_that_stays_high_reads_zero():
    time, vdd, reset_n = sag_waves((400e-6,) * 5)
    start = sag_starts(5)[1]
    reset_n = np.where((time > start) & (time < start + SAG_PERIOD - 1e-6), vdd, reset_n)
    result = dict(sag.measure_waves(time, vdd, reset_n))
    assert result["low_0v6_us"] == 0
    assert result["low_us"] == 0


@pytest.mark.parametrize("index", [2, 4])
def test_sag_missing_release_fails(index):
    # a release later than the next sag, or later than the end of the run
    lows = [400e-6] * 5
    lows[index] = 2.5e-3
    with pytest.raises(Exception, match="never releases"):
        sag.measure_waves(*sag_waves(lows))


def test_sag_missing_return_fails():
    with pytest.raises(Exception, match="expected 5 supply returns, found 4"):
        sag.measure_waves(*sag_waves((400e-6,) * 4, levels=SAG_LEVELS[:4]))


def test_sag_levels_out_of_order_fail():
    with pytest.raises(Exception, match="sag 1 reaches 0.600 V"):
        sag.measure_waves(*sag_waves((400e-6,) * 5, levels=(0.6, 0.5, 0.7, 0.8, 0.9)))


def test_sag_flag_low_before_the_first_sag_fails():
    time, vdd, reset_n = sag_waves((400e-6,) * 5)
    reset_n = np.where(time < sag_starts(1)[0] + 100e-6, 0.0, reset_n)
    with pytest.raises(Exception, match="not released"):
        sag.measure_waves(time, vdd, reset_n)


def test_sag_file_prints_its_figures(tmp_path):
    time, vdd, reset_n = sag_waves((400e-6, 450e-6, 500e-6, 550e-6, 600e-6))
    detector.write(tmp_path / "sag.txt", {"time": time, "vdd": vdd, "reset_n": reset_n})
    result = subprocess.run([sys.executable, "-m", "dipvane.sag"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["low_us"]) == pytest.approx(400, abs=2)
    assert float(lines["release_us"]) == pytest.approx(600, abs=2)
