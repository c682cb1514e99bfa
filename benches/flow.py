#!/usr/bin/env python3
"""Stock OpenROAD flow of the sequencer, with its worst slacks and route violations."""

import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from gritta import flowreport  # noqa: E402


def main():
    folder = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or os.getcwd())
    os.makedirs(folder, exist_ok=True)
    work = os.path.join(folder, "flow")
    log_path = os.path.join(folder, "flow.log")

    # The flow's own output goes to a log, so that no line of it is read as a figure.
    with open(log_path, "w", encoding="utf-8") as log:
        done = subprocess.run([os.path.join(ROOT, "tools", "flow.sh"), work],
                              stdout=log, stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        with open(log_path, encoding="utf-8", errors="replace") as log:
            tail = log.readlines()[-20:]
        sys.stderr.write("".join(tail))
        sys.exit(f"flow: tools/flow.sh exited with {done.returncode}, see {log_path}")

    try:
        figures = flowreport.figures(work)
    except flowreport.FlowReportError as error:
        sys.exit(f"flow: {error}")

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    main()
