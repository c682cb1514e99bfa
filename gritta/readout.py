"""Figures of the whole-column readout, one run for each level."""

import dataclasses

import numpy as np

from . import levels
from .steady import PERIOD

LEVELS_PA = [0.005, 0.02181, 0.09509, 0.4147, 1.809, 7.887, 34.4, 150.0]  # 5 fA to 150 pA, logarithmic
DARK = "dark"

# ROW TIMING
CYCLE = 100e-9
START_PERIOD = 56 * CYCLE  # the sequencer's shortest start period
ROW_PERIOD = PERIOD
IDLE_CYCLES = 5
QUIET = CYCLE / 4  # energy windows open and close with the clock low and settled


class ReadoutError(ValueError):
    pass


def names():
    return [DARK] + [f"level{index}" for index in range(len(LEVELS_PA))]


def currents():
    return [0.0] + list(LEVELS_PA)


def sequence():
    """(name, photocurrent, previous photocurrent) of every run, in pA.

    Each level is read after a row of another pixel at the level below it,
    and the dark level after a row of another dark pixel.
    """
    found = currents()
    return [(name, found[index], found[max(index - 1, 0)]) for index, name in enumerate(names())]


@dataclasses.dataclass
class Level:
    name: str
    current_pa: float
    row: levels.Row
    row_energy: float  # J, one start period of the measured row
    idle_power: float  # W, free-running clock and no row
    pd_s1: float  # measured pixel's photodiode where s1 opens
    pd_s1_steady: float  # the same pixel's steady cycle at that phase

    @property
    def swing(self):
        return self.row.out_v2 - self.row.out_v1

    @property
    def power(self):
        """Average power of one row in every row period, the clock running free."""
        return (self.row_energy + self.idle_power * (ROW_PERIOD - START_PERIOD)) / ROW_PERIOD

    @property
    def pd_move(self):
        return self.pd_s1 - self.pd_s1_steady


def energy(time, power, start, stop):
    """Trapezoidal integral of power from start to stop, both ends interpolated."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(power, dtype=float)
    if time.shape != power.shape or time.size < 2:
        raise ReadoutError("time and power must be equal arrays of two or more points")
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError(f"no data from {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)))


def windows(row_start):
    """Energy window of the measured row and the idle window after it, from its first clock edge."""
    row = (row_start - QUIET, row_start - QUIET + START_PERIOD)
    idle = (row[1], row[1] + IDLE_CYCLES * CYCLE)
    return row, idle


def supply_power(time, currents_by_supply, vdd):
    """Power drawn from the supplies, each at vdd; ngspice gives a source's current into its + node."""
    total = np.zeros_like(np.asarray(time, dtype=float))
    for current in currents_by_supply:
        total = total - np.asarray(current, dtype=float) * vdd
    return total


def tracking(found):
    """Worst tracking error and the per-level errors, the dark level's DC error removed."""
    order = [level.name for level in found]
    if DARK not in order:
        raise ReadoutError("no dark level to take the DC error from")
    return levels.tracking([level.row for level in found], order.index(DARK))


def displacements(found):
    """DC level and swing of every level less those of the dark level, in volts."""
    dark = [level for level in found if level.name == DARK]
    if len(dark) != 1:
        raise ReadoutError("exactly one dark level is needed")
    dark = dark[0]
    return {level.name: (level.row.out_dc - dark.row.out_dc, level.swing - dark.swing) for level in found}


def swing_order(found):
    """Levels whose swing does not exceed that of the next dimmer one, dark included."""
    ordered = sorted(found, key=lambda level: level.current_pa)
    currents_seen = [level.current_pa for level in ordered]
    if len(set(currents_seen)) != len(currents_seen):
        raise ReadoutError("two levels share a photocurrent")
    return [upper.name for lower, upper in zip(ordered, ordered[1:]) if upper.swing <= lower.swing]


def column_power(found):
    """Mean over the lit levels of each level's row power."""
    lit = [level.power for level in found if level.name != DARK]
    if not lit:
        raise ReadoutError("no lit level to take the power from")
    return float(np.mean(lit))


def dim_move(found):
    """Largest move of a measured photodiode where s1 opens, against its steady cycle."""
    if not found:
        raise ReadoutError("no levels")
    return max(found, key=lambda level: abs(level.pd_move)).pd_move
