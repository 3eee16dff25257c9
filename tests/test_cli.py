import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases
from make_cases import NOISE_DENSITY, NOISE_PEAK_GAIN, ac_plots, noise_plots, probe_plots, write_raw
from conftest import run_cli as run

ROOT = Path(__file__).resolve().parent.parent


def test_ac(case_dir, capsys):
    code, figures, err = run(["ac", case_dir / "ac_binary.raw"], capsys)
    assert code == 0 and err == ""
    assert figures["f0_hz"] == pytest.approx(1000.0, rel=0.005)
    assert figures["bw_hz"] == pytest.approx(800.0, rel=0.005)
    assert figures["peak_db"] == pytest.approx(0.0, abs=0.01)


def test_ac_skirts_and_gain_against_input(tmp_path, capsys):
    freq = np.logspace(1, 5, 801)
    tilt = 1 / (1 + 1j * freq / 3000.0)
    response = make_cases.butterworth_bandpass(freq, 1000.0, 800.0) * tilt
    write_raw(tmp_path / "ac.raw", [("AC Analysis", {"frequency": freq, "v(in)": np.full(freq.size, 0.5 + 0j),
                                                     "v(out)": response})])
    code, figures, err = run(["ac", tmp_path / "ac.raw", "--input", "v(in)"], capsys)
    assert code == 0 and err == ""

    f0 = figures["f0_hz"]
    gain = lambda f: abs(make_cases.butterworth_bandpass(f, 1000.0, 800.0) / (1 + 1j * f / 3000.0))
    assert figures["atten_low_db"] == pytest.approx(20 * math.log10(gain(f0) / gain(f0 / 2)), abs=0.02)
    assert figures["atten_high_db"] == pytest.approx(20 * math.log10(gain(f0) / gain(2 * f0)), abs=0.02)
    assert figures["atten_high_db"] > figures["atten_low_db"] + 0.5
    assert figures["gain_f0_db"] == pytest.approx(20 * math.log10(gain(f0) / 0.5), abs=0.02)


def test_ac_butterworth_skirts(case_dir, capsys):
    code, figures, err = run(["ac", case_dir / "ac_binary.raw"], capsys)
    assert code == 0 and "gain_f0_db" not in figures
    assert figures["atten_low_db"] == pytest.approx(11.26, abs=0.03)
    assert figures["atten_high_db"] == pytest.approx(11.26, abs=0.03)


def test_ac_zero_input_fails(tmp_path, capsys):
    (_, ac), = ac_plots()
    ac = dict(ac)
    ac["v(in)"] = ac["v(in)"].copy()
    ac["v(in)"][5] = 0
    write_raw(tmp_path / "ac.raw", [("AC Analysis", ac)])
    code, figures, err = run(["ac", tmp_path / "ac.raw", "--input", "v(in)"], capsys)
    assert code == 1 and figures == {} and "is zero" in err


def test_ac_other_vector(case_dir, capsys):
    code, figures, err = run(["ac", case_dir / "ac_binary.raw", "--out", "v(in)"], capsys)
    assert code == 1 and figures == {}
    assert "edge" in err and len(err.splitlines()) == 1


def test_noise(case_dir, capsys):
    code, figures, err = run(["noise", case_dir / "noise_ascii.raw"], capsys)
    vout = NOISE_DENSITY * math.sqrt(10e3 - 10.0)
    assert code == 0 and err == ""
    assert figures["vout_uvrms"] == pytest.approx(vout * 1e6, rel=1e-5)
    assert figures["vin_uvrms"] == pytest.approx(vout / NOISE_PEAK_GAIN * 1e6, rel=1e-5)


def test_noise_with_separate_ac_file(tmp_path, capsys):
    ac, noise = noise_plots()
    write_raw(tmp_path / "ac.raw", [ac])
    write_raw(tmp_path / "noise.raw", [noise])
    code, figures, err = run(["noise", tmp_path / "noise.raw", "--ac-file", tmp_path / "ac.raw",
                              "--f-lo", 100, "--f-hi", 1000], capsys)
    vout = NOISE_DENSITY * math.sqrt(1000.0 - 100.0)
    assert code == 0 and err == ""
    assert figures["vin_uvrms"] == pytest.approx(vout / NOISE_PEAK_GAIN * 1e6, rel=1e-5)

    code, figures, err = run(["noise", tmp_path / "noise.raw"], capsys)
    assert code == 1 and figures == {} and "no plot holds" in err


def probe_files(folder, factor, temp_c=27.0):
    noise, probe = probe_plots(factor, temp_c)
    write_raw(folder / "noise.raw", [noise])
    write_raw(folder / "ac.raw", ac_plots())
    write_raw(folder / "probe.raw", [probe])
    return ["noise", folder / "noise.raw", "--ac-file", folder / "ac.raw", "--probe-file", folder / "probe.raw"]


def test_noise_adjoint_check(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, figures, err = run(probe_files(tmp_path, 1.03), capsys)
    assert code == 0 and err == ""
    assert list(figures) == ["vout_uvrms", "vin_uvrms", "peak_db", "adjoint_error_pct"]
    assert figures["adjoint_error_pct"] == pytest.approx(3.0, rel=1e-5)

    code, figures, err = run(probe_files(tmp_path, 1.0), capsys)
    assert code == 0 and figures["adjoint_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_noise_adjoint_mismatch_fails(tmp_path, capsys):
    code, figures, err = run(probe_files(tmp_path, 1.2), capsys)
    assert code == 1 and figures == {}
    assert len(err.splitlines()) == 1 and "disagrees with the AC transfer" in err and "20 %" in err

    code, figures, err = run(probe_files(tmp_path, 0.001), capsys)
    assert code == 1 and figures == {} and "disagrees with the AC transfer" in err


def test_noise_adjoint_temperature(tmp_path, capsys, monkeypatch):
    argv = probe_files(tmp_path, 1.0, temp_c=70.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    code, figures, err = run(argv, capsys)
    assert code == 0 and figures["adjoint_error_pct"] == pytest.approx(0.0, abs=1e-6)

    code, figures, err = run(argv + ["--temp", 27], capsys)
    assert code == 0
    assert figures["adjoint_error_pct"] == pytest.approx(100 * (math.sqrt(343.15 / 300.15) - 1), rel=1e-5)

    monkeypatch.delenv("SIGNOFF_TEMP")
    code, figures, err = run(argv, capsys)
    assert code == 0 and figures["adjoint_error_pct"] == pytest.approx(6.92, abs=0.01)


def test_noise_adjoint_other_probe(tmp_path, capsys):
    argv = probe_files(tmp_path, 1.0)
    code, figures, err = run(argv + ["--probe-ohm", 1e9], capsys)
    assert code == 1 and figures == {} and "disagrees" in err

    code, figures, err = run(argv + ["--probe-vector", "onoise_rload"], capsys)
    assert code == 1 and figures == {} and "no plot holds" in err and "onoise_rload" in err


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_bytes(path.read_bytes()[:-100]), "truncated"),
    (lambda path: path.write_bytes(path.read_bytes()[:60]), "header cut short"),
    (lambda path: write_raw(path, ac_plots()), "sweeps 201 points"),
])
def test_noise_bad_probe_file_fails(tmp_path, capsys, change, message):
    argv = probe_files(tmp_path, 1.0)
    change(tmp_path / "probe.raw")
    code, figures, err = run(argv, capsys)
    assert code != 0 and figures == {}
    assert len(err.splitlines()) == 1 and err.startswith("measure: ") and message in err


def test_noise_bench_post_script(tmp_path):
    probe_files(tmp_path, 1.03)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    argv = [sys.executable, "benches/post.py", "noise", "noise.raw", "--ac-file", "ac.raw", "--probe-file", "probe.raw"]
    good = subprocess.run(argv, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0 and good.stderr == ""
    assert "adjoint_error_pct = 3\n" in good.stdout

    probe_files(tmp_path, 1.2)
    bad = subprocess.run(argv, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and "disagrees" in bad.stderr


def test_tone(tmp_path, capsys):
    f0, tau, release = 1000.0, 2e-3, 1e-3
    time = np.linspace(0.0, 31e-3, 31 * 200 + 1)
    after = np.clip(time - release, 0.0, None)
    phase = 2 * np.pi * f0 * after
    tone = np.sin(phase) + 0.02 * np.sin(2 * phase) + 0.01 * np.sin(3 * phase)
    signal = 0.9 + 0.03 * (1 - np.exp(-after / tau)) * tone
    write_raw(tmp_path / "tone.raw", [("Transient Analysis", {"time": time, "v(out)": signal})])

    code, figures, err = run(["tone", tmp_path / "tone.raw", "--f0", f0, "--vin-pp", 0.03, "--release", release],
                             capsys)
    assert code == 0 and err == ""
    assert figures["thd_pct"] == pytest.approx(math.sqrt(5), abs=0.01)
    assert figures["hd2_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["hd3_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["amp_mv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert abs(figures["wake_ms"] - tau * math.log(20) * 1e3) <= 1.0


def test_tone_frequency_from_file(tmp_path, capsys):
    f0 = 997.06
    time = np.linspace(0.0, 31e-3, 31 * 200 + 1)
    signal = 0.9 + 0.015 * np.sin(2 * np.pi * f0 * time)
    write_raw(tmp_path / "tone.raw", [("Transient Analysis", {"time": time, "v(out)": signal})])
    (tmp_path / "tone_hz.txt").write_text(f"{f0}\n")
    code, figures, err = run(["tone", tmp_path / "tone.raw", "--f0-file", tmp_path / "tone_hz.txt",
                              "--vin-pp", 0.03, "--release", 0], capsys)
    assert code == 0 and err == ""
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)

    (tmp_path / "tone_hz.txt").write_text("tone: no band edges\n")
    code, figures, err = run(["tone", tmp_path / "tone.raw", "--f0-file", tmp_path / "tone_hz.txt",
                              "--vin-pp", 0.03, "--release", 0], capsys)
    assert code != 0 and figures == {} and "no tone frequency" in err


@pytest.mark.parametrize("argv", [
    ["ac", "absent.raw"],
    ["ac", "tests/cases/make_cases.py"],
    ["ac", "{cases}/ac_binary.raw", "--out", "v(nothing)"],
    ["noise", "{cases}/ac_binary.raw"],
    ["tone", "{cases}/tran_binary.raw", "--f0", "1000", "--vin-pp", "0.03", "--release", "0"],
    ["tone", "{cases}/tran_binary.raw", "--f0", "1000"],
    ["ac"],
    ["spectrum", "{cases}/ac_binary.raw"],
])
def test_bad_input_prints_one_line_and_no_figure(argv, case_dir, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code, figures, err = run([arg.format(cases=case_dir) for arg in argv], capsys)
    assert code != 0 and figures == {}
    assert len(err.splitlines()) == 1 and err.startswith("measure: ")


def test_module_entry_point(case_dir):
    good = subprocess.run([sys.executable, "-m", "measure", "ac", case_dir / "ac_binary.raw"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "f0_hz = " in good.stdout and good.stderr == ""
    bad = subprocess.run([sys.executable, "-m", "measure", "ac", "absent.raw"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and len(bad.stderr.splitlines()) == 1
