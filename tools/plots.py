#!/usr/bin/env python3
"""Datasheet plots from one signoff run of signoff/gritta.toml and the low-light records."""

import argparse
import glob
import os
import re
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from gritta import levels, rawfile  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LEVELS_PA = [0.005, 0.02181, 0.09509, 0.4147, 1.809, 7.887, 34.4, 150.0]
CORNERS = ["tt", "ss_cold", "ff_hot"]


class PlotError(RuntimeError):
    pass


def figures(path):
    """Every "name = number" line of a bench log."""
    if not os.path.exists(path):
        raise PlotError(f"missing log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, path):
    if name not in found:
        raise PlotError(f"{path} has no figure {name}")
    return found[name]


# DC LEVEL AND SWING
def plot_levels(run, out):
    readout_log = os.path.join(run, "spec", "readout", "tt", "command.log")
    model_log = os.path.join(run, "spec", "model", "tt", "command.log")
    readout, model = figures(readout_log), figures(model_log)
    current = np.array(LEVELS_PA) * 1e-12
    readout_dc = [need(readout, f"level{index}_dc", readout_log) for index in range(8)]
    readout_swing = [need(readout, f"level{index}_swing_mv", readout_log) for index in range(8)]
    bench_dc = [need(model, f"level{index}_dc_transistors_v", model_log) for index in range(8)]
    model_dc = [need(model, f"level{index}_dc_model_v", model_log) for index in range(8)]
    bench_swing = [need(model, f"level{index}_swing_transistors_mv", model_log) for index in range(8)]
    model_swing = [need(model, f"level{index}_swing_model_mv", model_log) for index in range(8)]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.semilogx(current, readout_dc, "o-", label="readout, whole column and sequencer")
    left.semilogx(current, bench_dc, "s--", label="column on bench phases")
    left.semilogx(current, model_dc, "x:", label="model")
    left.set_ylabel("DC level on out (V)")
    right.loglog(current, readout_swing, "o-", label="readout, whole column and sequencer")
    right.loglog(current, bench_swing, "s--", label="column on bench phases")
    right.loglog(current, model_swing, "x:", label="model")
    right.set_ylabel("swing v2 - v1 on out (mV)")
    for axis in (left, right):
        axis.set_xlabel("photocurrent (A)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("tt, trim code 16, every level read from a pixel at its own steady state", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "levels.png"), dpi=90)
    plt.close(figure)


# OFFSET BEFORE AND AFTER TRIM
def plot_trim(run, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for position, corner in enumerate(CORNERS):
        logs = sorted(glob.glob(os.path.join(run, "spec", "trim", f"{corner}_sample_*", "command.log")))
        if len(logs) != 20:
            raise PlotError(f"{len(logs)} trim samples at {corner}, 20 expected")
        before = [need(figures(path), "pretrim_mv", path) for path in logs]
        after = [need(figures(path), "offset_mv", path) for path in logs]
        spread = (np.arange(20) - 9.5) * 0.012
        axis.plot(position - 0.15 + spread, before, "o", color="tab:gray", markersize=3,
                  label="before trim" if position == 0 else None)
        axis.plot(position + 0.15 + spread, after, "o", color="tab:blue", markersize=3,
                  label="after trim" if position == 0 else None)
    axis.axhline(1, color="tab:red", linewidth=0.8)
    axis.axhline(-1, color="tab:red", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)
    axis.set_ylabel("DC-level offset (mV)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("20 mismatch samples a corner, trimmed at the same corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "trim.png"), dpi=90)
    plt.close(figure)


# SETTLING
def plot_settling(run, out):
    path = os.path.join(run, "spec", "readout", "tt", "level7", "readout.raw")
    plot, rows = levels.raw_rows(path, 1.8, 2, "xcol.")
    last = rows[-1]
    time = plot["time"]
    window = (time > last.t_s1 - 1.2e-6) & (time < last.t_s1 + 5.0e-6)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot((time[window] - last.t_s1) * 1e6, plot["v(col)"][window], label="col")
    axis.plot((time[window] - last.t_s1) * 1e6, plot["v(out)"][window], label="out")
    for name, when in (("s1 opens", 0.0), ("s2 opens", last.t_s2 - last.t_s1)):
        axis.axvline(when * 1e6, color="gray", linewidth=0.6, linestyle=":")
        axis.annotate(name, (when * 1e6, axis.get_ylim()[0]), fontsize=7, rotation=90, va="bottom")
    axis.set_xlabel("time from s1 opening (us)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("150 pA row of the readout after a 34 pA row, tt, 2 pF next stage", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "settling.png"), dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "gritta"),
                        help="folder of a signoff run of signoff/gritta.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    try:
        plot_levels(options.run, options.out)
        plot_trim(options.run, options.out)
        plot_settling(options.run, options.out)
    except (PlotError, levels.LevelError, rawfile.RawError) as error:
        sys.exit(f"plots: {error}")
    print(f"plots: written to {options.out}")


if __name__ == "__main__":
    main()
