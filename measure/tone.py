import math

import numpy as np

from .figures import MeasureError, paired

# The 9th harmonic needs more than 18 samples a period. Fewer than 20 raw
# points a period means the interpolated record cannot carry the harmonics.
MIN_POINTS_PER_PERIOD = 20

# Linear interpolation reads a component sampled k times a cycle low by about
# (pi/k)^2/3, so the 2nd harmonic of a record at 100 points a period reads
# 0.13 % low. Keep the transient step fine where THD matters.
POINTS_PER_PERIOD = 256
HARMONICS = 9


def _record(time, signal):
    time, signal = paired(time, signal, "time and signal", 2, "transient")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return time, signal


def _window(time, signal, f0, start, periods):
    """Resample a whole number of periods from start onto a uniform grid."""
    period = 1 / f0
    stop = start + periods * period
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"record {time[0]:g} to {time[-1]:g} s is too short for {periods} periods from {start:g} s"
        )
    held = np.count_nonzero((time >= start - slack) & (time <= stop + slack))
    if held < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(
            f"{held / periods:.1f} points a period from {start:g} s, at least {MIN_POINTS_PER_PERIOD} needed"
        )
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, signal)
    return samples - samples.mean()


def _amplitude(samples, periods, harmonic):
    phase = 2 * np.pi * harmonic * periods * np.arange(samples.size) / samples.size
    cosine = 2 * np.mean(samples * np.cos(phase))
    sine = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(cosine, sine)


def tone_figures(time, signal, f0, periods=10):
    """Fundamental amplitude, harmonics 2 to 9 and THD over the last periods."""
    time, signal = _record(time, signal)
    if not f0 > 0:
        raise MeasureError(f"tone frequency {f0!r} is not positive")
    samples = _window(time, signal, f0, time[-1] - periods / f0, periods)
    amplitude = _amplitude(samples, periods, 1)
    if amplitude <= 0:
        raise MeasureError("no fundamental in the settled window")
    harmonics = np.array([_amplitude(samples, periods, h) for h in range(2, HARMONICS + 1)])
    return {
        "amplitude": amplitude,
        "harmonics": harmonics,
        "thd_pct": 100 * math.sqrt(np.sum(harmonics ** 2)) / amplitude,
    }


def gain_db(amplitude, vin_pp):
    """Gain of a fundamental amplitude (peak) against an input of vin_pp peak to peak."""
    if not vin_pp > 0:
        raise MeasureError(f"input amplitude {vin_pp!r} is not positive")
    return 20 * math.log10(amplitude / (vin_pp / 2))


def period_amplitudes(time, signal, f0, start):
    """Fundamental amplitude of each whole period from start."""
    time, signal = _record(time, signal)
    count = int(math.floor((time[-1] - start) * f0 + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole period between {start:g} s and the record end {time[-1]:g} s")
    return np.array([_amplitude(_window(time, signal, f0, start + k / f0, 1), 1, 1) for k in range(count)])


def wake_time(time, signal, f0, start, settled_periods=10, tolerance=0.05):
    """Time from start to the end of the last period outside tolerance of the settled amplitude."""
    settled = tone_figures(time, signal, f0, settled_periods)["amplitude"]
    amplitudes = period_amplitudes(time, signal, f0, start)
    if amplitudes.size < settled_periods:
        raise MeasureError(f"only {amplitudes.size} periods after {start:g} s, {settled_periods} needed")
    outside = np.nonzero(np.abs(amplitudes - settled) > tolerance * settled)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == amplitudes.size - 1:
        raise MeasureError("amplitude is still outside tolerance in the last period of the record")
    return (int(outside[-1]) + 1) / f0
