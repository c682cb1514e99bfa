"""Row levels of the column readout, taken from simulated waveforms.

A row is found from the switch phases: the column is taken where s1 and s2
open, and the output at the end of the v1 read (rd1 falling), of the v2 read
(share rising) and of the shared read (share falling).
"""

import dataclasses

import numpy as np

from . import rawfile


class LevelError(ValueError):
    pass


GUARD = 10e-9  # output taken this long before the closing edge


@dataclasses.dataclass
class Row:
    t_s1: float
    t_s2: float
    col_v1: float
    col_v2: float
    out_v1: float
    out_v2: float
    out_dc: float
    out_v2_start: float

    @property
    def swing_error(self):
        return (self.out_v2 - self.out_v1) - (self.col_v2 - self.col_v1)

    @property
    def dc_error(self):
        return self.out_dc - 0.5 * (self.col_v1 + self.col_v2)

    @property
    def swing_gain(self):
        swing = self.col_v2 - self.col_v1
        if abs(swing) < 1e-6:
            raise LevelError("no column swing to take a gain from")
        return (self.out_v2 - self.out_v1) / swing


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise LevelError("time and signal must be equal arrays of two or more points")
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise LevelError(f"no data at {at:.4g} s")
    return float(np.interp(at, time, signal))


def rows(waves, vdd):
    """Rows of a run, in time order, from a dict of arrays.

    waves holds time, col, out, s1, s2, rd1 and share. A row that the run
    cut short raises LevelError, because its levels would be taken from
    the wrong phase.
    """
    for name in ("time", "col", "out", "s1", "s2", "rd1", "share"):
        if name not in waves:
            raise LevelError(f"waveform {name} missing")
    time = np.asarray(waves["time"], dtype=float)
    half = vdd / 2
    s1_open = crossings(time, waves["s1"], half, rising=False)
    s2_open = crossings(time, waves["s2"], half, rising=False)
    rd1_open = crossings(time, waves["rd1"], half, rising=False)
    share_close = crossings(time, waves["share"], half, rising=True)
    share_open = crossings(time, waves["share"], half, rising=False)
    found = []
    for index, start in enumerate(s1_open):
        end = s1_open[index + 1] if index + 1 < len(s1_open) else np.inf

        def after(edges, name):
            inside = edges[(edges > start) & (edges < end)]
            if inside.size != 1:
                raise LevelError(f"row at {start:.4g} s has {inside.size} {name} edges, not one")
            return float(inside[0])

        t_rd1 = after(rd1_open, "rd1 opening")
        t_s2 = after(s2_open, "s2 opening")
        t_close = after(share_close, "share closing")
        t_open = after(share_open, "share opening")
        if not start < t_rd1 < t_s2 < t_close < t_open:
            raise LevelError(f"row at {start:.4g} s has its phases out of order")
        found.append(Row(
            t_s1=float(start), t_s2=t_s2,
            col_v1=sample(time, waves["col"], start),
            col_v2=sample(time, waves["col"], t_s2),
            out_v1=sample(time, waves["out"], t_rd1 - GUARD),
            out_v2=sample(time, waves["out"], t_close - GUARD),
            out_dc=sample(time, waves["out"], t_open - GUARD),
            out_v2_start=sample(time, waves["out"], t_s2 + 0.2e-6),
        ))
    if not found:
        raise LevelError("no complete row in the run")
    return found


def tracking(measured, dark=0):
    """Worst tracking error of a list of rows, in volts, with the per-row errors.

    The swing error is taken as it is. The DC error has the DC error of
    the dark row removed, so that the column offset, which trim takes
    out, is not counted twice.
    """
    if not measured:
        raise LevelError("no rows")
    reference = measured[dark].dc_error
    errors = [(row.swing_error, row.dc_error - reference) for row in measured]
    worst = max((abs(value) for pair in errors for value in pair))
    return worst, errors


def raw_rows(path, vdd, count, prefix=""):
    """The plot of a raw file and its rows, which must number count.

    prefix is the instance path of the switch phases, such as "xcol.".
    """
    plot = rawfile.last(path)
    waves = {"time": plot["time"], "col": plot["v(col)"], "out": plot["v(out)"]}
    for name in ("s1", "s2", "rd1", "share"):
        waves[name] = plot[f"v({prefix}{name})"]
    found = rows(waves, vdd)
    if len(found) != count:
        raise LevelError(f"{path}: {len(found)} rows found, {count} expected")
    return plot, found
