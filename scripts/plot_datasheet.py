#!/usr/bin/env python3
"""Draw the datasheet's curves from the raw files of a sign-off run (default build/signoff/okestag/spec),
with the schematics' response from a `signoff sim --schematic` run of the ac bench (default build/schematic/ac/spec)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.raw import find_plot, read_raw

folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/okestag/spec"
schematic = sys.argv[2] if len(sys.argv) > 2 else "build/schematic/ac/spec"
corners = ("tt", "ss_cold", "ff_hot")

# response at the three corners
figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
for corner, colour in zip(corners, ("C0", "C1", "C2")):
    for run, style, what in ((folder, "-", "extracted"), (schematic, ":", "schematic")):
        plot = find_plot(read_raw(f"{run}/ac/{corner}/ac.raw"), "frequency", "v(out)")
        freq = plot.vectors["frequency"]
        axes.semilogx(freq, 20 * np.log10(np.abs(plot.vectors["v(out)"])), style, color=colour,
                      label=f"{corner}, {what}")
axes.set_xlim(100, 10e3)
axes.set_ylim(-40, 5)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("OUT / IN (dB)")
axes.set_title("okestag response, mid trim code")
axes.grid(True, which="both", alpha=0.3)
axes.legend(fontsize=7, ncol=2)
figure.tight_layout()
figure.savefig("doc/plots/response.png")

# tone through power-down release
figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
for corner in corners:
    plot = find_plot(read_raw(f"{folder}/tone/{corner}/tone.raw"), "time", "v(out)")
    time = plot.vectors["time"]
    out = plot.vectors["v(out)"]
    settled = out[time > time[-1] - 10e-3].mean()
    axes.plot(time * 1e3, (out - settled) * 1e3, label=corner, lw=0.8)
axes.axvline(1.0, color="k", lw=0.6, ls="--")
axes.set_xlim(0, 10)
axes.set_xlabel("time (ms), PD falls at 1 ms")
axes.set_ylabel("OUT, mV from its settled mean")
axes.set_title("30 mVpp tone at f0 through wake-up, every block extracted")
axes.grid(True, alpha=0.3)
axes.legend()
figure.tight_layout()
figure.savefig("doc/plots/wake_up.png")
