import math

import numpy as np
import pytest

from make_cases import CASES
from measure import RawFileError, find_plot, read_raw

BOLTZMANN = 1.380649e-23


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_reads_back_exactly(name, case_dir):
    make, _ = CASES[name]
    expected = make()
    plots = read_raw(case_dir / name)
    assert [plot.name for plot in plots] == [plotname for plotname, _ in expected]
    for plot, (_, vectors) in zip(plots, expected):
        assert list(plot.vectors) == list(vectors)
        for vector, values in vectors.items():
            assert plot.vectors[vector].dtype == np.asarray(values).dtype
            assert np.array_equal(plot.vectors[vector], values)


def rc_checks(plots):
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves"]
    ac, tran, noise = (plot.vectors for plot in plots)
    resistance, capacitance = 1e3, 100e-9

    pole = 1 / (1 + 2j * np.pi * ac["frequency"] * resistance * capacitance)
    assert ac["frequency"][0] == 10.0 and ac["frequency"][-1] == pytest.approx(100e3)
    assert np.allclose(ac["v(out)"], pole, rtol=1e-9, atol=0)
    assert np.array_equal(ac["v(in)"], np.ones(ac["frequency"].size))

    assert tran["time"][0] == 0.0 and tran["time"][-1] == pytest.approx(200e-6)
    assert np.all(np.diff(tran["time"]) > 0)
    assert np.all(tran["v(in)"][tran["time"] >= 11e-6] == pytest.approx(1.0))
    assert np.all(np.diff(tran["v(out)"]) >= 0) and 0.8 < tran["v(out)"][-1] < 1.0

    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert np.allclose(noise["onoise_spectrum"], thermal * np.abs(pole), rtol=1e-5, atol=0)


def test_ngspice_binary_fixture(rc_dir):
    rc_checks(read_raw(rc_dir / "rc_binary.raw"))


def test_ngspice_ascii_fixture(rc_dir):
    rc_checks(read_raw(rc_dir / "rc_ascii.raw"))


def test_ngspice_binary_and_ascii_agree(rc_dir):
    for binary, ascii in zip(read_raw(rc_dir / "rc_binary.raw"), read_raw(rc_dir / "rc_ascii.raw")):
        assert binary.name == ascii.name and list(binary.vectors) == list(ascii.vectors)
        for name in binary.vectors:
            assert np.allclose(binary.vectors[name], ascii.vectors[name], rtol=1e-14, atol=1e-300)


def test_ngspice_batch_fixture(rc_dir):
    # The batch rawfile leaves junk in the imaginary part of the frequency.
    data = (rc_dir / "rc_batch.raw").read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    assert np.frombuffer(data, dtype="<f8", count=2, offset=start)[1] != 0.0

    (plot,) = read_raw(rc_dir / "rc_batch.raw")
    reference = read_raw(rc_dir / "rc_binary.raw")[0]
    assert plot.name == "AC Analysis" and list(plot.vectors) == ["frequency", "v(out)"]
    assert plot.vectors["frequency"].dtype == float
    assert np.array_equal(plot.vectors["frequency"], reference.vectors["frequency"])
    assert np.allclose(plot.vectors["v(out)"], reference.vectors["v(out)"], rtol=1e-12, atol=0)


OPERATING_POINT = """Title: op check
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(in)\tvoltage
\t1\tv(in)\tvoltage
\t2\tv(out)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t1.000000000000000e+00
\t1.000000000000000e+00
\t5.000000000000000e-01
\t-5.000000000000000e-04

"""


def test_repeated_vector_is_merged(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(OPERATING_POINT)
    (plot,) = read_raw(path)
    assert list(plot.vectors) == ["v(in)", "v(out)", "i(v1)"]
    assert plot.vectors["v(in)"][0] == 1.0 and plot.vectors["i(v1)"][0] == -5e-4

    path.write_text(OPERATING_POINT.replace("\t1.000000000000000e+00\n\t5", "\t0.900000000000000e+00\n\t5"))
    with pytest.raises(RawFileError, match="twice with different values"):
        read_raw(path)


def test_find_plot(rc_dir):
    plots = read_raw(rc_dir / "rc_binary.raw")
    assert find_plot(plots, "frequency", "onoise_spectrum").name == "Noise Spectral Density Curves"
    assert find_plot(plots, "TIME", "v(out)").name == "Transient Analysis"
    with pytest.raises(RawFileError, match="no plot holds"):
        find_plot(plots, "frequency", "v(nothing)")
    with pytest.raises(RawFileError, match="several plots"):
        find_plot(plots, "frequency")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"\n")
    with pytest.raises(RawFileError, match="no plot"):
        read_raw(path)


def copy_with(tmp_path, source, change):
    data = change((source).read_bytes())
    path = tmp_path / source.name
    path.write_bytes(data)
    return path


def replace_once(old, new):
    def change(data):
        assert data.count(old) >= 1
        return data.replace(old, new, 1)
    return change


def cut_at(fraction):
    return lambda data: data[:int(len(data) * fraction)]


def cut_bytes(count):
    return lambda data: data[:-count]


def set_last_double(value):
    return lambda data: data[:-8] + np.array([value], dtype="<f8").tobytes()


TRUNCATED = [
    ("tran_binary.raw", cut_bytes(8), "truncated"),
    ("ac_binary.raw", cut_at(0.6), "truncated"),
    ("noise_ascii.raw", cut_at(0.8), "truncated"),
    ("ac_binary.raw", lambda data: data[:60], "header cut short"),
    ("ac_binary.raw", lambda data: data[:data.index(b"\t1\tv(in)")], "header cut short"),
    ("noise_ascii.raw", replace_once(b"No. Points: 4", b"No. Points: 5"), "expected point 4 of 5"),
]

GARBLED = [
    ("tran_binary.raw", replace_once(b"No. Points: 201", b"No. Points: 2O1"), "bad 'no. points'"),
    ("tran_binary.raw", replace_once(b"No. Variables: 3", b"No. Variables: many"), "bad 'no. variables'"),
    ("tran_binary.raw", replace_once(b"No. Variables: 3", b"No. Variables: 4"), "bad variable line"),
    ("tran_binary.raw", replace_once(b"No. Points: 201\n", b""), "no 'no. points'"),
    ("tran_binary.raw", replace_once(b"No. Points: 201", b"No. Points: 0"), "is 0"),
    ("ac_binary.raw", replace_once(b"Flags: complex", b"Flags: compound"), "unknown flags"),
    ("ac_binary.raw", replace_once(b"Flags: complex", b"Flags: complex unpadded"), "unknown flags"),
    ("ac_binary.raw", replace_once(b"Flags: complex\n", b""), "no 'flags'"),
    ("ac_binary.raw", replace_once(b"Plotname: AC Analysis\n", b""), "no 'plotname'"),
    ("ac_binary.raw", replace_once(b"Variables:\n", b""), "bad header line"),
    ("ac_binary.raw", lambda data: data[:data.index(b"Variables:\n")] + data[data.index(b"Binary:"):],
     "no Variables section"),
    ("ac_binary.raw", replace_once(b"\t1\tv(in)", b"\t1\tv(out)"), "twice with different values"),
    ("ac_binary.raw", replace_once(b"Title:", b"Tilte:"), "bad header line"),
    ("ac_binary.raw", lambda data: data + b"junk\n", "bad header line"),
    ("noise_ascii.raw", replace_once(b"6.250000000000000e-02", b"6.25x000000000000e-02"), "bad value"),
    ("noise_ascii.raw", replace_once(b" 2\t", b" 3\t"), "expected point 2"),
    ("noise_ascii.raw", replace_once(b"2.500000000000000e-01,-2.5", b"2.500000000000000e-01 -2.5"), "bad value line"),
    ("noise_ascii.raw", replace_once(b"6.250000000000000e-02", b"nan"), "non-finite"),
    ("tran_binary.raw", set_last_double(math.inf), "non-finite"),
    ("ac_binary.raw", set_last_double(math.nan), "non-finite"),
]


@pytest.mark.parametrize("name, change, message", TRUNCATED + GARBLED,
                         ids=[f"{name}: {message}" for name, _, message in TRUNCATED + GARBLED])
def test_bad_case_raises(tmp_path, case_dir, name, change, message):
    path = copy_with(tmp_path, case_dir / name, change)
    with pytest.raises(RawFileError, match=message) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_fixture_count_too_high_raises(tmp_path, rc_dir):
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        path = copy_with(tmp_path, rc_dir / name, replace_once(b"No. Points: 21", b"No. Points: 22"))
        with pytest.raises(RawFileError):
            read_raw(path)


def test_fixture_cut_between_plots_raises(tmp_path, rc_dir):
    def cut(data):
        return data[:data.index(b"Title:", 10) + 40]
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        with pytest.raises(RawFileError, match="header cut short"):
            read_raw(copy_with(tmp_path, rc_dir / name, cut))
