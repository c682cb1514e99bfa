#!/usr/bin/env python3
"""DC-level error of a trimmed column over swings of 0 to 0.3 V, on a driven column.

The driven column takes the levels of the bench pixel at its steady state in
the dark and at 5 fA, where a dim pixel operates.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import column  # noqa: E402

START_CODE = 16
LOWEST = 0.2  # lowest level a hold sees
SOURCE_DROP = 5e-6 * 10e3  # load current across the driven column's 10 kOhm


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    dark = column.steady(0.0, folder)
    dim = column.steady(0.005, folder)
    dark_v1, dark_v2, dim_v1, dim_v2 = dark.col_v1, dark.col_v2, dim.col_v1, dim.col_v2
    top = dark_v2 + SOURCE_DROP
    runner = column.open_session("driven", folder, code=START_CODE, levels_v=(top, top))

    result = runner.trim(START_CODE)
    runner.set_code(result.code)

    # SWINGS AFTER TRIM
    cases = [(f"top_{int(swing * 1000)}", top - swing, top) for swing in (0.0, 0.1, 0.2, 0.3)]
    cases.append(("bottom_300", LOWEST + SOURCE_DROP, LOWEST + 0.3 + SOURCE_DROP))
    cases.append(("dark_steady", dark_v1 + SOURCE_DROP, dark_v2 + SOURCE_DROP))
    cases.append(("dim_steady", dim_v1 + SOURCE_DROP, dim_v2 + SOURCE_DROP))

    # DARK ROW AFTER A TOP ROW
    # bottom_300 then dark_steady above gives the largest v2 - H; this gives the smallest.
    cases.append(("top_again", top, top))
    cases.append(("dark_after_top", dark_v1 + SOURCE_DROP, dark_v2 + SOURCE_DROP))
    errors = {}
    for name, level1, level2 in cases:
        runner.set_levels(level1, level2)
        row = runner.next_row()
        errors[name] = row.dc_error * 1e3
        print(f"swing_{name}_mv = {(row.col_v2 - row.col_v1) * 1e3:.6g}")
    worst = max(errors.values(), key=abs)
    for name, value in errors.items():
        print(f"error_{name}_mv = {value:.6g}")
    print(f"dark_level_v = {dark_v2:.6g}")
    print(f"code = {result.code}")
    print(f"converged = {int(result.converged)}")
    print(f"error_mv = {worst:.6g}")


if __name__ == "__main__":
    main()
