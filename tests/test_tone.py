import math

import numpy as np
import pytest

from measure import MeasureError, gain_db, tone_figures, wake_time

F0 = 1000.0
AMPLITUDE = 0.015


def uneven_time(stop, points_per_period):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, int(stop * F0 * points_per_period))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def distorted_tone(time):
    phase = 2 * np.pi * F0 * time
    return 0.9 + AMPLITUDE * (np.sin(phase + 0.3) + 0.02 * np.sin(2 * phase + 1.1) + 0.01 * np.sin(3 * phase - 0.7))


def settling_tone(time, start, envelope):
    after = np.clip(time - start, 0.0, None)
    return 0.9 + AMPLITUDE * envelope(after) * np.sin(2 * np.pi * F0 * after) * (time >= start)


def test_thd_of_second_and_third_harmonic():
    time = uneven_time(20e-3, 200)
    figures = tone_figures(time, distorted_tone(time), F0)
    assert figures["thd_pct"] == pytest.approx(math.sqrt(5), abs=0.01)
    assert figures["harmonics"][0] / AMPLITUDE == pytest.approx(0.02, abs=1e-4)
    assert figures["harmonics"][1] / AMPLITUDE == pytest.approx(0.01, abs=1e-4)
    assert figures["amplitude"] == pytest.approx(AMPLITUDE, rel=1e-3)


def test_gain_against_input_amplitude():
    assert gain_db(0.015, 0.030) == pytest.approx(0.0, abs=1e-12)
    assert gain_db(0.030, 0.030) == pytest.approx(20 * math.log10(2), abs=1e-12)
    with pytest.raises(MeasureError):
        gain_db(0.015, 0.0)


def test_wake_of_rising_envelope():
    tau = 2e-3
    time = uneven_time(31e-3, 100)
    signal = settling_tone(time, 1e-3, lambda t: 1 - np.exp(-t / tau))
    wake = wake_time(time, signal, F0, 1e-3)
    assert abs(wake - tau * math.log(20)) <= 1 / F0


def test_wake_of_overshooting_envelope():
    tau = 2e-3
    time = uneven_time(31e-3, 100)
    signal = settling_tone(time, 1e-3, lambda t: 1 + 0.5 * np.exp(-t / tau))
    wake = wake_time(time, signal, F0, 1e-3)
    assert abs(wake - tau * math.log(10)) <= 1 / F0


def test_wake_of_doubled_time_constant_fails_the_check():
    tau = 2e-3
    time = uneven_time(31e-3, 100)
    signal = settling_tone(time, 1e-3, lambda t: 1 - np.exp(-t / (2 * tau)))
    wake = wake_time(time, signal, F0, 1e-3)
    assert abs(wake - tau * math.log(20)) > 1 / F0


def test_wake_of_settled_tone_is_zero():
    time = uneven_time(31e-3, 100)
    assert wake_time(time, distorted_tone(time), F0, 1e-3) == 0.0


def test_unsettled_record_raises():
    time = uneven_time(31e-3, 100)
    signal = settling_tone(time, 1e-3, lambda t: t / 30e-3)
    with pytest.raises(MeasureError, match="still outside"):
        wake_time(time, signal, F0, 1e-3)


def test_short_record_raises():
    time = uneven_time(5e-3, 100)
    with pytest.raises(MeasureError, match="too short"):
        tone_figures(time, distorted_tone(time), F0)


def test_sparse_record_raises():
    time = uneven_time(20e-3, 12)
    with pytest.raises(MeasureError, match="points a period"):
        tone_figures(time, distorted_tone(time), F0)
