import numpy as np
import pytest

from make_cases import biquad_bandpass, butterworth_bandpass, butterworth_bandstop
from measure import MeasureError, bandpass_figures

FREQ = np.logspace(1, 5, 201)
EDGE_LOWER = np.sqrt(400.0 ** 2 + 1000.0 ** 2) - 400.0
EDGE_UPPER = np.sqrt(400.0 ** 2 + 1000.0 ** 2) + 400.0


def within(value, target, tolerance):
    return abs(value - target) <= tolerance * abs(target)


def test_butterworth_f0_and_bandwidth():
    figures = bandpass_figures(FREQ, butterworth_bandpass(FREQ, 1000.0, 800.0))
    assert within(figures["f0_hz"], 1000.0, 0.005)
    assert within(figures["bw_hz"], 800.0, 0.005)
    assert within(figures["f_lower_hz"], EDGE_LOWER, 0.005)
    assert within(figures["f_upper_hz"], EDGE_UPPER, 0.005)
    assert figures["peak_db"] == pytest.approx(0.0, abs=0.01)


def test_doubled_f0_fails_the_check():
    figures = bandpass_figures(FREQ, butterworth_bandpass(FREQ, 2000.0, 800.0))
    assert not within(figures["f0_hz"], 1000.0, 0.005)
    assert within(figures["f0_hz"], 2000.0, 0.005)


def test_doubled_bandwidth_fails_the_check():
    figures = bandpass_figures(FREQ, butterworth_bandpass(FREQ, 1000.0, 1600.0))
    assert not within(figures["bw_hz"], 800.0, 0.005)


def test_decreasing_sweep_raises():
    with pytest.raises(MeasureError, match="increasing"):
        bandpass_figures(FREQ[::-1], butterworth_bandpass(FREQ[::-1], 1000.0, 800.0))


def test_bandstop_raises():
    with pytest.raises(MeasureError, match="edge"):
        bandpass_figures(FREQ, butterworth_bandstop(FREQ, 1000.0, 800.0))


def test_edge_outside_sweep_raises():
    freq = np.logspace(np.log10(800.0), 5, 100)
    with pytest.raises(MeasureError, match="lower"):
        bandpass_figures(freq, butterworth_bandpass(freq, 1000.0, 800.0))
    freq = np.logspace(1, np.log10(1300.0), 100)
    with pytest.raises(MeasureError, match="upper"):
        bandpass_figures(freq, butterworth_bandpass(freq, 1000.0, 800.0))


def test_biquad_q():
    figures = bandpass_figures(FREQ, biquad_bandpass(FREQ, 748.0, 1.84))
    assert within(figures["q"], 1.84, 0.01)
    assert within(figures["f0_hz"], 748.0, 0.005)
    assert not within(bandpass_figures(FREQ, biquad_bandpass(FREQ, 748.0, 3.68))["q"], 1.84, 0.01)
