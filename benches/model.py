import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import MeasureError
from measure.model import CORE_NODES, SECTIONS, admittance, core_nodes, follower_pole, model_errors, printed_figures, \
    require, slice_counts, tail_difference, trim_errors, unit_mirror
from measure.raw import RawFileError, find_plot, read_raw

BENCHES = ROOT / "benches"
VDTA = ROOT / "spice" / "okestag_vdta.spice"
OSDI = ROOT / "build" / "model" / "okestag.osdi"

# the core's nodes that its extracted netlist names but does not bring out
PROBED = ("la", "za", "lb")

ADMITTANCE_HZ = 1000.0

FAILED = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
    r"undefined parameter|too (few|many) parameters|could not find a valid modelname|failed!|"
    r"unknown (device|model|subckt)|is not a valid .* line|transient op",
    re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def instantiated(text):
    """Names of the subcircuits that the x lines of a text call, parameters aside."""
    names = set()
    for line in re.findall(r"(?im)^x\S*(?:[ \t]+\S+)+", text):
        words = [word for word in line.split() if "=" not in word]
        names.add(words[-1].lower())
    return names


def deck_body(path, netlist):
    """A deck without its title line, with whole include paths, and without its own copies of the netlist's cells."""
    lines = Path(path).read_text().splitlines()[1:]
    given = subcircuits(netlist)
    includes = {}
    for number, line in enumerate(lines):
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if match:
            target = (Path(path).parent / match[1]).resolve()
            if not target.is_file():
                raise BenchError(f"{path} includes {match[1]}, which does not exist")
            includes[number] = target

    # drop the files that define one of the netlist's cells, then those that define only cells no one uses
    dropped = {number for number, target in includes.items() if subcircuits(target.read_text()) & given}
    kept = [target.read_text() for number, target in includes.items() if number not in dropped]
    used = instantiated("\n".join([netlist, *kept, *lines]))
    for number, target in includes.items():
        defined = subcircuits(target.read_text())
        if number not in dropped and defined and not defined & used:
            dropped.add(number)

    body = []
    for number, line in enumerate(lines):
        if number in dropped:
            continue
        body.append(f'.include "{includes[number]}"' if number in includes else line)
    return "\n".join(body)


def simulate(folder, title, body, includes):
    """Run one ngspice deck in folder; return its log, or raise BenchError if the run failed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    lines = [f"* {title}", *(f'.include "{path}"' for path in includes), body]
    deck.write_text("\n".join(lines) + "\n")
    log = folder / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchError(f"{title}: ngspice failed ({reason}); see {log}")
    return text


def measure(folder, *arguments):
    done = subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if done.returncode != 0:
        raise BenchError(f"measure {arguments[0]} in {folder}: {done.stderr.strip()}")
    return printed_figures(done.stdout)


def operating_point(path, name):
    plots = [plot for plot in read_raw(path) if name in plot.vectors and plot.vectors[name].size == 1]
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} operating points hold {name}, not one")
    return plots[0].vectors


def section_slices(netlist):
    """Each section's slice counts, from the netlist if it defines the VDTAs, else from spice/okestag_vdta.spice.

    An extracted core is flat and holds no VDTA subcircuit, so its counts are
    those of the schematic that it was drawn from.
    """
    if subcircuits(netlist) & set(SECTIONS.values()):
        return slice_counts(netlist, "$SIGNOFF_NETLIST")
    if not VDTA.is_file():
        raise BenchError(f"$SIGNOFF_NETLIST defines no {' or '.join(SECTIONS.values())}, and {VDTA.relative_to(ROOT)} "
                         "does not exist")
    return slice_counts(VDTA.read_text(), str(VDTA.relative_to(ROOT)))


def probe_cells(netlist):
    """The extracted core and the macro again, as okestag_core_probe and okestag_probe, with LA, ZA, LB (and ZB) as ports."""
    match = re.search(r"(?ims)^\.subckt\s+okestag_core\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if match is None:
        raise BenchError("the netlist holds no okestag_core")
    body = match[2]
    missing = [node for node in PROBED if not re.search(rf"(?im)(?<!\S){node}(?!\S)", body)]
    if missing:
        raise BenchError(f"okestag_core of the netlist has no net {', '.join(missing)}")
    core = f".subckt okestag_core_probe {match[1].strip()} {' '.join(PROBED)}\n{body}.ends okestag_core_probe\n"

    macro = (ROOT / "spice" / "okestag.spice").read_text()
    found = re.search(r"(?ims)^\.subckt\s+okestag\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", macro)
    if found is None:
        raise BenchError("spice/okestag.spice holds no okestag")
    inner, count = re.subn(r"(?im)^(xcore\s.*?)\s+okestag_core\s*$", rf"\1 {' '.join(name.upper() for name in PROBED)} okestag_core_probe",
                           found[2])
    if count != 1:
        raise BenchError("okestag has no single xcore instance of okestag_core")
    ports = " ".join(name.upper() for name in (*PROBED, "zb"))
    return core + f".subckt okestag_probe {found[1].strip()} {ports}\n{inner}.ends okestag_probe\n"


def slice_run(folder, header, netlist, temp):
    simulate(folder, "slice dc transfer and floating capacitance", deck_body(BENCHES / "fcs.sp", netlist),
             [header, environment("SIGNOFF_NETLIST")])
    law = measure(folder, "fcs", str(folder / "fcs.raw"), "--temp", str(temp))
    law = require(law, ("kn", "kp", "nn", "np", "ibn_na", "ibp_na", "gm_ns", "gm_fit_ns", "cf_pf"), "the slice fit")
    law["ibias_na"] = 1e9 * float(operating_point(folder / "fcs.raw", "i(vibias)")["i(vibias)"][0].real)
    sweep = find_plot(read_raw(folder / "fcs.raw"), "v(v-sweep)", "i(iout)", "i(ioutb)", path="fcs.raw").vectors
    law["tails_na"] = 1e9 * tail_difference(sweep["v(v-sweep)"], sweep["i(iout)"], sweep["i(ioutb)"])
    if not law["ibias_na"] > 0:
        raise BenchError(f"IBIAS of the slice run is {law['ibias_na']:g} nA")
    return law


def bias_run(folder, header, netlist):
    text = simulate(folder, "bias tree unit currents", deck_body(BENCHES / "model_bias.sp", netlist),
                    [header, environment("SIGNOFF_NETLIST")])
    names = ["ready_ms", *(f"{kind}_{code}" for code in range(8) for kind in ("iun", "iup", "ibias"))]
    figures = require(printed_figures(text), names, "the bias run")
    sinks = {code: figures[f"iun_{code}"] for code in range(8)}
    sources = {code: figures[f"iup_{code}"] for code in range(8)}
    ibias = {code: figures[f"ibias_{code}"] for code in range(8)}
    return {
        "mirror_n": unit_mirror(sinks, ibias),
        "mirror_p": unit_mirror(sources, ibias),
        "trim_n_pct": trim_errors(sinks),
        "trim_p_pct": trim_errors(sources),
        "ready_ms": figures["ready_ms"],
    }


def core_run(folder, header, netlist, law, slices):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(probe_cells(netlist))
    simulate(folder, "core node admittances", deck_body(BENCHES / "model_core.sp", netlist),
             [header, environment("SIGNOFF_NETLIST"), folder / "probe.spice"])

    op = operating_point(folder / "core_op.raw", "v(ibias)")
    impedance = []
    for node in CORE_NODES:
        plot = find_plot(read_raw(folder / f"core_{node}.raw"), "frequency", "v(out)", path=f"core_{node}.raw")
        freq = plot.vectors["frequency"]
        point = int(abs(freq - ADMITTANCE_HZ).argmin())
        if abs(freq[point] / ADMITTANCE_HZ - 1) > 1e-3:
            raise BenchError(f"core_{node}.raw has no point at {ADMITTANCE_HZ:g} Hz")
        impedance.append([plot.vectors[f"v({row})"][point] for row in CORE_NODES])
        if node == "zb":
            buffer_gain, buffer_pole = follower_pole(freq, (plot.vectors["v(out)"] - 0) / plot.vectors["v(zb)"])
    matrix = admittance([[impedance[column][row] for column in range(len(CORE_NODES))] for row in range(len(CORE_NODES))])

    ibias_na = 1e9 * float(op["i(vibias)"][0].real)
    if not ibias_na > 0:
        raise BenchError(f"IBIAS of the core run is {ibias_na:g} nA")
    gm = law["gm_ns"] * 1e-9 * ibias_na / law["ibias_na"]
    nodes = core_nodes(matrix, ADMITTANCE_HZ, law["cf_pf"] * 1e-12, gm, slices)
    nodes.update(buffer_gain=buffer_gain, buffer_pole=buffer_pole, vbias=float(op["v(ibias)"][0].real),
                 ibias_na=ibias_na)
    return nodes


def parameters(law, bias, core, slices):
    # The fitted law's slope at x = 0 is about 1 % under the sweep's, which would move f0 as much, so both
    # sides' currents are scaled to give the sweep's gm and keep the fitted k and n.
    scale = law["gm_ns"] / law["gm_fit_ns"]
    return {
        "kn": law["kn"], "kp": law["kp"], "nn": law["nn"], "np": law["np"],
        "balance": (law["tails_na"] - law["ibp_na"] + law["ibn_na"]) / ((law["ibp_na"] + law["ibn_na"]) / 2),
        "units_n": scale * law["ibn_na"] / law["ibias_na"] / bias["mirror_n"],
        "units_p": scale * law["ibp_na"] / law["ibias_na"] / bias["mirror_p"],
        "mirror_n": bias["mirror_n"], "mirror_p": bias["mirror_p"],
        **slices,
        "cf": law["cf_pf"] * 1e-12,
        **{name: core[name] for name in ("cla", "cza", "clb", "czb", "gla", "gza", "glb", "gzb", "cxa", "cxb")},
        "buffer_gain": core["buffer_gain"], "buffer_pole": core["buffer_pole"],
        "vbias": core["vbias"], "ready_time": bias["ready_ms"] * 1e-3,
    }


def link_model(folder):
    """The run folder, holding a link to the compiled model that its deck loads with pre_osdi."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "okestag.osdi"
    link.unlink(missing_ok=True)
    link.symlink_to(OSDI)
    return folder


def write_model(path, values):
    cards = " ".join(f"{name}={value}" if isinstance(value, int) else f"{name}={value:.9g}"
                     for name, value in values.items())
    Path(path).write_text(f".model okestag_model okestag {cards}\n")


def bandpass(folder, raw):
    return require(measure(folder, "ac", str(folder / raw), "--input", "v(in)"), ("f0_hz", "bw_hz", "gain_f0_db", "q"),
                   f"the ac sweep {raw}")


def main():
    work = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    temp = float(environment("SIGNOFF_TEMP"))
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; build it with make model")

    # block runs
    slices = section_slices(netlist)
    law = slice_run(work / "slice", header, netlist, temp)
    bias = bias_run(work / "bias", header, netlist)
    core = core_run(work / "core", header, netlist, law, slices)
    values = parameters(law, bias, core, slices)
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is {value}")
    (work / "parameters.json").write_text(json.dumps({"parameters": values, "slice": law, "bias": bias, "core": core},
                                                     indent=1, default=str) + "\n")

    # transistors and model at the same corner
    simulate(work / "transistors", "transistor ac response", deck_body(BENCHES / "ac.sp", netlist),
             [header, environment("SIGNOFF_NETLIST")])
    transistors = bandpass(work / "transistors", "ac.raw")

    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    write_model(folder / "okestag_model.spice", values)
    link_model(folder)
    simulate(folder, "model ac response", deck_body(BENCHES / "model_ac.sp", netlist),
             [header, folder / "okestag_model.spice"])
    model = bandpass(folder, "model_ac.raw")
    errors = model_errors(model, transistors)

    # power-down release with a 30 mVpp tone at the model's f0
    body = deck_body(BENCHES / "model_wake.sp", netlist).replace("{tone}", f"{model['f0_hz']:.6g}")
    simulate(link_model(folder / "wake"), "model wake-up", body, [header, folder / "okestag_model.spice"])
    tone = require(measure(folder, "tone", str(folder / "wake" / "model_wake.raw"), "--f0", f"{model['f0_hz']:.6g}",
                           "--vin-pp", "0.03", "--release", "1e-3"), ("thd_pct", "wake_ms", "gain_db"), "the model tone")

    printed = {
        **errors,
        "model_f0_hz": model["f0_hz"], "model_bw_hz": model["bw_hz"], "model_gain_f0_db": model["gain_f0_db"],
        "model_q": model["q"], "model_thd_pct": tone["thd_pct"], "model_wake_ms": tone["wake_ms"],
        "transistor_f0_hz": transistors["f0_hz"], "transistor_bw_hz": transistors["bw_hz"],
        "transistor_gain_f0_db": transistors["gain_f0_db"],
        "slice_gm_ns": law["gm_ns"], "slice_gm_fit_ns": law["gm_fit_ns"], "slice_cf_pf": law["cf_pf"],
        **{f"core_{name}_ns": core[name] * 1e9 for name in ("gm1a", "gm2a", "gm1b", "gm2b")},
        **{f"{name}_pf": values[name] * 1e12 for name in ("cla", "cza", "clb", "czb", "cxa", "cxb")},
        **{f"{name}_ns": values[name] * 1e9 for name in ("gla", "gza", "glb", "gzb")},
        "buffer_pole_khz": values["buffer_pole"] * 1e-3,
        **slices,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, RawFileError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
