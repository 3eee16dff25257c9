import math

import numpy as np

from .fcs import BOLTZMANN
from .figures import MeasureError, paired

# ngspice 45's .noise does not always agree with an AC analysis of the same
# deck, for instance when its own operating point falls back to a transient
# one that settles elsewhere. A noise bench checks a probe resistor's share of
# the output noise against its AC transfer and fails above this disagreement.
ADJOINT_LIMIT = 0.10


def thermal_current(resistance, temp_c):
    """Thermal noise current density of a resistor, A/sqrt(Hz)."""
    if not resistance > 0:
        raise MeasureError(f"probe resistance {resistance!r} Ohm is not positive")
    if not temp_c > -273.15:
        raise MeasureError(f"temperature {temp_c!r} C is below absolute zero")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / resistance)


def adjoint_error(freq, density, transimpedance, resistance, temp_c):
    """Worst relative disagreement of a resistor's output noise with its AC transfer.

    density is the resistor's share of the output noise (V/sqrt(Hz)) and
    transimpedance the magnitude of the output voltage per ampere injected at
    the resistor's node (Ohm), both on the same frequencies.
    """
    freq, density = paired(freq, density, "frequency and density", 1, "probe sweep")
    freq, transimpedance = paired(freq, transimpedance, "frequency and transimpedance", 1, "probe sweep")
    if np.any(density < 0):
        raise MeasureError("probe noise density holds a negative value")
    if not np.all(transimpedance > 0):
        at = freq[np.argmin(transimpedance)]
        raise MeasureError(f"transimpedance from the probe node is not positive at {at:g} Hz")

    expected = thermal_current(resistance, temp_c) * transimpedance
    return float(np.max(np.abs(density / expected - 1)))
