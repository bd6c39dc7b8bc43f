import numpy as np
import pytest

from dipvane import dip, step, testread, testtap
from tests import detector


def settled_flag(time, vdd, t_release):
    return np.where(time >= t_release, vdd, 0.0)


STEP_SUPPLY = [(0, 0), (100e-6, 1.8), (2e-3, 1.8), (2.01e-3, 1.3), (2.2e-3, 1.3)]


def step_waves(dip_mv=3.0, well_low=0.05):
    """vref dips by dip_mv at 2.015 ms and recovers by 2.1 ms; the well sits well_low below
    1.8 V before the fall and holds there after it."""
    time, vdd = detector.supply(STEP_SUPPLY)
    reset_n = np.where((time > 500e-6) & (time < 2.02e-3), vdd, 0.0)
    vref = 0.122 - 1e-3 * dip_mv * np.interp(time, [2e-3, 2.015e-3, 2.1e-3], [0, 1, 0])
    nwell_cmp = np.minimum(vdd, 1.8 - well_low)
    nwell_cmp[time > 2e-3] = 1.8 - well_low
    return time, vdd, reset_n, vref, nwell_cmp


def test_step_assertion_time():
    result = dict(step.measure_all(*step_waves()))
    # timed from where the supply leaves 1.8 V
    assert result["assert_us"] == pytest.approx(20, abs=1)


@pytest.mark.parametrize("dip_mv", [1.5, 3.0])
def test_step_vref_departure(dip_mv):
    result = dict(step.measure_all(*step_waves(dip_mv=dip_mv)))
    assert result["vref_dev_mv"] == pytest.approx(dip_mv, rel=0.02)


def test_step_vref_departure_counts_a_rise():
    time, vdd, reset_n, vref, nwell_cmp = step_waves(dip_mv=-2.0)
    assert dict(step.measure_all(time, vdd, reset_n, vref, nwell_cmp))["vref_dev_mv"] == \
        pytest.approx(2.0, rel=0.02)


def test_step_well_figures():
    result = dict(step.measure_all(*step_waves(well_low=0.05)))
    # 50 mV below 1.8 V before the fall, 450 mV above 1.3 V after it
    assert result["well_low_mv"] == pytest.approx(50, abs=1)
    assert result["well_high_mv"] == pytest.approx(450, abs=1)


def test_step_without_release_fails():
    time, vdd, reset_n, vref, nwell_cmp = step_waves()
    with pytest.raises(Exception, match="not released"):
        step.measure_all(time, vdd, np.zeros_like(vdd), vref, nwell_cmp)


def test_step_without_vref_column_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time vdd reset_n nwell_cmp\n0 0 0 0\n1e-6 0.1 0 0.1\n")
    with pytest.raises(Exception, match="no column 'vref'"):
        step.measure(str(path))


def dip_waves(dip_low, cycle_low):
    points = [(0, 0), (100e-6, 1.8), (1.0e-3, 1.8), (1.001e-3, 0.8), (1.021e-3, 0.8),
              (1.023e-3, 1.8), (2.0e-3, 1.8), (2.001e-3, 0.0), (2.051e-3, 0.0),
              (2.151e-3, 1.8), (3.5e-3, 1.8)]
    time, vdd = detector.supply(points)
    back_dip = 1.023e-3 - 0.01 / 1e6 * 2
    back_cycle = 2.151e-3 - 0.01 / 1.8 * 100e-6
    high = ((time > 500e-6) & (time < 1.0005e-3)) | \
           ((time > back_dip + dip_low) & (time < 2.0e-3)) | (time > back_cycle + cycle_low)
    return time, vdd, np.where(high, vdd, 0.0)


@pytest.mark.parametrize("dip_low, cycle_low", [(300e-6, 500e-6), (500e-6, 300e-6)])
def test_dip_picks_the_shorter_reset(dip_low, cycle_low):
    result = dict(dip.measure_waves(*dip_waves(dip_low, cycle_low)))
    assert result["low_us"] == pytest.approx(300, abs=2)
    assert result["dip_low_us"] == pytest.approx(dip_low * 1e6, abs=2)
    assert result["cycle_low_us"] == pytest.approx(cycle_low * 1e6, abs=2)


def test_dip_missed_reads_zero():
    time, vdd, _ = dip_waves(300e-6, 300e-6)
    reset_n = np.where(time > 500e-6, vdd, 0.0)
    result = dict(dip.measure_waves(time, vdd, reset_n))
    assert result["dip_low_us"] == 0
    assert result["low_us"] == 0


def test_read_error_both_signs():
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (3e-3, 1.8)])
    test_en = np.where(time > 1e-3, vdd, 0.0)
    vref = np.full_like(time, 0.130)
    reset_n = settled_flag(time, vdd, 500e-6)
    for offset in (+5e-3, -5e-3):
        atest = np.where(time > 1e-3, vref + offset + 50e-3 * np.exp(-(time - 1e-3) / 20e-6), 0.0)
        result = dict(testread.measure_waves(time, vdd, test_en, vref, atest, reset_n))
        assert result["error_mv"] == pytest.approx(5, abs=0.1)
        assert result["signed_error_mv"] == pytest.approx(offset * 1e3, abs=0.1)
        assert result["glitches"] == 0


def test_read_counts_glitches():
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (3e-3, 1.8)])
    test_en = np.where(time > 1e-3, vdd, 0.0)
    vref = np.full_like(time, 0.130)
    reset_n = np.where((time > 500e-6) & ~((time > 1.2e-3) & (time < 1.3e-3)), vdd, 0.0)
    result = dict(testread.measure_waves(time, vdd, test_en, vref, vref, reset_n))
    assert result["glitches"] == 2


def tap_waves(assert_delay, release_delay):
    time, vdd = detector.supply([(0, 0), (100e-6, 1.95), (5e-3, 1.95)])
    trip_test = np.where((time > 1e-3) & (time < 2e-3), vdd, 0.0)
    low = (time < 500e-6) | ((time > 1e-3 + assert_delay) & (time < 2e-3 + release_delay))
    return time, vdd, trip_test, np.where(low, 0.0, vdd)


def test_tap_good():
    result = dict(testtap.measure_waves(*tap_waves(20e-6, 400e-6)))
    assert result["errors"] == 0
    assert result["assert_us"] == pytest.approx(20, abs=1)


def test_tap_no_assertion():
    time, vdd, trip_test, _ = tap_waves(20e-6, 400e-6)
    reset_n = np.where(time > 500e-6, vdd, 0.0)
    assert dict(testtap.measure_waves(time, vdd, trip_test, reset_n))["errors"] == 2


def test_tap_late_release():
    result = dict(testtap.measure_waves(*tap_waves(20e-6, 2.0e-3)))
    assert result["errors"] == 1
