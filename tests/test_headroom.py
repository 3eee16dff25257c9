import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import ac_plots, butterworth_bandpass, write_raw
from measure import MeasureError, margins, slice_margins
from measure.headroom import sections
from measure.model import slice_counts

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = sections(slice_counts((ROOT / "spice" / "okestag_vdta.spice").read_text()))
PATHS = [f"{vdta}.{piece}" for vdta, _, _, pieces in SECTIONS for piece in pieces]
FIRST, LAST = PATHS[0], PATHS[-1]


def operating_point(vds_slice=None, headroom_slice=None, reverse=False):
    """Every slice at 0.38 V of quad VDS and 0.5 V of headroom, but for the two named."""
    nodes = {"vdd": 1.8, "vcm": 0.9}
    for _, z, lowpass, _ in SECTIONS:
        nodes[z] = 0.9
        nodes[lowpass] = 0.88
    for path in PATHS:
        nodes[f"{path}.sp"] = 1.3
        nodes[f"{path}.sn"] = 0.5
    if vds_slice is not None:
        nodes[f"{vds_slice}.sp"] = 1.15
    if headroom_slice is not None:
        nodes[f"{headroom_slice}.sn"] = 0.35
    names = list(nodes)[::-1] if reverse else list(nodes)
    return {f"v({name})": np.array([nodes[name]]) for name in names}


def test_even_slices():
    vds, headroom = margins(operating_point(), SECTIONS)
    assert vds == pytest.approx(0.38) and headroom == pytest.approx(0.5)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("vds_slice, headroom_slice", [(FIRST, LAST), (LAST, FIRST)])
def test_worst_slice_is_picked(vds_slice, headroom_slice, reverse):
    vectors = operating_point(vds_slice, headroom_slice, reverse)
    vds, headroom = margins(vectors, SECTIONS)
    assert vds == pytest.approx(1.15 - 0.9) and headroom == pytest.approx(0.35)

    by_slice = slice_margins(vectors, SECTIONS)
    assert min(by_slice[0], key=by_slice[0].get) == vds_slice
    assert min(by_slice[1], key=by_slice[1].get) == headroom_slice


def test_each_drain_node_counts():
    vectors = operating_point()
    vectors["v(xdut.xcore.lb)"] = np.array([1.0])
    assert margins(vectors, SECTIONS)[0] == pytest.approx(0.3)
    vectors = operating_point()
    vectors["v(vcm)"] = np.array([0.7])
    assert margins(vectors, SECTIONS)[0] == pytest.approx(0.2)


def test_bare_names_and_inner_mid_rail():
    vectors = {name[2:-1]: value for name, value in operating_point(LAST, FIRST).items()}
    vectors["xdut.vcm"] = np.array([0.6])
    vds, headroom = margins(vectors, SECTIONS)
    assert vds == pytest.approx(0.1) and headroom == pytest.approx(0.35)


def test_flat_names_of_the_extracted_core():
    vectors = {re.sub(r"\.(x[ab])\.(x[12][abc])\.(s[pn])\)$", r".\1_\2_\3)", name): value
               for name, value in operating_point(LAST, FIRST).items()}
    assert "v(xdut.xcore.xb_x2b_sp)" in vectors
    vds, headroom = margins(vectors, SECTIONS)
    assert vds == pytest.approx(1.15 - 0.9) and headroom == pytest.approx(0.35)


def test_missing_node_raises():
    vectors = operating_point()
    del vectors[f"v({LAST}.sn)"]
    with pytest.raises(MeasureError, match=f"no node {LAST}.sn"):
        margins(vectors, SECTIONS)
    vectors = operating_point()
    del vectors["v(vcm)"]
    with pytest.raises(MeasureError, match="no node xdut.vcm or vcm"):
        margins(vectors, SECTIONS)


def test_sweep_in_place_of_operating_point_raises():
    vectors = operating_point()
    vectors["v(vdd)"] = np.array([1.8, 1.7])
    with pytest.raises(MeasureError, match="holds 2 points"):
        margins(vectors, SECTIONS)


def test_ac_bench_post_script(tmp_path):
    (_, ac), = ac_plots()
    freq = ac["frequency"]
    ac = dict(ac, section_a=butterworth_bandpass(freq, 748.0, 748.0 / 1.84),
              section_b=butterworth_bandpass(freq, 1336.0, 1336.0 / 1.84))
    write_raw(tmp_path / "ac.raw", [("AC Analysis", ac)])
    write_raw(tmp_path / "op.raw", [("Operating Point", operating_point(FIRST, LAST))])
    result = subprocess.run([sys.executable, "benches/post_ac.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0 and result.stderr == ""
    assert "quad_vds_min_v = 0.25\n" in result.stdout and "source_headroom_v = 0.35\n" in result.stdout
    assert "f0_hz = " in result.stdout
