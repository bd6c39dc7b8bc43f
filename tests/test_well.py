import numpy as np
import pytest

from dipvane import well, waves
from tests import detector


def run(well_low=0.02, well_high=0.3, vsd=0.2):
    """Flag released from 0.5 ms; the well lags a rise by well_low, then holds well_high above
    a walk from 1.8 V down to 1.5 V; one side of the pair sits vsd below the tail."""
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (1e-3, 1.8), (1.1e-3, 1.5), (1.5e-3, 1.5)])
    reset_n = np.where(time > 500e-6, vdd, 0.0)
    nwell_cmp = np.where(time < 1e-3, vdd - well_low, np.minimum(1.8 - well_low, vdd + well_high))
    tail = np.full_like(vdd, 0.6)
    outp = np.full_like(vdd, 0.6 - vsd)
    outn = np.full_like(vdd, 0.3)
    return time, vdd, reset_n, nwell_cmp, tail, outp, outn


@pytest.mark.parametrize("well_low, well_high", [(0.02, 0.25), (0.05, 0.1)])
def test_well_below_and_above(well_low, well_high):
    result = dict(well.figures(*run(well_low, well_high)))
    assert result["well_low_mv"] == pytest.approx(well_low * 1e3, abs=0.1)
    assert result["well_high_mv"] == pytest.approx(well_high * 1e3, abs=0.1)


@pytest.mark.parametrize("vsd", [0.1, 0.2])
def test_pair_vsd_takes_the_fuller_side(vsd):
    time, vdd, reset_n, nwell_cmp, tail, outp, outn = run(vsd=vsd)
    assert dict(well.figures(time, vdd, reset_n, nwell_cmp, tail, outp, outn))["pair_vsd_mv"] == \
        pytest.approx(vsd * 1e3, abs=0.1)
    # the same with the sides swapped
    assert dict(well.figures(time, vdd, reset_n, nwell_cmp, tail, outn, outp))["pair_vsd_mv"] == \
        pytest.approx(vsd * 1e3, abs=0.1)


def test_well_without_release_fails():
    time, vdd, reset_n, nwell_cmp, tail, outp, outn = run()
    with pytest.raises(waves.WaveformError, match="never released"):
        well.figures(time, vdd, np.zeros_like(vdd), nwell_cmp, tail, outp, outn)


def test_flag_high_below_the_operating_supply_is_left_out():
    time, vdd, reset_n, nwell_cmp, tail, outp, outn = run(vsd=0.2)
    # a flag that follows the supply from 0 V, where the pair has no voltage at all
    reset_n = vdd.copy()
    tail = np.where(vdd < 1.1, 0.0, tail)
    assert dict(well.figures(time, vdd, reset_n, nwell_cmp, tail, outp, outn))["pair_vsd_mv"] == \
        pytest.approx(200, abs=0.1)
