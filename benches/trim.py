#!/usr/bin/env python3
"""Production trim of one column sample on a dark row of the bench pixel at its steady level."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import column  # noqa: E402

START_CODE = 16


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()

    # A dark column sits at the steady level of the soft reset, not at the level after one reset.
    dark = column.steady(0.0, folder)
    runner = column.open_session("pixel", folder, code=START_CODE, pd_start=dark.pd)

    result = runner.trim(START_CODE)
    search_count = len(result.measured)

    # STEP AND SPAN
    steps = dict(result.measured)
    for code in (0, 15, 16, 31):
        if code not in steps:
            steps[code] = runner.offset_mv(code)

    below = result.neighbour(-1)
    above = result.neighbour(+1)
    figures = {
        "offset_mv": result.offset,
        "pretrim_mv": result.measured[START_CODE],
        "converged": int(result.converged),
        "code": result.code,
        "measurements": search_count,
        "step_mv": (steps[31] - steps[0]) / 31,
        "step_15_16_mv": steps[16] - steps[15],
        "span_mv": steps[31] - steps[0],
    }
    if below is not None:
        figures["offset_below_mv"] = below
    if above is not None:
        figures["offset_above_mv"] = above
    figures["steady_pd_v"] = dark.pd
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
