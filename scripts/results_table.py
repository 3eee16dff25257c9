#!/usr/bin/env python3
import argparse
import csv
import re
import tomllib
from collections import defaultdict

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_limits(folder):
    limits = {}
    with open(f"{folder}/table.md") as stream:
        for line in stream:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                limits[cells[0]] = (cells[1], cells[3], cells[7].replace(" on the schematic", ""))
    return limits


def read_values(folders):
    """Figures by row and by corner, 'CORNER mismatch' or 'statistic', in the order first seen."""
    values = defaultdict(lambda: defaultdict(list))
    order = []
    for folder in folders:
        with open(f"{folder}/values.csv") as stream:
            for row in csv.DictReader(stream):
                name = row["row"]
                if name not in values:
                    order.append(name)
                corner, _, rest = row["where"].partition(" ")
                corner = corner.rstrip(",")
                key = corner if not rest else (f"{corner} statistic" if "of 30 samples" in rest else f"{corner} mismatch")
                values[name][key].append(float(row["value"]))
    return values, order


def deck_netlist(deck):
    """A deck that instantiates the macro or a drawn block simulates extracted netlists, except that the
    fcs bench's slice is a schematic; a command bench is the model."""
    if not deck:
        return "model"
    with open(deck) as stream:
        text = stream.read()
    if re.search(r"^x\S*\s.*\bokestag_fcs\s*$", text, re.MULTILINE):
        return "slice schematic"
    if re.search(r"^x\S*\s.*\bokestag(_core|_bias|_buffer)?\s*$", text, re.MULTILINE):
        return "extracted"
    return "schematic"


def read_config(config):
    """Each row's spec by name, and each row's netlist by name from its bench's deck."""
    specs = {}
    for path in ("signoff/okestag.limits.toml", config):
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                specs[spec["name"]] = spec
    with open(config, "rb") as stream:
        kinds = {bench["name"]: deck_netlist(bench.get("deck", "")) for bench in tomllib.load(stream).get("bench", [])}
    netlists = {name: kinds.get(spec["figure"].split(".")[0], "model") for name, spec in specs.items()}
    return specs, netlists


def load(args):
    """Rows of the sign-off run in order, each with its spec, limit, unit, status, figures and netlist."""
    limits = read_limits(args.run)
    values, order = read_values([args.run])
    specs, netlists = read_config(args.config)
    for name in order:
        spec = specs.get(name, {})
        limit, unit, status = limits.get(spec.get("about", ""), ("", "", ""))
        yield name, spec, limit, unit, status, values[name], netlists.get(name, "model")


def show(numbers):
    if not numbers:
        return ""
    if len(numbers) == 1:
        return "0" if abs(numbers[0]) < 1e-9 else f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def spread(figures, spec):
    parts = [f"{show(figures[key])} at {key.split()[0]}" for key in figures if key.endswith("mismatch")]
    parts += [f"{spec.get('statistic', '')} {show(figures[key])} at {key.split()[0]}"
              for key in figures if key.endswith("statistic")]
    return "; ".join(parts)


def over_corners(figures):
    numbers = [value for corner in CORNERS for value in figures.get(corner, [])]
    if not numbers:
        return "", "", ""
    return show([min(numbers)]), show(figures.get("tt", [])), show([max(numbers)])


def results(args):
    print("| row | limit | unit | tt | ss_cold | ff_hot | mismatch, 30 samples | netlist | status |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, spec, limit, unit, status, figures, kind in load(args):
        print(f"| {name} | {limit} | {unit} | " + " | ".join(show(figures.get(corner, [])) for corner in CORNERS)
              + f" | {spread(figures, spec)} | {kind} | {status} |")


def datasheet(args):
    """Least, typical and greatest over the corners, extracted netlists against the schematics."""
    schematic, _ = read_values(args.schematic)
    print("| row | limit | unit | min | typ | max | mismatch | schematic min | typ | max | mismatch |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, spec, limit, unit, _, figures, kind in load(args):
        cells = [*over_corners(figures), spread(figures, spec)]
        if kind == "extracted" and name in schematic:
            cells += [*over_corners(schematic[name]), spread(schematic[name], spec)]
        elif kind == "extracted":
            cells += ["not run", "", "", ""]
        else:
            cells += [f"as left, {kind}", "", "", ""]
        print(f"| {name} | {limit} | {unit} | " + " | ".join(cells) + " |")


parser = argparse.ArgumentParser(description="results tables from signoff's spec/values.csv")
parser.add_argument("run", nargs="?", default="build/signoff/okestag/spec", help="spec folder of the sign-off run")
parser.add_argument("--config", default="signoff/okestag.toml")
parser.add_argument("--schematic", nargs="+", metavar="FOLDER",
                    help="spec folders of `signoff sim --schematic` runs; prints the datasheet table")
args = parser.parse_args()
if args.schematic:
    datasheet(args)
else:
    results(args)
