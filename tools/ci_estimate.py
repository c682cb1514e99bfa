#!/usr/bin/env python3
"""Estimate of the CI's wall time on 8 shared cores, from measured run costs."""

import argparse

CORES = 8

# RUN COSTS
# CPU seconds of each run of the short benches: spans of the .ci/run of commit 97e65e3,
# where they ran eight at a time with nothing else beside them.
GRITTA_SHORT = {
    "dclevel": [23, 25, 25, 22, 21, 24, 22, 23, 21, 22, 22, 21, 22, 22, 19, 20, 19, 20, 22, 25, 22, 23, 19],
    "gain": [17, 15, 14, 11, 20, 20, 20, 20, 17, 21, 15, 15, 28, 16, 16, 23, 15, 20, 14, 21],
    "settle": [26, 37, 20, 23, 39, 40, 16, 21, 22, 39, 22, 21, 17],
    "droop": [35, 36, 37, 40, 38, 40, 39, 36, 36, 36, 40, 37, 38],
    "noise": [6],
    "stability": [6, 13, 11, 8, 9, 9, 10, 13, 9, 7, 4, 7, 7, 8, 5],
    "model": [61, 61, 59],
    "rtl": [1],
    "flow": [63],
    "follower": [20, 34, 32, 29, 22, 33, 39, 34, 25, 21, 24, 33, 40, 23, 21],
    "sharing": [22, 48, 31, 21, 22, 34, 32, 40, 23, 20, 19, 30, 51, 24, 19],
    "bootswitch": [28, 27, 26, 28, 28, 25, 25, 25, 28, 26, 26, 25, 26, 28, 28],
    "pixel": [1] * 13,
    "trimdac": [6, 5, 4, 5, 6, 7, 6, 5, 5, 5, 5, 5],
}
CROSSINGS_SHORT = {
    "trimdac": [8, 7],
    "follower": [31, 41],
    "settle": [26, 26],
    "stability": [10, 11],
    "sharing": [36, 26],
    "dclevel": [32, 31],
    "gain": [21, 23, 23, 23, 19, 20, 22, 22, 20, 25, 21, 22, 21, 19, 23, 22, 24, 22, 24, 24,
             27, 45, 46, 24, 30, 42, 28, 32, 25, 28, 40, 25, 53, 68, 40, 27, 38, 73, 49, 41],
    "droop": [41, 46],
    "noise": [9, 8],
    "bootswitch": [34, 28],
    "pixel": [1, 1],
}

# One readout level: its transient iterations at 2.59 ms, the cost of a level run alone on a core.
READOUT_ITERATIONS = {"tt": 43640, "ss_cold": 46000, "ff_hot": 42400, "ss_cold_rclow": 46000, "ff_hot_rchigh": 41800}
ITERATION_CPU = 2.59e-3
STEADY_CPU = 25.0  # the nine steady cycles of a readout corner
TRIM_CPU = 16.0  # one trim sample
FAULTS = {"model": [62, 62, 62], "stability": [10, 10, 10], "rtl": [2]}  # each planted fault on two cores
SETUP = 9.0
SEQUENCER_CHECK = 118.0
CORE = 14.0

# CPU of a readout run against ngspice runs a core: two runs pinned to one core took 1.14 times
# the CPU of one alone, and 1.7 at four a core brings the model to the CI of commit 97e65e3.
SHARED_CORE = [(1.0, 1.0), (2.0, 1.14), (4.0, 1.7), (8.0, 2.1)]


class Thread:
    def __init__(self, work, readout=False):
        self.work = list(work)
        self.readout = readout


class Job:
    def __init__(self, threads):
        self.threads = threads

    @property
    def done(self):
        return not any(thread.work for thread in self.threads)


class Run:
    """One signoff run: its jobs in order on its cores, then its faults side by side."""

    def __init__(self, name, jobs, cores, faults=()):
        self.name = name
        self.queue = list(jobs)
        self.cores = cores
        self.faults = list(faults)
        self.running = []
        self.start = None
        self.end = None
        self.after = []

    def threads(self, now):
        if self.start is None or now < self.start or self.end is not None:
            return []
        self.running = [job for job in self.running if not job.done]
        while len(self.running) < self.cores and self.queue:
            self.running.append(self.queue.pop(0))
        if self.running:
            return [thread for job in self.running for thread in job.threads if thread.work]
        for fault in self.faults:
            if fault.start is None:
                fault.start = now
        if all(fault.end is not None for fault in self.faults):
            self.end = now
            for other in self.after:
                other.start = now
        return []


def factor(load):
    for (x0, y0), (x1, y1) in zip(SHARED_CORE, SHARED_CORE[1:]):
        if load <= x1:
            return y0 + (y1 - y0) * max(load - x0, 0.0) / (x1 - x0)
    return SHARED_CORE[-1][1]


def readout(corner, jobs, scale):
    lanes = [[STEADY_CPU / jobs] for _ in range(jobs)]
    for level in range(9):
        lanes[level % jobs].append(READOUT_ITERATIONS[corner] * ITERATION_CPU * scale)
    return Job([Thread(lane, readout=True) for lane in lanes])


def short(table):
    jobs = []
    for bench, runs in table.items():
        for cpu in runs:
            jobs.append(Job([Thread([cpu]) for _ in range(2 if bench == "flow" else 1)]))
    return jobs


def build(options):
    gritta = [readout(corner, options.gritta_readout, options.readout_scale) for corner in ("tt", "ss_cold", "ff_hot")]
    gritta += [Job([Thread([options.trim])]) for _ in range(60)] + short(GRITTA_SHORT)
    faults = [Run(f"fault {name}", [Job([Thread([cpu])]) for cpu in runs], 2) for name, runs in FAULTS.items()]
    crossings = []
    if not options.old:
        crossings += [readout(corner, options.crossings_readout, options.readout_scale)
                      for corner in ("ss_cold_rclow", "ff_hot_rchigh")]
        crossings += [Job([Thread([options.trim])]) for _ in range(40)]
    crossings += short(CROSSINGS_SHORT)
    runs = [Run("sequencer check", [Job([Thread([SEQUENCER_CHECK])])], 1),
            Run("core", [Job([Thread([CORE])])], options.core_cores),
            Run("crossings", crossings, options.crossings_cores),
            Run("gritta", gritta, options.gritta_cores, faults)]
    if options.buffer:
        runs.append(Run("buffer", [Job([Thread([options.buffer])])], 1))
    for run in runs[:1]:
        run.start = SETUP
    configurations = runs[1:]
    if options.serial:
        configurations[0].start = SETUP
        for first, second in zip(configurations, configurations[1:]):
            first.after.append(second)
    else:
        for run in configurations:
            run.start = SETUP
    return runs + faults


def simulate(runs, step=0.5):
    now = busy = 0.0
    while any(run.end is None for run in runs):
        threads = [thread for run in runs for thread in run.threads(now)]
        if threads:
            share = min(1.0, CORES / len(threads))
            for thread in threads:
                thread.work[0] -= step * share / (factor(len(threads) / CORES) if thread.readout else 1.0)
                if thread.work[0] <= 0:
                    thread.work.pop(0)
            busy += step * min(len(threads), CORES)
        now += step
    return now, busy


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--serial", action="store_true", help="configurations one after another, as before")
    parser.add_argument("--old", action="store_true", help="no readout or trim search in signoff/crossings.toml")
    parser.add_argument("--gritta-cores", type=int, default=5)
    parser.add_argument("--crossings-cores", type=int, default=3)
    parser.add_argument("--core-cores", type=int, default=1)
    parser.add_argument("--gritta-readout", type=int, default=1, help="ngspice runs at once of a readout corner")
    parser.add_argument("--crossings-readout", type=int, default=1)
    parser.add_argument("--trim", type=float, default=TRIM_CPU, help="CPU seconds of a trim sample")
    parser.add_argument("--readout-scale", type=float, default=1.0, help="factor on the CPU of every readout run")
    parser.add_argument("--buffer", type=float, default=0.0, help="CPU seconds of signoff/buffer.toml")
    parser.add_argument("--only", help="one configuration alone on its cores, from the start")
    options = parser.parse_args()
    runs = build(options)
    if options.only:
        runs = [run for run in runs if run.name == options.only or (options.only == "gritta" and run.name.startswith("fault"))]
        runs[0].start = 0.0
    end, busy = simulate(runs)
    print(f"wall {end / 60:.1f} min, {busy / 60:.0f} CPU-min")
    for run in runs:
        print(f"  {run.name:16s} {run.start / 60:5.1f} to {run.end / 60:5.1f} min")


if __name__ == "__main__":
    main()
