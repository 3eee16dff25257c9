import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import BenchError, OSDI, bandpass, deck_body, link_model, simulate
from measure.figures import MeasureError
from measure.model import printed_figures
from measure.raw import RawFileError, find_plot, read_raw
from measure.tone import gain_db, tone_figures

CONFIG = "signoff/okestag.toml"
AMPLITUDES_MVPP = (10, 20, 30, 50, 100, 150, 200, 300)
TRIM_CODES = range(8)
TRANSISTOR_CODES = (0, 7)
FAILURES = (BenchError, MeasureError, RawFileError, OSError, KeyError, ValueError)


def model_bench(corner, out):
    """Run the model bench at a corner; return its figures and run folder."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    folder = out / "spec" / "model" / corner
    figures = printed_figures((folder / "command.log").read_text()) if (folder / "command.log").is_file() else {}
    if done.returncode != 0 or "model_f0_hz" not in figures:
        raise BenchError(f"model bench at {corner} gave no model f0; see {out}.log")
    return figures, folder


def model_deck(folder, run, deck, parameters=None, extra=""):
    place = link_model(folder / run)
    body = deck_body(ROOT / "benches" / deck, "")
    for name, value in (parameters or {}).items():
        body = body.replace(f"{{{name}}}", f"{value:.9g}")
    body = body.replace("set num_threads=1", "set num_threads=1\n" + extra) if extra else body
    simulate(place, run, body, [folder / "header.spice", folder / "model" / "okestag_model.spice"])
    return place


def trim_lines(code):
    return "\n".join(["let supply = @vsupply[dc]"] + [f"alter @vtrim{bit}[dc] = {'$&supply' if code >> bit & 1 else 0}"
                                                     for bit in (2, 1, 0)])


def write_csv(path, rows, fields):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print("wrote", path.relative_to(ROOT))


def plot(path, draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    draw(axes)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    print("wrote", path.relative_to(ROOT))


def thd_sweep(work, corners):
    rows = []
    for corner in corners:
        try:
            figures, folder = model_bench(corner, work / f"thd_{corner}")
        except FAILURES as error:
            rows += [dict(corner=corner, vin_mvpp=amplitude, status=f"failed: {error}") for amplitude in AMPLITUDES_MVPP]
            continue
        tone = figures["model_f0_hz"]
        for amplitude in AMPLITUDES_MVPP:
            row = dict(corner=corner, vin_mvpp=amplitude, tone_hz=f"{tone:.2f}")
            try:
                print(f"model tone at {corner}, {amplitude} mVpp, {tone:.1f} Hz", flush=True)
                place = model_deck(folder, f"tone_{amplitude}mv", "model_tone.sp",
                                   {"amplitude": amplitude * 0.5e-3, "tone": tone})
                plot_data = find_plot(read_raw(place / "model_tone.raw"), "time", "v(out)").vectors
                result = tone_figures(plot_data["time"], plot_data["v(out)"], tone)
                row.update(thd_pct=f"{result['thd_pct']:.4f}",
                           hd2_pct=f"{100 * result['harmonics'][0] / result['amplitude']:.4f}",
                           hd3_pct=f"{100 * result['harmonics'][1] / result['amplitude']:.4f}",
                           gain_db=f"{gain_db(result['amplitude'], amplitude * 1e-3):.3f}", status="ok")
            except FAILURES as error:
                row["status"] = f"failed: {error}"
            rows.append(row)
    write_csv(ROOT / "doc" / "sweeps" / "thd.csv", rows,
              ["corner", "vin_mvpp", "tone_hz", "thd_pct", "hd2_pct", "hd3_pct", "gain_db", "status"])

    def draw(axes):
        for corner in corners:
            points = [(row["vin_mvpp"], float(row["thd_pct"])) for row in rows
                      if row["corner"] == corner and row["status"] == "ok"]
            if points:
                axes.loglog(*zip(*points), marker="o", label=corner)
        from matplotlib.ticker import NullFormatter, ScalarFormatter

        axes.set_xticks(AMPLITUDES_MVPP)
        axes.set_yticks([0.5, 1, 2, 3, 5])
        for axis in (axes.xaxis, axes.yaxis):
            axis.set_major_formatter(ScalarFormatter())
            axis.set_minor_formatter(NullFormatter())
        axes.axvline(30, color="grey", linestyle=":")
        axes.set_xlabel("input amplitude (mVpp)")
        axes.set_ylabel("THD at f0 (%)")
        axes.set_title("okestag model, THD against input amplitude")
        axes.legend()

    plot(ROOT / "doc" / "plots" / "thd.png", draw)
    return sum(row["status"] != "ok" for row in rows)


def trim_sweep(work):
    rows = {code: dict(code=f"{code:03b}", ideal_ratio=f"{(14 + code) / 18:.4f}") for code in TRIM_CODES}
    try:
        _, folder = model_bench("tt", work / "trim_tt")
    except FAILURES as error:
        for row in rows.values():
            row["status"] = f"failed: {error}"
        folder = None
    netlist = (folder / "cells.spice").read_text() if folder else ""
    for code in TRIM_CODES if folder else ():
        row = rows[code]
        try:
            print(f"model ac at tt, trim {code:03b}", flush=True)
            place = model_deck(folder, f"trim_{code}", "model_ac.sp", extra=trim_lines(code))
            row["model_f0_hz"] = f"{bandpass(place, 'model_ac.raw')['f0_hz']:.2f}"
            if code in TRANSISTOR_CODES:
                print(f"transistor ac at tt, trim {code:03b}", flush=True)
                place = folder / f"transistors_trim_{code}"
                body = deck_body(ROOT / "benches" / "ac.sp", netlist)
                body = body.replace("set num_threads=1", "set num_threads=1\n" + trim_lines(code))
                simulate(place, f"transistor ac, trim {code:03b}", body,
                         [folder / "header.spice", folder / "cells.spice"])
                transistor = bandpass(place, "ac.raw")["f0_hz"]
                row["transistor_f0_hz"] = f"{transistor:.2f}"
                row["model_error_pct"] = f"{100 * (float(row['model_f0_hz']) / transistor - 1):.3f}"
            row["status"] = "ok"
        except FAILURES as error:
            row["status"] = f"failed: {error}"
    middle = rows[4].get("model_f0_hz")
    for row in rows.values():
        if middle and "model_f0_hz" in row:
            row["model_ratio"] = f"{float(row['model_f0_hz']) / float(middle):.4f}"
    table = [rows[code] for code in TRIM_CODES]
    write_csv(ROOT / "doc" / "sweeps" / "trim.csv", table,
              ["code", "ideal_ratio", "model_f0_hz", "model_ratio", "transistor_f0_hz", "model_error_pct", "status"])

    def draw(axes):
        model = [(code, float(rows[code]["model_f0_hz"])) for code in TRIM_CODES if "model_f0_hz" in rows[code]]
        transistor = [(code, float(rows[code]["transistor_f0_hz"])) for code in TRIM_CODES
                      if "transistor_f0_hz" in rows[code]]
        if model:
            axes.plot(*zip(*model), marker="o", label="model")
        if transistor:
            axes.plot(*zip(*transistor), marker="s", linestyle="none", label="transistors, core extracted")
        axes.set_xticks(list(TRIM_CODES), [f"{code:03b}" for code in TRIM_CODES])
        axes.set_xlabel("trim code")
        axes.set_ylabel("f0 (Hz)")
        axes.set_title("okestag f0 against trim code, tt")
        axes.legend()

    plot(ROOT / "doc" / "plots" / "trim.png", draw)
    return sum(row.get("status") != "ok" for row in table)


def main():
    parser = argparse.ArgumentParser(description="THD and trim sweeps on the okestag model")
    parser.add_argument("sweep", choices=("thd", "trim"))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args()
    if not OSDI.is_file():
        print(f"{OSDI.relative_to(ROOT)} is missing; build it with make model", file=sys.stderr)
        return 1
    work = ROOT / "build" / "model" / "sweeps"
    work.mkdir(parents=True, exist_ok=True)
    failed = thd_sweep(work, args.corners) if args.sweep == "thd" else trim_sweep(work)
    print(f"{args.sweep} sweep: {failed} failed points")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
