#!/usr/bin/env python3
import csv
import sys
import tomllib
from collections import defaultdict

folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/okestag/spec"

limits = {}
with open(f"{folder}/table.md") as stream:
    for line in stream:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            limits[cells[0]] = (cells[1], cells[3], cells[7])

values = defaultdict(dict)
order = []
with open(f"{folder}/values.csv") as stream:
    for row in csv.DictReader(stream):
        name = row["row"]
        if name not in values:
            order.append(name)
        where = row["where"]
        key = "mismatch" if "sample" in where else where
        values[name].setdefault(key, []).append(float(row["value"]))

about = {}
for path in ("signoff/okestag.limits.toml", "signoff/okestag.toml"):
    with open(path, "rb") as stream:
        for spec in tomllib.load(stream).get("spec", []):
            about[spec["name"]] = spec["about"]


def show(numbers):
    if not numbers:
        return ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


print("| row | limit | unit | tt | ss_cold | ff_hot | mismatch, 30 samples at tt | status |")
print("|---|---|---|---|---|---|---|---|")
for name in order:
    limit, unit, status = limits.get(about.get(name, ""), ("", "", ""))
    figures = values[name]
    print(f"| {name} | {limit} | {unit} | {show(figures.get('tt', []))} | {show(figures.get('ss_cold', []))} "
          f"| {show(figures.get('ff_hot', []))} | {show(figures.get('mismatch', []))} | {status} |")
