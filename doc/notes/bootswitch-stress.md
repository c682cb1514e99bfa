# Bootswitch overstress on full-range steps

The bootswitch testbench used to close the switch on steps of 0.3 V at most, as within a row. The sequence can close it across a much larger difference, between a bright row and a dark one in either order, and the widest case that the column range allows puts the hold node at one end of the range (0.15 V) and the column at the other (the dark steady level). The testbench now ends with that closing in both directions, at the dark level that its own replica pixel (benches/levels.spice) finds at the corner being run, and prints the total time that any device spends above 1.95 V (overstress_ns) beside max_terminal_v.

With the first-cut sizes the new testbench printed max_terminal_v = 2.197 V at ff_hot, above 1.95 V for 0.375 ns (`signoff sim signoff/gritta.toml bootswitch --corner ff_hot --at vdd=1.89 --at temp=85`, commit 592dbb1). The pair was the sampling gate against the hold node on the dark-after-bright closing. Seven of the thirteen distinct runs over the corners and crossings missed 1.95 V (table below). The older testbench, with its 0.3 V steps only, had already printed 1.967 V at ss, -20 C and 1.89 V (commit ab82331).

## Cause

- The plate clock clkb lagged pgate by only 0.37 ns at ff_hot. The gate rose to 1.85 V within 0.1 ns while the bottom plate was still grounded, and the hold node had moved only 0.12 V toward the column when the plate was released. The full boost (1.65 V) then landed on a gate whose hold node was still about 0.6 V below the column, and the gate sat 2.20 V above the hold node until the two 1 pF nodes met.
- At 1.89 V only 60 mV lies between the supply and 1.95 V, and the fast internal edges used it up. The rise of clkf kicked pgate above vdd through the overlap of XMPGP and XMPGN, and the fall of pgate kicked the gate node below vss before XMTOP conducted at ss and -20 C. Both put 1.96 to 1.97 V across XMPGN, XMCHG and XMTOP.

## Fix

Only device sizes changed. Every device and net is as before.

| Device | Before | After | Purpose |
|---|---|---|---|
| XMD1 | w=2 l=2 | w=8 l=4 | longer plate-clock lag |
| XMD2 | w=2 l=2 | w=4 l=4 | longer plate-clock lag |
| XMI3P | w=0.84 l=0.15 | w=1.68 l=0.15 | more load on clkf against the kick from clkn |
| XMI3N | w=0.42 l=0.15 | w=0.84 l=0.15 | as XMI3P |
| XMDOWN | w=1 l=0.15 | w=3 l=0.15 | more load on pgate against the kick from clkf |
| XMTOP | w=0.42 l=0.15 | w=1 l=0.15 | lifts the gate before the fall of pgate can pull it below vss |

clkb now lags pgate by 1.26 ns (turn-on) and 1.50 ns (turn-off) at ff_hot, and by 1.92 and 2.53 ns at ss_cold, measured in hand-run copies of the deck. The hold node meets the column under the unboosted gate before the plate is released, so the boost adds to a difference of about 0.2 V instead of 0.6 V. At turn-off the gate has longer to fall to the input before the plate is grounded.

The extra junctions on the gate node lower the boost from 1.71 to 1.64 V at ff_hot on a low column. At the top of the column at ff_hot the gate node also leaks, and the boost falls from 1.55 to 1.34 V over the 1 us of tracking (from 1.65 to 1.51 V with the first-cut sizes). Tracking stays within 0.0002 mV everywhere.

We also tried a slower gate rise (XMTOP at l = 0.5 um) with the first-cut clock buffer. It made the overstress worse, 2.23 V for 1.08 ns at ff_hot, because the gate was still rising when the plate was released. A smaller boost capacitor was not needed.

## Results

Each row is one `signoff sim signoff/gritta.toml bootswitch --corner C --at vdd=V --at temp=T`, before on commit 592dbb1 and after on commit 5fbe698. The first three rows are the corners themselves, and the rest are the crossings of the rows bootswitch_stress_crossings. After the change no device spends any time above 1.95 V in any run, tracking stays within 0.0002 mV and leakage within 1.62 pA.

| Corner | Supply | Temperature | Dark level | Before | Time above 1.95 V before | After | Sampling device after |
|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | 0.816 V | 1.969 V | 0.11 ns | 1.836 V | 1.733 V |
| ss_cold | 1.71 V | -20 C | 0.516 V | 1.815 V | 0.00 ns | 1.760 V | 1.691 V |
| ff_hot | 1.89 V | 85 C | 1.070 V | 2.197 V | 0.37 ns | 1.916 V | 1.815 V |
| tt | 1.71 V | -20 C | 0.637 V | 1.786 V | 0.00 ns | 1.753 V | 1.651 V |
| tt | 1.71 V | 85 C | 0.762 V | 1.861 V | 0.00 ns | 1.743 V | 1.681 V |
| tt | 1.89 V | -20 C | 0.797 V | 2.016 V | 0.18 ns | 1.929 V | 1.826 V |
| tt | 1.89 V | 85 C | 0.925 V | 2.116 V | 0.37 ns | 1.923 V | 1.858 V |
| ss_cold | 1.71 V | 85 C | 0.629 V | 1.793 V | 0.00 ns | 1.748 V | 1.694 V |
| ss_cold | 1.89 V | -20 C | 0.672 V | 1.968 V | 0.32 ns | 1.931 V | 1.861 V |
| ss_cold | 1.89 V | 85 C | 0.789 V | 2.039 V | 0.76 ns | 1.928 V | 1.866 V |
| ff_hot | 1.71 V | -20 C | 0.768 V | 1.829 V | 0.00 ns | 1.745 V | 1.622 V |
| ff_hot | 1.71 V | 85 C | 0.901 V | 1.934 V | 0.00 ns | 1.739 V | 1.656 V |
| ff_hot | 1.89 V | -20 C | 0.932 V | 2.080 V | 0.25 ns | 1.917 V | 1.782 V |

The worst pair at 1.89 V is now a clock-edge kick of about 40 mV on pgate or clkf. The sampling gate against the hold node stays at or below 1.87 V.

That testbench drove clk with 1 ns edges through 1 kOhm. Faster edges kick the clock buffer harder, so the margin at 1.89 V depends on the edge that the sequencer gives. Hand-run copies of the deck at ss, -20 C and 1.89 V gave these results:

| Clock edge | First-cut sizes | New sizes |
|---|---|---|
| 1 ns through 1 kOhm | 1.968 V | 1.931 V |
| 0.2 ns through 1 kOhm | 1.989 V | 1.946 V |
| 0.07 ns through 1 kOhm | | 1.994 V, 0.60 ns above 1.95 V |
| 0.1 ns through 100 Ohm | | 1.984 V, 0.62 ns above 1.95 V |

The sequencer's flops give faster edges than the testbench. In the readout run at ff_hot above, s1 and s2 rise in 72 to 74 ps and fall in 35 to 47 ps (10 to 90%), and reach 1.943 and 1.949 V. With a 70 ps edge the same copies give 1.959 V at ff_hot and 1.969 V at tt, -20 C and 1.89 V. clk kicks clkn, and clkn kicks clkf, 70 to 90 mV past the rails, because the overlap current of each fast edge flows through the on-resistance that holds the next node. Wider or longer clock-buffer inverters, tried in the same copies, moved the kick from one node to the next and left the worst of the three runs at 1.975 V or more, so these runs did not close the case. The section "Clocked by the sequencer" below does.

A hand-run copy of the deck with C1 at 0 V, as on the first row after power-up, and the column at the dark level gave 1.925 V at ff_hot and 1.933 V at ss, -20 C and 1.89 V, with no time above 1.95 V.

The benches that use the bootswitch gave these results at one corner each, every command being `signoff sim signoff/gritta.toml` followed by the one shown, on commit 1bda725 (the sizes of 5fbe698). The settle testbench holds C1 and C2 without a bootswitch, so its figure cannot move. The DC-level error moved because the trim search ended one code lower, and its spread over the swings is 0.51 mV against 0.54 mV before.

| Bench and row | Command | Result | Earlier figure |
|---|---|---|---|
| droop, hold_droop | `droop --corner ff_hot --at vdd=1.89 --at temp=85` | 0.1457 mV | 0.1457 mV, CI run at da75c46 |
| settle, buffer_settling | `settle --corner ss_cold --at vdd=1.71 --at temp=-20` | 0.1037 mV | 0.1037 mV, CI run at da75c46 |
| dclevel, dc_level_error | `dclevel --corner ff_hot --at vdd=1.89 --at temp=85` | -0.329 mV, code 17 | 0.743 mV, code 18, first-cut sizes (592dbb1) with `--samples 0` |
| dclevel, dc_level_error_mismatch | the same run, 20 samples | 0.922 mV worst | |
| sharing, sharing_input_capacitance | `sharing --corner tt --at vdd=1.8 --at temp=27` | 3.867 fF | |
| noise, noise_swing and noise_dc | `noise --corner tt --at vdd=1.8 --at temp=27` | 230.27 and 139.13 uV | 230.18 and 139.08 uV, CI run at da75c46 |
| gain, swing_gain_mismatch | `gain --corner tt` | 5.91e-05 | 6.97e-05, CI run at da75c46 |
| readout, readout_corners | `readout --corner ff_hot --at vdd=1.89 --at temp=85` | 0.2929 mV | 0.2889 mV, CI run at da75c46 |
| readout, steady_start_move | the same run | 0.0245 mV | |

## Clocked by the sequencer

The testbench now clocks the switch through the cell that drives it in the synthesised sequencer (build/rtl/sequencer.spice from `make rtl`). s1 and s2 both leave a sky130_fd_sc_hd__dfrtp_1, and inside the sequencer each also drives input A1 of a sky130_fd_sc_hd__a21o_1, which feeds the flop's own D. Nothing else in the column reads s1 or s2 (spice/column_analog.spice passes them to the core alone), so one flop and one load stand for both switches.

| Item | In the testbench |
|---|---|
| Driver | dfrtp_1, D from a data source that leads the clock edge by 50 ns, RESET_B released at 20 ns |
| Flop clock | free-running 10 MHz, 0.2 ns edges, as in the readout |
| Load on clk | the bootswitch, A1 of an a21o_1 with A2 high and B1 low, and 5 fF of wire |
| Figures added | clk_rise_ps and clk_fall_ps, 10 to 90% at the flop's output on the first closing |

The wire estimate is that of a sequencer placed beside the core, about 25 um. A longer wire slows the edge and lowers the stress, so a short estimate is the harder case.

With the switch as it was (sizes of the table under "Fix"), the new testbench printed max_terminal_v = 1.971 V at tt, -20 C and 1.89 V, above 1.95 V for 0.17 ns. Four of the fifteen runs missed 1.95 V (table below). The flop's output rose in 138 to 207 ps and fell in 62 to 113 ps. These edges are slower than the 72 ps of the readout because the testbench carries the 5 fF wire.

## Cause at the sequencer's edges

The pair was clkf against a rail, on the gates of XMI3 and of the pgate inverter, the same clock-edge kick as in the hand-run copies above. A fast edge on clk pushes an overlap current through the on-resistance that holds clkn, and clkn kicks clkf the same way. At 1.89 V a kick of 60 to 80 mV past a rail is enough. The flop's own output also rises about 40 mV above vdd just before it falls, because the output stage's internal node couples through its drain overlap while the load on clk is small.

## Fix at the sequencer's edges

The switch gets an input stage ahead of its clock buffer. XRIN (res_high_po_0p35, l = 5 um, about 5 kOhm) and the gate of XMCIN (nfet w = 4, l = 4 um, about 136 fF) give clkr edges of 3.0 ns (rise) and 1.5 ns (fall) at tt, 10 to 90%, so the first inverter now sees an edge slower than the 1 ns of the earlier testbench. A passive RC cannot take clkr past the rails. XMCCLK (nfet w = 1, l = 1 um, about 10 fF) loads clk itself against the flop's own kick. The rest of the switch is as before.

| Attempt | Change | Worst max_terminal_v | Where | Worst pair |
|---|---|---|---|---|
| 0 | none, switch as under "Fix" | 1.971 V, 0.17 ns above 1.95 V | tt, -20 C, 1.89 V | clkf against a rail |
| 1 | XRIN and XMCIN | 1.929 V | tt, -20 C, 1.89 V | clk against vss (the flop's own kick, on XRIN) |
| 2 | attempt 1 and XMCCLK | 1.926 V | ss, -20 C, 1.89 V | pgate against a rail, the kick that the earlier fix left |

Attempt 0 ran on a copy of the tree of commit 44bb890 with spice/bootswitch.spice of commit 1a7d745 and the testbench's input_stage lines taken out. Attempt 1 ran at commit 44bb890 and attempt 2 at commit 1dbd0be. Each used `signoff sim signoff/gritta.toml bootswitch --corner C -j 3` for C = tt, ss_cold and ff_hot, each with its four crossings, and `signoff sim signoff/crossings.toml bootswitch -j 2`.

The wire estimate moves attempt 1 more than attempt 2. Hand-run copies of the deck with the wire changed gave these results:

| Wire on clk | Attempt 1, tt, -20 C, 1.89 V | Attempt 2, ss, -20 C, 1.89 V |
|---|---|---|
| 0 fF | 1.938 V | 1.925 V |
| 5 fF | 1.929 V | 1.926 V |
| 20 fF | 1.922 V | 1.927 V |

The input stage adds about 0.76 ns to the switch's turn-on and turn-off. At tt pgate follows the 50% point of clk by 0.91 ns (0.15 ns before), and clkb still lags pgate by 1.49 ns at turn-on and 1.84 ns at turn-off, as before. The tracking time is 1 us, so the tracking row does not move.

## Results at the sequencer's edges

max_terminal_v over every corner and crossing that the testbench runs. The dark level and the edge are those of attempt 0. No run of attempt 2 spends any time above 1.95 V. Tracking stays within 0.001 mV and leakage within 0.555 pA in all three.

| Corner | Supply | Temperature | Dark level | clk rise and fall, attempt 0 | Attempt 0 | Time above 1.95 V | Attempt 1 | Attempt 2 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | 0.866 V | 155 and 80 ps | 1.879 V | 0 | 1.837 V | 1.828 V |
| tt | 1.71 V | -20 C | 0.776 V | 174 and 81 ps | 1.791 V | 0 | 1.752 V | 1.751 V |
| tt | 1.89 V | -20 C | 0.943 V | 148 and 71 ps | 1.971 V | 0.17 ns | 1.929 V | 1.919 V |
| tt | 1.71 V | 85 C | 0.763 V | 163 and 95 ps | 1.778 V | 0 | 1.744 V | 1.737 V |
| tt | 1.89 V | 85 C | 0.927 V | 144 and 85 ps | 1.949 V | 0 | 1.926 V | 1.917 V |
| ss_cold | 1.71 V | -20 C | 0.648 V | 207 and 97 ps | 1.792 V | 0 | 1.746 V | 1.759 V |
| ss_cold | 1.89 V | -20 C | 0.811 V | 170 and 82 ps | 1.961 V | 0.54 ns | 1.927 V | 1.926 V |
| ss_cold | 1.71 V | 85 C | 0.635 V | 191 and 113 ps | 1.785 V | 0 | 1.741 V | 1.740 V |
| ss_cold | 1.89 V | 85 C | 0.794 V | 168 and 101 ps | 1.960 V | 0.21 ns | 1.922 V | 1.920 V |
| ff_hot | 1.89 V | 85 C | 1.065 V | 140 and 72 ps | 1.939 V | 0 | 1.926 V | 1.914 V |
| ff_hot | 1.71 V | -20 C | 0.914 V | 156 and 68 ps | 1.787 V | 0 | 1.747 V | 1.737 V |
| ff_hot | 1.89 V | -20 C | 1.087 V | 138 and 62 ps | 1.963 V | 0.15 ns | 1.927 V | 1.917 V |
| ff_hot | 1.71 V | 85 C | 0.897 V | 154 and 81 ps | 1.761 V | 0 | 1.739 V | 1.733 V |
| ss_cold_rclow | 1.71 V | -20 C | 0.638 V | 207 and 97 ps | 1.792 V | 0 | 1.757 V | 1.756 V |
| ff_hot_rchigh | 1.71 V | 85 C | 0.910 V | 154 and 81 ps | 1.761 V | 0 | 1.740 V | 1.731 V |

With the input stage the flop's output itself moves slowly, because XRIN lets the gate of XMCIN load it. clk then rises in 1.8 to 2.7 ns and falls in 0.6 to 1.2 ns over the same runs, and the a21o_1 in the sequencer sees the same edge. The sequencer's clock period is 100 ns.

The benches that use the bootswitch gave these results at one corner each on commit 1dbd0be, every command being `signoff sim signoff/gritta.toml` followed by the one shown, with `--schematic` for the schematic core. The earlier figures are the datasheet's, from the schematic run and the `.ci/run` of commit 97e65e3, given as schematic / extracted. The hold row of the core alone (`signoff run signoff/core.toml -j 2`) gave 0.0663 mV on the extracted core (0.066 mV before).

| Bench and row | Command | Schematic / extracted | Earlier |
|---|---|---|---|
| droop, hold_droop | `droop --corner ff_hot --at vdd=1.89 --at temp=85` | 0.0534 / 0.0798 mV | 0.0535 / 0.0799 mV |
| dclevel, dc_level_error | `dclevel --corner ff_hot --at vdd=1.89 --at temp=85 --samples 0` | -0.326 / -0.353 mV, code 17 | -0.3215 / -0.3634 mV |
| sharing, sharing_input_capacitance | `sharing --corner tt --at vdd=1.8 --at temp=27` | 1.708 / 1.924 fF | 1.674 / 1.92 fF |
| readout, readout_typical | `readout --corner tt -j 3` | 0.3878 / 0.3321 mV | 0.3763 / 0.3409 mV |
| readout, steady_start_move | the same run | 0.0623 / 0.0619 mV | |
| readout, column_power | the same run | 82.60 / 82.62 uW | 82.57 / 82.59 uW |
| readout, readout_corners | `readout --corner ff_hot --at vdd=1.89 --at temp=85 -j 3`, extracted only | 0.5363 mV | 0.5637 mV extracted |
| readout, steady_start_move | the same run | 0.0464 mV | |

In that readout at ff_hot the sequencer's s1 and s2 now rise in 1.87 ns and fall in 0.79 ns (10 to 90%), and reach 1.916 and 1.919 V, against 1.943 and 1.949 V with the switch as it was. The readout steps at 10 ns at most, so these peaks are read from its own time points.
