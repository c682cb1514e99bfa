#!/usr/bin/env python3
"""Whole column with the transistor-level sequencer, each level read from a pixel at its own steady state."""

import argparse
import concurrent.futures
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import levels, readout, spice, steady  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SEQUENCER = os.path.join(ROOT, "build", "rtl", "sequencer.spice")

# RUN TIMING
# The clock rises at 50 ns and every 100 ns after, and runs free from the start.
RESET_RELEASE = 0.1e-6
FIRST_ROW = 0.25e-6  # clock edge that takes the first start
MEASURED_ROW = FIRST_ROW + readout.START_PERIOD
STOP = readout.windows(MEASURED_ROW)[1][1]
STROBE = 40e-9  # start is high this long either side of the edge that takes it

SAVED = ["v(col)", "v(out)", "v(xcol.s1)", "v(xcol.s2)", "v(xcol.rd1)", "v(xcol.share)", "v(xcol.xanalog.h2)",
         "i(vdd)", "i(vpix)", "v(xpix.pd)"]

DECK = """* Gritta readout of one level after a row of another pixel at the level below it, or in the dark
{header}
.option klu acct
.include {kit_cells}
.include {netlist}
.include {root}/spice/column_analog.spice
.include {root}/spice/gritta_column.spice
.include {sequencer}
.include {root}/benches/photodiode.spice
.include {root}/benches/pixel3t.spice
.include {root}/benches/reference.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {{vdd}}
Vpix vpix 0 {{vdd}}
Xref ibias vdd 0 reference

* CLOCK, RESET AND STARTS
Vclk clk_src 0 PULSE(0 {{vdd}} 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 1k
Vreset reset_src 0 PWL(0 0 {reset} 0 {reset_high} {{vdd}})
Rreset reset_src rst_n 1k
Vstart start_src 0 PWL({start})
Rstart start_src start 1k

* TRIM AT MID CODE
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {{vdd}}

* COLUMN
Xcol col out ibias clk rst_n start trim_low trim_low trim_low trim_low trim_high pix_sel pix_rst phase0 phase1 vdd 0 gritta_column
Cline col 0 1p
Cnext out 0 2p
Csel pix_sel 0 50f
Crst pix_rst 0 50f
Cphase0 phase0 0 5f
Cphase1 phase1 0 5f

* ROW DRIVER
* The row address moves to the measured pixel between the two rows, while pix_sel and pix_rst are low.
Vaddress address 0 PWL(0 0 {address} 0 {address_high} 1)
Bsel_previous sel_previous_drive 0 V = v(pix_sel)*(1 - v(address))
Brst_previous rst_previous_drive 0 V = v(pix_rst)*(1 - v(address))
Bsel sel_drive 0 V = v(pix_sel)*v(address)
Brst rst_drive 0 V = v(pix_rst)*v(address)
Rsel_previous sel_previous_drive sel_previous 1k
Rrst_previous rst_previous_drive rst_previous 1k
Rsel sel_drive sel 1k
Rrst rst_drive rst 1k

* PIXELS
* Each starts where its steady cycle is at this time before its row, photodiode and floating follower source.
Viph_previous iph_previous 0 {previous_pa}
Xprevious col sel_previous rst_previous iph_previous vpix 0 pixel3t
Viph iph 0 {current_pa}
Xpix col sel rst iph vpix 0 pixel3t
.ic v(xprevious.pd)={previous_pd:.9f} v(xprevious.xread.src)={previous_source:.9f}
.ic v(xpix.pd)={pd:.9f} v(xpix.xread.src)={source:.9f}

* COLUMN AT THE START
* The column, the hold nodes and the buffer input float at the levels that the previous pixel's
* own row left on them. At the operating point they are held there, because at this gmin it
* does not converge at ss_cold with them floating.
.ic v(col)={column:.9f}
.ic v(xcol.xanalog.h1)={hold:.9f} v(xcol.xanalog.h2)={hold:.9f} v(xcol.xanalog.in)={hold:.9f}

.save {saved}
.tran 2n {stop} 0 10n
.end
"""


def nanoseconds(time):
    return f"{time * 1e9:.3f}n"


def start_pulses():
    points = ["0 0"]
    for row in (FIRST_ROW, MEASURED_ROW):
        for time, high in ((row - STROBE, False), (row - STROBE + 1e-9, True),
                           (row + STROBE, True), (row + STROBE + 1e-9, False)):
            points.append(f"{nanoseconds(time)} {'{vdd}' if high else 0}")
    return " ".join(points)


def deck(header, netlist, current_pa, previous_pa, state, previous_state, column, hold):
    with open(header) as handle:
        models = handle.read()
    address = MEASURED_ROW - STROBE
    return DECK.format(
        header=models, kit_cells=KIT_CELLS, netlist=netlist, root=ROOT, sequencer=SEQUENCER,
        reset=nanoseconds(RESET_RELEASE), reset_high=nanoseconds(RESET_RELEASE + 1e-9), start=start_pulses(),
        address=nanoseconds(address), address_high=nanoseconds(address + 1e-9),
        previous_pa=previous_pa, current_pa=current_pa,
        previous_pd=previous_state[0], previous_source=previous_state[1], pd=state[0], source=state[1],
        column=column, hold=hold, saved=" ".join(SAVED), stop=nanoseconds(STOP))


# STEADY CYCLES
def steady_cycle(current_pa, folder, netlist, header):
    level = steady.level(current_pa, folder, netlist, header)
    return level, steady.cycle(level, os.path.join(folder, "cycle"), netlist, header)


def column_at(cycle, before_row):
    return float(np.interp(cycle.row_start - before_row, cycle.time, cycle.col))


# ONE LEVEL
def run_level(name, current_pa, previous_pa, cycles, folder, header, netlist, vdd):
    cycle = cycles[current_pa][1]
    previous, previous_cycle = cycles[previous_pa]
    text = deck(header, netlist, current_pa, previous_pa, cycle.at(MEASURED_ROW), previous_cycle.at(FIRST_ROW),
                column_at(previous_cycle, FIRST_ROW), previous.dc_level)
    run = os.path.join(folder, name)
    raw = os.path.join(run, "readout.raw")
    log = spice.run_whole(text, run, raw=raw, timeout=None)
    with open(os.path.join(run, "ngspice.log"), "w") as handle:
        handle.write(log)
    if "Transient op" in log or "stepping failed" in log:
        raise readout.ReadoutError(f"{name}: the operating point did not converge")
    counts = re.findall(r"^Transient iterations\s*=\s*(\d+)", log, re.M)
    if not counts:
        raise readout.ReadoutError(f"{name}: ngspice printed no iteration count")

    plot, rows = levels.raw_rows(raw, vdd, 2, "xcol.")
    for found, start in zip(rows, (FIRST_ROW, MEASURED_ROW)):
        expected = start + 10 * readout.CYCLE
        if abs(found.t_s1 - expected) > 5e-9:
            raise levels.LevelError(f"{name}: s1 opens at {found.t_s1:.6g} s, not near {expected:.6g} s")
    row = rows[1]
    time = plot["time"]
    power = readout.supply_power(time, (plot["i(vdd)"], plot["i(vpix)"]), vdd)
    row_window, idle_window = readout.windows(MEASURED_ROW)
    idle_span = idle_window[1] - idle_window[0]
    return readout.Level(
        name=name, current_pa=current_pa, row=row,
        row_energy=readout.energy(time, power, *row_window),
        idle_power=readout.energy(time, power, *idle_window) / idle_span,
        pd_s1=levels.sample(time, plot["v(xpix.pd)"], row.t_s1),
        pd_s1_steady=cycle.at(steady.PERIOD - (row.t_s1 - MEASURED_ROW))[0],
    ), plot, int(counts[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("READOUT_JOBS", len(readout.names()))),
                        help="ngspice runs at once, by default $READOUT_JOBS or one for each level")
    options = parser.parse_args()
    folder = options.out or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    os.makedirs(folder, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        # STEADY CYCLES
        jobs = {current: pool.submit(steady_cycle, current, os.path.join(folder, f"steady_{current:g}"),
                                     netlist, header)
                for current in readout.currents()}
        cycles = {current: job.result() for current, job in jobs.items()}

        # ONE RUN FOR EACH LEVEL
        jobs = [pool.submit(run_level, name, current, previous, cycles, folder, header, netlist, vdd)
                for name, current, previous in readout.sequence()]
        results = [job.result() for job in jobs]
    found = [level for level, _, _ in results]

    # PER LEVEL
    worst, errors = readout.tracking(found)
    moves = readout.displacements(found)
    for level, (swing_error, dc_error) in zip(found, errors):
        name = level.name
        print(f"{name}_v1 = {level.row.out_v1:.6f}")
        print(f"{name}_v2 = {level.row.out_v2:.6f}")
        print(f"{name}_dc = {level.row.out_dc:.6f}")
        print(f"{name}_swing_mv = {level.swing * 1e3:.4f}")
        if name != readout.DARK:
            print(f"{name}_dc_move_mv = {moves[name][0] * 1e3:.4f}")
            print(f"{name}_swing_move_mv = {moves[name][1] * 1e3:.4f}")
        print(f"{name}_col_s1 = {level.row.col_v1:.6f}")
        print(f"{name}_col_s2 = {level.row.col_v2:.6f}")
        print(f"{name}_swing_err_mv = {swing_error * 1e3:.4f}")
        print(f"{name}_dc_err_mv = {dc_error * 1e3:.4f}")
        print(f"{name}_pd_move_mv = {level.pd_move * 1e3:.4f}")
        print(f"{name}_power_uw = {level.power * 1e6:.4f}")

    # C2 ACROSS THE S2 EDGE AND V2 OVER RD2
    steps, drifts = [], []
    for level, plot, _ in results:
        row = level.row
        steps.append(levels.sample(plot["time"], plot["v(xcol.xanalog.h2)"], row.t_s2 + 50e-9)
                     - levels.sample(plot["time"], plot["v(col)"], row.t_s2))
        drifts.append(row.out_v2 - row.out_v2_start)
    print(f"s2_step_mv = {max(steps, key=abs) * 1e3:.4f}")
    print(f"rd2_drift_mv = {max(drifts, key=abs) * 1e3:.4f}")

    # WHOLE READOUT
    out_of_order = readout.swing_order(found)
    print(f"lowest_col_v = {min(min(level.row.col_v1, level.row.col_v2) for level in found):.4f}")
    print(f"highest_col_v = {max(max(level.row.col_v1, level.row.col_v2) for level in found):.4f}")
    dark = [level for level in found if level.name == readout.DARK][0]
    print(f"dark_offset_mv = {dark.row.dc_error * 1e3:.4f}")
    lit = [level for level in found if level.name != readout.DARK]
    print(f"row_energy_pj = {sum(level.row_energy for level in lit) / len(lit) * 1e12:.3f}")
    print(f"idle_power_uw = {sum(level.idle_power for level in lit) / len(lit) * 1e6:.4f}")
    print(f"iterations = {sum(count for _, _, count in results)}")
    print(f"swing_order_misses = {len(out_of_order)}")
    if out_of_order:
        print("swing does not rise at: " + ", ".join(out_of_order))
    print(f"dim_move_mv = {abs(readout.dim_move(found)) * 1e3:.4f}")
    print(f"power_uw = {readout.column_power(found) * 1e6:.4f}")
    print(f"track_err_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    main()
