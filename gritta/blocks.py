"""Parameters of the real-number model, from block simulations at one corner.

Every run takes the models from the sign-off header and the blocks from its
netlist, so the model follows the corner, the sample and the drawn core.
The fits are kept apart from the runs so that they can be tested on known
answers.
"""

import math
import os
import re

import numpy as np

from . import levels, rawfile, spice

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NOMINAL_C = 1e-12  # C1 and C2 as drawn; the fit puts any difference into c_in


class BlockError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def include(*paths):
    return "\n".join(f".include {path}" for path in paths)


def bench(name):
    return os.path.join(ROOT, "benches", name)


# RESET DEVICE
RESET_DECK = """
{includes}
.option itl1=1000
Vdd vdd 0 {{vdd}}
Von pd_on 0 1
Voff pd_off 0 1
Xon vdd vdd pd_on 0 pixel_reset
Xoff vdd 0 pd_off 0 pixel_reset
.save i(von) i(voff)
.control
dc Von 0.2 {top} 0.005
wrdata {folder}/on.txt i(von)
dc Voff 0.2 {top} 0.005
wrdata {folder}/off.txt i(voff)
.endc
"""


def reset_law(folder, header, vdd, temp, low=1e-14):
    """Reset current into the photodiode with the gate high, and leakage with it low.

    The leakage is taken off the current with the gate high, so the law
    holds the channel alone.
    """
    body = RESET_DECK.format(includes=include(bench("pixel3t.spice")), folder=folder, top=vdd - 0.1)
    spice.run_deck(body, folder, header=header)
    on = spice.read_columns(os.path.join(folder, "on.txt"), ["i"])
    off = spice.read_columns(os.path.join(folder, "off.txt"), ["i"])
    voltage = np.array(on["x"])
    if not np.allclose(voltage, off["x"]):
        raise BlockError("reset sweeps do not share their points")
    leak = -np.array(off["i"])
    channel = np.array(on["i"]) + leak
    law = fit_reset_law(voltage, channel, temp, low=low)
    leak_slope, leak0 = np.polyfit(voltage, leak, 1)
    law.update(leak0=float(leak0), leak_slope=float(leak_slope))
    return law


def reset_current(voltage, i_spec, v_pinch, slope0, slope1, v_mid, temp):
    ut = thermal_voltage(temp)
    slope = slope0 + slope1 * (np.asarray(voltage) - v_mid)
    return i_spec * np.logaddexp(0.0, (v_pinch - np.asarray(voltage)) / (2 * slope * ut)) ** 2


def fit_reset_law(voltage, current, temp, low=1e-14, high=1e-5):
    """Fit I = Is ln^2(1 + exp((VP - V) / (2 m UT))), m = m0 + m1 (V - Vmid), on log I.

    The points from low to high amperes are used, which reach from the
    dark level to the start of a bright reset. The log error is returned
    as fit_error, the largest relative miss of the law.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    used = (current > low) & (current < high)
    if used.sum() < 10:
        raise BlockError("too few reset points between the current limits")
    v = voltage[used]
    log_current = np.log(current[used])
    v_mid = float(np.round(np.median(v), 2))
    ut = thermal_voltage(temp)

    def misfit(v_pinch, slope0, slope1):
        slope = slope0 + slope1 * (v - v_mid)
        if np.any(slope <= 0.2):
            return math.inf, 0.0
        shape = 2 * np.log(np.logaddexp(0.0, (v_pinch - v) / (2 * slope * ut)))
        scale = np.mean(log_current - shape)
        return float(np.sum((log_current - shape - scale) ** 2)), float(scale)

    # Coarse grid, then two finer grids about the best point
    centre = (float(v.min()), 1.5, 0.0)
    spans = (0.8, 1.0, 1.0)
    best = None
    for _ in range(4):
        grids = [np.linspace(c - s / 2, c + s / 2, 21) for c, s in zip(centre, spans)]
        for v_pinch in grids[0]:
            for slope0 in grids[1]:
                if slope0 <= 0.2:
                    continue
                for slope1 in grids[2]:
                    error, scale = misfit(v_pinch, slope0, slope1)
                    if best is None or error < best[0]:
                        best = (error, v_pinch, slope0, slope1, scale)
        centre = best[1:4]
        spans = tuple(s / 5 for s in spans)
    _, v_pinch, slope0, slope1, scale = best
    law = dict(i_spec=math.exp(scale), v_pinch=float(v_pinch), slope0=float(slope0),
               slope1=float(slope1), v_mid=v_mid)
    model = reset_current(v, temp=temp, **law)
    law["fit_error"] = float(np.max(np.abs(model / current[used] - 1)))
    return law


# PHOTODIODE NODE
NODE_DECK = """
{includes}
.option itl1=1000
Vdd vdd 0 {{vdd}}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib_buf vdd 0 bias
Vbuf vdd ib_buf 0
Vsel sel_src 0 {{vdd}}
Rsel sel_src sel 1k
Xload col sel ib_load vdd 0 col_load
Vrst rst_src 0 PWL(0 {{vdd}} 1u {{vdd}} 1.001u 0 3u 0)
Rrst rst_src rst 1k
Viph iph 0 PWL(0 0 3u 0 3.01u {iph_pa})
Xpix col sel rst iph vdd 0 pixel3t dark=0
Cline col 0 1p
.ic v(xpix.pd)={start}
.save v(xpix.pd)
.control
tran 2n {stop} 0 10n
wrdata {folder}/node.txt v(xpix.pd)
.endc
"""

NODE_CURRENT = 1e-9  # A, photocurrent of the capacitance run
NODE_LOW = 0.7  # V, lowest photodiode level of the fit, where the column is still above 0.15 V


def photodiode_capacitance(voltage, c0=10e-15, v0=1.0, phi=0.7, vclamp=0.1):
    held = np.maximum(np.asarray(voltage, dtype=float), vclamp)
    return c0 * ((v0 + phi) / (held + phi)) ** (1 / 3)


def pixel_node(folder, header, netlist, vdd, leak0, leak_slope):
    """Capacitance that the pixel's devices add to the photodiode, and the reset gate's coupling.

    The pixel is selected and loaded, so the capacitance is that of the
    state in which the column samples it. A 1 us reset from a low level
    ends in weak inversion, and the step of the photodiode across the gate's
    fall gives the coupling. The photocurrent then discharges the node.
    """
    stop = 3.2e-6 + 14e-15 / NODE_CURRENT  # 14 fC takes the node from the reset level to below NODE_LOW
    body = NODE_DECK.format(includes=include(netlist, bench("photodiode.spice"), bench("pixel3t.spice"),
                                             bench("reference.spice")),
                            folder=folder, iph_pa=NODE_CURRENT * 1e12, start=0.8, stop=stop)
    spice.run_deck(body, folder, header=header)
    data = spice.read_columns(os.path.join(folder, "node.txt"), ["pd"])
    time = np.array(data["x"])
    pd = np.array(data["pd"])
    before = float(np.interp(0.9995e-6, time, pd))
    after = float(np.interp(1.02e-6, time, pd))
    reset_top = float(np.interp(2.9e-6, time, pd))

    grid = np.arange(3.4e-6, stop - 0.2e-6, 0.1e-6)
    level = np.interp(grid, time, pd)
    slope = np.gradient(level, grid)
    used = level >= NODE_LOW
    if used.sum() < 20:
        raise BlockError("too few points above the lowest level of the capacitance fit")
    if np.any(slope[used] >= 0):
        raise BlockError("the photodiode did not discharge over the capacitance run")
    total = (NODE_CURRENT + leak0 + leak_slope * level) / -slope
    extra2, extra1, extra0 = np.polyfit(level[used], total[used] - photodiode_capacitance(level[used]), 2)
    node = float(np.interp(reset_top, level[used][::-1], total[used][::-1]))
    c_gate = node * (before - after) / vdd
    return dict(c_extra0=float(extra0), c_extra1=float(extra1), c_extra2=float(extra2),
                c_gate=c_gate, reset_top=reset_top, gate_step=after - before)


# SOURCE FOLLOWER
FOLLOWER_DECK = """
{includes}
.option itl1=1000
Vdd vdd 0 {{vdd}}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib_buf vdd 0 bias
Vbuf vdd ib_buf 0
Vsel sel 0 {{vdd}}
Xload col sel ib_load vdd 0 col_load
Vpd pd 0 1
Xread col sel pd vdd 0 pixel_readout
.save v(col)
.control
dc Vpd 0.4 {top} 0.01
wrdata {folder}/follower.txt v(col)
.endc
"""


def follower(folder, header, netlist, vdd):
    """The column against the photodiode, selected and loaded, as (pd, col) points."""
    body = FOLLOWER_DECK.format(includes=include(netlist, bench("pixel3t.spice"), bench("reference.spice")),
                                folder=folder, top=vdd)
    spice.run_deck(body, folder, header=header)
    data = spice.read_columns(os.path.join(folder, "follower.txt"), ["col"])
    pd, col = np.array(data["x"]), np.array(data["col"])
    if np.any(np.diff(col) <= 0):
        raise BlockError("the follower's column does not rise with the photodiode")
    return list(zip(pd.tolist(), col.tolist()))


# SAMPLING, SHARING AND BUFFER
COLUMN_DECK = """
{includes}
.option itl1=1000
Vdd vdd 0 {{vdd}}
Xref ibias vdd 0 reference
Xcol col out ibias s1 s2 share rd1 rd2 load_en trim0 trim1 trim2 trim3 trim4 vdd 0 column_analog
Xphase s1 s2 share rd1 rd2 pix_sel pix_rst load_en vdd 0 phases t0={first} period={period}
Vpd pd 0 PWL({pd})
Xread col pix_sel pd vdd 0 pixel_readout
Cline col 0 1p
Cnext out 0 2p
{trim}
* Before the first row every switch is open, and at gmin 1e-18 these nodes have
* no DC path, so the operating point gets their level.
.ic v(col)=0.5 v(xcol.h1)=0.5 v(xcol.h2)=0.5 v(xcol.in)=0.5
.save v(col) v(out) v(s1) v(s2) v(rd1) v(share) v(xcol.h1) v(xcol.h2) v(xcol.in)
.control
tran 2n {stop} 0 10n
write {folder}/column.raw v(col) v(out) v(s1) v(s2) v(rd1) v(share) v(xcol.h1) v(xcol.h2) v(xcol.in)
.endc
"""

ROW_PERIOD = 6e-6  # shorter than a real row; the column holds for no longer than SHARE
FIRST = 0.5e-6
GUARD = 10e-9
TRIM_BITS = 5


def column_rows(top):
    """(pd before reset, pd after reset, code) of each row of the column run."""
    return [
        (top, top, 16),
        (top - 0.2, top, 16),
        (top - 0.4, top, 16),
        (top - 0.4, top - 0.4, 16),
        (top, top - 0.4, 16),
        (top - 0.2, top - 0.1, 0),
        (top - 0.2, top - 0.1, 31),
    ]


def column_stimulus(rows):
    """PWL text of the photodiode and the trim bits for the rows."""
    pd, bits = [], [[] for _ in range(TRIM_BITS)]
    previous = rows[0][2]
    for index, (before, after, code) in enumerate(rows):
        start = FIRST + index * ROW_PERIOD
        pd += [(start - 0.45e-6, before), (start + 1.6e-6, before), (start + 1.7e-6, after),
               (start + ROW_PERIOD - 0.55e-6, after)]
        for bit in range(TRIM_BITS):
            bits[bit] += [(start - 0.4e-6, previous >> bit & 1), (start - 0.39e-6, code >> bit & 1)]
        previous = code
    pd_text = " ".join(f"{time * 1e6:.4f}u {value:.6f}" for time, value in [(0.0, pd[0][1])] + pd)
    trim_lines = []
    for bit in range(TRIM_BITS):
        points = [(0.0, bits[bit][0][1])] + bits[bit]
        text = " ".join(f"{time * 1e6:.4f}u {{{level}*vdd}}" for time, level in points)
        trim_lines += [f"Vtrim{bit} trim{bit}_src 0 PWL({text})", f"Rtrim{bit} trim{bit}_src trim{bit} 1k"]
    return pd_text, "\n".join(trim_lines)


def column_transfer(folder, header, netlist, vdd, top):
    """Pedestals, charge sharing, buffer transfer and trim step of the column.

    A follower driven from a bench source stands in for the pixel, so the
    column sees the pixel's own source impedance.
    """
    rows = column_rows(top)
    pd_text, trim_text = column_stimulus(rows)
    stop = FIRST + len(rows) * ROW_PERIOD - 0.4e-6
    body = COLUMN_DECK.format(
        includes=include(netlist, os.path.join(ROOT, "spice", "column_analog.spice"), bench("phases.spice"),
                         bench("pixel3t.spice"), bench("reference.spice")),
        first=FIRST, period=ROW_PERIOD, pd=pd_text, trim=trim_text, stop=stop, folder=folder)
    spice.run_deck(body, folder, header=header)
    return fit_column(measure_column(os.path.join(folder, "column.raw"), vdd, len(rows)), [code for *_, code in rows])


def measure_column(path, vdd, count):
    """Levels of every row of the column run: the column and held nodes at the
    sampling edges, and the buffer's input and output at the end of each read."""
    try:
        plot = rawfile.last(path)
    except rawfile.RawError as error:
        raise BlockError(str(error)) from None
    time = plot["time"]
    waves = {"time": time, "col": plot["v(col)"], "out": plot["v(out)"]}
    for name in ("s1", "s2", "rd1", "share"):
        waves[name] = plot[f"v({name})"]
    found = levels.rows(waves, vdd)
    if len(found) != count:
        raise BlockError(f"{path}: {len(found)} rows, {count} expected")
    share_close = levels.crossings(time, waves["share"], vdd / 2, rising=True)
    share_open = levels.crossings(time, waves["share"], vdd / 2, rising=False)
    rd1_open = levels.crossings(time, waves["rd1"], vdd / 2, rising=False)
    at = {name: (lambda when, wave=plot[f"v(xcol.{name})"]: levels.sample(time, wave, when))
          for name in ("h1", "h2", "in")}
    measured = []
    for row in found:
        def inside(edges):
            edge = edges[(edges > row.t_s1) & (edges < row.t_s1 + ROW_PERIOD)]
            if edge.size != 1:
                raise BlockError(f"{path}: row at {row.t_s1:.4g} s has {edge.size} edges where one is expected")
            return float(edge[0])
        t_rd1, t_close, t_open = inside(rd1_open), inside(share_close), inside(share_open)
        measured.append(dict(
            col1=row.col_v1, held1=at["h1"](row.t_s1 + 0.3e-6),
            col2=row.col_v2, held2=at["h2"](row.t_s2 + 0.3e-6),
            before1=at["h1"](t_close - GUARD), before2=at["h2"](t_close - GUARD),
            shared=at["in"](t_open - GUARD),
            reads=[(at["in"](t_rd1 - GUARD), row.out_v1), (at["in"](t_close - GUARD), row.out_v2),
                   (at["in"](t_open - GUARD), row.out_dc)],
        ))
    return measured


def fit_column(measured, codes, middle=16):
    """Model parameters of the column from the measured rows.

    The pedestals are lines in the column level. The shared level less h2 is
    a line in h1 - h2, whose slope C1/(C1 + C2 + Cin) gives the effective
    input capacitance. The buffer is a line from in to out at the middle
    code, and the step is taken from the codes at both ends.
    """
    if len(measured) != len(codes):
        raise BlockError("one code is needed for every row")
    column = {}
    for side in ("1", "2"):
        level = np.array([row["col" + side] for row in measured])
        pedestal = np.array([row["held" + side] for row in measured]) - level
        slope, intercept = np.polyfit(level, pedestal, 1)
        column[f"pedestal{side}"] = float(intercept)
        column[f"pedestal{side}_slope"] = float(slope)

    difference = np.array([row["before1"] - row["before2"] for row in measured])
    shared = np.array([row["shared"] - row["before2"] for row in measured])
    if np.ptp(difference) < 0.1:
        raise BlockError("the rows do not span enough of h1 - h2 to fit the sharing")
    weight, step = np.polyfit(difference, shared, 1)
    if not 0.3 < weight < 0.6:
        raise BlockError(f"sharing weight {weight:.4f} is not near one half")
    column["c1"] = NOMINAL_C
    column["c2"] = NOMINAL_C
    column["c_in"] = float(NOMINAL_C / weight - 2 * NOMINAL_C)
    column["share_step"] = float(step)

    reads = [read for row, code in zip(measured, codes) if code == middle for read in row["reads"]]
    if len(reads) < 3:
        raise BlockError(f"no rows at code {middle}")
    gain, intercept = np.polyfit([read[0] for read in reads], [read[1] for read in reads], 1)
    ends = {}
    for row, code in zip(measured, codes):
        if code in (0, 31):
            ends[code] = np.mean([out - gain * value for value, out in row["reads"]])
    if set(ends) != {0, 31}:
        raise BlockError("rows at codes 0 and 31 are needed for the trim step")
    trim_step = (ends[31] - ends[0]) / 31
    column["gain"] = float(gain)
    column["trim_step"] = float(trim_step)
    column["offset"] = float(intercept - trim_step * (middle - 15.5))
    return column


# NOISE
def noise(folder, header, netlist):
    """Noise sizes of the model from the noise bench's .noise deck at this corner.

    A pair of samples (or reads) of equal sigma and correlation rho gives a
    difference of variance 2 sigma^2 (1 - rho), which the deck's swing
    weighting gives.
    """
    with open(bench("noise.sp")) as handle:
        text = handle.read()
    title, _, rest = text.partition("\n")
    rest = re.sub(r"^\.include (\S+)", lambda match: f".include {os.path.join(ROOT, match.group(1))}",
                  rest, flags=re.M)
    rest = rest.replace(".end\n", "").rstrip()
    if rest.endswith(".end"):
        rest = rest[:-4]
    printed = spice.run_deck(f".include {netlist}\n" + rest, folder, header=header)
    figures = {}
    for line in printed.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ("sample_uv", "read_uv", "share_uv", "sample_swing_uv", "read_swing_uv")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BlockError("the noise deck did not print " + ", ".join(missing))
    return fit_noise(**{name: figures[name] * 1e-6 for name in needed})


def fit_noise(sample_uv, read_uv, share_uv, sample_swing_uv, read_swing_uv):
    """Sigma and correlation of the sample pair and the read pair, from rms figures in V."""
    def correlation(one, difference):
        rho = 1 - difference ** 2 / (2 * one ** 2)
        return min(max(rho, -1.0), 1.0)
    return dict(sample_sigma=sample_uv, sample_rho=correlation(sample_uv, sample_swing_uv),
                read_sigma=read_uv, read_rho=correlation(read_uv, read_swing_uv), share_sigma=share_uv)
