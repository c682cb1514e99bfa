# Gritta column readout, SKY130

Gritta reads one column of 3T pixels for a low-light fluorescence imager. For every row it samples the column at the end of integration (v1, on C1) and after the pixel's soft reset (v2, on C2), both 1 pF MIM capacitors behind bootstrapped switches. One trimmed buffer then drives v1, v2 and the DC level (v1+v2)/2 onto `out` in turn. The DC level is made by closing a switch between C1 and C2, so it costs no amplifier and no reference. Its main figure is a DC-level offset within 1 mV after trim.

The column contains the sampling core (C1, C2, both bootswitches, the share switch and dummies), the read selector, a PMOS-input two-stage Miller buffer with a 5-bit offset trim, the 5 uA column load, the bias mirrors and the row sequencer. The pixel, its photodiode and the reference current are bench blocks.

The plots of the levels, the trim and the settling are drawn by tools/plots.py from the `.ci/run` of commit 97e65e3, the records by tools/records.py (commit 7bfe663), and the layout by `make picture`.

![Sampling core](sampling_core.png)

![Buffer](buffer.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| col | analog in | column line of the pixel array |
| out | analog out | v1, v2 and the DC level in turn, into a 2 pF next stage |
| ibias | analog in | 1 uA at tt and 27 C, sourced into the pin, following 1/R of a high_po resistor |
| clk | in | 10 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | row strobe, taken on a rising clock edge while no row runs |
| trim0 to trim4 | in | offset trim code, trim4 the MSB; a higher code raises out |
| pix_sel, pix_rst | out | row select and soft reset for the pixel row driver |
| phase0, phase1 | out | which level is on out (0 idle, 1 v1, 2 v2, 3 DC level) |

## Operating conditions

| Parameter | Range |
|---|---|
| Process | the kit's tt, ss and ff corners, with the crossings of supply and temperature; the skewed corners sf and fs are not signed off |
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Bias current | 1 uA at tt and 27 C |
| Clock | 10 MHz |
| Start period | 5.6 us or more; the integration time is the period less 1.1 us |
| Column range | 0.15 V up to 0.1 V above the dark steady level of the pixel |
| Next stage | 2 pF |

The column must stay at 0.15 V or more while either capacitor holds a level, because the follower of the buffer loses its accuracy below that (row follower_bottom). The top of the range is the column at the dark steady level of the soft reset, which the pixel reaches after many dark rows: 0.866, 0.648 and 1.065 V at tt, ss_cold and ff_hot (model bench, `.ci/run` of commit 97e65e3). The follower tracks at least 0.19 V above it at every signed-off corner and crossing (row follower_headroom_crossings).

The skewed corners are not signed off, and the column range does not hold there (`make skew-corners` at commit e2a5991 and hand-run copies of its deck, doc/notes/skewed-corners.md):

- At sf when cold the buffer's input range ends below the dark steady column, so the dark level is not read: the follower's top is 0.90 V against a dark column of 0.920 V at -20 C and 1.71 V (read from the part of the sweep that converged, since the sweep stops converging just above it where the output leaves for the supply), and 1.08 V against 1.088 V at 1.89 V. Above its top the output runs to the supply. At sf the kit's NMOS are fast, which lifts the pixel's column, and its PMOS slow, which lowers the top of the buffer's pfet_01v8_lvt pair. At 27 C the top is 47 mV above the dark column, short of the 0.1 V that the range needs, and at 85 C it is 137 mV or more.
- At fs the follower's bottom is 0.16 V at -20 C, 0.19 to 0.195 V from 27 to 60 C and 0.14 V at 85 C, against the 0.15 V bottom of the column range.

## Row sequence

One `start` pulse runs one row. Cycles are counted from the edge that takes `start`.

| Cycles | Asserted | On out | phase |
|---|---|---|---|
| 0 to 10 | pix_sel, load_en, s1, rd1 | the column (C1 tracks) | 0 |
| 11 to 21 | pix_sel, load_en, pix_rst, rd1 | v1 | 1 |
| 21 to 24 | pix_sel, load_en, rd1 | v1 | 1 |
| 25 to 35 | pix_sel, load_en, s2, rd2 | the column (C2 tracks) | 0 |
| 35 to 45 | pix_sel, load_en, rd2 | v2 | 2 |
| 45 to 55 | pix_sel, load_en, share, rd2 | DC level | 3 |

- s1, s2, share, rd1, rd2 and load_en are the sequencer's strobes inside the column.
- The next stage should take each level at the end of its phase, after about 1 us of settling into 2 pF.
- The pixel stays selected until SHARE ends, and s2 opens 2 us before pix_sel falls.
- A `start` during a row is ignored. A start held high runs rows back to back every 5.6 us.
- Between rows the load current is steered to vdd, so the load stays saturated.
- After power-up, hold rst_n low until the supply is up and for 15 us more, and discard the first row. Rows started while the buffer's bias is still settling read wrong levels: after a 0.1 us supply ramp the buffer comes within 2 mV of its input 4.6 to 9.7 us after the ramp ends (ff_hot to ss_cold), and after a 10 us ramp 0.3 to 3.5 us after it (`make powerup` at commit b4b5b77, doc/notes/power-up.md). The first row has no integration behind it in any case, because a row integrates from the soft reset of the row before. The trim procedure's priming row is that row, so trim starts after it.

![Settling](plots/settling.png)

## Trim procedure

The trim code is found once for each column at the corner of use and kept in the next stage's register. The procedure is the one in gritta/trim.py, run on a dark row of the pixel at its steady level:

1. Set the code to 16 and run one row to prime the pixel.
2. Run a binary search on the sign of the measured DC-level offset (the DC-level output less the mean of the column at the s1 and s2 openings).
3. Walk to code-1 or code+1 while either gives a smaller offset.
4. Record the final code. It is a local minimum of the measured offset, found in at most 8 rows.

One code moves out by 0.8 mV, and codes 0 to 31 span -12.4 to +12.4 mV. The step follows gm of the input pair, so it holds within 10% of 0.8 mV over the corners and the crossings of supply and temperature. Over 20 mismatch samples at each corner the offset has a sigma of 1.05 to 1.08 mV before trim, and lies within 0.44 mV of zero after it (the `.ci/run` of commit 97e65e3).

![Offset before and after trim](plots/trim.png)

## Specification

Every row of signoff/gritta.toml is given at each corner that it holds, as "schematic / extracted". The extracted figures are from the `.ci/run` of commit 77318d6 on a clean clone with an empty HOME, with the sampling core and the buffer as Magic extracts them. No whole run on the schematics of this design was finished, so the schematic figures are still those of the datasheet of commit 1a7d745, from `signoff run signoff/gritta.toml` on a clone of commit 97e65e3 with the core's layout key taken out. That design had the buffer's schematic with its well estimates, the 1.5 um XCBAL and no input stage in the bootswitch. At each corner the cell shows the figure nearest its limit, over the mismatch samples and the crossings of supply and temperature. The selector, load and bias are schematic in both runs. tools/datasheet_table.py writes the table (`--earlier` takes the schematic figures from that datasheet).

In the extracted run every row is met except pixel_swing_floor, follower_bottom and follower_bottom_crossings (0.155 V at ff and 85 C against 0.15 V), and the 200 uV stretch on the swing noise is missed. In the schematic run the droop bench's operating point did not converge at ss, -20 C, 1.89 V, so its crossings are missing. The rows after the stretch rows are the project's own, from the design reviews and the model.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Whole column at 8 levels, worst tracking error of swing and DC level (dark-level offset removed), typical | at most 3 | mV | 0.3763 / 0.254 |  |  |
| Whole column at 8 levels, worst tracking error of swing and DC level (dark-level offset removed) | at most 3 | mV | 0.3763 / 0.254 | 0.3488 / 0.2477 | 0.3475 / 0.3437 |
| DC-level output offset after trim at the same corner, every mismatch sample | at least -1, at most 1 | mV | 0.3717 / 0.4055 | 0.3329 / 0.3457 | 0.3664 / 0.4292 |
| Sigma of the DC-level output offset before trim | at most 3 | mV | 0.9552 / 0.9564 | 0.9407 / 0.936 | 0.9664 / 0.9767 |
| Trim search ends on a local minimum of the measured offset, every mismatch sample | at least 1 |  | 1 / 1 | 1 / 1 | 1 / 1 |
| DC-level error after trim, \|Vdc - (v2+v1)/2\|, swings 0 to 0.3 V | at least -3, at most 3 | mV | 0.2674 / 0.4298 | -0.4504 / -0.2065 | -0.3215 / -0.3714 |
| Column-to-column swing gain mismatch, sigma over mean | at most 0.005 |  | 5.914e-05 / 6.094e-05 |  |  |
| Buffer error 1 us after a 0.3 V step into the 2 pF next stage | at most 0.5 | mV |  | 0.0938 / 0.0033 |  |
| Held-level droop over 20 us, either sampling capacitor | at most 1 | mV |  |  | 0.0535 / 0.0961 |
| Column-referred noise on the swing output, estimate from .noise and kT/C | at most 300 | uV | 228.8 / 214.8 |  |  |
| Column-referred noise on the DC-level output, estimate from .noise and kT/C | at most 300 | uV | 141 / 133.9 |  |  |
| Column power, average over the 8-level readout | at most 180 | uW | 82.57 / 82.29 |  |  |
| Buffer loop phase margin in unity gain with the 2 pF next stage | at least 60 | deg | 79.25 / 75.64 | 85 / 81.29 | 73.17 / 69.63 |
| Real-number model against transistors, DC-level output, worst of 8 levels | at most 2 | mV | 0.1788 / 0.246 | 0.2651 / 0.2529 | 0.2641 / 0.2159 |
| Failed checks of the self-checking sequencer bench, reset test included | at most 0 |  | 0 / 0 |  |  |
| Checks made by the sequencer bench | at least 1 |  | 101336 / 101336 |  |  |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | ns | 77.56 / 77.56 |  |  |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | ns | 0.1989 / 0.1989 |  |  |
| Detailed-route violations of the routed sequencer | at most 0 |  | 0 / 0 |  |  |
| Post trim offset stretch (stretch) | at least -0.6, at most 0.6 | mV | 0.3717 / 0.4055 | 0.3329 / 0.3457 | 0.3664 / 0.4292 |
| Noise swing stretch (stretch) | at most 200 | uV | 228.8 / 214.8 |  |  |
| Noise dc stretch (stretch) | at most 200 | uV | 141 / 133.9 |  |  |
| Mean trim step over the mismatch samples, within 10% of 0.8 mV | at least 0.72, at most 0.88 | mV | 0.8135 / 0.809 | 0.7936 / 0.7917 | 0.8182 / 0.8145 |
| Mean trim span from code 0 to code 31, at least 90% of 24.8 mV | at least 22.3 | mV | 25.22 / 25.08 | 24.6 / 24.54 | 25.36 / 25.25 |
| Trim span from code 0 to code 31 in every mismatch sample, at least 90% of 24.8 mV | at least 22.3 | mV | 24.14 / 24.23 | 23.46 / 23.59 | 24.49 / 24.42 |
| Highest follower input within 0.5 mV of the mid-range error, above the dark steady column level | at least 0.1 | V | 0.3293 / 0.3293 | 0.3217 / 0.3217 | 0.3346 / 0.3346 |
| Lowest follower input within 0.5 mV of the mid-range error | at most 0.15 | V | 0.05 / 0.05 | 0.05 / 0.05 | 0.145 / 0.155 |
| Effective buffer input capacitance with the selector, from the DC-level shift at swings of 0.15 and 0.3 V | at most 6 | fF | 1.674 / 1.075 | 2.892 / 0.644 | 0.748 / 3.38 |
| Hold node against the column 1 us after the switch closes | at most 0.1 | mV | 0 / 0 | 0 / 0 | 0.0001 / 0.0002 |
| Off leakage of a hold node over 20 us, column 0.3 V above and 0.2 V below | at most 20 | pA |  |  | 0.5537 / 0.5537 |
| Largest voltage across a terminal pair of any bootswitch device, the sampling device's gate to bulk aside, on closings across the whole column range | at most 1.95 | V | 1.836 / 1.828 | 1.759 / 1.759 | 1.914 / 1.914 |
| Column after a bright reset less a full 0.3 V swing, bench pixel after two 150 pA rows | at least 0.2 | V |  | 0.1458 / 0.1458 |  |
| Column where s1 opens in the second of two 150 pA rows, bench pixel | at least 0.2 | V |  | 0.2362 / 0.2362 |  |
| Largest move of a measured pixel's photodiode where s1 opens, against its steady cycle at that phase, over the levels | at most 0.5 | mV | 0.0623 / 0.0619 | 0.0769 / 0.0762 | 0.0486 / 0.0464 |
| Readout levels whose output swing does not exceed that of the next dimmer level, dark included | at most 0 |  | 0 / 0 | 0 / 0 | 0 / 0 |
| DC-level error after trim over swings of 0 to 0.3 V, every mismatch sample | at least -3, at most 3 | mV | -0.4849 / 0.5548 |  |  |
| Follower headroom above the dark steady level, at the crossings of supply and temperature | at least 0.1 | V | 0.2638 / 0.2638 | 0.3217 / 0.3217 | 0.1909 / 0.1909 |
| Lowest follower input within 0.5 mV of the mid-range error, at the crossings of supply and temperature | at most 0.15 | V | 0.055 / 0.055 | 0.05 / 0.05 | 0.145 / 0.155 |
| Buffer loop phase margin in unity gain with the 2 pF next stage, at the crossings of supply and temperature | at least 60 | deg | 75.62 / 72.27 | 78.29 / 74.75 | 73.07 / 69.54 |
| Buffer error 1 us after a 0.3 V step into the 2 pF next stage, at the crossings of supply and temperature | at most 0.5 | mV | 0.1617 / 0.0691 | 0.1973 / 0.0392 | 0.09 / 0.3161 |
| Effective buffer input capacitance with the selector, at the crossings of supply and temperature | at most 6 | fF | 2.728 / 1.553 | 4.177 / 1.644 | 1.734 / 4.877 |
| Held-level droop over 20 us, either sampling capacitor, at the crossings of supply and temperature | at most 1 | mV | not run / 0.0891 | not run / 0.0793 | not run / 0.0968 |
| Hold node against the column 1 us after the switch closes, at the crossings of supply and temperature | at most 0.1 | mV | 0.001 / 0.0001 | 0.0001 / 0 | 0.0002 / 0.0002 |
| Largest voltage across a terminal pair of any bootswitch device, the sampling device's gate to bulk aside, on closings across the whole column range, at the crossings of supply and temperature | at most 1.95 | V | 1.927 / 1.919 | 1.927 / 1.926 | 1.922 / 1.917 |
| Off leakage of a hold node over 20 us, at the crossings of supply and temperature | at most 20 | pA | 0.5329 / 0.5329 | 0.5303 / 0.5303 | 0.5537 / 0.5537 |
| Trim step of the DAC bench, within 10% of 0.8 mV, at the crossings of supply and temperature | at least 0.72, at most 0.88 | mV | 0.8262 / 0.8262 | 0.8253 / 0.8255 | 0.825 / 0.8245 |
| Column where s1 opens in the second of two 150 pA rows, at the crossings of supply and temperature | at least 0.2 | V | 0.3473 / 0.3473 | 0.2362 / 0.2362 | 0.4659 / 0.4659 |
| Effective buffer input capacitance on the C2 side in the model, from the shared level of the column run, any C2/C1 difference included | at least -6, at most 6 | fF | -1.389 / -2.338 | -0.7119 / -2.163 | 0.4705 / -0.4321 |
| Move of v1, v2 or the DC level of the model from the first to the second row of a level, noise off, each level started from its steady level | at most 10 | uV | 0.413 / 0.413 | 0.705 / 0.705 | 0.215 / 0.215 |
| Steady level of the charge balance against the row-by-row transient, 1.8 to 150 pA, at the start of a row and after its reset | at most 1 | mV | 0.0884 / 0.0884 | 0.0992 / 0.0992 | 0.0979 / 0.0979 |
| Dark steady level of the plain decks' search less that of the steady-level module | at least -0.5, at most 0.5 | mV | 0.0201 / 0.0201 | 0.0231 / 0.0231 | -0.0065 / -0.0065 |

## Transfer and the real-number model

The plot shows the DC level and the swing on out at tt at the readout's 8 photocurrents from 5 fA to 150 pA. Every level is read from a pixel at its own steady state, found by the charge balance of the soft reset and the integration (gritta/steady.py). The readout, with the transistor-level sequencer and the clock running free, reads each level in an ngspice run of its own, after a row of another pixel at the level below, and the dark level after a row of another dark pixel. The model bench's transistor rows on bench phases and the real-number model start from the same steady levels. The DC level falls with light from the first level on, while the swing stays near the dark current's own swing up to about 0.1 pA. This lag of the soft reset is why the DC level is the more sensitive output at low light.

The bench-phase rows start from their operating point 0.5 us into S1, where the follower's source is already tied to the load, so they lack the kick that a running row's select puts on the photodiode, and their swing at the dim levels reads about 0.19 mV below the readout's.

| Level | DC level at tt (V) | Swing at tt (mV) | DC level less dark, tt (mV) | Swing less dark, tt (mV) | DC level less dark, ss_cold (mV) | Swing less dark, ss_cold (mV) |
|---|---|---|---|---|---|---|
| dark | 0.8649 | 0.5550 | | | | |
| 5 fA | 0.8645 | 0.5621 | -0.432 | 0.0071 | -14.832 | 0.0030 |
| 21.8 fA | 0.8631 | 0.5861 | -1.843 | 0.0311 | -37.765 | 0.0232 |
| 95.1 fA | 0.8575 | 0.6908 | -7.349 | 0.1357 | -69.816 | 0.1221 |
| 0.415 pA | 0.8408 | 1.1477 | -24.080 | 0.5927 | -105.213 | 0.5604 |
| 1.81 pA | 0.8083 | 3.1406 | -56.592 | 2.5855 | -141.484 | 2.4656 |
| 7.89 pA | 0.7657 | 11.7855 | -99.186 | 11.2305 | -178.344 | 10.7074 |
| 34.4 pA | 0.7154 | 49.1592 | -149.519 | 48.6041 | -220.214 | 46.2761 |
| 150 pA | 0.6134 | 208.0647 | -251.490 | 207.5097 | -314.334 | 196.3984 |

The table is the readout of the `.ci/run` of commit 97e65e3. At ff_hot the 55 pA of dark current swamps the dim levels, and 5 fA moves the DC level by 5 uV.

![DC level and swing against photocurrent](plots/levels.png)

The model (model/gritta_column.sv and model/pixel3t.sv) runs in Icarus with the sequencer RTL. It takes every parameter from block simulations at the corner under test, on the drawn core as extracted.

| Model section | Equation | Parameters from |
|---|---|---|
| Photodiode | C(V) dV/dt = -(Iph + Idark + Ileak), C(V) = C0((V0+phi)/(V+phi))^(1/3) + Cx(V) | capacitance run of the pixel, selected and loaded |
| Soft reset | adds I(V) = Is ln^2(1 + exp((VP - V)/(2 m UT))) while pix_rst is high | DC sweep of the reset device |
| Reset gate | each edge puts the charge Cg vdd on the photodiode, through the charge law | step of the photodiode across the gate's fall |
| Follower | table of the column against the photodiode | DC sweep of follower, select and load |
| Samples | h = col + p0 + p1 col when s1 or s2 opens | column run on a driven follower |
| Sharing | H = (C1 h1 + (C2 + Cin) h2)/(C1 + C2 + Cin) + q | the same column run |
| Buffer | out = g in + offset + step (code - 15.5) | the same column run at codes 0, 16 and 31 |
| Noise | seeded Gaussian draws of the sample pair, the reads and the shared read; shot noise of the photocurrent, the dark current and the reset's own charge | .noise of the noise bench from 1 Hz, with kT/C |

The model's figures at each corner come from the model bench of the `.ci/run` of commit 97e65e3, on the drawn core as extracted. The model and the transistors agree on the DC level within 0.29 mV at every level and corner, against 2 mV.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC level, model less transistors, worst of 8 levels | mV | 0.266 | 0.2841 | 0.2688 |
| Largest relative miss of the reset law |  | 0.0339 | 0.028 | 0.045 |
| Pixel devices on the photodiode at the reset level | fF | 2.126 | 2.249 | 2.077 |
| Photodiode step at the reset gate's fall | mV | -14.82 | -13.18 | -16.59 |
| Photodiode leakage at the reset level, reset gate low | fA | 0.6901 | 0.001886 | 313.7 |
| Photodiode dark current | fA | 363.4 | 6.192 | 55316 |
| Dark steady level of the photodiode | V | 1.496 | 1.351 | 1.516 |
| Slope of the reset map at the dark steady level |  | 0.9814 | 0.9996 | 0.108 |
| C1 pedestal at col = 0 | mV | -0.3348 | -0.212 | -0.4264 |
| C2 pedestal at col = 0 | mV | -0.3708 | -0.2163 | -0.5645 |
| Effective input capacitance on C2 in SHARE | fF | -1.628 | -1.089 | 0.0211 |
| Share switch step | mV | -0.0392 | -0.0831 | -0.0474 |
| Buffer gain |  | 1 | 0.9999 | 0.9999 |
| Buffer offset at the centre of the trim range | mV | -0.0355 | 0.0881 | -0.2833 |
| Trim step | mV | 0.8164 | 0.7956 | 0.8246 |

## Low-light records

The records come from the model at tt and at ss_cold over 16 photocurrents from 5 fA to 150 pA, 64 rows a level, every level from its own steady level (`make records` at commit 7bfe663, doc/records/low_light.csv, doc/notes/low-light-records.md). Every noise figure is an estimate. The column's noise comes from ngspice .noise with kT/C, integrated from 1 Hz on the DC level, which has no correlated double sampling. The total adds the photodiode's shot noise and the shot noise of the soft reset's own charge.

Each corner's records carry that corner's background:

| Corner | Dark current | Pixel leakage at the dark level | Dark steady photodiode |
|---|---|---|---|
| tt, 27 C | 363 fA | 0.67 fA | 1.4965 V |
| ss_cold, -20 C | 6.19 fA | 1.9 aA | 1.3509 V |

![Low-light records](records/low_light.png)

- The displacements are taken from the dark level. Below 0.1 pA the DC level moves 55 to 60 times as far as the swing at tt, and 617 to 2240 times at ss_cold, where the 5 fA row nearly doubles the dark current. "CMOS-Based Active Pixel for Low-Light-Level Detection" (Section II-B, Fig. 5) finds more than 20 times for its pixel.
- The SNR of both outputs is the displacement over the standard deviation of 64 rows. The DC level's SNR is above the swing's at every level up to 150 pA at both corners, so the crossing of the paper's Fig. 7 lies above this range.
- Near the dark level the reset map's slope alpha is 0.981 at tt and 0.9993 at ss_cold, so a level relaxes over about 50 and 1400 rows, and 64 rows understate its noise. The stationary noise of the reset and integration loop, with the v1 and v2 correlation kept and the soft reset's own shot noise, is 0.72 mV at 5 fA at tt and 0.64 mV at ss_cold. The Appendix's equation 18 as printed gives 1.6 and 7.3 mV there, and the records give both.
- After a step from dark to a level, the DC level settles within its noise in at most 139 rows at tt and 7508 rows at ss_cold, and back to dark in at most 251 and 13668 rows. The paper reports at most six cycles for its pixel, which resets a larger photodiode for longer.

Every third level of each corner and the brightest, from doc/records/low_light.csv:

| Corner | Photocurrent (A) | DC level less dark (mV) | Swing less dark (mV) | DC-level SNR, 64 rows | Swing SNR, 64 rows | Stationary DC-level noise (uV) | DC-level SNR, stationary | Rows to settle from dark |
|---|---|---|---|---|---|---|---|---|
| tt | 5e-15 | -0.4304 | 0.007162 | 1.138 | 0.03164 | 724 | 0.5946 | 8 |
| tt | 3.93e-14 | -3.234 | 0.05629 | 11.76 | 0.2506 | 723 | 4.471 | 121 |
| tt | 3.09e-13 | -19.39 | 0.4431 | 35.07 | 2.139 | 721 | 26.89 | 112 |
| tt | 2.43e-12 | -64.41 | 3.473 | 118.3 | 11.63 | 710 | 90.75 | 43 |
| tt | 1.91e-11 | -127.7 | 27.08 | 240 | 44.37 | 674 | 189.4 | 10 |
| tt | 1.5e-10 | -251.7 | 207.8 | 274.6 | 117 | 992 | 253.6 | 3 |
| ss_cold | 5e-15 | -14.78 | 0.006601 | 132.1 | 0.0357 | 640 | 23.1 | 7508 |
| ss_cold | 3.93e-14 | -49.75 | 0.05283 | 225.5 | 0.3145 | 637 | 78.1 | 2334 |
| ss_cold | 3.09e-13 | -97.94 | 0.4189 | 228.4 | 2.645 | 633 | 154.8 | 409 |
| ss_cold | 2.43e-12 | -148.8 | 3.29 | 353.4 | 10.66 | 620 | 239.9 | 68 |
| ss_cold | 1.91e-11 | -202.1 | 25.7 | 504.3 | 47.42 | 591 | 342 | 12 |
| ss_cold | 1.5e-10 | -314.8 | 196.8 | 383.7 | 134.9 | 940 | 334.9 | 4 |

## Area and power

The drawn sampling core is 10821 um2 and the drawn buffer 66025 um2 (signoff/core.toml and signoff/buffer.toml, their bounding boxes). The sequencer is 828 um2 of sky130_fd_sc_hd cells after synthesis in the stock flow, placed in a core of 2545 um2 (doc/notes/sequencer-flow.md). The selector, load and bias are not drawn yet, so the column's whole area is not known. The column draws 82.6 uW at tt, 1.8 V and 27 C with the 10 MHz clock running free, averaged over the 8 levels of the readout: each level's power is the energy of its measured row plus the idle power over the rest of a 21.1 us row period, both measured in its run (the `.ci/run` of commit 97e65e3, doc/notes/readout-power.md). It draws 73.1 uW at ss_cold and 96.0 uW at ff_hot.

## Known limits

- The pixel's column after a bright reset less a full 0.3 V swing reaches 0.146 V at ss_cold, against the 0.2 V floor (row pixel_swing_floor, four recorded attempts, doc/notes/pixel-headroom.md). v1 itself stays above 0.2 V. A pixel that meets the floor lifts the dark column past the top of the buffer's input range at ff and -20 C.
- A step from 0.15 V to 0.1 V above the dark column settles to 4.06 mV down (ss, -20 C, 1.89 V) and 3.45 mV up (ss, 85 C, 1.89 V) in 0.8 us, and to 23.5 mV down and 18.9 mV up at ff_hot_rchigh, against a 0.5 mV aim, on the drawn buffer (settle bench, `.ci/run` of commit 77318d6). The rows' 0.3 V step meets 0.5 mV.
- With the drawn buffer the follower leaves its 0.5 mV band at 0.155 V at ff and 85 C, against the 0.15 V of the column range (rows follower_bottom and follower_bottom_crossings). Every other corner and crossing follows down to 0.05 or 0.055 V.
- The column remembers a bright row: read after a 150 pA row, a dark row swings 59 uV more and its DC error moves 52 uV, while the column load's filtered gate recovers (doc/notes/readout-steady-levels.md).
- A dim pixel's DC level takes hundreds of rows at tt and thousands at ss_cold to settle after a change of light.
- The swing noise misses the 200 uV stretch row (214.8 uV at tt), which gates nothing.
- The skewed corners sf and fs are not signed off, and the column range does not hold at sf at -20 and 27 C, nor at fs from -20 to about 80 C (Operating conditions).
- The first row after power-up is discarded (Row sequence).

The first three stand in signoff/pending with their figures.
