"""Steady photodiode level of the bench pixel under a constant photocurrent.

The soft reset leaves the photodiode a little higher after every dark row
until the charge that one reset delivers balances the charge that one row
loses. A column in the dark sits there, well above the level after the
first reset. The level is found as the fixed point of the one-row map,
from a pixel-only run that starts at the phase of every bench run, 0.5 us
into S1 of a row.
"""

import os

from . import column, spice

PHASE = column.FIRST_ROW  # the same phase as a bench run at its start, with the pixel selected and loaded
SAMPLE = column.PERIOD

DECK = """
.include {root}/benches/photodiode.spice
.include {root}/benches/pixel3t.spice
.include {root}/benches/phases.spice
.include {root}/benches/reference.spice
.include {netlist}
Vdd vdd 0 {{vdd}}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib_buf vdd 0 bias
Vbuf vdd ib_buf 0
Xload col load_en ib_load vdd 0 col_load
Xphase s1 s2 share rd1 rd2 pix_sel pix_rst load_en vdd 0 phases t0={phase}
Viph iph 0 {iph_pa}
Xpix col pix_sel pix_rst iph vdd 0 pixel3t
Cline col 0 1p
.ic v(xpix.pd)={start}
.tran 10n {stop} 0 200n
.control
run
meas tran after find v(xpix.pd) at={sample}
meas tran low find v(col) at={low_at}
meas tran high find v(col) at={high_at}
echo "map $&after $&low $&high"
.endc
"""


class SteadyError(RuntimeError):
    pass


def one_row(start, iph_pa, folder, models, netlist):
    """Photodiode one row after it was at start, and the column where s1 and s2 open in that row.

    The map must start where the pixel is selected and loaded. Between rows
    the follower's source floats, and the operating point puts it about
    60 mV off its level in a running bench, which moves the photodiode's
    charge through the follower's gate and gave a fixed point 25 mV short.
    """
    body = DECK.format(root=column.ROOT, netlist=netlist, phase=PHASE, iph_pa=iph_pa, start=start,
                       stop=SAMPLE + 0.1e-6, sample=SAMPLE, low_at=PHASE + 0.99e-6, high_at=PHASE + 3.49e-6)
    text = spice.run_deck(body, folder, **models)
    for line in text.splitlines():
        if line.startswith("map "):
            _, after, low, high = line.split()
            return float(after), (float(low), float(high))
    raise SteadyError("the one-row run printed no levels")


def fixed_point(step, start=1.0, tolerance=50e-6, iterations=16):
    """Fixed point x = step(x) of a one-row map, and the extra result of its last run.

    step(x) returns (next level, extra). The map is strongly bent (the reset
    delivers nothing above the fixed point), so the fixed point is bracketed
    first and then found by regula falsi with the Illinois step.
    """
    runs = [0]

    def gap(level):
        if runs[0] >= iterations:
            raise SteadyError(f"no fixed point within {iterations} one-row runs")
        runs[0] += 1
        after, extra = step(level)
        return after - level, extra

    low = step(start)[0]
    low_gap, extra = gap(low)
    if abs(low_gap) < tolerance:
        return low, extra
    shift = 0.02 if low_gap > 0 else -0.02
    high = low + shift
    high_gap, extra = gap(high)
    while high_gap * low_gap > 0:
        low, low_gap = high, high_gap
        shift *= 2
        high = low + shift
        high_gap, extra = gap(high)
    if abs(high_gap) < tolerance:
        return high, extra

    side = 0
    while True:
        point = high - high_gap * (high - low) / (high_gap - low_gap)
        point_gap, extra = gap(point)
        if abs(point_gap) < tolerance or abs(high - low) < 0.2e-3:
            return point, extra
        if point_gap * high_gap < 0:
            low, low_gap = high, high_gap
            side = 0
        elif side == 1:
            low_gap /= 2
        else:
            side = 1
        high, high_gap = point, point_gap


def level(iph_pa, folder, netlist, models, tolerance=50e-6, iterations=16):
    """Return the photodiode level before a row and the column levels (v1, v2) of that row
    at the steady state. models holds run_deck's model keywords, such as
    header=PATH or corner=NAME.
    """
    return fixed_point(lambda start: one_row(start, iph_pa, folder, models, netlist),
                       tolerance=tolerance, iterations=iterations)
