#!/usr/bin/env python3
# Writes the raw file cases (tran_binary.raw, ac_binary.raw, noise_ascii.raw)
# from known data into the folder given. The tests write their own copies at run time.

import sys
import time
from pathlib import Path

import numpy as np


def butterworth_bandpass(freq, f0, bandwidth):
    """Fourth-order Butterworth band-pass, the exact low-pass to band-pass transform."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    p = (s ** 2 + w0 ** 2) / (s * 2 * np.pi * bandwidth)
    return 1 / (p ** 2 + np.sqrt(2) * p + 1)


def butterworth_bandstop(freq, f0, bandwidth):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    b = 2 * np.pi * bandwidth
    notch = s ** 2 + w0 ** 2
    return notch ** 2 / ((s * b) ** 2 + np.sqrt(2) * s * b * notch + notch ** 2)


def biquad_bandpass(freq, f0, q):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    return (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


def fcs_transfer(x, ibp, ibn, kp, kn, np_, nn, temp_c):
    """Weak-inversion FCS slice, current sourced into OUT at VA - VB = x."""
    ut = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    x = np.asarray(x, dtype=float)
    return ibp / (1 + kp * np.exp(-x / (np_ * ut))) - ibn / (1 + kn * np.exp(x / (nn * ut)))


def _vector_type(name):
    if name == "time":
        return "time"
    if name == "frequency":
        return "frequency grid=3"
    if name.endswith("noise_spectrum") or name.startswith("onoise_"):
        return "voltage-density"
    if name.startswith("i("):
        return "current"
    return "voltage"


def write_raw(path, plots, binary=True, title="measure test case"):
    """Write plots, a list of (plotname, {name: array}) with the scale first, as ngspice does."""
    with open(path, "wb") as stream:
        for plotname, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[name]) for name in names]
            is_complex = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])
            header = [
                f"Title: {title}",
                f"Date: {time.asctime()}",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            header += [f"\t{index}\t{name}\t{_vector_type(name)}" for index, name in enumerate(names)]
            header.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(header) + "\n").encode("ascii"))

            if binary:
                if is_complex:
                    table = np.empty((points, len(names), 2))
                    for index, column in enumerate(columns):
                        table[:, index, 0] = column.real
                        table[:, index, 1] = column.imag if np.iscomplexobj(column) else 0.0
                else:
                    table = np.stack(columns, axis=1).astype(float)
                stream.write(table.astype("<f8").tobytes())
                continue

            lines = []
            for point in range(points):
                for index, column in enumerate(columns):
                    value = column[point]
                    if is_complex:
                        text = f"{value.real:.15e},{complex(value).imag:.15e}"
                    else:
                        text = f"{value:.15e}"
                    lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
                lines.append("")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))


def tran_plots():
    t = 2e-3 * (np.arange(201) / 200) ** 1.5
    return [
        (
            "Transient Analysis",
            {
                "time": t,
                "v(out)": 0.9 + 0.015 * np.sin(2 * np.pi * 1000 * t),
                "i(vdd)": -1e-7 * (1 + 0.1 * np.cos(2 * np.pi * 3000 * t)),
            },
        )
    ]


def ac_plots():
    freq = np.logspace(1, 5, 201)
    return [
        (
            "AC Analysis",
            {
                "frequency": freq,
                "v(in)": np.ones(freq.size, dtype=complex),
                "v(out)": butterworth_bandpass(freq, 1000.0, 800.0),
            },
        )
    ]


# Dyadic values print exactly in 16 digits, so the ascii case reads back bit for bit.
NOISE_DENSITY = 2.0 ** -17
NOISE_PEAK_GAIN = 0.5


def noise_plots():
    freq = np.array([10.0, 100.0, 1000.0, 10000.0])
    return [
        (
            "AC Analysis",
            {
                "frequency": freq,
                "v(out)": np.array([0.0625 + 0.125j, 0.25 - 0.25j, NOISE_PEAK_GAIN, 0.125j]),
            },
        ),
        (
            "Noise Spectral Density Curves",
            {
                "frequency": freq,
                "inoise_spectrum": np.array([2.0, 4.0, 8.0, 16.0]) * NOISE_DENSITY,
                "onoise_spectrum": np.full(freq.size, NOISE_DENSITY),
            },
        ),
    ]


PROBE_OHM = 1e12


def probe_plots(factor=1.0, temp_c=27.0):
    """Noise plot and probe AC plot of a 1 TOhm probe whose noise reads factor times its AC prediction."""
    freq = np.logspace(1, 4, 151)
    bandpass = butterworth_bandpass(freq, 1000.0, 800.0)
    transfer = 3e7 * bandpass
    current = np.sqrt(4 * 1.380649e-23 * (temp_c + 273.15) / PROBE_OHM)
    probe = factor * current * np.abs(transfer)
    others = 2e-6 * np.abs(bandpass)
    noise = {
        "frequency": freq,
        "onoise_spectrum": np.sqrt(probe ** 2 + others ** 2),
        "onoise_rprobe": probe,
    }
    return ("Noise Spectral Density Curves", noise), ("AC Analysis", {"frequency": freq, "v(out)": transfer})


CASES = {
    "tran_binary.raw": (tran_plots, True),
    "ac_binary.raw": (ac_plots, True),
    "noise_ascii.raw": (noise_plots, False),
}


def write_cases(folder):
    paths = []
    for name, (plots, binary) in CASES.items():
        write_raw(folder / name, plots(), binary)
        paths.append(folder / name)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for path in write_cases(Path(sys.argv[1])):
        print(path)
