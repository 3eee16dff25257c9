import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from measure.__main__ import main as measure_main
from measure.figures import bandpass_figures
from measure.headroom import margins, sections
from measure.model import slice_counts
from measure.raw import find_plot, read_raw


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = find_plot(read_raw(os.path.join(folder, "ac.raw")), "frequency", "section_a", "section_b")
    poles = {}
    for key in ("a", "b"):
        figures = bandpass_figures(plot.vectors["frequency"], plot.vectors[f"section_{key}"])
        poles[key] = figures["f0_hz"]
        print(f"f{key}_hz = {figures['f0_hz']:.6g}")
        print(f"q{key} = {figures['q']:.6g}")
        print(f"peak{key}_db = {figures['peak_db']:.6g}")
    print(f"spacing = {poles['b'] / poles['a']:.6g}")
    op = read_raw(os.path.join(folder, "op.raw"))[0].vectors
    vdta = os.path.join(ROOT, "spice", "okestag_vdta.spice")
    with open(vdta) as stream:
        counts = slice_counts(stream.read(), "spice/okestag_vdta.spice")
    vds, headroom = margins(op, sections(counts))
    print(f"quad_vds_min_v = {vds:.4g}")
    print(f"source_headroom_v = {headroom:.4g}")
    return measure_main(["ac", os.path.join(folder, "ac.raw"), "--input", "v(in)"])


if __name__ == "__main__":
    sys.exit(main())
