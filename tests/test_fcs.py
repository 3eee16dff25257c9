import math

import numpy as np
import pytest

import measure.fcs
from make_cases import fcs_transfer, write_raw
from measure import DRAWN_RATIO, MeasureError, fcs_fit, floating_capacitance, quad_currents, ratio_errors, read_raw
from conftest import run_cli as run

SWEEP = np.linspace(-0.3, 0.3, 301)
SLICE = {"ibp": 2.45e-9, "ibn": 2.47e-9, "kp": 0.27, "kn": 0.26, "np": 1.55, "nn": 1.25}
NAMES = ("ibp", "ibn", "kp", "kn", "np", "nn")


def curve(x, parameters, temp_c=27.0):
    return fcs_transfer(x, *(parameters[name] for name in NAMES), temp_c)


def expected_gm(parameters, temp_c=27.0):
    ut = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    p = parameters
    return (p["ibp"] * p["kp"] / (1 + p["kp"]) ** 2 / (p["np"] * ut)
            + p["ibn"] * p["kn"] / (1 + p["kn"]) ** 2 / (p["nn"] * ut))


@pytest.mark.parametrize("temp_c", [0.0, 27.0, 70.0])
def test_recovers_parameters(temp_c):
    fit = fcs_fit(SWEEP, curve(SWEEP, SLICE, temp_c), temp_c)
    for name in NAMES:
        assert fit[name] == pytest.approx(SLICE[name], rel=0.01), name
    assert fit["gm_fit"] == pytest.approx(expected_gm(SLICE, temp_c), rel=0.01)
    assert fit["gm"] == pytest.approx(expected_gm(SLICE, temp_c), rel=0.01)
    assert fit["rms"] < 1e-6


def test_swapped_slope_factors_stay_on_their_sides():
    swapped = dict(SLICE, np=SLICE["nn"], nn=SLICE["np"])
    fit = fcs_fit(SWEEP, curve(SWEEP, swapped), 27.0)
    for name in NAMES:
        assert fit[name] == pytest.approx(swapped[name], rel=0.01), name
    assert fit["np"] < fit["nn"]


def test_wrong_temperature_moves_only_the_slope_factors():
    fit = fcs_fit(SWEEP, curve(SWEEP, SLICE, 70.0), 27.0)
    scale = (70.0 + 273.15) / (27.0 + 273.15)
    assert fit["np"] == pytest.approx(SLICE["np"] * scale, rel=0.01)
    assert fit["nn"] == pytest.approx(SLICE["nn"] * scale, rel=0.01)
    assert fit["kp"] == pytest.approx(SLICE["kp"], rel=0.01)


def test_sweep_without_plateaus_raises():
    x = np.linspace(-0.02, 0.02, 21)
    with pytest.raises(MeasureError, match="plateau"):
        fcs_fit(x, curve(x, SLICE), 27.0)


def test_one_missing_plateau_raises():
    x = np.linspace(-0.3, 0.03, 166)
    with pytest.raises(MeasureError, match="high plateau"):
        fcs_fit(x, curve(x, SLICE), 27.0)


def test_noisy_data_raises():
    rng = np.random.default_rng(3)
    span = SLICE["ibp"] + SLICE["ibn"]
    noisy = curve(SWEEP, SLICE) + 0.05 * span * rng.standard_normal(SWEEP.size)
    with pytest.raises(MeasureError, match="residual"):
        fcs_fit(SWEEP, noisy, 27.0)


def test_slight_noise_passes():
    rng = np.random.default_rng(3)
    span = SLICE["ibp"] + SLICE["ibn"]
    noisy = curve(SWEEP, SLICE) + 0.002 * span * rng.standard_normal(SWEEP.size)
    fit = fcs_fit(SWEEP, noisy, 27.0)
    assert fit["rms"] == pytest.approx(0.002, rel=0.2)
    assert fit["gm_fit"] == pytest.approx(expected_gm(SLICE), rel=0.02)


def test_fit_that_does_not_converge_raises(monkeypatch):
    monkeypatch.setattr(measure.fcs, "MAX_ITERATIONS", 2)
    with pytest.raises(MeasureError, match="converge"):
        fcs_fit(SWEEP, curve(SWEEP, SLICE), 27.0)


def test_falling_transfer_raises():
    with pytest.raises(MeasureError, match="not positive"):
        fcs_fit(SWEEP, -curve(SWEEP, SLICE), 27.0)


def test_bad_temperature_raises():
    with pytest.raises(MeasureError, match="absolute zero"):
        fcs_fit(SWEEP, curve(SWEEP, SLICE), -300.0)


def test_sweep_not_crossing_zero_raises():
    x = np.linspace(0.01, 0.3, 146)
    with pytest.raises(MeasureError, match="cross"):
        fcs_fit(x, curve(x, SLICE), 27.0)


# quad units as ngspice saves them, 4 followers and 15 output devices a side
def unit_currents(followers_p=1.0e-9, outputs_p=3.75e-9, followers_n=1.0e-9, outputs_n=3.75e-9):
    vectors = {"v(a)": np.array([0.9]), "i(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])": np.array([1e-8])}
    for side, model, followers, outputs, sign in (("p", "pfet_01v8_lvt", followers_p, outputs_p, -1),
                                                   ("n", "nfet_01v8_lvt", followers_n, outputs_n, 1)):
        for role, count, total in (("f", 4, followers), ("o", 15, outputs)):
            for index in range(count):
                name = f"i(@m.xslice.xm{side}{role}{index}.msky130_fd_pr__{model}[id])"
                vectors[name] = np.array([sign * total / count])
    return vectors


SLICE_CF = 0.2e-12


def slice_raw(path, parameters, temp_c=27.0, sweep="v(v-sweep)", iout="i(iout)", currents=None):
    current = curve(SWEEP, parameters, temp_c)
    other = parameters["ibp"] - parameters["ibn"] - current
    drive = np.array([1.0 + 0j])
    probe = 2j * np.pi * 1e3 * SLICE_CF * drive + 1e-12
    write_raw(path, [
        ("Operating Point", unit_currents() if currents is None else currents),
        ("AC Analysis", {"frequency": np.array([1e3 + 0j]), "i(vb)": probe, "v(a)": drive}),
        ("DC transfer characteristic", {sweep: SWEEP, iout: current, "i(ioutb)": other}),
    ])
    return path


def dc_raw(path, parameters, temp_c=27.0, sweep="v(v-sweep)", iout="i(iout)"):
    return slice_raw(path, parameters, temp_c, sweep, iout)


def test_command(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, figures, err = run(["fcs", dc_raw(tmp_path / "fcs.raw", SLICE)], capsys)
    assert code == 0 and err == ""
    assert list(figures) == ["kn", "kp", "nn", "np", "ibn_na", "ibp_na", "gm_ns", "gm_fit_ns",
                             "fit_rms_pct", "cf_pf", "ratio_error_pct"]
    for name in ("kn", "kp", "nn", "np"):
        assert figures[name] == pytest.approx(SLICE[name], rel=0.01)
    assert figures["ibn_na"] == pytest.approx(2.47, rel=0.01)
    assert figures["ibp_na"] == pytest.approx(2.45, rel=0.01)
    assert figures["gm_ns"] == pytest.approx(expected_gm(SLICE) * 1e9, rel=0.01)
    assert figures["gm_fit_ns"] == pytest.approx(expected_gm(SLICE) * 1e9, rel=0.01)
    assert figures["fit_rms_pct"] < 1e-4
    assert figures["cf_pf"] == pytest.approx(0.2, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("side", ["p", "n"])
def test_command_ratio_reads_the_worse_side(tmp_path, capsys, side):
    # 3 % high on one side, 1 % low on the other, in both orders
    high = {f"followers_{side}": 1.03e-9}
    low = {f"followers_{'n' if side == 'p' else 'p'}": 0.99e-9}
    path = slice_raw(tmp_path / "fcs.raw", SLICE, currents=unit_currents(**high, **low))
    code, figures, err = run(["fcs", path], capsys)
    assert code == 0 and figures["ratio_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_command_without_unit_currents_fails(tmp_path, capsys):
    currents = {name: value for name, value in unit_currents().items() if "xmno" not in name}
    path = slice_raw(tmp_path / "fcs.raw", SLICE, currents=currents)
    code, figures, err = run(["fcs", path], capsys)
    assert code == 1 and figures == {} and "nmos output" in err


def test_quad_currents_sum_each_group():
    currents = quad_currents(unit_currents(1.0e-9, 4.0e-9, 2.0e-9, 7.5e-9))
    assert currents["p"] == pytest.approx((1.0e-9, 4.0e-9))
    assert currents["n"] == pytest.approx((2.0e-9, 7.5e-9))
    errors = ratio_errors(currents)
    assert errors["p"] == pytest.approx(0.25 / DRAWN_RATIO - 1)
    assert errors["n"] == pytest.approx(2.0 / 7.5 / DRAWN_RATIO - 1)


def test_quad_currents_of_a_sweep_raise():
    vectors = unit_currents()
    vectors["i(@m.xslice.xmpf0.msky130_fd_pr__pfet_01v8_lvt[id])"] = np.array([1e-9, 2e-9])
    with pytest.raises(MeasureError, match="one"):
        quad_currents(vectors)


def test_floating_capacitance():
    freq = np.array([250.0 + 0j])
    drive = np.array([0.5 + 0.5j])
    current = 2j * np.pi * 250.0 * 3e-13 * drive + 1e-11 * drive
    assert floating_capacitance(freq, current, drive) == pytest.approx(3e-13, rel=1e-9)
    assert floating_capacitance(freq, -current, drive) == pytest.approx(-3e-13, rel=1e-9)
    with pytest.raises(MeasureError, match="one AC point"):
        floating_capacitance(np.array([1e3, 2e3]), np.array([1j, 2j]), np.array([1, 1]))
    with pytest.raises(MeasureError, match="zero"):
        floating_capacitance(freq, current, np.array([0j]))


def test_command_other_vectors(tmp_path, capsys):
    path = dc_raw(tmp_path / "fcs.raw", SLICE, sweep="v-sweep", iout="iout")
    code, figures, err = run(["fcs", path, "--iout", "IOUT"], capsys)
    assert code == 0 and figures["kn"] == pytest.approx(0.26, rel=0.01)

    code, figures, err = run(["fcs", path, "--iout", "ioutb"], capsys)
    assert code == 1 and figures == {} and "not positive" in err


def test_command_temperature(tmp_path, capsys, monkeypatch):
    path = dc_raw(tmp_path / "fcs.raw", SLICE, temp_c=70.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    code, figures, err = run(["fcs", path], capsys)
    assert code == 0 and figures["np"] == pytest.approx(1.55, rel=0.01)

    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    code, figures, err = run(["fcs", path, "--temp", 70], capsys)
    assert code == 0 and figures["np"] == pytest.approx(1.55, rel=0.01)

    monkeypatch.delenv("SIGNOFF_TEMP")
    code, figures, err = run(["fcs", path], capsys)
    assert code == 0 and figures["np"] == pytest.approx(1.55 * 343.15 / 300.15, rel=0.01)

    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    code, figures, err = run(["fcs", path], capsys)
    assert code == 1 and figures == {} and "SIGNOFF_TEMP" in err


@pytest.mark.parametrize("cut", [8, 1200, 4000])
def test_command_on_truncated_file(tmp_path, capsys, cut):
    data = dc_raw(tmp_path / "fcs.raw", SLICE).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    code, figures, err = run(["fcs", path], capsys)
    assert code != 0 and figures == {}
    assert len(err.splitlines()) == 1 and err.startswith("measure: ") and "truncated" in err


def test_command_on_short_sweep(tmp_path, capsys):
    x = np.linspace(-0.02, 0.02, 21)
    path = tmp_path / "short.raw"
    write_raw(path, [("DC transfer characteristic", {"v(v-sweep)": x, "i(iout)": curve(x, SLICE)})])
    code, figures, err = run(["fcs", path], capsys)
    assert code == 1 and figures == {} and "plateau" in err


def test_ngspice_fixture(fcs_slice_raw):
    # lvt units at tt, 27 C, fed by ideal 2.5 nA sources
    (plot,) = read_raw(fcs_slice_raw)
    assert plot.name == "DC transfer characteristic"
    assert list(plot.vectors) == ["v(v-sweep)", "i(iout)", "i(ioutb)"]
    x, iout = plot.vectors["v(v-sweep)"], plot.vectors["i(iout)"]
    assert x[0] == pytest.approx(-0.3) and x[-1] == pytest.approx(0.3) and x.size == 301

    fit = fcs_fit(x, iout, 27.0)
    assert fit["rms"] < 0.002
    assert fit["ibp"] == pytest.approx(2.5e-9, rel=0.03)
    assert fit["ibn"] == pytest.approx(2.5e-9, rel=0.03)
    assert fit["gm_fit"] == pytest.approx(fit["gm"], rel=0.02)
    assert fit["nn"] < fit["np"]
    assert 0.2 < fit["kn"] < DRAWN_RATIO and 0.2 < fit["kp"] < DRAWN_RATIO
    assert math.isclose(np.max(np.abs(iout + plot.vectors["i(ioutb)"])), 0.0, abs_tol=0.05e-9)
