import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.figures import MeasureError
from measure.model import CORE_NODES, admittance, core_nodes, follower_pole, model_errors, printed_figures, require, \
    slice_counts, tail_difference, trim_errors, unit_mirror

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = 1000.0
OMEGA = 2 * math.pi * FREQUENCY
CF = 0.1e-12
GM = 40e-9
NODES = {"cla": 16e-12, "cza": 26e-12, "clb": 8e-12, "czb": 15e-12,
         "gla": 0.5e-9, "gza": 1.5e-9, "glb": 0.4e-9, "gzb": 1.7e-9, "cxa": 0.15e-12, "cxb": 0.2e-12}
SLICES = {"slices1a": 3, "slices2a": 2, "slices1b": 5, "slices2b": 3}


def core_matrix(nodes=NODES, cf=CF, gm=GM, slices=SLICES):
    """Admittance matrix of the two sections as the model draws them, with IN and VCM held through resistors."""
    at = {name: index for index, name in enumerate(CORE_NODES)}
    matrix = np.zeros((len(CORE_NODES), len(CORE_NODES)), dtype=complex)

    def branch(a, b, value):
        matrix[at[a], at[a]] += value
        matrix[at[b], at[b]] += value
        matrix[at[a], at[b]] -= value
        matrix[at[b], at[a]] -= value

    def ground(a, value):
        matrix[at[a], at[a]] += value

    def gm_into(out, plus, minus, value):
        # a transconductor sourcing value * (V(plus) - V(minus)) into out
        matrix[at[out], at[plus]] -= value
        matrix[at[out], at[minus]] += value

    ground("in", 1e-4)
    ground("vcm", 2e-5)
    for section, (source, low, z) in {"a": ("in", "la", "za"), "b": ("za", "lb", "zb")}.items():
        fcs1, fcs2 = slices[f"slices1{section}"], slices[f"slices2{section}"]
        branch(source, low, 1j * OMEGA * (fcs1 * cf + nodes[f"cx{section}"]))
        branch("vcm", z, 1j * OMEGA * fcs2 * cf)
        ground(low, 1j * OMEGA * nodes[f"cl{section}"])
        ground(z, 1j * OMEGA * nodes[f"cz{section}"])
        branch(low, "vcm", nodes[f"gl{section}"])
        branch(z, "vcm", nodes[f"gz{section}"])
        gm_into(z, source, low, fcs1 * gm)
        gm_into(z, "vcm", z, fcs2 * gm)
        gm_into(low, z, "vcm", fcs2 * gm)
    return matrix


@pytest.mark.parametrize("slices", [SLICES, {"slices1a": 6, "slices2a": 4, "slices1b": 7, "slices2b": 4}])
def test_recovers_nodes_through_the_impedance_matrix(slices):
    matrix = admittance(np.linalg.inv(core_matrix(slices=slices)))
    found = core_nodes(matrix, FREQUENCY, CF, GM, slices)
    for name, value in NODES.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name
    for name in ("gm1a", "gm2a", "gm1b", "gm2b"):
        assert found[name] == pytest.approx(GM, rel=1e-9), name


def test_swapped_section_counts_are_seen():
    swapped = {"slices1a": 5, "slices2a": 3, "slices1b": 3, "slices2b": 2}
    found = core_nodes(core_matrix(), FREQUENCY, CF, GM, swapped)
    assert found["cxa"] == pytest.approx(NODES["cxa"] - 2 * CF, rel=1e-9)
    assert found["cxb"] == pytest.approx(NODES["cxb"] + 2 * CF, rel=1e-9)
    assert found["gzb"] == pytest.approx(NODES["gzb"] + GM, rel=1e-9)
    assert found["gm1a"] == pytest.approx(3 / 5 * GM, rel=1e-9)
    assert found["gm2b"] == pytest.approx(3 / 2 * GM, rel=1e-9)


@pytest.mark.parametrize("slices", [
    {"slices1a": 3, "slices2a": 2, "slices1b": 5},
    dict(SLICES, slices2b=0),
    dict(SLICES, slices1a=2.5),
])
def test_missing_or_bad_counts_fail(slices):
    with pytest.raises(MeasureError, match="slice count"):
        core_nodes(core_matrix(), FREQUENCY, CF, GM, slices)


def test_doubled_capacitance_and_halved_gm_are_seen():
    doubled = dict(NODES, cza=2 * NODES["cza"])
    found = core_nodes(core_matrix(doubled), FREQUENCY, CF, GM, SLICES)
    assert found["cza"] == pytest.approx(2 * NODES["cza"], rel=1e-9)
    assert found["cla"] == pytest.approx(NODES["cla"], rel=1e-9)

    # the slice's gm taken as twice the core's leaves its damping as a negative node conductance
    found = core_nodes(core_matrix(gm=GM / 2), FREQUENCY, CF, GM, SLICES)
    assert found["gza"] == pytest.approx(NODES["gza"] - GM, rel=1e-9)
    assert found["gm1a"] == pytest.approx(GM / 2, rel=1e-9)


def test_wrong_frequency_scales_capacitance():
    found = core_nodes(core_matrix(), 2 * FREQUENCY, CF, GM, SLICES)
    assert found["cla"] == pytest.approx(NODES["cla"] / 2, rel=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        core_nodes(np.conj(core_matrix()), FREQUENCY, CF, GM, SLICES)


@pytest.mark.parametrize("bad", [
    np.zeros((5, 5)),
    np.full((6, 6), np.nan),
])
def test_bad_matrices_fail(bad):
    with pytest.raises(MeasureError):
        core_nodes(bad, FREQUENCY, CF, GM, SLICES)


def test_singular_impedance_fails():
    with pytest.raises(MeasureError, match="singular"):
        admittance(np.ones((6, 6)))
    with pytest.raises(MeasureError, match="square"):
        admittance(np.ones((6, 5)))


def test_follower_pole():
    freq = np.logspace(2, 7, 51)
    gain = 0.995 / (1 + 1j * freq / 50e3)
    low, pole = follower_pole(freq, gain)
    assert low == pytest.approx(0.995, rel=1e-4)
    assert pole == pytest.approx(50e3, rel=0.01)

    with pytest.raises(MeasureError, match="above the sweep"):
        follower_pole(freq[:20], gain[:20])
    with pytest.raises(MeasureError, match="not near 1"):
        follower_pole(freq, 2.5 * gain)
    with pytest.raises(MeasureError, match="increasing"):
        follower_pole(freq[::-1], gain[::-1])
    with pytest.raises(MeasureError):
        follower_pole(freq[:-1], gain)


def test_unit_mirror_and_trim():
    units = {code: 2.5e-9 * (14 + code) / 18 for code in range(8)}
    ibias = {code: 10e-9 for code in range(8)}
    assert unit_mirror(units, ibias) == pytest.approx(0.25)
    assert all(abs(error) < 1e-9 for error in trim_errors(units).values())

    slipped = {code: 2.5e-9 * (13 + code) / 18 for code in range(8)}
    assert trim_errors(slipped)[0] == pytest.approx(100 * (13 / 17 / (14 / 18) - 1), rel=1e-9)

    with pytest.raises(MeasureError, match="100"):
        unit_mirror({0: 1e-9}, {0: 1e-8})
    with pytest.raises(MeasureError, match="not positive"):
        unit_mirror({**units, 4: -2.5e-9}, ibias)


def test_model_errors_in_both_orders():
    transistors = {"f0_hz": 1000.0, "bw_hz": 800.0, "gain_f0_db": 0.1}
    model = {"f0_hz": 1030.0, "bw_hz": 780.0, "gain_f0_db": 0.4}
    errors = model_errors(model, transistors)
    assert errors["f0_error_pct"] == pytest.approx(3.0)
    assert errors["bw_error_pct"] == pytest.approx(2.5)
    assert errors["gain_error_db"] == pytest.approx(0.3)

    swapped = model_errors(transistors, model)
    assert swapped["f0_error_pct"] == pytest.approx(100 * (1 - 1000 / 1030))
    assert swapped["gain_error_db"] == pytest.approx(-0.3)

    with pytest.raises(MeasureError, match="no bw_hz"):
        model_errors({"f0_hz": 1000.0, "gain_f0_db": 0.0}, transistors)
    with pytest.raises(MeasureError, match="no f0_hz"):
        model_errors(model, dict(transistors, f0_hz=math.nan))


def test_printed_figures():
    log = "\n".join([
        "Circuit: bias",
        "ready_ms = 6.422506e-01",
        "iun_4 = 2.475277e-09",
        "iun_4 = 2.5e-09",
        "ibias                                  1.79999",
        "tpd = failed",
        "vdd = 1.8garbage",
    ])
    figures = printed_figures(log)
    assert figures == {"ready_ms": pytest.approx(0.6422506), "iun_4": pytest.approx(2.5e-9)}
    assert require(figures, ["ready_ms"], "bias run") == {"ready_ms": pytest.approx(0.6422506)}
    with pytest.raises(MeasureError, match="printed no tpd"):
        require(figures, ["ready_ms", "tpd"], "bias run")
    with pytest.raises(MeasureError, match="non-finite"):
        require({"x": math.inf}, ["x"], "bias run")


def test_tail_difference():
    x = np.linspace(-0.3, 0.3, 121)
    iout = 5e-9 * np.tanh(x / 0.05)
    ioutb = -iout - 0.03e-9 + 0.01e-9 * x
    assert tail_difference(x, iout, ioutb) == pytest.approx(-0.03e-9, rel=1e-6)
    assert tail_difference(x, ioutb, iout) == pytest.approx(-0.03e-9, rel=1e-6)
    with pytest.raises(MeasureError, match="cross"):
        tail_difference(x[x > 0], iout[x > 0], ioutb[x > 0])
    with pytest.raises(MeasureError, match="increasing"):
        tail_difference(x[::-1], iout, ioutb)
    with pytest.raises(MeasureError):
        tail_difference(x, iout[:-1], ioutb)


def test_slice_counts_of_a_known_netlist():
    text = (ROOT / "tests" / "cases" / "vdta_sections.spice").read_text()
    assert slice_counts(text) == {"slices1a": 6, "slices2a": 4, "slices1b": 7, "slices2b": 4}


def test_slice_counts_of_the_project_netlist():
    counts = slice_counts((ROOT / "spice" / "okestag_vdta.spice").read_text())
    assert sorted(counts) == ["slices1a", "slices1b", "slices2a", "slices2b"]
    assert all(count >= 1 for count in counts.values())


def test_slice_counts_fail_without_a_section():
    text = (ROOT / "tests" / "cases" / "vdta_sections.spice").read_text()
    with pytest.raises(MeasureError, match="no subcircuit okestag_vdta_b"):
        slice_counts(text.replace("okestag_vdta_b", "okestag_vdta_c"))
    with pytest.raises(MeasureError, match="no subcircuit okestag_vdta_a"):
        slice_counts("")
    with pytest.raises(MeasureError, match="2 times"):
        slice_counts(text + text)


def test_slice_counts_fail_without_slices():
    text = (ROOT / "tests" / "cases" / "vdta_sections.spice").read_text()
    start = text.index(".subckt okestag_vdta_b")
    body = text[start:text.index(".ends okestag_vdta_b")]
    without_fcs2 = text.replace(body, "\n".join(line for line in body.splitlines() if not line.startswith("x2")) + "\n")
    with pytest.raises(MeasureError, match="okestag_vdta_b .* no FCS2 slice"):
        slice_counts(without_fcs2)
    with pytest.raises(MeasureError, match="no .ends"):
        slice_counts(text.replace(".ends okestag_vdta_a", ""))
    with pytest.raises(MeasureError, match="neither x1"):
        slice_counts(text.replace("x2d VCM", "x3d VCM", 1))


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_counts_from_netlist_or_vdta_file():
    bench = bench_module()
    text = (ROOT / "tests" / "cases" / "vdta_sections.spice").read_text()
    assert bench.section_slices(text) == {"slices1a": 6, "slices2a": 4, "slices1b": 7, "slices2b": 4}

    # a flat netlist, as extracted, takes its counts from the VDTA file
    own = slice_counts((ROOT / "spice" / "okestag_vdta.spice").read_text())
    assert bench.section_slices(".subckt okestag_core IN ZB VCM\n.ends okestag_core\n") == own

    start = text.index(".subckt okestag_vdta_b")
    with pytest.raises(MeasureError, match="no subcircuit okestag_vdta_b"):
        bench.section_slices(text[:start])
