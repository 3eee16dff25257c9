import argparse
import os
import sys

import numpy as np

from .fcs import QUAD_UNIT, fcs_fit, floating_capacitance, quad_currents, ratio_errors
from .figures import MeasureError, bandpass_figures, gain_at_db, integrate_noise, peak_gain, worst
from .noise import ADJOINT_LIMIT, adjoint_error
from .raw import find_plot, only_plot, read_raw
from .tone import gain_db, tone_figures, wake_time


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SystemExit(f"measure: {message}")


def _vectors(path, *names):
    plot = find_plot(read_raw(path), *names, path=path)
    return [plot.vectors[name.lower()] for name in names]


def _named(vectors, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return key
    return None


def _dc_vectors(path, *names):
    # ngspice's write wraps a plain vector name in v() or i(), so the sweep
    # v-sweep and a let vector iout are stored as v(v-sweep) and i(iout).
    names = [name.lower() for name in names]
    plot = only_plot(read_raw(path), lambda plot: all(_named(plot.vectors, name) for name in names),
                     ", ".join(names), path)
    return [plot.vectors[_named(plot.vectors, name)] for name in names]


def _temperature(args):
    if args.temp is not None:
        return args.temp
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        return 27.0
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {text!r} is not a number") from None


def _ac(args):
    if args.input is None:
        freq, response = _vectors(args.file, args.freq, args.out)
    else:
        freq, response, drive = _vectors(args.file, args.freq, args.out, args.input)
    figures = bandpass_figures(freq, response)
    names = ("f0_hz", "bw_hz", "q", "f_lower_hz", "f_upper_hz", "peak_db", "peak_hz")
    printed = [(name, figures[name]) for name in names]

    # skirts an octave either side of f0, against the gain at f0
    at_f0 = gain_at_db(freq, response, figures["f0_hz"])
    printed.append(("atten_low_db", at_f0 - gain_at_db(freq, response, figures["f0_hz"] / 2)))
    printed.append(("atten_high_db", at_f0 - gain_at_db(freq, response, figures["f0_hz"] * 2)))

    if args.input is not None:
        if np.any(drive == 0):
            raise MeasureError(f"{args.input} is zero at some frequency")
        printed.append(("gain_f0_db", gain_at_db(freq, response / drive, figures["f0_hz"])))
    return printed


def _noise(args):
    freq, density = _vectors(args.file, args.freq, args.noise)
    ac_freq, response = _vectors(args.ac_file or args.file, args.freq, args.out)
    if not np.iscomplexobj(response):
        raise MeasureError(f"{args.out} of the AC plot is not complex")
    gain, _ = peak_gain(ac_freq, response)
    vout = integrate_noise(freq, density, args.f_lo, args.f_hi)
    figures = [("vout_uvrms", vout * 1e6), ("vin_uvrms", vout / gain * 1e6), ("peak_db", 20 * np.log10(gain))]
    if args.probe_file is not None:
        figures.append(("adjoint_error_pct", _adjoint(args) * 100))
    return figures


def _adjoint(args):
    freq, density = _vectors(args.file, args.freq, args.probe_vector)
    probe_freq, transfer = _vectors(args.probe_file, args.freq, args.out)
    if not np.iscomplexobj(transfer):
        raise MeasureError(f"{args.out} of {args.probe_file} is not complex")
    if probe_freq.shape != freq.shape or not np.allclose(probe_freq, freq, rtol=1e-6, atol=0):
        raise MeasureError(
            f"{args.probe_file} sweeps {probe_freq.size} points from {probe_freq[0]:g} to {probe_freq[-1]:g} Hz, "
            f"the noise run {freq.size} points from {freq[0]:g} to {freq[-1]:g} Hz"
        )
    error = adjoint_error(freq, density, np.abs(transfer), args.probe_ohm, _temperature(args))
    if error > ADJOINT_LIMIT:
        raise MeasureError(
            f"noise analysis disagrees with the AC transfer from the probe by {100 * error:.4g} %, "
            f"more than {100 * ADJOINT_LIMIT:g} %, so its output noise cannot be trusted"
        )
    return error


def _tone_hz(args):
    if args.f0 is not None:
        return args.f0
    try:
        with open(args.f0_file) as stream:
            text = stream.read().split()
        return float(text[-1])
    except OSError as error:
        raise MeasureError(f"{args.f0_file}: cannot read ({error.strerror})") from None
    except (IndexError, ValueError):
        raise MeasureError(f"{args.f0_file}: holds no tone frequency") from None


def _tone(args):
    time, signal = _vectors(args.file, args.time, args.out)
    f0 = _tone_hz(args)
    figures = tone_figures(time, signal, f0, args.periods)
    wake = wake_time(time, signal, f0, args.release, args.periods)
    return [
        ("amp_mv", figures["amplitude"] * 1e3),
        ("gain_db", gain_db(figures["amplitude"], args.vin_pp)),
        ("thd_pct", figures["thd_pct"]),
        ("hd2_pct", 100 * figures["harmonics"][0] / figures["amplitude"]),
        ("hd3_pct", 100 * figures["harmonics"][1] / figures["amplitude"]),
        ("wake_ms", wake * 1e3),
    ]


def _quad_plot(path):
    return only_plot(read_raw(path), lambda plot: any(QUAD_UNIT.search(name) for name in plot.vectors),
                     "quad unit drain currents", path).vectors


def _fcs(args):
    x, iout = _dc_vectors(args.file, args.x, args.iout)
    fit = fcs_fit(x, iout, _temperature(args))
    freq, probe, drive = _vectors(args.file, "frequency", args.probe, args.drive)
    errors = ratio_errors(quad_currents(_quad_plot(args.file)))
    ratio_error, _ = worst({side: abs(error) for side, error in errors.items()}, "max")
    return [
        ("kn", fit["kn"]),
        ("kp", fit["kp"]),
        ("nn", fit["nn"]),
        ("np", fit["np"]),
        ("ibn_na", fit["ibn"] * 1e9),
        ("ibp_na", fit["ibp"] * 1e9),
        ("gm_ns", fit["gm"] * 1e9),
        ("gm_fit_ns", fit["gm_fit"] * 1e9),
        ("fit_rms_pct", fit["rms"] * 100),
        ("cf_pf", floating_capacitance(freq, probe, drive) * 1e12),
        ("ratio_error_pct", ratio_error * 100),
    ]


def _parser():
    parser = _Parser(prog="python3 -m measure", description="Print figures from ngspice raw files.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    ac = commands.add_parser("ac", help="band-pass figures of an AC sweep")
    ac.add_argument("file")
    ac.add_argument("--freq", default="frequency")
    ac.add_argument("--out", default="v(out)")
    ac.add_argument("--input", metavar="VECTOR",
                    help="input of the filter; adds gain_f0_db, |out/input| at the geometric-mean f0")
    ac.set_defaults(run=_ac)

    noise = commands.add_parser("noise", help="integrated noise, output and input referred")
    noise.add_argument("file")
    noise.add_argument("--ac-file", help="raw file of the AC sweep, if not in FILE")
    noise.add_argument("--freq", default="frequency")
    noise.add_argument("--noise", default="onoise_spectrum")
    noise.add_argument("--out", default="v(out)")
    noise.add_argument("--f-lo", type=float, default=10.0)
    noise.add_argument("--f-hi", type=float, default=10e3)
    noise.add_argument("--probe-file", metavar="FILE",
                       help="raw file of an AC sweep driven by 1 A alone into the probe resistor's node, "
                            "to check the noise analysis against")
    noise.add_argument("--probe-vector", default="onoise_rprobe", metavar="VECTOR",
                       help="the probe resistor's output noise in the noise file, default onoise_rprobe")
    noise.add_argument("--probe-ohm", type=float, default=1e12, metavar="OHM",
                       help="probe resistance, default 1e12")
    noise.add_argument("--temp", type=float, metavar="C", help="temperature in C, default $SIGNOFF_TEMP if set, else 27")
    noise.set_defaults(run=_noise)

    tone = commands.add_parser("tone", help="THD, gain and wake-up time of a tone transient")
    tone.add_argument("file")
    frequency = tone.add_mutually_exclusive_group(required=True)
    frequency.add_argument("--f0", type=float, help="tone frequency, Hz")
    frequency.add_argument("--f0-file", help="file whose last word is the tone frequency in Hz, as a bench writes it")
    tone.add_argument("--vin-pp", type=float, required=True, help="input amplitude, V peak to peak")
    tone.add_argument("--release", type=float, required=True, help="PD release time, s")
    tone.add_argument("--periods", type=int, default=10, help="periods in the settled window")
    tone.add_argument("--time", default="time")
    tone.add_argument("--out", default="v(out)")
    tone.set_defaults(run=_tone)

    fcs = commands.add_parser("fcs", help="one FCS slice: fit of its DC transfer, floating capacitance, "
                                          "follower to output current ratio")
    fcs.add_argument("file", metavar="FILE",
                     help="raw file with the slice's DC sweep, an AC point and an operating point with "
                          "its quad unit drain currents")
    fcs.add_argument("--x", default="v-sweep", metavar="VECTOR", help="swept VA - VB in V, default v-sweep")
    fcs.add_argument("--iout", default="iout", metavar="VECTOR", help="current sourced into OUT in A, default iout")
    fcs.add_argument("--drive", default="v(a)", metavar="VECTOR", help="AC drive on A, default v(a)")
    fcs.add_argument("--probe", default="i(vb)", metavar="VECTOR",
                     help="AC current into the source that holds B, default i(vb)")
    fcs.add_argument("--temp", type=float, metavar="C", help="temperature in C, default $SIGNOFF_TEMP if set, else 27")
    fcs.set_defaults(run=_fcs)
    return parser


def main(argv=None):
    try:
        args = _parser().parse_args(argv)
        figures = args.run(args)
    except SystemExit as exit:
        if not isinstance(exit.code, str):
            raise
        print(exit.code, file=sys.stderr)
        return 2
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"measure: {message}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
