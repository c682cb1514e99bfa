#!/usr/bin/env python3
import argparse
import os
import resource
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.join(REPO, "tools"))

from gritta import kit, spice  # noqa: E402
from sequencer_spice import KIT_SPICE, read_kit  # noqa: E402

NETLIST = os.path.join(REPO, "build", "rtl", "sequencer.spice")
FOLDER = os.path.join(REPO, "build", "sequencer_check")

PERIOD = 100e-9
EDGE = 0.1e-9
CLOCK_RESISTANCE = 50
LOAD = 10e-15
MAX_STEP = 10e-9

# An output edge must follow its clock or reset edge by at most this much.
DELAY_LIMIT = 3e-9
# Away from its own edges an output must stay this close to its rail.
RIPPLE_LIMIT = 0.1  # of vdd

ROW_LENGTH = 55
WINDOWS = {
    "s1": [(0, 10)],
    "s2": [(25, 35)],
    "share": [(45, 55)],
    "rd1": [(0, 24)],
    "rd2": [(25, 55)],
    "pix_sel": [(0, 55)],
    "pix_rst": [(11, 21)],
    "load_en": [(0, 55)],
}
PHASES = {1: (11, 24), 2: (35, 45), 3: (45, 55)}
for bit in (0, 1):
    WINDOWS[f"phase{bit}"] = [span for code, span in PHASES.items() if code >> bit & 1]
OUTPUTS = list(WINDOWS)

# BENCH SEQUENCE
# Row 1 gets a one-edge start and a second start in mid-row, which must be
# ignored. Row 2 holds start over three edges. The last burst resets the
# sequencer asynchronously in cycle 15 and keeps clocking with start low.
RESET_RELEASE = 50e-9
FIRST_ROW = 200e-9
GAP = 2e-6
BURSTS = [
    {"first_edge": FIRST_ROW, "edges": 58, "starts": [(-0.3, 0.3), (29.7, 30.3)]},
    {"first_edge": FIRST_ROW + 58 * PERIOD + GAP, "edges": 58, "starts": [(-0.3, 2.3)]},
    {"first_edge": FIRST_ROW + 116 * PERIOD + GAP + 0.5e-6, "edges": 20, "starts": [(-0.3, 0.3)],
     "reset": (15.4, 18.4)},
]
STOP = BURSTS[-1]["first_edge"] + 20 * PERIOD + 0.2e-6


def pwl(points, vdd):
    """PWL text for a 0/1 waveform given as (time, level) steps from low."""
    values = ["0 0"]
    for time, level in points:
        before = vdd * (1 - level)
        values.append(f"{time * 1e9:.3f}n {before:.4g} {(time + EDGE) * 1e9:.3f}n {vdd * level:.4g}")
    return "PWL(" + " ".join(values) + ")"


def stimulus():
    """Clock edges, start and reset steps, and the time of every rising edge."""
    clock, start, reset = [], [], [(RESET_RELEASE, 1)]
    rising = []
    for burst in BURSTS:
        for edge in range(burst["edges"]):
            time = burst["first_edge"] + edge * PERIOD
            rising.append(time)
            clock += [(time, 1), (time + PERIOD / 2, 0)]
        for begin, end in burst["starts"]:
            start += [(burst["first_edge"] + begin * PERIOD, 1),
                      (burst["first_edge"] + end * PERIOD, 0)]
        if "reset" in burst:
            begin, end = burst["reset"]
            reset += [(burst["first_edge"] + begin * PERIOD, 0),
                      (burst["first_edge"] + end * PERIOD, 1)]
    return clock, start, reset, rising


def level_at(steps, time):
    level = 0
    for step_time, step_level in steps:
        if step_time <= time:
            level = step_level
    return level


def expected_events(start, reset, rising):
    """Reference sequence: output changes as (time, output, level), and the cycle of each edge."""
    events = []
    cycles = {}
    outputs = {name: 0 for name in OUTPUTS}
    row_cycle = None
    moments = sorted([(time, "edge") for time in rising] +
                     [(time, "reset") for time, level in reset if level == 0])
    for time, kind in moments:
        if kind == "reset":
            row_cycle = None
        elif level_at(reset, time) == 0:
            continue
        elif row_cycle is not None:
            row_cycle = row_cycle + 1 if row_cycle + 1 < ROW_LENGTH else None
        elif level_at(start, time):
            row_cycle = 0
        cycles[time] = row_cycle
        for name in OUTPUTS:
            high = row_cycle is not None and any(
                first <= row_cycle < last for first, last in WINDOWS[name])
            if int(high) != outputs[name]:
                outputs[name] = int(high)
                events.append((time, name, int(high)))
    return events, cycles


def deck(netlist, clock, start, reset, vdd):
    nodes = " ".join(OUTPUTS)
    saves = " ".join(f"v({name})" for name in ["clk"] + OUTPUTS)
    loads = "\n".join(f"Cload_{name} {name} 0 {LOAD:g}" for name in OUTPUTS)
    return f"""
.include {KIT_SPICE}
.include {netlist}

* BENCH SOURCES
Vdd vdd 0 {vdd}
Vclk clk_source 0 {pwl(clock, vdd)}
Rclk clk_source clk {CLOCK_RESISTANCE}
Vrst rst_n 0 {pwl(reset, vdd)}
Vstart start 0 {pwl(start, vdd)}

Xsequencer clk rst_n start {nodes} vdd 0 sequencer
{loads}

.save {saves}
.control
tran 0.1n {STOP * 1e9:.1f}n 0 {MAX_STEP:g}
rusage trantime totiter
wrdata waves.txt {saves}
.endc
.end
"""


def crossings(time, voltage, threshold):
    """Times and directions (1 rising, 0 falling) of every crossing of threshold."""
    above = voltage > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1].astype(int)


def check_output(name, time, voltage, events, vdd):
    expected = [(when, level) for when, output, level in events if output == name]
    found_times, found_levels = crossings(time, voltage, vdd / 2)
    misses = []
    if voltage[0] > vdd / 2:
        misses.append("high after reset")
    if len(found_times) != len(expected):
        misses.append(f"{len(found_times)} crossings, expected {len(expected)}")
    delays = []
    for (when, level), found, found_level in zip(expected, found_times, found_levels):
        delay = found - when
        delays.append(delay)
        if found_level != level or not 0 <= delay <= DELAY_LIMIT:
            edge = "rise" if level else "fall"
            misses.append(f"{edge} due at {when * 1e6:.4f} us came at {found * 1e6:.4f} us")

    # Ripple away from the output's own edges
    rail = np.zeros_like(time)
    quiet = np.ones_like(time, dtype=bool)
    for when, level in expected:
        rail[time >= when] = level * vdd
        quiet &= ~((time >= when) & (time <= when + DELAY_LIMIT))
    ripple = float(np.max(np.abs(voltage - rail)[quiet]))
    if ripple > RIPPLE_LIMIT * vdd:
        misses.append(f"ripple {ripple * 1e3:.0f} mV away from its edges")
    return misses, max(delays) if delays else float("nan"), ripple


def check_phase(time, waves, cycles, vdd):
    """Phase code in the middle of every cycle, or of a cycle cut short by reset, counted per code."""
    seen = {code: 0 for code in range(4)}
    misses = []
    moments = sorted(cycles) + [STOP]
    for edge, following in zip(moments, moments[1:]):
        row_cycle = cycles[edge]
        middle = np.searchsorted(time, edge + min(PERIOD, following - edge) / 2)
        code = int(waves["phase0"][middle] > vdd / 2) + 2 * int(waves["phase1"][middle] > vdd / 2)
        want = 0
        for value, (first, last) in PHASES.items():
            if row_cycle is not None and first <= row_cycle < last:
                want = value
        if code != want:
            misses.append(f"phase {code} at {edge * 1e6:.4f} us, expected {want}")
        seen[code] += 1
    return misses, seen


def device_count(netlist):
    _, devices = read_kit(KIT_SPICE)
    cells = []
    with open(netlist) as handle:
        for line in handle:
            if line.upper().startswith("X"):
                cells.append(line.split()[-1])
    return len(cells), sum(devices[cell] for cell in cells)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args()
    args.netlist = os.path.abspath(args.netlist)
    if not os.path.exists(args.netlist):
        print(f"FAIL: {args.netlist} is missing, build it first")
        return 1

    vdd = kit.CORNERS[args.corner]["vdd"]
    clock, start, reset, rising = stimulus()
    events, cycles = expected_events(start, reset, rising)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        body = deck(args.netlist, clock, start, reset, vdd)
        log = spice.run_deck(body, args.folder, corner=args.corner, timeout=3600)
        names = ["clk"] + OUTPUTS
        columns = spice.read_columns(os.path.join(args.folder, "waves.txt"), names)
    except spice.SpiceError as error:
        print(f"FAIL: simulation did not run: {error}")
        return 1
    process_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    time = np.array(columns["x"])
    waves = {name: np.array(columns[name]) for name in OUTPUTS}
    if time[-1] < STOP * 0.999:
        print(f"FAIL: simulation stopped at {time[-1] * 1e6:.3f} us")
        return 1

    # EDGES AND GLITCHES
    failures = 0
    print(f"{'output':<9} {'edges':>5} {'worst delay':>12} {'ripple':>8}  result")
    for name in OUTPUTS:
        misses, delay, ripple = check_output(name, time, waves[name], events, vdd)
        edges = sum(1 for event in events if event[1] == name)
        result = "pass" if not misses else "FAIL"
        print(f"{name:<9} {edges:>5} {delay * 1e9:>9.2f} ns {ripple * 1e3:>5.0f} mV  {result}")
        for miss in misses[:5]:
            print(f"          {miss}")
        failures += bool(misses)

    # PHASE WINDOWS
    misses, seen = check_phase(time, waves, cycles, vdd)
    counts = ", ".join(f"{code}: {seen[code]}" for code in seen)
    print(f"phase     cycles per code {counts}  {'pass' if not misses else 'FAIL'}")
    for miss in misses[:5]:
        print(f"          {miss}")
    failures += bool(misses)

    # SIMULATION COST
    # Idle spans are charged to the clocked time, so the figure is an upper bound.
    transient = [line for line in log.splitlines() if "Transient analysis time" in line]
    iterations = [line for line in log.splitlines() if "Total iterations" in line]
    if not transient:
        print("FAIL: ngspice printed no transient analysis time")
        return 1
    seconds = float(transient[-1].split("=")[1])
    clocked = sum(burst["edges"] for burst in BURSTS) * PERIOD * 1e6
    cells, transistors = device_count(args.netlist)
    print(f"cells {cells}, transistors {transistors}")
    print(f"transient {seconds:.1f} s CPU for {clocked:.1f} us clocked "
          f"({STOP * 1e6:.1f} us simulated), {seconds / clocked:.2f} s per clocked us")
    if iterations:
        print(f"{iterations[-1].strip().lower()}, ngspice process {process_seconds:.1f} s CPU")

    print("sequencer check:", "pass" if not failures else f"FAIL ({failures} checks)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
