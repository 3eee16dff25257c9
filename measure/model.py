import math
import re

import numpy as np

from .figures import MeasureError, paired

# nodes of the core's admittance run, in the order of its test currents
CORE_NODES = ("in", "la", "za", "lb", "zb", "vcm")

# each section's VDTA subcircuit and its names in the model's slice counts
SECTIONS = {"a": "okestag_vdta_a", "b": "okestag_vdta_b"}
SLICE_CELL = "okestag_fcs"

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


def _logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def slice_counts(text, where="netlist"):
    """FCS1 and FCS2 slice counts of both sections, as {"slices1a": n, "slices2a": n, "slices1b": n, "slices2b": n}.

    A section's slices are its VDTA subcircuit's okestag_fcs instances, x1... for
    FCS1 and x2... for FCS2.
    """
    lines = _logical_lines(text)
    counts = {}
    for section, cell in SECTIONS.items():
        starts = [number for number, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}(\s|$)", line)]
        if not starts:
            raise MeasureError(f"{where} holds no subcircuit {cell}")
        if len(starts) > 1:
            raise MeasureError(f"{where} defines {cell} {len(starts)} times")
        found = {"1": 0, "2": 0}
        for line in lines[starts[0] + 1:]:
            if re.match(r"(?i)\.ends\b", line):
                break
            if re.match(r"(?i)\.subckt\b", line):
                raise MeasureError(f"{cell} in {where} has no .ends")
            words = [word for word in line.split() if "=" not in word]
            if words[0][0] not in "xX" or words[-1].lower() != SLICE_CELL:
                continue
            name = words[0].lower()
            if name[1:2] not in found:
                raise MeasureError(f"{cell} in {where} holds slice {words[0]}, which is neither x1... nor x2...")
            found[name[1:2]] += 1
        else:
            raise MeasureError(f"{cell} in {where} has no .ends")
        for fcs, count in found.items():
            if count == 0:
                raise MeasureError(f"{cell} in {where} holds no FCS{fcs} slice (x{fcs}... {SLICE_CELL})")
            counts[f"slices{fcs}{section}"] = count
    return counts


def core_nodes(matrix, frequency, cf, gm, slices):
    """Node capacitance, conductance and input coupling of both sections from the core's admittance matrix.

    matrix is indexed as CORE_NODES, cf and gm are one slice's floating
    capacitance and transconductance, and slices holds each section's counts as
    slice_counts gives them. The model places its FCS1 slices' cf between each
    section input and its low-pass node and its FCS2 slices' cf between VCM and
    Z, and its FCS2 loads Z with their gm, so these are taken out.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(CORE_NODES), len(CORE_NODES)):
        raise MeasureError(f"admittance matrix must be {len(CORE_NODES)} x {len(CORE_NODES)}, got {matrix.shape}")
    if not frequency > 0:
        raise MeasureError(f"admittance taken at {frequency!r} Hz")
    if not (cf >= 0 and gm > 0):
        raise MeasureError(f"slice cf {cf!r} F and gm {gm!r} S are not physical")
    names = [f"slices{fcs}{section}" for section in SECTIONS for fcs in "12"]
    missing = [name for name in names if name not in slices]
    if missing:
        raise MeasureError(f"no slice count {', '.join(missing)}")
    bad = [name for name in names if not (isinstance(slices[name], int) and slices[name] >= 1)]
    if bad:
        raise MeasureError(f"slice count {', '.join(f'{name} {slices[name]!r}' for name in bad)} is not a whole number of slices")
    omega = 2 * math.pi * frequency
    at = {name: index for index, name in enumerate(CORE_NODES)}

    def entry(row, column):
        return matrix[at[row], at[column]]

    s1a, s2a, s1b, s2b = (slices[name] for name in ("slices1a", "slices2a", "slices1b", "slices2b"))
    coupling_a = -entry("la", "in").imag / omega
    coupling_b = -entry("lb", "za").imag / omega
    nodes = {
        "cla": entry("la", "la").imag / omega - coupling_a,
        "cza": entry("za", "za").imag / omega - s2a * cf - coupling_b,
        "clb": entry("lb", "lb").imag / omega - coupling_b,
        "czb": entry("zb", "zb").imag / omega - s2b * cf,
        "gla": entry("la", "la").real,
        "gza": entry("za", "za").real - s2a * gm,
        "glb": entry("lb", "lb").real,
        "gzb": entry("zb", "zb").real - s2b * gm,
        "cxa": coupling_a - s1a * cf,
        "cxb": coupling_b - s1b * cf,
        # slice gm in the running core, for comparison with the slice's own
        "gm1a": -entry("za", "in").real / s1a,
        "gm2a": -entry("la", "za").real / s2a,
        "gm1b": -entry("zb", "za").real / s1b,
        "gm2b": -entry("lb", "zb").real / s2b,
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
