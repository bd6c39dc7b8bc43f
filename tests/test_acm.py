import math

import numpy as np
import pytest

from dipvane import acm, waves


def acm_diode(i_s, n=1.3, vt0=0.45, phi_t=0.02585):
    """Gate voltage against current of an ideal ACM diode, on a uniform voltage grid."""
    i_f = np.logspace(-5, 3, 4000)
    root = np.sqrt(1 + i_f)
    vgs = vt0 + n * phi_t * (root - 2 + np.log(root - 1))
    grid = np.arange(0.0, vgs.max(), 1e-3)
    return grid, i_s * np.interp(grid, vgs, i_f)


@pytest.mark.parametrize("i_s", [10e-9, 80e-9])
def test_specific_current_of_an_ideal_diode(i_s):
    vgs, current = acm_diode(i_s)
    assert acm.specific_current(vgs, current) == pytest.approx(i_s, rel=0.03)


def test_specific_current_without_strong_inversion_fails():
    vgs, current = acm_diode(10e-9)
    keep = vgs < 0.42
    with pytest.raises(waves.WaveformError, match="never falls"):
        acm.specific_current(vgs[keep], current[keep])


def test_specific_current_reversed_sweep_fails():
    vgs, current = acm_diode(10e-9)
    with pytest.raises(waves.WaveformError, match="does not rise"):
        acm.specific_current(vgs[::-1], current[::-1])


def test_k_is_zero_at_equal_inversion_levels():
    assert acm.k_factor(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_k_known_value():
    # i_f1 = 3, alpha = 0.5: 2 - sqrt(2.5) + ln(1 / (sqrt(2.5) - 1))
    expected = 2 - math.sqrt(2.5) + math.log(1 / (math.sqrt(2.5) - 1))
    assert acm.k_factor(3.0, 0.5) == pytest.approx(expected)
    assert acm.k_factor(3.0, 0.5) > 0 > acm.k_factor(3.0, 2.0)


def test_figures_inversion_levels_and_mirror_ratio():
    vgs, id2 = acm_diode(40e-9)
    _, id1 = acm_diode(100e-9)
    result = dict(acm.figures(vgs, id2, id1, i2=20e-9, i1=40e-9, leg=5e-9))
    assert result["i_f2"] == pytest.approx(0.5, rel=0.03)
    assert result["i_f1"] == pytest.approx(0.4, rel=0.03)
    assert result["alpha"] == pytest.approx(1.25, rel=0.05)
    assert result["n"] == pytest.approx(1.0)
