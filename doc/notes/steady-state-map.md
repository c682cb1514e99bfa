# Steady level of the soft reset by charge balance

A pixel under a constant photocurrent does not sit at the level after one reset. Each soft reset gives the photodiode a little charge, until the charge that one reset gives balances what one row loses. The benches start dark and dim rows from this level, and the model starts every level from its own.

## Why the row-by-row map was dropped

The level used to be the fixed point of a one-row transient map, found by regula falsi over 21.1 us runs. In the dark at ss_cold (6.2 fA of dark current) one row moves the photodiode by 11 uV, and the map's slope is 0.9996. A gap of a microvolt then places the fixed point anywhere within a few millivolts, below what a row-by-row transient resolves. With gmin at 1e-18 the search of the plain decks stopped with "the dark steady level is not bracketed" at cold corners, and the model's own map search ran off to 4.4 V at 5 fA.

## Charge balance

gritta/steady.py solves the balance of the reset and integration maps of "CMOS-Based Active Pixel for Low-Light-Level Detection" (Appendix, equations 12 to 15) in charge:

- A window run of the bench pixel alone (its sub-blocks in the deck, the column load, bias and reference from the netlist, a 1 pF line, bench phases) starts at the photodiode level u, 0.5 us into S1, and runs through its own reset to 0.1 us after s2 opens (3.1 us). The reset device's photodiode terminal has a 0 V source in series.
- The charge in is what the reset channel gives the photodiode over the window, with the photocurrent acting on the trajectory during the reset.
- The charge out is (Iph + Idark) T plus the pixel's own leakage with the reset gate low. The dark current and the leakage come from a sweep of the photodiode node held by a source, with the photodiode, the reset device and the selected readout on branches of their own, at the run's temperature.
- ln(charge in / charge out) is nearly linear in u. Steps of 1.6 UT times that log bracket the level, and regula falsi with the Illinois rule closes it to 1 uV. A search that leaves 0.2 V to vdd or takes more than 24 runs raises.
- alpha is (C(u) + dQin/du) / C(F), from the charges at u plus and minus 1 mV and the node's capacitance from an AC run of the held node, and beta is (C(F) less the slope of the leaked charge) / C(u).

A search takes 5 to 11 window runs and 2 to 5 s at any corner.

## What the window run needs

- **Charge meter.** meas integ of the series source's current disagreed with the photodiode's move by 6% at 1.4 V at tt, because ngspice takes first-order steps at every phase edge, where the gate's feedthrough current is large, while meas integrates by trapezoids. The charge now goes through a current-controlled source into a 1 fF capacitor, which ngspice integrates by the same rule as the device's charges. Its level agrees with the photodiode's own charge law to 1e-5 and changes by 2e-4 between reltol of 1e-4 and 1e-6.
- **The reset device's own capacitance.** The terminal's charge also holds what the device's source side (0.25 fF at the dark level, gate low) takes as the photodiode moves over the window. In the dark at ss_cold, with the level well above the balance, the meter read 4.5e-22 C while the photodiode fell by 1.6 uV, which is that capacitance times the move. The module adds C times (end less start) back. Without it the level at tt is about 0.7 mV off.
- **Tolerances.** The pixel runs carry reltol 1e-6, abstol 1e-18, vntol 1e-9 and chgtol 1e-22. Tighter settings stop with "timestep too small" on the photodiode's charge node.

## The operating point at the start of a row

Every run starts from its operating point, in which the column load and the follower's source have settled. In a running row they have not: 0.5 us into S1 the load's filtered gate is still moving after load_en switched at the row start, and the follower's source sits 0.37 mV above its settled level at tt. Through the follower's gate this puts the photodiode about 75 uV higher than the start level after one period from the balance level. The balance is still right in charge, so the steady cycle is taken from the second of two periods, whose drift is 0.44 uV at tt in the dark, 0.01 uV at ss_cold and 20 to 45 uV at 150 pA.

`level()` therefore reports the photodiode level at which a run started from its operating point 0.5 us into S1 gives a reset that balances the row. `cycle()` gives the photodiode and the follower's source at any phase before a row from the second period, for runs that start between rows.

## Check against the transient

The model bench runs the row-by-row transient at 1.8, 7.9, 34.4 and 150 pA. Each run covers two rows, so the map takes the photodiode from the start of the second row to the start of the third, with the load and the follower in their running state, and the start is moved until the second row repeats itself. `signoff sim signoff/gritta.toml model` on the tree of this note gives:

| Corner | Worst difference (row start and after reset) | Plain decks' search less the module, dark |
|---|---|---|
| tt | 0.088 mV | +0.010 mV |
| ss_cold | 0.099 mV | -0.037 mV |
| ff_hot | 0.098 mV | +0.004 mV |

After the reset the two agree within 0.04 mV at every corner. At the row start they differ by the follower-source kick above. The rows steady_transient_check (at most 1 mV) and steady_control_check (at most 0.5 mV) hold these figures.

| Corner | Dark level | Column v1 | alpha | Dark current | Pixel leakage |
|---|---|---|---|---|---|
| tt | 1.4965 V | 0.8651 V | 0.981 | 363 fA | 0.67 fA |
| ss_cold | 1.3509 V | 0.6483 V | 0.9996 | 6.19 fA | 1.9 aA |
| ff_hot | 1.5156 V | 0.9845 V | 0.108 | 55.3 pA | 294 fA |

At ss_cold the dark reset gives 1.3e-19 C a row, less than one electron, and the leakage follows temperature over five decades.

## Plain decks

benches/steady.control solves the same balance in ngspice's control language on the replica pixel of benches/levels.spice, and keeps the parameters that the decks read (replica_start, dark_col). Two things differ from the module:

- The replica holds its photodiode at the start level through a bench switch for a 5 us lead-in with the pixel selected and loaded, and its reset comes 0.6 us after the release. The sharing deck at tt, -20 C, 1.71 V reaches its operating point only by a transient, which left the replica's column at 10 uV. The old one-row search gave 1.202 V there and the module 1.438 V, and with the lead-in the deck gives 1.4381 V.
- The dark current, the leakage and the reset device's capacitance come from the held-node branches in the same runs (the last on a 0.2 V ramp), and the meter's resistor goes to 1 Ohm after the search, so that the decks' own DC and AC analyses see no floating node.

The six decks that include it (bootswitch, follower, gain, settle, sharing, stability) ran at tt, ss_cold and ff_hot with their crossings, in 3 to 7 window runs. bootswitch at ss_cold exits 1 because its leakage row reads 2.2 aA printed in pA, which the sign-off takes for a missing prefix. That is a figure of the bootswitch bench, not of the search.

## With the pixel of the fourth headroom attempt

While the bench pixel had a 1 um reset device and an 8 um follower (commits 9d248dc to ec79d42, doc/notes/pixel-headroom.md), two failures came up. Both fixes stay with the drawn pixel.

- **Window runs stalled at ff_hot.** At 0.41 pA and 38 pA the first window run stopped at t = 1.25 ps with "Timestep too small" on the photodiode's charge node or on the reset device's series source, under the pixel runs' abstol of 1e-18 A and chgtol of 1e-22 C. The pixel runs now use 0.1 fA and 1e-20 C with a first step of 0.1 ns. A sweep of the dark level and 16 levels from 5 fA to 150 pA then converged at tt, ss_cold and ff_hot in 5 to 11 window runs, and the reset's charge moved by a few parts per million against the tighter tolerances where both ran.
- **The plain decks' search missed by 0.85 mV at ss_cold.** steady_control_check read 0.8497 mV. The wider reset device put more capacitance on its source, and the search's correction of the meter by that capacitance times the photodiode's move is small against the dark reset's charge of about 0.13 fC. ngspice's default charge tolerance of 10 fC left both the meter and the move unresolved. A run of the search's deck with the deck's reltol and only chgtol at 1e-17 C gives 1.38342 V against the module's 1.38346 V, and with the pixel runs' tolerances 1.38344 V. The search now sets chgtol to 1e-17 C before every window run (an `option` line in the control block has to follow each `reset`, which gives the circuit the deck's options again) and puts the default back for the main run. The gain deck at tt then takes 18 s a sample against 11 s with the default, and steady_control_check reads +0.009, -0.040 and +0.011 mV at tt, ss_cold and ff_hot (`signoff sim signoff/gritta.toml model --corner tt,ss_cold,ff_hot`, commit 553c891).
