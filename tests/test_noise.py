import math

import numpy as np
import pytest

from measure import MeasureError, integrate_noise

FREQ = np.logspace(0, 5, 501)


def test_white_density():
    density = np.full(FREQ.size, 50e-9)
    expected = math.sqrt(50e-9 ** 2 * (10e3 - 10.0))
    assert integrate_noise(FREQ, density, 10.0, 10e3) == pytest.approx(expected, rel=1e-12)


def test_white_density_band_ends_between_points():
    density = np.full(FREQ.size, 50e-9)
    expected = math.sqrt(50e-9 ** 2 * (8765.0 - 12.3))
    assert integrate_noise(FREQ, density, 12.3, 8765.0) == pytest.approx(expected, rel=1e-12)


def test_flicker_density():
    # A 1/f power density K/f integrates to K ln(f_hi/f_lo). At 100 points a
    # decade the trapezoid overestimates it by about 1e-4.
    k = 1e-12
    density = np.sqrt(k / FREQ)
    expected = math.sqrt(k * math.log(8765.0 / 12.3))
    assert integrate_noise(FREQ, density, 12.3, 8765.0) == pytest.approx(expected, rel=1e-3)
    assert integrate_noise(FREQ, 2 * density, 12.3, 8765.0) != pytest.approx(expected, rel=0.1)


def test_band_outside_sweep_raises():
    density = np.full(FREQ.size, 50e-9)
    with pytest.raises(MeasureError, match="outside"):
        integrate_noise(FREQ, density, 0.5, 10e3)
    with pytest.raises(MeasureError, match="outside"):
        integrate_noise(FREQ, density, 10.0, 2e5)
    with pytest.raises(MeasureError, match="empty"):
        integrate_noise(FREQ, density, 10e3, 10.0)
    with pytest.raises(MeasureError, match="increasing"):
        integrate_noise(FREQ[::-1], density, 10.0, 10e3)
