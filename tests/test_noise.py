import math

import numpy as np
import pytest

from measure import MeasureError, adjoint_error, integrate_noise, thermal_current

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


PROBE_FREQ = np.logspace(1, 4, 151)
PROBE_OHM = 1e12


def probe_case(factor, temp_c=27.0):
    transimpedance = 3e7 / np.sqrt(1 + (PROBE_FREQ / 1e3) ** 2)
    current = math.sqrt(4 * 1.380649e-23 * (temp_c + 273.15) / PROBE_OHM)
    return PROBE_FREQ, factor * current * transimpedance, transimpedance


def test_adjoint_error_of_scaled_density():
    assert adjoint_error(*probe_case(1.0), PROBE_OHM, 27.0) == pytest.approx(0.0, abs=1e-12)
    assert adjoint_error(*probe_case(1.03), PROBE_OHM, 27.0) == pytest.approx(0.03, rel=1e-9)
    assert adjoint_error(*probe_case(0.95), PROBE_OHM, 27.0) == pytest.approx(0.05, rel=1e-9)


def test_adjoint_error_is_the_worst_point():
    freq, density, transimpedance = probe_case(1.0)
    density = density.copy()
    density[37] *= 1.2
    density[90] *= 0.9
    assert adjoint_error(freq, density, transimpedance, PROBE_OHM, 27.0) == pytest.approx(0.2, rel=1e-9)


def test_adjoint_error_follows_temperature():
    case = probe_case(1.0, temp_c=70.0)
    assert adjoint_error(*case, PROBE_OHM, 70.0) == pytest.approx(0.0, abs=1e-12)
    assert adjoint_error(*case, PROBE_OHM, 27.0) == pytest.approx(math.sqrt(343.15 / 300.15) - 1, rel=1e-9)


def test_thermal_current():
    assert thermal_current(1e12, 27.0) == pytest.approx(1.2875e-16, rel=1e-4)
    with pytest.raises(MeasureError, match="not positive"):
        thermal_current(0.0, 27.0)
    with pytest.raises(MeasureError, match="absolute zero"):
        thermal_current(1e12, -300.0)


def test_adjoint_bad_input_raises():
    freq, density, transimpedance = probe_case(1.0)
    with pytest.raises(MeasureError, match="equal"):
        adjoint_error(freq, density[:-1], transimpedance, PROBE_OHM, 27.0)
    with pytest.raises(MeasureError, match="equal"):
        adjoint_error(freq, density, transimpedance[:-1], PROBE_OHM, 27.0)
    with pytest.raises(MeasureError, match="non-finite"):
        adjoint_error(freq, np.where(freq > 500, np.nan, density), transimpedance, PROBE_OHM, 27.0)
    with pytest.raises(MeasureError, match="non-finite"):
        adjoint_error(freq, density, np.where(freq > 500, np.inf, transimpedance), PROBE_OHM, 27.0)
    with pytest.raises(MeasureError, match="not positive at 1000 Hz"):
        adjoint_error(freq, density, np.where(freq == 1e3, 0.0, transimpedance), PROBE_OHM, 27.0)
    with pytest.raises(MeasureError, match="not positive"):
        adjoint_error(freq, density, -transimpedance, PROBE_OHM, 27.0)
    with pytest.raises(MeasureError, match="negative"):
        adjoint_error(freq, -density, transimpedance, PROBE_OHM, 27.0)
