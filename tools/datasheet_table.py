#!/usr/bin/env python3
"""Prints the datasheet's specification table: every row at every corner, from two runs' values.csv.

At each corner the figure shown is the one nearest its limit, over the
mismatch samples and the crossings of supply and temperature that the row
holds there.
"""

import argparse
import csv
import math
import os
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ["tt", "ss_cold", "ff_hot"]


def specification(config):
    """Rows of a configuration and its included limits, in file order."""
    rows = []
    with open(os.path.join(ROOT, config), "rb") as handle:
        top = tomllib.load(handle)
    if "include" in top:
        with open(os.path.join(ROOT, top["include"]), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += top.get("spec", [])
    if not rows:
        raise SystemExit(f"{config}: no rows")
    return rows


def values(path):
    """{(row, corner): [values]} of a values.csv."""
    found = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        for line in reader:
            corner = line["where"].split()[0].rstrip(",")
            found.setdefault((line["row"], corner), []).append(float(line["value"]))
    if not found:
        raise SystemExit(f"{path}: no values")
    return found


def nearest(row, figures):
    """The figure nearest the row's limit, or None."""
    if not figures:
        return None
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return min(figures, key=lambda value: min(value - low, high - value))


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def cell(value):
    return "" if value is None else f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="values.csv of the run on the core's schematic")
    parser.add_argument("extracted", help="values.csv of the run on the extracted core")
    parser.add_argument("--config", default="signoff/gritta.toml")
    options = parser.parse_args()
    before, after = values(options.schematic), values(options.extracted)

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in specification(options.config):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            schematic = nearest(row, before.get((name, corner)))
            extracted = nearest(row, after.get((name, corner)))
            if schematic is None and extracted is None:
                cells.append("")
            else:
                cells.append(f"{cell(schematic) or 'not run'} / {cell(extracted) or 'not run'}")
        about = row.get("about", name).replace("|", "\\|") + (" (stretch)" if row.get("stretch") else "")
        print(f"| {about} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
