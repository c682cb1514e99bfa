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
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e7:
        return str(int(value))
    return f"{value:.4g}"


MODEL_FIGURES = [
    ("agree_mv", "DC level, model less transistors, worst of 8 levels", "mV"),
    ("reset_fit_error", "Largest relative miss of the reset law", ""),
    ("c_extra_ff", "Pixel devices on the photodiode at the reset level", "fF"),
    ("reset_gate_step_mv", "Photodiode step at the reset gate's fall", "mV"),
    ("leak_fa", "Photodiode leakage at the reset level, reset gate low", "fA"),
    ("dark_current_fa", "Photodiode dark current", "fA"),
    ("dark_pd_v", "Dark steady level of the photodiode", "V"),
    ("dark_alpha", "Slope of the reset map at the dark steady level", ""),
    ("pedestal1_mv", "C1 pedestal at col = 0", "mV"),
    ("pedestal2_mv", "C2 pedestal at col = 0", "mV"),
    ("c_in_ff", "Effective input capacitance on C2 in SHARE", "fF"),
    ("share_step_mv", "Share switch step", "mV"),
    ("gain", "Buffer gain", ""),
    ("offset_mv", "Buffer offset at the centre of the trim range", "mV"),
    ("trim_step_mv", "Trim step", "mV"),
]


def model_table(run):
    """The model's figures at every corner, from the model bench's logs of a run."""
    logs = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "command.log")
        found = {}
        with open(path) as handle:
            for line in handle:
                name, _, value = line.partition(" = ")
                if value:
                    found[name.strip()] = float(value)
        logs[corner] = found
    print("| Figure | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, about, unit in MODEL_FIGURES:
        missing = [corner for corner in CORNERS if name not in logs[corner]]
        if missing:
            raise SystemExit(f"{run}: no {name} at {', '.join(missing)}")
        print(f"| {about} | {unit} | " + " | ".join(cell(logs[corner][name]) for corner in CORNERS) + " |")


def earlier_cells(path):
    """Schematic figures of an earlier datasheet's table, keyed by row text and corner."""
    found = {}
    with open(path) as handle:
        for line in handle:
            cells = [part.strip() for part in line.strip().strip("|").split(" | ")]
            if len(cells) != 3 + len(CORNERS) or cells[0] == "Row" or set(cells[0]) <= {"-", "|"}:
                continue
            for corner, text in zip(CORNERS, cells[3:]):
                if " / " in text:
                    found[(cells[0], corner)] = text.split(" / ")[0]
    if not found:
        raise SystemExit(f"{path}: no row of a datasheet table was read")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", nargs="?", help="values.csv of the run on the core's schematic")
    parser.add_argument("extracted", nargs="?", help="values.csv of the run on the extracted core")
    parser.add_argument("--config", default="signoff/gritta.toml")
    parser.add_argument("--model", help="folder of a signoff run, for the model's figures alone")
    parser.add_argument("--earlier", help="an earlier datasheet, whose schematic figures stand in for a run's")
    options = parser.parse_args()
    if options.model:
        model_table(options.model)
        return
    if options.earlier and options.schematic and not options.extracted:
        options.extracted, options.schematic = options.schematic, None
    if not options.extracted or not (options.schematic or options.earlier):
        parser.error("two values.csv files, or --earlier and one, are needed")
    after = values(options.extracted)
    before = values(options.schematic) if options.schematic else {}
    earlier = earlier_cells(options.earlier) if options.earlier else {}

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in specification(options.config):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            about = row.get("about", name.replace("_", " ").capitalize()).replace("|", "\\|")
            if row.get("stretch"):
                about += " (stretch)"
            schematic = cell(nearest(row, before.get((name, corner))))
            if options.earlier:
                schematic = earlier.get((about, corner), "")
            extracted = cell(nearest(row, after.get((name, corner))))
            if not schematic and not extracted:
                cells.append("")
            else:
                cells.append(f"{schematic or 'not run'} / {extracted or 'not run'}")
        about = row.get("about", name.replace("_", " ").capitalize()).replace("|", "\\|")
        if row.get("stretch"):
            about += " (stretch)"
        print(f"| {about} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
