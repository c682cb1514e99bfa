# Sequencer through the stock OpenROAD flow

The sequencer goes through the kit's stock OpenROAD flow for sky130hd from `rtl/sequencer.sv` by `tools/flow.sh WORK_DIR`, which writes only under WORK_DIR. `make flow` runs it into build/flow, and the command bench `benches/flow.py` runs it in its own run folder and prints the figures that signoff/gritta.toml judges.

## Setup

The design's settings are in flow/config.mk and its constraints in flow/constraint.sdc.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the flow's Yosys reads the SystemVerilog through its built-in read_slang |
| CORNERS | slow fast | ss_100C_1v60 and ff_n40C_1v95, both beyond the column's range of supply and temperature |
| CORE_UTILIZATION | 30 | about 1000 um2 of cells in a 2545 um2 core, so met4 and met5 stripes fit |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired on both corners with some margin |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired on the built tree with the SDC sourced again |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | writes the worst setup and hold slack of each corner |
| NUM_CORES | 2 | set by tools/flow.sh |

The SDC has a 10 MHz clock on clk with 0.2 ns of setup and 0.05 ns of hold uncertainty. Inputs are driven by a buf_4, outputs carry 20 fF, and both have 20 ns (a fifth of the period) as the late delay and 0 as the early one. The 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`) is in the SDC and stays in every stage's SDC up to 6_final.sdc.

The flow runs to its finish stage. Its `make lvs` fails as installed, so LVS is left out, and the flow's KLayout DRC is left out with it.

## Figures

The bench takes the least slack of each check over the two corners from reports/.../6_corner_slack.rpt. It fails unless both agree within 1 ps with the flow's own worst slacks in logs/.../6_report.json (finish__timing__setup__ws and hold__ws). The route violations are detailedroute__route__drc_errors of logs/.../5_2_route.json, the count after the last iteration of detailed routing. A flow that exits non-zero, a missing or cut report and a missing metric stop the bench with an error.

`signoff sim signoff/gritta.toml flow --corner tt --out build/runs/flow` at commit 6bf53d3 gave:

| Figure | Slow | Fast | Printed |
|---|---|---|---|
| setup_slack_ns | 77.5556 | 79.0017 | 77.5556 |
| hold_slack_ns | 0.5084 | 0.1989 | 0.1989 |
| route_violations | | | 0 |

Yosys makes 81 cells (828 um2). After placement, the tree and repair there are 124 instances and 39% utilisation. Setup has a wide margin because every path is one register and at most a few gates long. Hold is set at the fast corner by the reset's removal check and the counter's short paths.

## Run time

The same `signoff sim` run took 79 s of wall time and 96 s of CPU (84 s user, 12.5 s system) on this machine, measured with the shell's `time`. The flow's own stages add up to 48 s by its elapsed-time table, and detailed routing is the longest at 14 s. It runs well inside the readout's 18 minutes, on two threads at most.

## Hold before repair

With the tree built, 21 endpoints missed hold, the worst by 0.492 ns at the RESET_B pin of the load_en register. The early delay of rst_n is 0, so its removal check sees the whole clock latency. repair_timing in flow/post_cts.tcl inserted two hold buffers and left 0.213 ns. No repair was needed after global routing, and detailed routing ended clean after four iterations (14, 9, 7, then 0 violations).

## Wrong slack from the path of a path end

The first corner report printed setup slacks of -2.2444 ns (slow) and -0.7983 ns (fast), while the flow's own worst setup slack was +77.56 ns. The script took `[[$path path] slack]` of the first path end from `find_timing_paths -scenes CORNER`, as the flow's report_metrics does for its critical path. In the final stage's session that value came out as minus the arrival time of the path (2.24 ns on the pix_sel output path). The path end's own `[$path slack]` gives 77.5556 ns, equal to report_checks. flow/corner_slack.tcl now takes that, and the bench's check against the flow's worst slacks would stop a repeat (test_disagrees_with_flow in tests/test_flowreport.py).

## Job server of the calling make

The first `.ci/run` with the flow bench (commit 3b70568) stopped the flow in its floorplan stage with "No rule to make target 2_1_floorplan.sdc", while `signoff run` from a shell had passed. CI runs signoff under `make -j2 check`, and the flow's make took over the caller's MAKEFLAGS and job server, so its stages ran side by side before their inputs existed. tools/flow.sh now starts the flow's make without the caller's make variables. `make -j2 flow unit` then ran the flow to its end.
