"""Figures of the sequencer's stock OpenROAD flow, read from its final reports."""

import json
import math
import os

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The flow's own worst slacks are printed to 6 significant digits, ours to 4 decimals.
AGREEMENT_NS = 1e-3


class FlowReportError(ValueError):
    pass


def _read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"{path}: cannot be read ({error.strerror})") from error


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{path}:{line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{path}:{line_number}: '{text}' is not finite")
    return value


def corner_slacks(path, corners=CORNERS):
    """Return {(corner, check): slack_ns} from the flow's corner-slack report.

    Every line is "CORNER CHECK SLACK". Each corner must have exactly one
    setup and one hold line.
    """
    slacks = {}
    for line_number, line in enumerate(_read(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise FlowReportError(f"{path}:{line_number}: cannot parse '{line}'")
        corner, check, text = fields
        if corner not in corners or check not in CHECKS:
            raise FlowReportError(f"{path}:{line_number}: unknown corner or check in '{line}'")
        if (corner, check) in slacks:
            raise FlowReportError(f"{path}:{line_number}: {corner} {check} is given twice")
        slacks[(corner, check)] = _number(text, path, line_number)

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """Least slack of one check over the corners, with the corner that sets it."""
    entries = [(value, corner) for (corner, kind), value in slacks.items() if kind == check]
    if not entries:
        raise FlowReportError(f"no {check} slack at any corner")
    value, corner = min(entries)
    return value, corner


def metrics(path):
    """The flow's metrics of one stage, as a dict."""
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not valid JSON ({error.msg})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a metrics object")
    return data


def metric(data, key, path):
    if key not in data:
        raise FlowReportError(f"{path}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: metric {key} is not a number ({value!r})")
    return value


def route_violations(path):
    """Violations left after the last iteration of detailed routing."""
    value = metric(metrics(path), "detailedroute__route__drc_errors", path)
    if value != int(value) or value < 0:
        raise FlowReportError(f"{path}: violation count {value!r} is not a count")
    return int(value)


def figures(work_home, platform="sky130hd", design="sequencer", variant="base"):
    """setup_slack_ns, hold_slack_ns and route_violations of one flow run.

    The worst slacks of our corner report must agree with the flow's own
    worst slacks of the finish stage, which cover the same corners.
    """
    tail = os.path.join(platform, design, variant)
    reports = os.path.join(work_home, "reports", tail)
    logs = os.path.join(work_home, "logs", tail)

    slack_report = os.path.join(reports, "6_corner_slack.rpt")
    slacks = corner_slacks(slack_report)
    setup, _ = worst(slacks, "setup")
    hold, _ = worst(slacks, "hold")

    finish_path = os.path.join(logs, "6_report.json")
    finish = metrics(finish_path)
    for name, value in (("setup", setup), ("hold", hold)):
        own = metric(finish, f"finish__timing__{name}__ws", finish_path)
        if abs(own - value) > AGREEMENT_NS:
            raise FlowReportError(
                f"{slack_report}: worst {name} slack {value} ns differs from the flow's {own} ns")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(os.path.join(logs, "5_2_route.json")),
    }
