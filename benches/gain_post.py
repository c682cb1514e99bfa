#!/usr/bin/env python3
"""Swing gain of the second row of the gain bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import levels  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, found = levels.raw_rows(os.path.join(folder, "rows.raw"), vdd, 2)
    row = found[1]
    print(f"swing_mv = {(row.col_v2 - row.col_v1) * 1e3:.4f}")
    print(f"swing_gain = {row.swing_gain:.6f}")


if __name__ == "__main__":
    main()
