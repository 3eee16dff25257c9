import math

import numpy as np


class MeasureError(Exception):
    pass


# The -3 dB edges are the half-power points, 3.0103 dB down. Taking 3.000 dB
# would narrow a Butterworth bandwidth by about 0.1 %.
HALF_POWER_DB = 10 * math.log10(2)


def paired(scale, values, names, least, what, dtype=float):
    """Both as arrays, of one length of at least `least` points, all finite."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if scale.ndim != 1 or scale.shape != values.shape or scale.size < least:
        raise MeasureError(f"{names} must be equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what} holds a non-finite value")
    return scale, values


def _sweep(freq, response):
    freq, response = paired(freq, response, "frequency and response", 3, "sweep", dtype=None)
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasureError("frequency sweep is not positive and increasing")
    return freq, response


def peak_gain(freq, response):
    """Return the peak of |response| and its frequency."""
    freq, response = _sweep(freq, response)
    magnitude = np.abs(response)
    index = int(np.argmax(magnitude))
    if magnitude[index] <= 0:
        raise MeasureError("response is zero over the whole sweep")
    return float(magnitude[index]), float(freq[index])


def _crossing(log_freq, db, level, below, above):
    fraction = (level - db[below]) / (db[above] - db[below])
    return float(10 ** (log_freq[below] + fraction * (log_freq[above] - log_freq[below])))


def bandpass_figures(freq, response):
    """Peak gain, -3 dB edges, f0, bandwidth and Q of a band-pass AC sweep."""
    freq, response = _sweep(freq, response)
    gain, peak_hz = peak_gain(freq, response)
    db = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    log_freq = np.log10(freq)
    peak = int(np.argmax(db))
    level = db[peak] - HALF_POWER_DB

    low = np.nonzero(db[:peak] < level)[0]
    if low.size == 0:
        raise MeasureError(f"lower -3 dB edge is below the sweep start {freq[0]:g} Hz")
    i = int(low[-1])
    lower = _crossing(log_freq, db, level, i, i + 1)

    high = np.nonzero(db[peak + 1:] < level)[0]
    if high.size == 0:
        raise MeasureError(f"upper -3 dB edge is above the sweep end {freq[-1]:g} Hz")
    j = peak + 1 + int(high[0])
    upper = _crossing(log_freq, db, level, j, j - 1)

    f0 = math.sqrt(lower * upper)
    bandwidth = upper - lower
    return {
        "peak_gain": gain,
        "peak_db": 20 * math.log10(gain),
        "peak_hz": peak_hz,
        "f_lower_hz": lower,
        "f_upper_hz": upper,
        "f0_hz": f0,
        "bw_hz": bandwidth,
        "q": f0 / bandwidth,
    }


def gain_at_db(freq, response, at_hz):
    """|response| in dB at at_hz, interpolated in dB against log frequency."""
    freq, response = _sweep(freq, response)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    db = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    return float(np.interp(math.log10(at_hz), np.log10(freq), db))


def worst(values, sense):
    """Return (value, key) of the worst entry against a limit of type sense.

    Against a 'min' limit the lowest value is the worst, against a 'max' limit
    the highest. A list is keyed by index.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"value of {key!r} is not finite")
    pick = min if sense == "min" else max
    key, value = pick(items, key=lambda item: item[1])
    return value, key


def integrate_noise(freq, density, f_lo, f_hi):
    """RMS of a noise density (V/sqrt(Hz)) integrated from f_lo to f_hi."""
    freq, density = paired(freq, density, "frequency and density", 2, "noise sweep")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("noise sweep is not increasing in frequency")
    if not f_lo < f_hi:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is empty")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    power = density ** 2
    inside = (freq > f_lo) & (freq < f_hi)
    band = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_power = np.concatenate(([np.interp(f_lo, freq, power)], power[inside], [np.interp(f_hi, freq, power)]))
    total = np.sum(np.diff(band) * (band_power[1:] + band_power[:-1]) / 2)
    return math.sqrt(total)
