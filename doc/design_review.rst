Design review of the column plan
================================

The plan was reviewed by reading and hand calculation before any design work, and nine faults were found (DR1 to DR9). A second reading of the plan and the specification later gave four more cases (R1 to R4). Each case below has its failing condition, its severity, the fix or the reason for none, and the test or run that covers it. The figures are schematic figures from the runs named in the last column, with the bench pixel and bench phases as the benches describe them. Where a case is not closed, the open item stands in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - DR1
     - blocking
     - ss_cold, a 150 pA row after another. The soft reset ends in subthreshold, so the column after reset and v1 may fall to the 0.2 V floor, the load's VDS,sat and the buffer's low end.
     - Follower 4/0.15 and select 8/0.15 (nfet_01v8_lvt), sized against the photodiode node, since a wider follower adds gate capacitance that cuts the swing. The reset-gate supply above vdd, the plan's fallback, is not built.
     - Pixel bench at ss_cold, two bright rows (``make pixel-headroom``, and the row pixel_swing_floor in CI): v1 = 0.232 V, load VDS = 0.232 V, column after reset 0.443 V. v1 holds the floor with the pixel's own 0.21 V swing, but a full 0.3 V swing would end at 0.143 V, and the 0.5 V after-reset budget is missed by 57 mV. A fourth attempt (TR8) met the floor with a 1 um reset device and an 8 um follower, 0.202 V, but lifted the dark column so that the buffer's input capacitance failed at ff, -20 C, 1.71 V, and the pixel went back to its drawn sizes. Open (signoff/pending).
   * - DR2
     - blocking
     - ss_cold, dark steady state. A pfet_01v8 pair cannot follow inputs up to the dark level.
     - pfet_01v8_lvt pair in its own n-well tied to the pair's source. The dark steady level is found by simulation (0.49, 0.79 and 1.07 V at ss_cold, tt and ff_hot).
     - Follower sweep, rows follower_headroom and follower_bottom at every corner: follows within 0.5 mV from 0.05 V to 0.96 V at ss_cold, 0.055 V to 1.20 V at tt, and 0.15 V to the end of the sweep (1.4 V) at ff_hot, at least 0.33 V above the dark level. The bottom at ff_hot has no margin. On the drawn buffer as extracted the bottom at ff and 85 C is 0.155 V, against 0.15 V (`.ci/run` of commit 77318d6), so follower_bottom and follower_bottom_crossings stand in signoff/pending. Open.
   * - DR3
     - major
     - ff_hot, RD2 and SHARE. With pix_sel released after S2 the column falls to vss and the off sampling switches leak.
     - pix_sel and load_en held to the end of SHARE by the sequencer. Bootstrapped switches with their gate at vss and the lower terminal at 0.19 V or more.
     - Droop bench at ff_hot: 0.15 mV over 20 us for either capacitor (limit 1 mV), idle column 0.08 mV. The readout prints v2 at the start and end of RD2: readout.rd2_drift_mv is -0.28, -0.25 and -0.36 mV at tt, ss_cold and ff_hot. Closed on the schematic, extraction open.
   * - DR4
     - major
     - ss_cold, S2 to RD2. pix_sel and s2 on one edge let C2 follow a falling column.
     - s2 opens 2 us before pix_sel falls, set by the sequencer's cycle table.
     - Sequencer check at tt in CI, and once at ss_cold (tests/sequencer_check.py). The readout prints C2 against the column across the s2 edge: readout.s2_step_mv is -0.90, -0.72 and -1.07 mV at tt, ss_cold and ff_hot, the switch's pedestal, which the swing error removes with the column sample. The planted logic fault tests/faults/pix_sel_with_s2.patch releases pix_sel with s2, and the rtl bench (benches/rtl_bench.sv), which checks that pix_sel falls 2 us after s2 opens, fails it with 19673 failed checks (a patched copy, benches/rtl.py).
   * - DR5
     - blocking
     - Every corner, SHARE, 0.3 V swing. An input pair with its n-well at vdd draws 14 to 26 fF, an error of up to 2 mV.
     - Pair in its own n-well on its source, and a cascode whose gate follows the input, so VSG and VSD stay constant and the gate charge does not move.
     - Sharing bench, row sharing_input_capacitance: 4.3, 3.8 and 4.8 fF at tt, ss_cold and ff_hot (budget 6 fF). dclevel at every corner. Closed.
   * - DR6
     - blocking
     - Any mismatch sample. A 5-step binary search never measures the neighbours of its last code, and a run from power-up trims the wrong error.
     - Binary search and neighbour walk (gritta/trim.py), converged only at a measured local minimum, at most 8 measurements, one ngspice session a sample. Every measured row follows a primed row, and the trim row starts from the pixel's dark steady level.
     - Trim bench (post_trim_offset, trim_converges) and the unit tests of tests/test_trim.py with a step of 0.2, 1.6 and -0.4 mV at 15 to 16 and offsets beyond both ends. 20 samples at tt: every sample converged, offsets from -0.37 to +0.38 mV.
   * - DR7
     - major
     - ss_cold and ff_hot. A trim current taken from the tail gives a step that follows ID/gm.
     - See R2: the LSB current comes from a replica pair held 37 mV apart, so it follows gm.
     - trimdac bench: 0.809, 0.823 and 0.769 mV at tt, ss_cold and ff_hot. The trim bench prints the mean step, the 15 to 16 step and the span of every sample.
   * - DR8
     - major
     - CI as a whole. The transistor-level sequencer makes whole-column runs slow.
     - Sequencer as transistors only in the readout. The readout reads each level in an ngspice run of its own, nine side by side, with the clock running free (TR3, TR5). Other benches use bench phases. One ngspice session a trim sample.
     - doc/notes/ci-timing.md: `make readout` at tt takes 2 min 59 s of wall time on 8 cores (commit e06c56c), and the whole `.ci/run` of commit 97e65e3 took 26 min 40 s.
   * - DR9
     - major
     - 150 pA level, model_agreement. A one-input reset map ignores the photocurrent during reset.
     - The model integrates the soft reset as C(V) dV/dt = I(V) - Iph - Idark - leakage (model/pixel3t.sv), with I(V) fitted at each corner to the reset device's sweep.
     - Model bench (model_agreement): at 34 and 150 pA the model's steady photodiode lies 0.34 and 0.78 mV below the transistors' at tt, 0.42 and 0.87 mV at ss_cold, 0.69 and 0.86 mV at ff_hot, and the DC levels agree within 0.26 mV (`signoff sim signoff/gritta.toml model` at each corner). Closed.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - R1
     - major
     - A dim pixel operates at the dark steady state, above the level after one reset, and the benches tested only the latter.
     - Held in part. The steady level is found as the fixed point of a one-row map of the bench pixel (gritta/steady.py, and a replica pixel in the readout deck). It lies 15 to 46 mV above the level after one reset, not about 0.2 V, because the charge each row moves through the pixel limits the climb.
     - The readout runs a dark and a 5 fA row from the steady level and holds them to the same limit. The trim runs on the steady dark row, and dclevel drives the column at the steady dark and 5 fA levels. With gmin out of the way the steady level is now found by charge balance (TR1, TR4), and every readout level starts from its own (TR3).
   * - R2
     - major
     - A replica device at the pair's current density gives a step that follows ID/gm, like a tail mirror.
     - Held. The LSB current is the current difference of a replica pair held 37 mV apart by a current through a poly resistor, so it follows gm.
     - trimdac bench at every corner. A project row on the step and span is not entered yet (signoff/pending).
   * - R3
     - major
     - Settling and droop rows with only an upper limit pass a large negative error.
     - Held. settle.error_mv and droop.droop_mv are magnitudes, the largest over both step directions and both capacitors. readout.track_err_mv is the largest magnitude over the swing and DC errors of every row.
     - tests/test_levels.py checks that errors keep their sign and that the worst is taken by magnitude in both orders.
   * - R4
     - major
     - The model's 64 samples a level would record the soft-reset climb as noise.
     - Every level of the model starts from the fixed point of the model's own one-row map (model/levels_bench.sv), and the transistors from that of gritta/steady.py.
     - Row model_steady_spread: the second row of a level moves by 0.27 uV at most at tt. The records check 64 rows a level with noise off (10 uV at most). Closed.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - S1
     - major
     - ff_hot, a row whose column lies 0.6 V above the previous shared level. The buffer was still recovering from the input step when s1 opened, and its moving gate charge put C1 7 mV above the column: a DC-level error of 3.25 mV.
     - Class-AB output sources, so stage1 no longer runs to ground while out slews, and the bleed sinks moved below the cascodes, so a cut-off pair device no longer drops its drain (doc/notes/buffer-large-step.md).
     - dclevel at ff_hot: 0.74 mV, the dark steady row 0.23 mV. The settle bench prints full-range steps, within 0.09 mV at tt and ss_cold but 0.71 mV up and 1.34 mV down at ff_hot, 0.8 us after the edge, against a 0.5 mV aim. At ff_hot_rchigh they are 4.65 mV up and 7.56 mV down, because the Miller MIM at its high corner slows the fall. Open (signoff/pending).
   * - S2
     - major
     - ff_hot, a sample switch closing across a large step, which rows of an image reach (C1 at 0.15 V, the column at 0.94 V). The sampling gate sits up to 2.20 V above the hold node for about 0.4 ns, above the 1.95 V of the plan's terminal budget.
     - The bootswitch bench now closes across the whole range, and the plate clock lags the gate by 1.3 to 2.5 ns (LR2 below, doc/notes/bootswitch-stress.md).
     - bootswitch_stress at most 1.931 V over the corners and crossings with the bench's 1 ns clock. Open for the sequencer's faster edges (signoff/pending, bootswitch_fast_clock_stress).
   * - S3
     - major
     - ff at 85 C and 1.71 V with the poly resistors and MIM high (ff_hot_rchigh). The follower's lowest input is 0.17 V against 0.15 V, because the cascode shift is a MOS current times a poly resistor and grows 25% with the resistor.
     - The bench reference now follows 1/R of a high_po resistor (LR4), so the bleed current through XRSH falls as the resistor rises, and the cascodes were widened from W 120 to W 180 (doc/notes/buffer-cascode-shift-corner.md, doc/notes/trim-step.md).
     - Row follower_bottom_rc in signoff/crossings.toml: 0.145 V at ff_hot_rchigh, 0.05 V at ss_cold_rclow (CI run of commit ed893dc), against 0.17 V before. Fixed.
   * - S4
     - major
     - The column on the extracted core at tt. The sharing bench gave 7.56 fF of effective input capacitance, against 4.28 fF on the schematic and the 6 fF row, because C2 carried 1.3 fF more wiring than C1 and C12 added its own term.
     - XCBAL, a 1.5 um MIM on h1, balances the buffer's input and the extra wiring on the C2 side (doc/notes/sampling-core-layout.md).
     - sharing on the extracted core: 2.36, 0.96 and 3.71 fF at tt, ss_cold and ff_hot, and 3.90 fF at ss_cold_rclow (`signoff sim` and `signoff run signoff/crossings.toml`, tree of commit 97bcb0d and later). Fixed.
   * - S5
     - major, for the low-light rows
     - The dark and dim rows of every column bench. ngspice's gmin (1 pS) across the reset device's source junction draws 1.35 pA from the photodiode at the dark level at tt, far above the 5 fA row and the dark current, so the benches do not resolve the dimmest photocurrents.
     - gmin is 1e-18 in every configuration and in the project's own runs, and the steady level is found by charge balance (TR1 and TR4 below, doc/notes/pixel-gmin-leak.md).
     - Model bench prints model.leak_fa: 0.69 fA at tt, 1.9 aA at ss_cold and 314 fA at ff_hot (`.ci/run` of commit 97e65e3). Fixed.

Review of the first cut
-----------------------

Two readings of the netlists, benches and run files of a clean-clone CI run of the first cut (commit 7492fc7) gave six more cases. The figures in the last column come from the runs named there, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - LR1
     - blocking
     - Readout at tt and ss_cold. The column at s1 climbed 5.7, 4.4 and 3.5 mV row after row from the replica's fixed point, so the dim rows measured the soft reset's approach and not the light.
     - The replica's one-row map started between rows, where the follower's source floats, and its operating point carried a source 64 mV too high into the photodiode. Every map (gritta/steady.py, the readout's replica, benches/levels.spice) now starts and ends 0.5 us into S1, where the load ties the source, and the column's pixel takes both the photodiode and the source level from the replica (doc/notes/readout-steady-start.md).
     - Row steady_start_move at every corner: 0.024 to 0.097 mV in the CI run of commit da75c46 (0.097 mV at ss_cold), against 4.4 and 3.9 mV before. Fixed.
   * - LR2
     - major
     - A bootswitch closing across 0.94 V at ff_hot puts its gate 2.20 V above the hold node for about 0.4 ns. The stress row steps 0.3 V only.
     - The bootswitch bench closes across the whole column range in both directions. A plate-clock lag of 1.3 to 2.5 ns lets the hold node reach the column before the boost, and a wider XMDOWN, XMTOP and XMI3 absorb the clock-edge kicks at 1.89 V (doc/notes/bootswitch-stress.md). The layout follows the new sizes.
     - bootswitch_stress and bootswitch_stress_crossings at most 1.931 V with no time above 1.95 V (`signoff sim`, commit 5fbe698). Fixed for the bench's 1 ns clock. With a 70 ps clock edge, as the sequencer gives, a hand-run copy reaches 1.994 V at ss, -20 C, 1.89 V. Open (signoff/pending, bootswitch_fast_clock_stress).
   * - LR3
     - major
     - Six decks took the dark level from a table keyed by supply, 0.4 V wrong at the crossings.
     - The plain decks include a replica of the bench pixel (benches/levels.spice) whose fixed point benches/steady.control finds at the corner being run. A run that brackets no fixed point, or finds none in 16 rows, stops with an error.
     - follower at ff, 85 C, 1.71 V: dark level 0.901 V (the table gave 0.49 V), headroom 0.349 V. At ss, -20 C, 1.89 V: 0.644 V (the table gave 1.07 V). At tt the deck level is 0.816 V, equal to the readout's steady level. Fixed.
   * - LR4
     - major
     - The trim step is the ideal reference current times one poly resistor, so it follows the resistor's corner.
     - The bench reference is a 1.2 V bandgap across a 1.2 MOhm high_po resistor (benches/reference.spice), as a chip's bias generator gives it, so the spacing is a ratio of two resistors of one kind. Every bench takes it. The replica gates have their own diode, B is mirrored once for the LSB, and the replica, spacing and bias units are larger. Row trim_span_every_sample judges the span in each sample (doc/notes/trim-step.md).
     - signoff/crossings.toml: 0.808 mV at ss_cold_rclow and 0.819 mV at ff_hot_rchigh. trim_step_crossings 0.805 to 0.836 mV. trim over 20 samples: mean step 0.825, 0.805 and 0.830 mV, smallest span 23.89, 23.15 and 24.20 mV at tt, ss_cold and ff_hot (`signoff sim`, commit 3b31f61). Fixed.
   * - LR5
     - minor
     - The noise read decks held C1 through a closed s1, so kT/C was counted three times in the swing.
     - Read decks with s1 and s2 open and a noiseless 1 GOhm hold, kT/C once, through the track deck.
     - noise at tt: swing 230.2 uV, DC level 139.1 uV. Floating the held node showed the bias line's noise coupling through the pair onto it, which the closed switch had hidden (doc/notes/buffer-noise.md). Fixed, and the 200 uV stretch on the swing is missed by more.
   * - LR6
     - major, for the layout
     - Capacitance between h1 and h2 adds C12 (v2 - H)/(2C) to the DC level, about 0.4 mV per fF.
     - The drawn core has a vss shield beside every strap and between the A and B units, and no signal crosses the array. The share switch's a and b tracks each run between two vss tracks. dclevel judges a dark row after a bottom row and after a top row, on the extracted core (doc/notes/sampling-core-layout.md).
     - Extracted C12 0.54 fF, a term of 0.19 mV at v2 - H = 0.7 V. dclevel on the extracted core: 0.37, -0.23 and 0.66 mV at tt, ss_cold and ff_hot (`signoff sim`, tree of commit 97bcb0d). Fixed.

Review of the landed column
---------------------------

A reading of the netlists, benches, notes and records of a clean-clone CI run of commit 65fd44c, with two short runs of the bench photodiode and pixel, gave nine more cases. The figures in the last column are from the `.ci/run` of commit 97e65e3 on a clean clone with an empty HOME, on the extracted core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - TR1
     - blocking
     - Every bench below 1 pA. ngspice's default gmin (1 pS) across the reset device's source junction drained 1.35 pA from the photodiode at the dark level, and set the bootswitch leakage row to 1.615 pA at every corner.
     - gmin = 1e-18 in signoff/gritta.toml, crossings.toml and core.toml and in the kit header of the project's own runs. Operating points that then fail end the run instead of falling back on a transient (doc/notes/operating-point-fallback.md, doc/notes/operating-point-gmin.md). The droop bench no longer starts its buffer at a rail (doc/notes/hold-droop-cold.md).
     - pixel.leak_fa 0.003 fA at ss_cold, and 0.67 fA at tt and 294 fA at ff_hot (`signoff sim signoff/gritta.toml pixel`, commit 3db4765). bootswitch_leakage 0.554 pA at ff_hot, 1.2 fA at tt and 2 aA at -20 C. hold_droop 0.080 mV at ff_hot, crossings 0.0029 to 0.0804 mV, rising with temperature and from ss to ff. Before and after in doc/notes/pixel-gmin-leak.md. Fixed.
   * - TR2
     - major
     - The notes and the pending list gave the photodiode's dark current 1000 times too low.
     - Corrected to 0.363 pA, 6.2 fA and 55 pA at 27, -20 and 85 C ("Which Photodiode to Use", Table II). The pixel bench, the model bench and the records print the dark current and the leakage of the corner.
     - pixel.dark_fa 6.19 fA at ss_cold, and 363 fA and 55.3 pA at tt and ff_hot (commit 3db4765). Records at tt and ss_cold (`make records`, commit 7bfe663). Fixed.
   * - TR3
     - blocking
     - The readout read its 8 levels one after another on one pixel, so each row started from the previous level's reset.
     - benches/readout.py reads each level in a run of its own: a row of another pixel at the level below, then the measured pixel's row, each pixel started from its own steady cycle at that phase. Nine runs side by side, dark included (doc/notes/readout-steady-levels.md).
     - readout_corners 0.341, 0.331 and 0.564 mV; steady_start_move (photodiode at s1 against its steady cycle) 0.062, 0.076 and 0.046 mV; readout_swing_order 0 at every corner. The DC level moves 0.43 mV at 5 fA and the swing 7 uV at tt, 14.8 mV and 3 uV at ss_cold. Fixed.
   * - TR4
     - major
     - At the dimmest levels one row moves the photodiode by microvolts, below what a row-by-row transient resolves.
     - gritta/steady.py finds the steady level by the charge balance of the reset and integration maps ("CMOS-Based Active Pixel for Low-Light-Level Detection", Appendix), and benches/steady.control does the same for the plain decks (doc/notes/steady-state-map.md).
     - steady_transient_check 0.088 to 0.099 mV against the row-by-row transient from 1.8 to 150 pA, and steady_control_check -0.007 to 0.023 mV, at the three corners; unit tests on a synthetic F and G. Fixed.
   * - TR5
     - minor
     - column_power was taken with the clock gated around each row.
     - The readout's clock runs free. The power is the energy of the measured row plus the idle power with the free clock over the rest of a 21.1 us row period, both measured in each run (doc/notes/readout-power.md).
     - column_power 82.6 uW at tt. Fixed.
   * - TR6
     - minor
     - The trim DAC deck marked every code's operating point as found.
     - Each code's op runs in an emptied plot with the transient fallback off, and a missing vector fails the deck.
     - A deliberately broken copy, one code with no DC solution, fails with "no operating point at code 17" (signoff/crossings.toml at ss_cold_rclow, commit 9dd413d, not committed). trim_step_crossings 0.797 to 0.826 mV. Fixed.
   * - TR7
     - major
     - The DC level's noise was integrated from 10 kHz, and 64 rows of a slowly relaxing level understate its noise.
     - The noise bench integrates the DC level from 1 Hz. The records give the stationary noise through the reset's memory beside the 64-row figure, the lag, the SNR of both outputs and the displacement ratio (doc/notes/low-light-records.md).
     - noise_dc 139.3 uV at tt. Records at tt and ss_cold (commit 7bfe663): displacement ratio 55 to 60 at tt and 617 to 2240 at ss_cold below 0.1 pA, the DC level's SNR above the swing's at every level, and up to 139 (tt) and 7508 (ss_cold) rows to settle after a step from dark. Fixed.
   * - TR8
     - major
     - pixel_swing_floor at 0.145 V after three attempts, with the select on the drain side and the combined handles not tried.
     - Fourth attempt recorded (doc/notes/pixel-headroom.md). The drain-side select costs 32 mV. Reset 1 um with follower 8 um gives 0.202 V, but lifts the dark column by 50 mV, and the buffer's input capacitance then reads 7.63 fF at ff, -20 C, 1.71 V (`.ci/run` of commit ec79d42), so the drawn pixel was kept.
     - pixel_swing_floor 0.1458 V at ss_cold. Open (signoff/pending), with four recorded attempts.
   * - TR9
     - major
     - The bootswitch still reaches 1.994 V with the sequencer's own edges, and the readout and trim search were never run with the passives at their opposite extremes.
     - The bootswitch testbench clocks the switch through the sequencer's own dfrtp_1, loaded by the a21o_1 that reads s1 or s2 and 5 fF of wire, at every corner and crossing. An input stage in the bootswitch, a 5 kOhm poly resistor into a 136 fF gate load (XRIN, XMCIN), slows the edge that reaches its clock buffer, and a 10 fF gate load on the flop's output (XMCCLK) damps the flop's own kick. The core's layout draws all three in both bootswitches (doc/notes/bootswitch-stress.md). signoff/crossings.toml runs the readout and the trim search (20 samples) at ss_cold_rclow and ff_hot_rchigh, with the limits of the specification's readout and trim rows (doc/notes/readout-trim-crossings.md).
     - max_terminal_v 1.926 V at worst over the corners and crossings of signoff/gritta.toml (ss, -20 C, 1.89 V) and 1.756 V at the passive crossings, with no time above 1.95 V in any of the 17 runs. At the passive crossings the readout's error is 0.300 and 0.453 mV, and the post-trim offset lies within -0.365 and 0.347 mV over the 40 samples, with every trim row met (`.ci/run` of commit 77318d6). Fixed.


Conditions of use
-----------------

A reading of the datasheet against what a user would do gave two cases that no bench of the sign-off runs. Neither misses a row of the specification, whose corners are typical, slow and fast; both are conditions of use that the datasheet now states.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - U1
     - major, for a user who reads the corners as the kit's whole range
     - The kit's skewed corners. At sf when cold the pixel's fast nfet_01v8_lvt follower lifts the dark column while the slow pfet_01v8_lvt pair lowers the top of the buffer's range, which ends below the dark column. At fs the slow first-stage load and the fast pair raise the follower's bottom above 0.15 V.
     - None in the circuit: the skewed corners are outside the specification's corners. The datasheet's Operating conditions name tt, ss and ff with their crossings as the process range, and give what fails at sf and fs (doc/notes/skewed-corners.md). Closing sf would need 50 mV or more at the top of the buffer's input range, as pixel_swing_floor does.
     - ``make skew-corners`` at commit e2a5991, outside CI, with hand-run copies of its deck: at sf the top lies 8 to 20 mV below the dark column at -20 C and 47 mV above it at 27 C; at fs the bottom is 0.16 to 0.195 V from -20 to 78 C and 0.14 V at 85 C. Stated, not signed off.
   * - U2
     - major, for the first rows after power-up
     - A row started at once after power-up. The buffer's bias chain is still settling, and the first row has no integration behind it.
     - The datasheet's Row sequence holds rst_n low until the supply is up and 15 us more, and discards the first row, which the trim procedure already spends on priming (doc/notes/power-up.md).
     - ``make powerup`` at commit b4b5b77, outside CI: the follower comes within 2 mV of its input 4.6 to 9.7 us after a 0.1 us supply ramp and 0.3 to 3.5 us after a 10 us ramp, over tt, ss_cold and ff_hot, with no lock-up. Stated.
