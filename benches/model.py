#!/usr/bin/env python3
"""Real-number model against the column's transistors at the 8 levels of the readout.

The model takes its parameters from block runs at this corner and sample,
runs in Icarus with the sequencer RTL, and each level of both starts from
its own steady level.
"""

import argparse
import csv
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gritta import blocks, column, levels, spice, steady  # noqa: E402

ROOT = column.ROOT
LEVELS_PA = [0.005, 0.02181, 0.09509, 0.4147, 1.809, 7.887, 34.4, 150.0]  # as the readout
CODE = 16
SOURCES = ["model/levels_bench.sv", "model/pixel3t.sv", "model/gritta_column.sv", "rtl/sequencer.sv"]
MODEL_ROWS = 2  # the second row shows that the first started from the steady level


# PARAMETERS FROM BLOCK RUNS
def parameters(folder, header, netlist, vdd, temp):
    law = blocks.reset_law(os.path.join(folder, "reset"), header, vdd, temp)
    node = blocks.pixel_node(os.path.join(folder, "node"), header, netlist, vdd, law["leak0"], law["leak_slope"])
    table = blocks.follower(os.path.join(folder, "follower"), header, netlist, vdd)
    sampling = blocks.column_transfer(os.path.join(folder, "column"), header, netlist, vdd, node["reset_top"] + 0.05)
    noise = blocks.noise(os.path.join(folder, "noise"), header, netlist)

    pixel = dict(vdd=vdd, temp=temp, leak0=law["leak0"], leak_slope=law["leak_slope"])
    pixel.update({name: law[name] for name in ("i_spec", "v_pinch", "slope0", "slope1", "v_mid")})
    pixel.update({name: node[name] for name in ("c_extra0", "c_extra1", "c_extra2", "c_gate")})
    columns = dict(sampling)
    columns.update(noise)
    return pixel, columns, table, dict(law=law, node=node)


def write_parameters(path, prefix, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{prefix}.{name} {value:.12g}\n")


# MODEL IN ICARUS
def run_model(folder, currents, rows=MODEL_ROWS, extra=()):
    binary = os.path.join(folder, "levels_bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, path) for path in SOURCES],
                   check=True)
    levels_path = os.path.join(folder, "levels.txt")
    with open(levels_path, "w") as handle:
        handle.writelines(f"{current:.6e}\n" for current in currents)
    out_path = os.path.join(folder, "model_rows.csv")
    command = ["vvp", "-n", binary, f"+levels={levels_path}", f"+out={out_path}", f"+rows={rows}",
               f"+trim={CODE}", f"+pixel_params={os.path.join(folder, 'pixel.params')}",
               f"+column_params={os.path.join(folder, 'column.params')}",
               f"+follower={os.path.join(folder, 'follower.table')}"] + list(extra)
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "levels done" not in done.stdout:
        raise RuntimeError("the model run failed:\n" + (done.stdout + done.stderr)[-2000:])
    with open(out_path) as handle:
        return list(csv.DictReader(handle))


# TRANSISTORS
def transistor_row(folder, header, netlist, vdd, iph_pa, pd_start):
    """One row of the column on bench phases, its pixel started at pd_start."""
    deck = column.deck(header, netlist, "pixel", code=CODE, iph_pa=iph_pa, pd_start=pd_start,
                       stop=column.FIRST_ROW + column.ROW_DONE)
    raw = os.path.join(folder, "row.raw")
    spice.run_whole(deck, folder, raw=raw)
    return levels.raw_rows(raw, vdd, 1)[1][0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR")
    options = parser.parse_args()
    folder = options.out or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(folder, exist_ok=True)

    pixel, columns, table, fits = parameters(folder, header, netlist, vdd, temp)
    write_parameters(os.path.join(folder, "pixel.params"), "pixel", pixel)
    write_parameters(os.path.join(folder, "column.params"), "column", columns)
    with open(os.path.join(folder, "follower.table"), "w") as handle:
        handle.writelines(f"{pd:.6f} {col:.9f}\n" for pd, col in table)

    model_rows = run_model(folder, [current * 1e-12 for current in LEVELS_PA])
    first = {}
    for row in model_rows:
        if row["noise"] == "0":
            first.setdefault(row["photocurrent"], []).append(row)
    if len(first) != len(LEVELS_PA) or any(len(rows) != MODEL_ROWS for rows in first.values()):
        raise RuntimeError("the model gave a row count other than expected")

    # LEVEL BY LEVEL
    differences, spreads, model_errors = [], [], []
    dark_error = None
    for index, (current, rows) in enumerate(zip(LEVELS_PA, first.values())):
        model = {name: float(rows[0][name]) for name in ("pd_start", "col_v1", "col_v2", "v1", "v2", "dc")}
        spreads.append(max(abs(float(rows[1][name]) - model[name]) for name in ("v1", "v2", "dc")))
        run = os.path.join(folder, f"level_{index}")
        pd_start = steady.level(current, os.path.join(run, "steady"), netlist, header).pd
        row = transistor_row(run, header, netlist, vdd, current, pd_start)
        difference = model["dc"] - row.out_dc
        differences.append(difference)
        error = model["dc"] - 0.5 * (model["col_v1"] + model["col_v2"])
        if dark_error is None:
            dark_error = error
        model_errors.append(error - dark_error)
        print(f"level{index}_pd_diff_mv = {(model['pd_start'] - pd_start) * 1e3:.4f}")
        print(f"level{index}_v1_diff_mv = {(model['v1'] - row.out_v1) * 1e3:.4f}")
        print(f"level{index}_v2_diff_mv = {(model['v2'] - row.out_v2) * 1e3:.4f}")
        print(f"level{index}_dc_model_v = {model['dc']:.6f}")
        print(f"level{index}_dc_transistors_v = {row.out_dc:.6f}")
        print(f"level{index}_dc_diff_mv = {difference * 1e3:.4f}")
        print(f"level{index}_swing_model_mv = {(model['v2'] - model['v1']) * 1e3:.4f}")
        print(f"level{index}_swing_transistors_mv = {(row.out_v2 - row.out_v1) * 1e3:.4f}")

    # PARAMETERS AS FIGURES
    print(f"reset_fit_error = {fits['law']['fit_error']:.4f}")
    print(f"reset_gate_step_mv = {fits['node']['gate_step'] * 1e3:.4f}")
    print(f"c_extra_ff = {(pixel['c_extra0'] + pixel['c_extra1'] * fits['node']['reset_top'] + pixel['c_extra2'] * fits['node']['reset_top'] ** 2) * 1e15:.4f}")
    print(f"leak_pa = {(pixel['leak0'] + pixel['leak_slope'] * fits['node']['reset_top']) * 1e12:.4f}")
    print(f"pedestal1_mv = {columns['pedestal1'] * 1e3:.4f}")
    print(f"pedestal2_mv = {columns['pedestal2'] * 1e3:.4f}")
    print(f"c_in_ff = {columns['c_in'] * 1e15:.4f}")
    print(f"share_step_mv = {columns['share_step'] * 1e3:.4f}")
    print(f"gain = {columns['gain']:.6f}")
    print(f"offset_mv = {columns['offset'] * 1e3:.4f}")
    print(f"trim_step_mv = {columns['trim_step'] * 1e3:.4f}")
    print(f"dc_error_mv = {max(model_errors, key=abs) * 1e3:.4f}")
    print(f"spread_uv = {max(spreads) * 1e6:.4f}")
    print(f"agree_mv = {max(abs(value) for value in differences) * 1e3:.4f}")


if __name__ == "__main__":
    main()
