#!/usr/bin/env python3
"""Low-light records of the column model: swing SNR and DC-level noise against photocurrent.

The model's parameters come from the model bench at the typical corner, run
here first. Every level starts from its own steady level, gives 64 rows with
noise off, whose spread must vanish, and 64 rows with noise, once with the
column's noise alone and once with the photodiode's shot noise and the soft
reset's kT/2C added.
"""

import argparse
import csv
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from gritta import measure  # noqa: E402
import model as model_bench  # noqa: E402

LEVELS = np.logspace(np.log10(5e-15), np.log10(150e-12), 16)
ROWS = 64
SPREAD_LIMIT = 10e-6  # V, largest spread of a level's rows with noise off, a tenth of the column noise
CASES = {"column": (0, 1), "total": (1, 1)}  # (pixel noise, column noise)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if dirty else "")


def run_case(folder, source, pixel_noise, column_noise):
    """Rows of the model at every level, with the noise sources switched as asked."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, "follower.table"), folder)
    for block, on in (("pixel", pixel_noise), ("column", column_noise)):
        with open(os.path.join(source, f"{block}.params")) as handle:
            text = handle.read()
        with open(os.path.join(folder, f"{block}.params"), "w") as handle:
            handle.write(text + f"{block}.noise_on {on}\n")
    return model_bench.run_model(folder, LEVELS, rows=ROWS)


def summarise(rows, folder):
    """Spread with noise off, and SNR and DC-level noise with noise on, per level."""
    quiet, noisy = {}, {}
    for row in rows:
        (noisy if row["noise"] == "1" else quiet).setdefault(float(row["photocurrent"]), []).append(row)
    samples = os.path.join(folder, "samples.csv")
    with open(samples, "w") as handle:
        handle.write(",".join(measure.RECORD_HEADER) + "\n")
        for current, level_rows in noisy.items():
            for row in level_rows:
                handle.write(f"{current:.6e},{row['row']},{row['v1']},{row['v2']},{row['dc']}\n")
    spreads = {}
    for current, level_rows in quiet.items():
        values = np.array([[float(row[name]) for name in ("v1", "v2", "dc")] for row in level_rows])
        spreads[current] = float(np.max(np.ptp(values, axis=0)))
    return spreads, measure.read_records(samples)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "records"))
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)

    # PARAMETERS AT THE TYPICAL CORNER
    simulation = os.path.join(options.work, "model")
    done = subprocess.run(["signoff", "sim", "signoff/gritta.toml", "model", "--corner", "tt",
                           "--out", simulation], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-600:])
    if done.returncode != 0:
        sys.exit("records: the model bench failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    source = os.path.join(simulation, "spec", "model", "tt")

    # RECORDS
    results, spreads = {}, {}
    for case, (pixel_noise, column_noise) in CASES.items():
        folder = os.path.join(options.work, case)
        spread, records = summarise(run_case(folder, source, pixel_noise, column_noise), folder)
        spreads.update({current: max(spreads.get(current, 0.0), value) for current, value in spread.items()})
        results[case] = {record.photocurrent: record for record in records}

    failures = [current for current, value in spreads.items() if value > SPREAD_LIMIT]
    path = os.path.join(options.out, "low_light.csv")
    with open(path, "w") as handle:
        handle.write(f"# Written by tools/records.py (make records) at commit {commit()}, from the model's\n"
                     "# parameters of `signoff sim signoff/gritta.toml model --corner tt`. Every noise\n"
                     "# figure is an estimate: .noise of the column plus kT/C, and in the total also the\n"
                     "# photodiode's shot noise and the soft reset's kT/2C.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["photocurrent_a", "mean_swing_mv", "mean_dc_v", "snr_column", "dc_noise_column_uv",
                         "snr_total", "dc_noise_total_uv", "spread_noise_off_uv"])
        for current in sorted(results["column"]):
            column, total = results["column"][current], results["total"][current]
            writer.writerow([f"{current:.4e}", f"{column.mean_swing * 1e3:.4f}", f"{column.mean_dc:.5f}",
                             f"{column.swing_snr:.4g}", f"{column.dc_noise * 1e6:.1f}",
                             f"{total.swing_snr:.4g}", f"{total.dc_noise * 1e6:.1f}",
                             f"{spreads[current] * 1e6:.3f}"])
    print(f"records: {path}")
    plot(path, os.path.join(options.out, "low_light.png"))
    if failures:
        sys.exit(f"records: {len(failures)} levels spread by more than {SPREAD_LIMIT * 1e6:g} uV with noise off")


def plot(path, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    current = [float(row["photocurrent_a"]) for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.loglog(current, [abs(float(row["snr_column"])) for row in rows], "o-", label="column noise")
    left.loglog(current, [abs(float(row["snr_total"])) for row in rows], "s-", label="with shot and reset noise")
    left.set_xlabel("photocurrent (A)")
    left.set_ylabel("swing SNR")
    left.legend(fontsize=8)
    right.semilogx(current, [float(row["dc_noise_column_uv"]) for row in rows], "o-", label="column noise")
    right.semilogx(current, [float(row["dc_noise_total_uv"]) for row in rows], "s-", label="with shot and reset noise")
    right.set_xlabel("photocurrent (A)")
    right.set_ylabel("DC-level noise (uV rms)")
    right.legend(fontsize=8)
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Model estimates, tt, 64 rows a level", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"records: {picture}")


if __name__ == "__main__":
    main()
