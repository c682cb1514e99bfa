#!/usr/bin/env python3
"""Effective buffer input capacitance from the DC-level error against swing."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import levels  # noqa: E402

HOLD = 1e-12  # drawn C1 and C2


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, found = levels.raw_rows(os.path.join(folder, "rows.raw"), vdd, 4)
    flat, *swung = found[1:]
    worst = 0.0
    for row in swung:
        swing = row.col_v2 - row.col_v1
        shift = row.dc_error - flat.dc_error
        # The shared level sees the buffer input on the C2 side only: an error of Cin/(4C) times the swing.
        capacitance = 4 * HOLD * shift / swing
        label = int(round(swing * 1e3, -1))
        print(f"shift_{label}_mv = {shift * 1e3:.4f}")
        print(f"cin_{label}_ff = {capacitance * 1e15:.3f}")
        worst = max(worst, abs(capacitance))
    print(f"cin_ff = {worst * 1e15:.3f}")


if __name__ == "__main__":
    main()
