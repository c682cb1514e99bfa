#!/usr/bin/env python3
"""Row levels and tracking error of the readout bench, from its raw file."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import levels  # noqa: E402

ROWS = 10  # settling row, dark row and 8 levels, from the dark steady level


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot, found = levels.raw_rows(os.path.join(folder, "readout.raw"), vdd, ROWS, "xcol.")
    measured = found[1:]
    worst, errors = levels.tracking(measured, dark=0)

    # PER LEVEL
    names = ["dark"] + [f"row{index}" for index in range(1, ROWS - 1)]
    for name, row, (swing_error, dc_error) in zip(names, measured, errors):
        print(f"{name}_v1 = {row.out_v1:.6f}")
        print(f"{name}_v2 = {row.out_v2:.6f}")
        print(f"{name}_dc = {row.out_dc:.6f}")
        print(f"{name}_swing_err_mv = {swing_error * 1e3:.4f}")
        print(f"{name}_dc_err_mv = {dc_error * 1e3:.4f}")

    # C2 ACROSS THE S2 EDGE AND V2 OVER RD2
    time = plot["time"]
    steps = [levels.sample(time, plot["v(xcol.xanalog.h2)"], row.t_s2 + 50e-9)
             - levels.sample(time, plot["v(col)"], row.t_s2) for row in measured]
    drifts = [row.out_v2 - row.out_v2_start for row in measured]
    print(f"s2_step_mv = {max(steps, key=abs) * 1e3:.4f}")
    print(f"rd2_drift_mv = {max(drifts, key=abs) * 1e3:.4f}")
    print(f"dim_move_mv = {abs(measured[1].col_v1 - measured[0].col_v1) * 1e3:.4f}")
    print(f"dark_offset_mv = {measured[0].dc_error * 1e3:.4f}")
    print(f"lowest_col_v = {min(min(row.col_v1, row.col_v2) for row in measured):.4f}")
    print(f"highest_col_v = {max(max(row.col_v1, row.col_v2) for row in measured):.4f}")
    print(f"track_err_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    main()
