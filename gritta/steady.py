"""Steady photodiode level of the bench pixel under a constant photocurrent, by charge balance."""

import dataclasses
import math
import os
import re

import numpy as np

from . import rawfile, spice

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
PIXEL = os.path.join(ROOT, "benches", "pixel3t.spice")

# ROW TIMING
PERIOD = 21.1e-6  # row period, 20 us of integration
# Every run starts 0.5 us into S1 of row 0, with the pixel selected and loaded, so
# the operating point ties the follower's source to the photodiode and .ic on the
# photodiode alone sets its charge. Between rows that source floats.
FIRST_ROW = -0.5e-6  # start of row 0
EDGE = 1e-9  # bench phase edges
S1_OPEN = FIRST_ROW + 1.0e-6 + EDGE / 2
S2_OPEN = FIRST_ROW + 3.5e-6 + EDGE / 2
WINDOW = 3.1e-6  # end of the window run, past the reset and the s2 opening
NEXT_ROW = FIRST_ROW + PERIOD  # start of row 1 in a run's time

# The reset current is exponential in the photodiode's level and the dimmest rows move a
# few electrons, so the pixel runs carry tolerances far below the column's. With an
# abstol of 1e-18 A and a chgtol of 1e-22 C the first step of some ff_hot runs stalled
# on the photodiode's charge node. 0.1 fA and 1e-20 C, with a first step of 0.1 ns,
# move the reset's charge by a few parts per million, and vntol still holds every
# level to 1 nV.
OPTIONS = "reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-20"
METER = 1e-15  # F, charge meter: 1 V per fC

TOLERANCE = 1e-6  # V, steady level
RUNS = 24  # window runs of one search
STEP = 0.25  # V, largest move of the bracketing steps
SLOPE_FACTOR = 1.6  # subthreshold slope factor of the first steps, a little above the device's
DERIVATIVE_STEP = 1e-3  # V, either side of the steady level for the slopes


class SteadyError(RuntimeError):
    pass


# DECKS
COMMON = """
.include {netlist}
.include {root}/benches/photodiode.spice
.include {root}/benches/pixel3t.spice
.include {root}/benches/phases.spice
.include {root}/benches/reference.spice
.option {options}
Vdd vdd 0 {{vdd}}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib_buf vdd 0 bias
Vbuf vdd ib_buf 0
"""

PIXEL_DECK = COMMON + """
Xload col load_en ib_load vdd 0 col_load
Xphase s1 s2 share rd1 rd2 sel rst load_en vdd 0 phases t0={first} period={period}
Viph iph 0 {iph_pa}
Xdiode pd 0 iph photodiode
Xreset vdd rst pd_reset 0 pixel_reset
Vreset pd_reset pd 0
Xread col sel pd vdd 0 pixel_readout
Cline col 0 1p

* CHARGE METER
* The capacitor is integrated by the same rule as the reset device's charges, so its
* level follows the charge through Vreset exactly, where meas integ of the current
* does not (first-order steps at every phase edge).
Fmeter 0 meter Vreset 1
Cmeter meter 0 {meter}
.ic v(pd)={start} v(meter)=0
"""

WINDOW_CONTROL = """
.save v(pd) v(col) v(meter)
.control
tran 0.1n {window} 0 20n
write {raw} v(pd) v(col) v(meter)
.endc
"""

CYCLE_CONTROL = """
.save v(pd) v({source}) v(col) v(meter)
.control
tran 0.1n {stop} 0 20n
write {raw} v(pd) v({source}) v(col) v(meter)
.endc
"""

# The photodiode node held by a source, each element on a branch of its own: the
# photodiode (dark current), the reset device with its gate low, and the readout
# selected and loaded. A deselected readout is left out, because its floating
# source stops the sweep's operating points at this gmin, and its gate draws no
# more than a selected one's.
NODE_DECK = COMMON + """
Xload col vdd ib_load vdd 0 col_load
Cline col 0 1p
Vforce node 0 dc {start} ac 1
Vdiode node pd_diode 0
Xdiode pd_diode 0 0 photodiode
Vreset node pd_reset 0
Xreset vdd 0 pd_reset 0 pixel_reset
Vselected node pd_selected 0
Xselected col vdd pd_selected vdd 0 pixel_readout
.control
dc Vforce {low} {high} {step}
wrdata {folder}/leak.txt i(vdiode) i(vreset) i(vselected)
{ac}
.endc
"""

AC_LINES = """alter vforce dc = {level}
ac lin 1 1meg 1meg
let c_diode = imag(i(vdiode))/(2*pi*1meg)
let c_reset = imag(i(vreset))/(2*pi*1meg)
let c_selected = imag(i(vselected))/(2*pi*1meg)
echo "node {level} $&c_diode $&c_reset $&c_selected"
destroy all"""


# HEADER
def header_values(header):
    """Supply and temperature that a model header sets (.param vdd, .temp)."""
    with open(header) as handle:
        text = handle.read()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    if not vdd or not temp:
        raise SteadyError(f"{header} sets no vdd parameter or no temperature")
    return float(vdd.group(1)), float(temp.group(1))


def thermal_voltage(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def follower_source(path=PIXEL):
    """Net of the follower's source as the pixel decks name it: col, or a node inside Xread.

    The follower is the device of pixel_readout whose gate is its pd port.
    """
    with open(path) as handle:
        text = handle.read()
    block = re.search(r"^\.subckt\s+pixel_readout\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise SteadyError(f"{path} holds no pixel_readout")
    ports = block.group(1).split()
    outside = dict(zip(ports, ["col", "sel", "pd", "vdd", "0"]))
    for line in block.group(2).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[0][0].lower() in "xm" and fields[2] == "pd":
            source = fields[3]
            return outside.get(source, f"xread.{source}")
    raise SteadyError(f"{path}: no device of pixel_readout has its gate on pd")


# ELEMENTS OF THE BALANCE
@dataclasses.dataclass
class Node:
    """Leakage, dark current and capacitances of the photodiode node against its level."""
    level: np.ndarray  # V
    dark: np.ndarray  # A, out of the node
    leak_reset: np.ndarray  # A, out of the node, reset gate low
    leak_readout: np.ndarray  # A, readout selected and loaded
    cap_level: np.ndarray  # V
    cap_diode: np.ndarray  # F
    cap_reset: np.ndarray
    cap_readout: np.ndarray

    def at(self, name, level):
        grid = self.cap_level if name.startswith("cap") else self.level
        return float(np.interp(level, grid, getattr(self, name)))

    def leak(self, level):
        """Leakage of the pixel's devices, reset gate low."""
        return self.at("leak_reset", level) + self.at("leak_readout", level)

    def selected(self, level):
        """Capacitance of the node with the pixel selected and loaded."""
        return sum(self.at(name, level) for name in ("cap_diode", "cap_reset", "cap_readout"))


def node(folder, netlist, header, vdd):
    """Sweep of the photodiode node, forced by a source: leakage and dark current (DC) and capacitances (AC)."""
    low, high = 0.2, vdd
    levels = np.round(np.arange(low, high + 1e-9, 0.05), 4)
    ac = "\n".join(AC_LINES.format(level=f"{level:.4f}") for level in levels)
    body = NODE_DECK.format(netlist=netlist, root=ROOT, options=OPTIONS, start=1.0, low=low, high=high,
                            step=0.005, folder=folder, ac=ac)
    text = spice.run_deck(body, folder, header=header)
    sweep = spice.read_columns(os.path.join(folder, "leak.txt"), ["diode", "reset", "readout"])
    caps = []
    for line in text.splitlines():
        if line.startswith("node "):
            try:
                caps.append([float(field) for field in line.split()[1:]])
            except ValueError:
                raise SteadyError(f"unreadable node line {line!r}") from None
    if len(caps) != len(levels) or any(len(row) != 4 for row in caps):
        raise SteadyError(f"the node run printed {len(caps)} capacitance lines, {len(levels)} expected")
    caps = np.array(caps)
    if np.any(caps[:, 1] <= 0) or np.any(caps[:, 1:].sum(axis=1) <= 0):
        raise SteadyError("the node run gave a capacitance that is not positive")
    return Node(level=np.array(sweep["x"]), dark=np.array(sweep["diode"]), leak_reset=np.array(sweep["reset"]),
                leak_readout=np.array(sweep["readout"]), cap_level=caps[:, 0], cap_diode=caps[:, 1],
                cap_reset=caps[:, 2], cap_readout=caps[:, 3])


@dataclasses.dataclass
class Window:
    """One window run from the photodiode at start: the reset's charge and the levels of the row."""
    start: float
    meter: float  # C through Vreset over the window
    pd_s1: float
    pd_s2: float
    pd_end: float
    col_s1: float
    col_s2: float


def waves(raw, names, stop):
    """Waveforms of a pixel run's raw file, which must reach stop."""
    try:
        plot = rawfile.last(raw)
        found = {name: plot[f"v({name})"] for name in names}
        time = plot["time"]
    except (rawfile.RawError, KeyError) as error:
        raise SteadyError(f"{raw}: {error}") from None
    if time[-1] < stop * (1 - 1e-9):
        raise SteadyError(f"{raw}: the run ended at {time[-1]:.4g} s, before {stop:.4g} s")
    return time, found


def window(start, iph_pa, folder, netlist, header):
    raw = os.path.join(folder, "window.raw")
    body = PIXEL_DECK.format(netlist=netlist, root=ROOT, options=OPTIONS, first=FIRST_ROW, period=PERIOD,
                             iph_pa=iph_pa, meter=METER, start=f"{start:.12f}")
    body += WINDOW_CONTROL.format(window=WINDOW, raw=raw)
    spice.run_deck(body, folder, header=header)
    time, found = waves(raw, ("pd", "col", "meter"), WINDOW)

    def at(name, when):
        return float(np.interp(when, time, found[name]))
    return Window(start, at("meter", WINDOW) * METER, at("pd", S1_OPEN), at("pd", S2_OPEN), at("pd", WINDOW),
                  at("col", S1_OPEN), at("col", S2_OPEN))


def channel_charge(run, node_values):
    """Charge that the reset channel gave the photodiode over a window run.

    The meter also counts the charge that the device's own source-side
    capacitance takes as the photodiode moves from start to end; it is given back.
    """
    middle = 0.5 * (run.start + run.pd_end)
    return run.meter + node_values.at("cap_reset", middle) * (run.pd_end - run.start)


def row_loss(run, node_values, iph, dark):
    """Charge that the photodiode loses over one row, from the window's end level back to its start."""
    levels = np.linspace(run.pd_end, run.start, 9)
    leak = np.array([node_values.leak(level) for level in levels])
    between = float(np.sum(0.5 * (leak[1:] + leak[:-1])) * (PERIOD - WINDOW) / (len(levels) - 1))
    within = node_values.at("leak_readout", run.start) * WINDOW
    return (iph + dark) * PERIOD + between + within


# SOLVER
def solve(balance, start, scale, low, high, tolerance=TOLERANCE, limit=RUNS, step=STEP):
    """Level at which ln(charge in / charge out) vanishes.

    balance(level) returns (charge in, charge out). The log of the ratio is
    nearly linear in the level, because the reset's charge is exponential in
    it. Steps of scale times the log ratio bracket the level, and regula
    falsi with the Illinois rule closes the bracket. Returns the level and
    the number of calls. A level outside low to high, or more than limit
    calls, raises SteadyError.
    """
    calls = [0]

    def gap(level):
        if calls[0] >= limit:
            raise SteadyError(f"no steady level within {limit} runs")
        calls[0] += 1
        charge_in, charge_out = balance(level)
        if not charge_out > 0:
            raise SteadyError(f"no charge is lost over a row at {level:.6f} V")
        return math.log(charge_in / charge_out) if charge_in > 0 else -math.inf

    # BRACKET
    level = min(max(start, low), high)
    value = gap(level)
    below = above = None
    growth = 1.0
    last_side = 0
    while True:
        if value == 0:
            return level, calls[0]
        side = 1 if value > 0 else -1
        if side > 0:
            below = (level, value)
        else:
            above = (level, value)
        if below and above:
            break
        growth = growth * 2 if side == last_side else 1.0
        last_side = side
        move = value * scale * growth if math.isfinite(value) else -step
        move = max(-step, min(step, move))
        following = min(max(level + move, low), high)
        if following == level:
            bound = "above" if side > 0 else "below"
            raise SteadyError(f"no steady level between {low:.3f} and {high:.3f} V: "
                              f"the balance at {level:.4f} V still points {bound}")
        level = following
        value = gap(level)

    # CLOSE
    (low_level, low_gap), (high_level, high_gap) = below, above
    low_weight, high_weight = low_gap, high_gap
    side = 0
    while True:
        if high_level - low_level < tolerance:
            return (low_level if abs(low_gap) < abs(high_gap) else high_level), calls[0]
        if math.isfinite(high_weight):
            point = low_level - low_weight * (high_level - low_level) / (high_weight - low_weight)
            point = min(max(point, low_level + 0.1 * tolerance), high_level - 0.1 * tolerance)
        else:
            point = 0.5 * (low_level + high_level)
        value = gap(point)
        if value == 0:
            return point, calls[0]
        if value > 0:
            low_level, low_gap, low_weight = point, value, value
            if side > 0:
                high_weight /= 2
            side = 1
        else:
            high_level, high_gap, high_weight = point, value, value
            if side < 0:
                low_weight /= 2
            side = -1
        if math.isfinite(high_gap):
            slope = (high_gap - low_gap) / (high_level - low_level)
            if abs(value / slope) < tolerance:
                return point, calls[0]


def alpha_from_charges(charge_slope, cap_start, cap_end):
    """dF/du of the reset map from the slope of the reset's charge in the start level.

    C(F) dF = C(u) du + dQ, so dF/du = (C(u) + dQ/du) / C(F).
    """
    return (cap_start + charge_slope) / cap_end


def beta_from_charges(leak_slope, cap_start, cap_end):
    """dG/dv of the integration map: C(v) less the slope of the leaked charge, over C(G)."""
    return (cap_start - leak_slope) / cap_end


# STEADY LEVEL
@dataclasses.dataclass
class Steady:
    iph_pa: float
    temp: float  # C
    pd: float  # V, photodiode 0.5 us into S1, where every run starts
    pd_s1: float  # V, where s1 opens
    pd_reset: float  # V, where s2 opens, after the reset (F)
    col_v1: float  # V, column where s1 opens
    col_v2: float  # V, column where s2 opens
    alpha: float  # dF/dv at the steady level
    beta: float  # dG/dv at the steady level
    charge_in: float  # C, the reset channel's charge per row
    charge_out: float  # C, charge lost per row
    dark: float  # A, the photodiode's dark current
    leak: float  # A, the pixel's leakage at the steady level, reset gate low
    cap_node: float  # F, the photodiode node selected, at the steady level
    cap_reset: float  # F, the reset device's source side, gate low
    gap: float  # ln(charge in / charge out) of the last run
    runs: int  # window runs

    @property
    def dc_level(self):
        return 0.5 * (self.col_v1 + self.col_v2)


def level(iph_pa, folder, netlist, header, tolerance=TOLERANCE, limit=RUNS, start=None):
    """Steady level of the bench pixel at a photocurrent in pA, in the corner and sample of header.

    folder must be the caller's own, because the runs write their decks there.
    """
    vdd, temp = header_values(header)
    os.makedirs(folder, exist_ok=True)
    node_values = node(os.path.join(folder, "node"), netlist, header, vdd)
    iph = iph_pa * 1e-12

    runs = {}

    def run(start_level):
        key = round(start_level, 12)
        if key not in runs:
            runs[key] = window(start_level, iph_pa, os.path.join(folder, f"window_{len(runs):02d}"),
                               netlist, header)
        return runs[key]

    def dark(at_level):
        return node_values.at("dark", at_level)

    def balance(start_level):
        result = run(start_level)
        return channel_charge(result, node_values), row_loss(result, node_values, iph, dark(start_level))

    scale = SLOPE_FACTOR * thermal_voltage(temp)
    steady, _ = solve(balance, vdd - 0.35 if start is None else start, scale, 0.2, vdd,
                      tolerance=tolerance, limit=limit)
    result = run(steady)
    charge_in, charge_out = balance(steady)

    # SLOPES
    below, above = run(steady - DERIVATIVE_STEP), run(steady + DERIVATIVE_STEP)
    charge_slope = (channel_charge(above, node_values) - channel_charge(below, node_values)) / (2 * DERIVATIVE_STEP)
    alpha = alpha_from_charges(charge_slope, node_values.selected(steady), node_values.selected(result.pd_s2))
    rest = PERIOD - WINDOW
    leak_slope = (node_values.leak(result.pd_s2 + DERIVATIVE_STEP)
                  - node_values.leak(result.pd_s2 - DERIVATIVE_STEP)) / (2 * DERIVATIVE_STEP) * rest
    beta = beta_from_charges(leak_slope, node_values.selected(result.pd_s2), node_values.selected(steady))

    return Steady(
        iph_pa=iph_pa, temp=temp, pd=steady, pd_s1=result.pd_s1, pd_reset=result.pd_s2,
        col_v1=result.col_s1, col_v2=result.col_s2, alpha=alpha, beta=beta,
        charge_in=charge_in, charge_out=charge_out, dark=dark(steady), leak=node_values.leak(steady),
        cap_node=node_values.selected(steady), cap_reset=node_values.at("cap_reset", steady),
        gap=math.log(charge_in / charge_out) if charge_in > 0 else -math.inf, runs=len(runs))


# STEADY CYCLE
@dataclasses.dataclass
class Cycle:
    """The pixel over one row period at its steady level, in the run's time.

    The run covers two periods from the steady level, and the second is kept,
    because the first starts from an operating point in which the column load
    and the follower's source have settled, which they have not 0.5 us into S1
    of a running row.
    """
    time: np.ndarray
    pd: np.ndarray
    source: np.ndarray
    col: np.ndarray
    source_net: str
    row_start: float  # s, start of the row that ends the kept period
    drift: float  # V, photodiode at the end of the kept period less at its start

    def at(self, before_row):
        """(photodiode, follower source) at before_row seconds before a row starts."""
        when = self.row_start - before_row
        if not self.time[0] <= when <= self.time[-1]:
            raise SteadyError(f"no steady state {before_row:.4g} s before a row")
        return float(np.interp(when, self.time, self.pd)), float(np.interp(when, self.time, self.source))


def cycle(steady, folder, netlist, header):
    """Two periods of the bench pixel from a steady level; the second, with the follower's source."""
    source = follower_source()
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, "cycle.raw")
    stop = 2 * PERIOD + 0.2e-6
    body = PIXEL_DECK.format(netlist=netlist, root=ROOT, options=OPTIONS, first=FIRST_ROW, period=PERIOD,
                             iph_pa=steady.iph_pa, meter=METER, start=f"{steady.pd:.12f}")
    body += CYCLE_CONTROL.format(source=source, stop=stop, raw=raw)
    spice.run_deck(body, folder, header=header)
    time, found = waves(raw, ("pd", source, "col"), stop)
    kept = time >= PERIOD - 1.0e-6
    pd, follower, col = found["pd"], found[source], found["col"]
    drift = float(np.interp(2 * PERIOD, time, pd) - np.interp(PERIOD, time, pd))
    return Cycle(time=time[kept], pd=pd[kept], source=follower[kept], col=col[kept], source_net=source,
                 row_start=NEXT_ROW + PERIOD, drift=drift)


# ROW-BY-ROW TRANSIENT MAP
# A check of the charge balance where a row moves the photodiode by more than the
# transient resolves. Each run covers two rows, and the map takes the photodiode
# from the start of the second row to the start of the third, so that the column
# load and the follower's source enter it in their running state.
MAP_CONTROL = """
.save v(pd) v(meter)
.control
tran 0.1n {stop} 0 20n
write {raw} v(pd) v(meter)
.endc
"""


@dataclasses.dataclass
class MapRun:
    start: float  # V, photodiode at the operating point
    before: float  # V, at the start of the second row
    after: float  # V, one row later
    reset: float  # V, where s2 opens in the second row


def two_rows(start, iph_pa, folder, netlist, header):
    raw = os.path.join(folder, "map.raw")
    stop = 2 * PERIOD + 0.1e-6
    body = PIXEL_DECK.format(netlist=netlist, root=ROOT, options=OPTIONS, first=FIRST_ROW, period=PERIOD,
                             iph_pa=iph_pa, meter=METER, start=f"{start:.12f}")
    body += MAP_CONTROL.format(stop=stop, raw=raw)
    spice.run_deck(body, folder, header=header)
    time, found = waves(raw, ("pd",), stop)
    pd = found["pd"]
    return MapRun(start, float(np.interp(PERIOD, time, pd)), float(np.interp(2 * PERIOD, time, pd)),
                  float(np.interp(PERIOD + S2_OPEN, time, pd)))


def settle_map(run, start, slope, tolerance=20e-6, limit=8):
    """The run of a two-row map whose second row repeats itself, searched from start.

    run(level) returns a MapRun. slope is the one-row map's slope (alpha beta).
    A run whose second row starts at before and ends at after is off the map's
    fixed point by slope (after - before) / (1 - slope) at its end. The start is
    moved by secant steps until that is below tolerance.
    """
    if not 0 <= slope < 1:
        raise SteadyError(f"a one-row map of slope {slope:.4g} has no stable fixed point")
    runs = []
    level_now = start
    while True:
        if len(runs) >= limit:
            raise SteadyError(f"the transient map did not settle within {limit} runs")
        runs.append(run(level_now))
        found = runs[-1]
        gap = found.after - found.before
        if slope * abs(gap) / (1 - slope) < tolerance:
            return found
        if len(runs) >= 2 and runs[-1].start != runs[-2].start:
            previous = runs[-2].after - runs[-2].before
            change = (gap - previous) / (runs[-1].start - runs[-2].start)
            move = -gap / change if change != 0 else 0.0
        else:
            move = gap / (slope * (1 - slope))
        level_now += max(-0.02, min(0.02, move))


def transient_level(iph_pa, folder, netlist, header, start, slope, tolerance=20e-6, limit=8):
    """Steady state of the row-by-row transient map near start: its after and reset
    are the transient's steady level and level after the reset."""
    os.makedirs(folder, exist_ok=True)
    count = [0]

    def run(level_now):
        count[0] += 1
        return two_rows(level_now, iph_pa, os.path.join(folder, f"rows_{count[0]:02d}"), netlist, header)

    return settle_map(run, start, slope, tolerance, limit)
