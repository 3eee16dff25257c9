import math
import re

import numpy as np

from .figures import MeasureError, paired

# nodes of the core's admittance run, in the order of its test currents
CORE_NODES = ("in", "la", "za", "lb", "zb", "vcm")

SLICES_FCS1 = 3
SLICES_FCS2 = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


def printed_figures(text):
    """{name: value} of the 'name = number' lines of an ngspice log; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def require(figures, names, where):
    """The named figures, each finite, or MeasureError naming those missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise MeasureError(f"{where} printed a non-finite {', '.join(bad)}")
    return {name: figures[name] for name in names}


def tail_difference(x, iout, ioutb):
    """IOUT + IOUTB of a slice at x = 0, the difference of its pmos and nmos tails."""
    _, iout = paired(x, iout, "sweep and IOUT", 3, "slice sweep")
    x, ioutb = paired(x, ioutb, "sweep and IOUTB", 3, "slice sweep")
    total = iout + ioutb
    if not np.all(np.diff(x) > 0):
        raise MeasureError("slice sweep is not increasing")
    if not x[0] < 0 < x[-1]:
        raise MeasureError(f"slice sweep {x[0]:g} to {x[-1]:g} V does not cross x = 0")
    return float(np.interp(0.0, x, total))


def admittance(impedance):
    """Node admittance matrix from the impedance matrix of unit test currents (V_i for 1 A into node j)."""
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.ndim != 2 or impedance.shape[0] != impedance.shape[1] or impedance.shape[0] < 2:
        raise MeasureError(f"impedance matrix must be square, got shape {impedance.shape}")
    if not np.all(np.isfinite(impedance)):
        raise MeasureError("impedance matrix holds a non-finite value")
    if np.linalg.cond(impedance) > 1e13:
        raise MeasureError("impedance matrix is singular: a test current drives no node of its own")
    return np.linalg.inv(impedance)


def core_nodes(matrix, frequency, cf, gm, slices1=SLICES_FCS1, slices2=SLICES_FCS2):
    """Node capacitance, conductance and input coupling of both sections from the core's admittance matrix.

    matrix is indexed as CORE_NODES, cf and gm are one slice's floating
    capacitance and transconductance. The model places slices1 * cf between
    each section input and its low-pass node and slices2 * cf between VCM and
    Z, and its FCS2 loads Z with slices2 * gm, so these are taken out.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(CORE_NODES), len(CORE_NODES)):
        raise MeasureError(f"admittance matrix must be {len(CORE_NODES)} x {len(CORE_NODES)}, got {matrix.shape}")
    if not frequency > 0:
        raise MeasureError(f"admittance taken at {frequency!r} Hz")
    if not (cf >= 0 and gm > 0):
        raise MeasureError(f"slice cf {cf!r} F and gm {gm!r} S are not physical")
    omega = 2 * math.pi * frequency
    at = {name: index for index, name in enumerate(CORE_NODES)}

    def entry(row, column):
        return matrix[at[row], at[column]]

    coupling_a = -entry("la", "in").imag / omega
    coupling_b = -entry("lb", "za").imag / omega
    nodes = {
        "cla": entry("la", "la").imag / omega - coupling_a,
        "cza": entry("za", "za").imag / omega - slices2 * cf - coupling_b,
        "clb": entry("lb", "lb").imag / omega - coupling_b,
        "czb": entry("zb", "zb").imag / omega - slices2 * cf,
        "gla": entry("la", "la").real,
        "gza": entry("za", "za").real - slices2 * gm,
        "glb": entry("lb", "lb").real,
        "gzb": entry("zb", "zb").real - slices2 * gm,
        "cxa": coupling_a - slices1 * cf,
        "cxb": coupling_b - slices1 * cf,
        # slice gm in the running core, for comparison with the slice's own
        "gm1a": -entry("za", "in").real / slices1,
        "gm2a": -entry("la", "za").real / slices2,
        "gm1b": -entry("zb", "za").real / slices1,
        "gm2b": -entry("lb", "zb").real / slices2,
    }
    for name in ("cla", "cza", "clb", "czb"):
        if not nodes[name] > 0:
            raise MeasureError(f"{name} is {nodes[name]:g} F, not positive: the admittance run does not fit the core")
    return nodes


def follower_pole(freq, gain):
    """Low-frequency gain and -3 dB frequency of a follower's AC transfer."""
    freq, gain = paired(freq, gain, "frequency and gain", 5, "follower sweep", dtype=complex)
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasureError("frequency sweep is not positive and increasing")
    magnitude = np.abs(gain)
    low = float(magnitude[0])
    if not 0.5 < low < 1.5:
        raise MeasureError(f"follower gain is {low:g} at {freq[0]:g} Hz, not near 1")
    level = low / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError(f"follower pole is above the sweep end {freq[-1]:g} Hz")
    j = int(below[0])
    if j == 0:
        raise MeasureError("follower is below -3 dB at the sweep start")
    log_freq, db = np.log10(freq), 20 * np.log10(magnitude)
    target = 20 * math.log10(level)
    fraction = (target - db[j - 1]) / (db[j] - db[j - 1])
    return low, float(10 ** (log_freq[j - 1] + fraction * (log_freq[j] - log_freq[j - 1])))


def unit_mirror(units, ibias, code=4):
    """Unit current per ampere of IBIAS at a trim code, from {code: unit current}."""
    if code not in units or code not in ibias:
        raise MeasureError(f"no unit current at trim code {code:03b}")
    if not (units[code] > 0 and ibias[code] > 0):
        raise MeasureError(f"unit current {units[code]!r} A or IBIAS {ibias[code]!r} A at code {code:03b} is not positive")
    return units[code] / ibias[code]


def trim_errors(units):
    """Each code's unit current over code 100's, against (14 + code)/18 over 18/18, in percent."""
    if 4 not in units or not units[4] > 0:
        raise MeasureError("no positive unit current at trim code 100")
    return {code: 100 * (current / units[4] / ((14 + code) / 18) - 1) for code, current in sorted(units.items())}


def model_errors(model, transistors):
    """f0 and bandwidth errors in percent and the gain error in dB of the model against the transistors."""
    for where, figures in (("model", model), ("transistors", transistors)):
        for name in ("f0_hz", "bw_hz", "gain_f0_db"):
            value = figures.get(name)
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{where} have no {name}")
        if not (figures["f0_hz"] > 0 and figures["bw_hz"] > 0):
            raise MeasureError(f"{where} f0 {figures['f0_hz']!r} or bandwidth {figures['bw_hz']!r} is not positive")
    return {
        "f0_error_pct": 100 * abs(model["f0_hz"] / transistors["f0_hz"] - 1),
        "bw_error_pct": 100 * abs(model["bw_hz"] / transistors["bw_hz"] - 1),
        "gain_error_db": model["gain_f0_db"] - transistors["gain_f0_db"],
    }
