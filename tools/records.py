#!/usr/bin/env python3
"""Low-light records of the column model at tt and ss_cold.

The model's parameters come from the model bench at each corner, run here
first, and the pixel's steady levels and their slopes from gritta/steady.py on
the same netlist and header. Every noise figure is an estimate.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from gritta import measure, steady  # noqa: E402
import model as model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold")
# as the model prints them, so that its rows map back onto the levels
LEVELS = [float(f"{current:.6e}") for current in np.logspace(np.log10(5e-15), np.log10(150e-12), 16)]
ROWS = 64
SPREAD_LIMIT = 10e-6  # V, largest spread of a level's rows with noise off, a tenth of the column noise
CASES = {"column": (0, 1), "total": (1, 1)}  # (pixel noise, column noise)
LAG_CAP = 100000  # rows
DIM = 0.1e-12  # A, below which the displacements are compared
Q = 1.602176634e-19
K = 1.380649e-23
PHOTODIODE_V0_PHI = 1.7  # V, v0 + phi of the bench photodiode, for the second-order term of equation 10


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if dirty else "")


def read_parameters(path, prefix):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, value = line.split()
            values[name[len(prefix) + 1:]] = float(value)
    return values


# MODEL RUNS
def run_case(folder, source, pixel_noise, column_noise, currents, rows=ROWS, extra=()):
    """Rows of the model at every current, with the noise sources switched as asked."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, "follower.table"), folder)
    for block, on in (("pixel", pixel_noise), ("column", column_noise)):
        with open(os.path.join(source, f"{block}.params")) as handle:
            text = handle.read()
        with open(os.path.join(folder, f"{block}.params"), "w") as handle:
            handle.write(text + f"{block}.noise_on {on}\n")
    return model_bench.run_model(folder, currents, rows=rows, extra=extra)


def split(rows):
    quiet, noisy = {}, {}
    for row in rows:
        (noisy if row["noise"] == "1" else quiet).setdefault(float(row["photocurrent"]), []).append(row)
    return quiet, noisy


def column_of(rows, name):
    return np.array([float(row[name]) for row in rows])


def corner_records(corner, work):
    """Every figure of one corner, as a list of per-level dicts and a summary dict."""
    folder = os.path.join(work, corner)
    simulation = os.path.join(folder, "model")
    command = ["signoff", "sim", "signoff/gritta.toml", "model", "--corner", corner,
               "--out", os.path.relpath(simulation, ROOT)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"records: the model bench failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    source = os.path.join(simulation, "spec", "model", corner)
    header = os.path.join(source, "header.spice")
    netlist = os.path.join(source, "cells.spice")
    pixel = read_parameters(os.path.join(source, "pixel.params"), "pixel")
    columns = read_parameters(os.path.join(source, "column.params"), "column")
    currents = [0.0] + list(LEVELS)

    # STEADY LEVELS OF THE TRANSISTORS
    levels = {current: steady.level(current * 1e12, os.path.join(folder, "steady", f"{index:02d}"), netlist, header)
              for index, current in enumerate(currents)}
    dark = levels[0.0]

    # MODEL ROWS
    results, spreads, means = {}, {}, {}
    for case, (pixel_noise, column_noise) in CASES.items():
        quiet, noisy = split(run_case(os.path.join(folder, case), source, pixel_noise, column_noise, currents))
        if sorted(quiet) != sorted(currents) or sorted(noisy) != sorted(currents):
            raise RuntimeError(f"records: the {case} run at {corner} gave other levels than asked")
        results[case] = noisy
        for current, rows in quiet.items():
            values = np.array([[float(row[name]) for name in ("v1", "v2", "dc")] for row in rows])
            spreads[current] = max(spreads.get(current, 0.0), float(np.max(np.ptp(values, axis=0))))
            means[current] = (float(values[:, 2].mean()), float((values[:, 1] - values[:, 0]).mean()))

    # LAG
    lag_in = os.path.join(folder, "lag_in.txt")
    with open(lag_in, "w") as handle:
        dark_noise = measure.sigma("dc", column_of(results["total"][0.0], "dc"))
        for current in LEVELS:
            noise = measure.sigma("dc", column_of(results["total"][current], "dc"))
            handle.write(f"{current:.6e} {noise:.6e} {dark_noise:.6e}\n")
    lag_out = os.path.join(folder, "lag.csv")
    run_case(os.path.join(folder, "lag"), source, 0, 0, [0.0], rows=1,
             extra=[f"+lag={lag_in}", f"+lag_out={lag_out}", f"+lag_cap={LAG_CAP}"])
    with open(lag_out) as handle:
        lags = {(float(row["photocurrent"]), row["step"]): int(row["rows"]) for row in csv.DictReader(handle)}
    if len(lags) != 2 * len(LEVELS):
        raise RuntimeError(f"records: the lag run at {corner} gave {len(lags)} steps")

    # PER LEVEL
    column_dc_var = columns["sample_sigma"] ** 2 * (1 + columns["sample_rho"]) / 2 + columns["share_sigma"] ** 2
    kelvin = dark.temp + 273.15
    rows_out = []
    for current in LEVELS:
        level = levels[current]
        dc_shift = means[current][0] - means[0.0][0]
        swing_shift = means[current][1] - means[0.0][1]
        record = dict(corner=corner, photocurrent_a=current, alpha=level.alpha, beta=level.beta,
                      dc_shift_mv=dc_shift * 1e3, swing_shift_mv=swing_shift * 1e3)
        for case, noisy in results.items():
            rows = noisy[current]
            swing = column_of(rows, "v2") - column_of(rows, "v1")
            swing_sigma = measure.sigma("swing", swing)
            dc_sigma = measure.sigma("dc", column_of(rows, "dc"))
            record[f"swing_snr_{case}"] = abs(swing.mean()) / swing_sigma
            record[f"swing_shift_snr_{case}"] = abs(swing_shift) / swing_sigma
            record[f"dc_snr_{case}"] = abs(dc_shift) / dc_sigma
            record[f"dc_noise_{case}_uv"] = dc_sigma * 1e6

        # Equation 10 over the whole row and equation 11, on the node as the pixel has it
        capacitance = level.cap_node
        lost = (current + level.dark) * steady.PERIOD
        integration_var = Q * lost / capacitance ** 2 * (1 - lost / (4 * capacitance * PHOTODIODE_V0_PHI))
        appendix_var = measure.dc_noise_appendix(level.alpha, level.beta, integration_var,
                                                 K * kelvin / (2 * capacitance))
        # The soft reset's own noise, n kT/2C less what its memory of the level before keeps
        reset_var = pixel["slope0"] * K * kelvin / (2 * capacitance) * (1 - level.alpha ** 2)
        loop_var = measure.dc_noise_loop(level.alpha, level.beta, integration_var, reset_var)
        record["dc_noise_appendix_uv"] = math.sqrt(appendix_var + column_dc_var) * 1e6
        record["dc_noise_loop_uv"] = math.sqrt(loop_var + column_dc_var) * 1e6
        record["dc_snr_loop"] = abs(dc_shift) / math.sqrt(loop_var + column_dc_var)
        record["lag_up_rows"] = lags[(current, "up")]
        record["lag_down_rows"] = lags[(current, "down")]
        record["spread_noise_off_uv"] = spreads[current] * 1e6
        rows_out.append(record)

    # SUMMARY
    dim = [abs(record["dc_shift_mv"] / record["swing_shift_mv"]) for record in rows_out
           if record["photocurrent_a"] < DIM and record["swing_shift_mv"] != 0]
    currents_a = [record["photocurrent_a"] for record in rows_out]
    swing_snr = [record["swing_shift_snr_total"] for record in rows_out]
    crossing = measure.snr_crossing(currents_a, [record["dc_snr_total"] for record in rows_out], swing_snr)
    crossing_loop = measure.snr_crossing(currents_a, [record["dc_snr_loop"] for record in rows_out], swing_snr)
    summary = dict(corner=corner, temp=dark.temp, dark_a=dark.dark, leak_a=dark.leak, dark_pd=dark.pd,
                   column_dc_uv=math.sqrt(column_dc_var) * 1e6, crossing_a=crossing, crossing_loop_a=crossing_loop,
                   dim_ratio=(min(dim), max(dim)) if dim else None,
                   lag_up=worst_lag(record["lag_up_rows"] for record in rows_out),
                   lag_down=worst_lag(record["lag_down_rows"] for record in rows_out),
                   spread_max_uv=max(spreads.values()) * 1e6, command=" ".join(command))
    return rows_out, summary


# OUTPUT
FIELDS = ["corner", "photocurrent_a", "alpha", "beta", "dc_shift_mv", "swing_shift_mv",
          "swing_snr_column", "swing_snr_total", "swing_shift_snr_column", "swing_shift_snr_total",
          "dc_snr_column", "dc_snr_total", "dc_noise_column_uv", "dc_noise_total_uv",
          "dc_noise_appendix_uv", "dc_noise_loop_uv", "dc_snr_loop", "lag_up_rows", "lag_down_rows",
          "spread_noise_off_uv"]


def worst_lag(rows):
    """Largest row count, where -1 stands for more than LAG_CAP."""
    rows = list(rows)
    return -1 if -1 in rows else max(rows)


def lag_text(rows):
    return f"more than {LAG_CAP}" if rows < 0 else str(rows)


def crossing_text(crossing):
    return "at every level" if crossing is None else f"below {crossing * 1e15:.3g} fA"


def summary_lines(summary):
    ratio = summary["dim_ratio"]
    ratio_text = "no level" if ratio is None else f"{ratio[0]:.3g} to {ratio[1]:.3g}"
    return [
        f"{summary['corner']} ({summary['temp']:g} C): dark current {summary['dark_a'] * 1e15:.4g} fA and "
        f"pixel leakage {summary['leak_a'] * 1e15:.3g} fA at the dark level of {summary['dark_pd']:.4f} V "
        f"(gritta/steady.py on the run's netlist); column noise on the DC level from 1 Hz "
        f"{summary['column_dc_uv']:.1f} uV",
        f"{summary['corner']}: DC level's SNR above the swing's {crossing_text(summary['crossing_a'])} with "
        f"64 rows of noise and {crossing_text(summary['crossing_loop_a'])} with the stationary loop noise; "
        f"DC-level over swing displacement below 0.1 pA {ratio_text}",
        f"{summary['corner']}: rows to settle within the DC level's noise at most "
        f"{lag_text(summary['lag_up'])} after a step up from dark and "
        f"{lag_text(summary['lag_down'])} back; largest spread with noise off {summary['spread_max_uv']:.3f} uV",
    ]


def write(path, records, summaries, revision):
    with open(path, "w") as handle:
        handle.write(f"# Written by tools/records.py (make records) at commit {revision}, from the model's\n"
                     "# parameters of " + " and ".join(f"`{summary['command']}`" for summary in summaries) + ".\n"
                     "# Every noise figure is an estimate: .noise of the column from 1 Hz plus kT/C, and in the\n"
                     "# total also the photodiode's shot noise and the soft reset's own shot noise. The\n"
                     "# appendix and loop columns are the stationary DC-level noise through the reset's memory.\n")
        for summary in summaries:
            for line in summary_lines(summary):
                handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for record in records:
            row = []
            for name in FIELDS:
                value = record[name]
                if isinstance(value, str) or isinstance(value, int):
                    row.append(value)
                elif name == "photocurrent_a":
                    row.append(f"{value:.4e}")
                else:
                    row.append(f"{value:.5g}")
            writer.writerow(row)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "records"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    corners = options.corners.split(",")
    revision = commit()

    # The corners run side by side, each one simulation at a time.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        done = list(pool.map(lambda corner: corner_records(corner, options.work), corners))
    records = [record for rows, _ in done for record in rows]
    summaries = [summary for _, summary in done]
    path = os.path.join(options.out, "low_light.csv")
    write(path, records, summaries, revision)
    for summary in summaries:
        for line in summary_lines(summary):
            print(f"records: {line}")
    print(f"records: {path}")
    plot(path, os.path.join(options.out, "low_light.png"))
    failures = [summary["corner"] for summary in summaries if summary["spread_max_uv"] > SPREAD_LIMIT * 1e6]
    if failures:
        sys.exit(f"records: levels spread by more than {SPREAD_LIMIT * 1e6:g} uV with noise off at {', '.join(failures)}")


def plot(path, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(path) as handle:
        lines = handle.read().splitlines()
    run = lines[0].lstrip("# ").split(", from")[0]
    backgrounds = [line[2:].split(" (gritta")[0] for line in lines if line.startswith("# ") and "dark current" in line]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    styles = {corner: style for corner, style in zip(corners, ("-", "--", ":"))}
    figure, axes = plt.subplots(2, 2, figsize=(10, 7.5))
    (shift, snr), (noise, lag) = axes
    for corner in corners:
        part = [row for row in rows if row["corner"] == corner]
        current = [float(row["photocurrent_a"]) for row in part]

        def values(name):
            return [abs(float(row[name])) for row in part]
        style = styles[corner]
        shift.loglog(current, values("dc_shift_mv"), "o" + style, label=f"DC level, {corner}")
        shift.loglog(current, values("swing_shift_mv"), "s" + style, label=f"swing, {corner}")
        snr.loglog(current, values("dc_snr_total"), "o" + style, label=f"DC level, {corner}")
        snr.loglog(current, values("swing_shift_snr_total"), "s" + style, label=f"swing, {corner}")
        snr.loglog(current, values("dc_snr_column"), "." + style, alpha=0.4, label=f"DC level, column noise, {corner}")
        snr.loglog(current, values("swing_shift_snr_column"), "." + style, alpha=0.4,
                   label=f"swing, column noise, {corner}")
        noise.semilogx(current, values("dc_noise_total_uv"), "o" + style, label=f"64 rows, {corner}")
        noise.semilogx(current, values("dc_noise_appendix_uv"), "^" + style, label=f"equation 18, {corner}")
        noise.semilogx(current, values("dc_noise_loop_uv"), "v" + style, label=f"loop, soft-reset noise, {corner}")
        # a step that did not settle within the cap is drawn at the cap
        for name, marker, text in (("lag_up_rows", "o", "dark to level"), ("lag_down_rows", "s", "level to dark")):
            counts = [int(row[name]) if int(row[name]) > 0 else LAG_CAP for row in part]
            lag.loglog(current, counts, marker + style, label=f"{text}, {corner}")
    shift.set_ylabel("displacement from dark (mV)")
    snr.set_ylabel("SNR of the displacement, 64 rows")
    noise.set_ylabel("DC-level noise (uV rms)")
    noise.set_yscale("log")
    lag.set_ylabel("rows to settle within the noise")
    for axis in axes.flat:
        axis.set_xlabel("photocurrent (A)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Model estimates, 64 rows a level. {run}\n" + "\n".join(backgrounds), fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"records: {picture}")


if __name__ == "__main__":
    main()
