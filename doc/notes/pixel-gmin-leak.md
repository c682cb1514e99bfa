# Simulator leakage and the short benches

ngspice puts gmin across every junction of every device. At its default of 1 pS it drained 1.35 pA from the bench photodiode at the dark level of 1.35 V (model.leak_pa at tt), through the source junction of the reset device. That is four times the photodiode's own dark current at 27 C and two hundred times at -20 C. The same conductance set the bootswitch leakage row to 1.615 pA at every corner and crossing, with no trend in process or temperature, and carried part of the hold droop.

gmin is now 1e-18 S in the [spice] options of signoff/gritta.toml, signoff/crossings.toml and signoff/core.toml, and in the kit header of the project's own runs (gritta/kit.py). At that value a junction leaks about 1 aA per volt through gmin, below the kit's own junction leakage at every corner above -20 C.

## Dark current and pixel leakage

The bench photodiode's dark current is 363.4 nA/cm2 over 100 um2 ("Which Photodiode to Use", Section V-C, Table II), doubling every 8 C: 0.363 pA at 27 C, 6.2 fA at -20 C and 55 pA at 85 C. Earlier notes and the pending list gave 0.36 fA and 6 aA, a factor of 1000 too low.

The pixel bench now prints both currents. pixel.leak_fa is the current that the reset device and the follower of a second pixel draw from a photodiode node held by a source at the level where the first row's dark reset ends, reset gate low. pixel.dark_fa is the bench photodiode's own current on a node of its own at that level. Both come from the operating point of a short second run (`signoff sim signoff/gritta.toml pixel --corner tt,ss_cold,ff_hot`, commit 3db4765):

| Corner | Temperature | Level | pixel.leak_fa | pixel.dark_fa |
|---|---|---|---|---|
| tt | 27 C | 1.354 V | 0.67 fA | 363 fA |
| ss_cold | -20 C | 1.128 V | 0.003 fA | 6.19 fA |
| ff_hot | 85 C | 1.608 V | 294 fA | 55.3 pA |

- The leakage is the reverse current of the reset device's source junction. It does not depend on the level or on the MOS corner (294 fA at 85 C for ss, tt and ff alike) and rises about 440 times from 27 to 85 C. The reset device's channel, with its gate 1.3 V below its source, adds nothing measurable, and the kit's models carry no gate current.
- At -20 C the current is below the resolution of the operating point's branch current, and the deck prints 1.7 to 2.6 aA at every corner.
- The leakage is 0.2% of the dark current at 27 C, 0.05% at -20 C and 0.5% at 85 C, so the photodiode's own dark current now sets the background of the dimmest rows. At ss_cold the 6.2 fA of dark current is close to the 5 fA of the dimmest row.

## What the smaller gmin broke

- Nodes that float at t = 0 (hold nodes, a buffer input, a deselected column) have no DC path left but junctions in the femtoampere range. Their operating points failed, and ngspice quietly took a transient of 10 us in their place. Every short bench now turns that fallback off and starts its floating nodes from `.ic` (doc/notes/operating-point-fallback.md).
- The droop bench, started from such a state, printed more droop cold than hot (doc/notes/hold-droop-cold.md).
- The plain decks' dark-level search, a row-by-row transient map, no longer bracketed its fixed point at cold corners. benches/steady.control now finds the level by the charge balance of the replica's reset.

## Rows before and after

Before is the CI run of commit 09b6ee2 (gmin 1 pS, core extracted), as the README's results table and the datasheet give it. After are `signoff sim signoff/gritta.toml BENCH --corner tt,ss_cold,ff_hot -j 3` for each bench at commit bd8411b (bootswitch, follower, settle, stability) or 3db4765 (the others, whose decks changed there), and `signoff sim signoff/core.toml hold --corner tt,ss_cold,ff_hot` at 3db4765. Each cell is tt / ss_cold / ff_hot, and for the crossings the figure nearest the limit over the four crossings of supply and temperature at that process corner. A row that holds at one corner only shows the others in parentheses.

| Row | Limit | Before | After |
|---|---|---|---|
| hold_droop | at most 1 mV | 0.1747 at ff_hot | (0.0090 / 0.0028) / 0.0791 |
| hold_droop_crossings | at most 1 mV | 0.3448 / 0.4761 / 0.2162 | 0.0761 / 0.0684 / 0.0797 |
| core_hold_droop | at most 1 mV | 0.107 at ff_hot | (0.0002 / 0) / 0.0663 |
| bootswitch_leakage | at most 20 pA | 1.615 at ff_hot | (0.00123 / 0.0000023) / 0.554 |
| bootswitch_leakage_crossings | at most 20 pA | 1.615 / 1.616 / 1.615 | 0.533 / 0.530 / 0.554 |
| bootswitch_tracking | at most 0.1 mV | 0 / 0 / 0.001 | 0 / 0 / 0.0001 |
| bootswitch_tracking_crossings | at most 0.1 mV | 0.0001 / 0.0001 / 0.001 | 0.001 / 0.0001 / 0.0002 |
| bootswitch_stress | at most 1.95 V | 1.836 / 1.760 / 1.917 | 1.836 / 1.759 / 1.914 |
| bootswitch_stress_crossings | at most 1.95 V | 1.929 / 1.931 / 1.917 | 1.927 / 1.927 / 1.923 |
| pixel_swing_floor | at least 0.2 V | 0.1453 at ss_cold | (0.4318) / 0.1454 / (0.7582) |
| pixel_v1_floor | at least 0.2 V | 0.2344 at ss_cold | (0.5100) / 0.2358 / (0.7450) |
| pixel_v1_floor_crossings | at least 0.2 V | 0.3453 / 0.2344 / 0.4638 | 0.3469 / 0.2358 / 0.4655 |
| trim_step_crossings | 0.72 to 0.88 mV | 0.8364 / 0.8365 / 0.8338 | 0.8364 / 0.8364 / 0.8338 |
| follower_headroom | at least 0.1 V | 0.3787 / 0.4516 / 0.3345 | 0.3293 / 0.3217 / 0.3346 |
| follower_headroom_crossings | at least 0.1 V | 0.4032 / 0.4516 / 0.3345 | 0.2638 / 0.3217 / 0.1909 |
| follower_bottom | at most 0.15 V | 0.05 / 0.05 / 0.15 | 0.05 / 0.05 / 0.15 |
| follower_bottom_crossings | at most 0.15 V | 0.055 / 0.05 / 0.15 | 0.055 / 0.05 / 0.15 |
| sharing_input_capacitance | at most 6 fF | 1.996 / 0.595 / 4.114 | 1.913 / 0.577 / 4.221 |
| sharing_input_capacitance_crossings | at most 6 fF | 2.152 / 0.797 / 4.443 | 2.227 / 1.010 / 4.949 |
| buffer_settling | at most 0.5 mV | 0.095 at ss_cold | (0.1224) / 0.0925 / (0.0825) |
| buffer_settling_crossings | at most 0.5 mV | 0.1603 / 0.1959 / 0.0885 | 0.1576 / 0.1934 / 0.0873 |
| buffer_phase_margin | at least 60 deg | 79.55 / 85.44 / 73.37 | 79.47 / 85.25 / 73.37 |
| buffer_phase_margin_crossings | at least 60 deg | 75.80 / 78.54 / 73.24 | 75.80 / 78.54 / 73.24 |
| swing_gain_mismatch | sigma/mean at most 0.005 | 8.464e-05 at tt | 8.391e-05 at tt |

- The bootswitch leakage now follows temperature and, weakly, process: at 85 C it is 0.530, 0.533 and 0.554 pA at ss, tt and ff, at 27 C 1.2 fA, and at -20 C 2 to 5 aA, at the limit of what the 20 us transient resolves. Like the photodiode's, it is set by junction reverse current, which the kit does not move with the MOS corner.
- Hold droop follows process and temperature as well (doc/notes/hold-droop-cold.md).
- Without gmin's drain the dark steady level rises, most at cold corners, where the dark current is smallest. The dark steady column at ff, -20 C, 1.71 V is now 0.914 V, and the worst follower_headroom_crossings at ff falls from 0.3345 V to 0.191 V there, still above 0.1 V. sharing_input_capacitance at the same crossing rises to 4.95 fF, because its rows sit at that higher dark level, nearer the top of the buffer's input range.
- The pixel rows move by less than 2 mV. Their bright rows are far above any leakage.

signoff/crossings.toml, which the README reports only as met, gives at commit 3db4765 (`signoff sim signoff/crossings.toml trimdac follower settle stability sharing gain droop bootswitch pixel -j 3`), ss_cold_rclow / ff_hot_rchigh:

| Row | Limit | After |
|---|---|---|
| trimdac_step | 0.72 to 0.88 mV | 0.8079 / 0.8194 |
| follower_headroom_rc | at least 0.1 V | 0.3068 / 0.3647 |
| follower_bottom_rc | at most 0.15 V | 0.05 / 0.145 |
| buffer_settling_rc | at most 0.5 mV | 0.0430 / 0.0654 |
| buffer_phase_margin_rc | at least 60 deg | 77.80 / 79.48 |
| sharing_input_capacitance_rc | at most 6 fF | 3.966 / 1.122 |
| swing_gain_mismatch_rc | sigma/mean at most 0.005 | 9.08e-05 / 7.20e-05 |
| hold_droop_rc | at most 1 mV | 0.0051 / 0.0689 |
| bootswitch_tracking_rc | at most 0.1 mV | 0 / 0.0002 |
| bootswitch_stress_rc | at most 1.95 V | 1.759 / 1.739 |
| bootswitch_leakage_rc | at most 20 pA | 0.0000027 / 0.554 |
| pixel_v1_floor_rc | at least 0.2 V | 0.2259 / 0.5998 |

No run of these benches, nor of the hold bench, took the transient fallback or failed its operating point. The dclevel, noise, readout, trim and model benches were not run here.
