#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from collections import defaultdict

folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/okestag/spec"
config = sys.argv[2] if len(sys.argv) > 2 else "signoff/okestag.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

limits = {}
with open(f"{folder}/table.md") as stream:
    for line in stream:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            limits[cells[0]] = (cells[1], cells[3], cells[7])

values = defaultdict(lambda: defaultdict(list))
order = []
with open(f"{folder}/values.csv") as stream:
    for row in csv.DictReader(stream):
        name = row["row"]
        if name not in values:
            order.append(name)
        corner, _, rest = row["where"].partition(" ")
        corner = corner.rstrip(",")
        key = corner if not rest else ("statistic" if "of 30 samples" in rest else f"{corner} mismatch")
        values[name][key].append(float(row["value"]))

specs = {}
for path in ("signoff/okestag.limits.toml", config):
    with open(path, "rb") as stream:
        for spec in tomllib.load(stream).get("spec", []):
            specs[spec["name"]] = spec
with open(config, "rb") as stream:
    decks = {bench["name"]: bench.get("deck", "") for bench in tomllib.load(stream).get("bench", [])}


def netlist(figure):
    """A bench that instantiates the macro or the core simulates the core extracted."""
    deck = decks.get(figure.split(".")[0], "")
    if not deck:
        return "model"
    with open(deck) as stream:
        text = stream.read()
    if re.search(r"^x\S*\s.*\bokestag(_core)?\s*$", text, re.MULTILINE):
        return "core extracted"
    return "schematic"


def show(numbers):
    if not numbers:
        return ""
    if len(numbers) == 1:
        return "0" if abs(numbers[0]) < 1e-9 else f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


print("| row | limit | unit | tt | ss_cold | ff_hot | mismatch, 30 samples | netlist | status |")
print("|---|---|---|---|---|---|---|---|---|")
for name in order:
    spec = specs.get(name, {})
    limit, unit, status = limits.get(spec.get("about", ""), ("", "", ""))
    status = status.replace(" on the schematic", "")
    figures = values[name]
    spread = [f"{show(figures[key])} at {key.split()[0]}" for key in figures if key.endswith("mismatch")]
    if "statistic" in figures:
        spread.append(f"{spec.get('statistic', '')} {show(figures['statistic'])} at tt")
    print(f"| {name} | {limit} | {unit} | " + " | ".join(show(figures.get(corner, [])) for corner in CORNERS)
          + f" | {'; '.join(spread)} | {netlist(spec.get('figure', ''))} | {status} |")
