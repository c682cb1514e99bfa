#!/usr/bin/env python3
"""Swing gain of the second row of the gain bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import levels, rawfile  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.last(os.path.join(folder, "rows.raw"))
    waves = {name: plot[f"v({name})"] for name in ("col", "out", "s1", "s2", "rd1", "share")}
    waves["time"] = plot["time"]
    found = levels.rows(waves, vdd)
    if len(found) != 2:
        raise levels.LevelError(f"{len(found)} rows found, 2 expected")
    row = found[1]
    print(f"swing_mv = {(row.col_v2 - row.col_v1) * 1e3:.4f}")
    print(f"swing_gain = {row.swing_gain:.6f}")


if __name__ == "__main__":
    main()
