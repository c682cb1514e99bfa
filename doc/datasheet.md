# Gritta column readout, SKY130

Gritta reads one column of 3T pixels for a low-light fluorescence imager. For every row it samples the column at the end of integration (v1, on C1) and after the pixel's soft reset (v2, on C2), both 1 pF MIM capacitors behind bootstrapped switches. One trimmed buffer then drives v1, v2 and the DC level (v1+v2)/2 onto `out` in turn. The DC level is made by closing a switch between C1 and C2, so it costs no amplifier and no reference. Its main figure is a DC-level offset within 1 mV after trim.

The column contains the sampling core (C1, C2, both bootswitches, the share switch and dummies), the read selector, a PMOS-input two-stage Miller buffer with a 5-bit offset trim, the 5 uA column load, the bias mirrors and the row sequencer. The pixel, its photodiode and the reference current are bench blocks.

The plots of the levels, the trim and the settling are drawn by tools/plots.py from the `.ci/run` of commit 09b6ee2, the records by tools/records.py, and the layout by `make picture`.

![Sampling core](sampling_core.png)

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
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Bias current | 1 uA at tt and 27 C |
| Clock | 10 MHz |
| Start period | 5.6 us or more; the integration time is the period less 1.1 us |
| Column range | 0.15 V up to 0.1 V above the dark steady level of the pixel |
| Next stage | 2 pF |

The column must stay at 0.15 V or more while either capacitor holds a level, because the follower of the buffer loses its accuracy below that (row follower_bottom). The top of the range is the dark steady level of the soft reset, which the pixel reaches after many dark rows (0.816 V at tt, dclevel in the `.ci/run` of commit 09b6ee2). The follower tracks at least 0.1 V above it at every corner (row follower_headroom).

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

![Settling](plots/settling.png)

## Trim procedure

The trim code is found once for each column at the corner of use and kept in the next stage's register. The procedure is the one in gritta/trim.py, run on a dark row of the pixel at its steady level:

1. Set the code to 16 and run one row to prime the pixel.
2. Run a binary search on the sign of the measured DC-level offset (the DC-level output less the mean of the column at the s1 and s2 openings).
3. Walk to code-1 or code+1 while either gives a smaller offset.
4. Record the final code. It is a local minimum of the measured offset, found in at most 8 rows.

One code moves out by 0.8 mV, and codes 0 to 31 span -12.4 to +12.4 mV. The step follows gm of the input pair, so it holds within 10% of 0.8 mV over the corners and the crossings of supply and temperature. Over 20 mismatch samples at each corner the offset has a sigma of 1.05 to 1.08 mV before trim, and lies within 0.43 mV of zero after it (the `.ci/run` of commit 09b6ee2).

![Offset before and after trim](plots/trim.png)

## Specification

Every row of signoff/gritta.toml is given at each corner that it holds, as "schematic / extracted". The extracted figures are from the `.ci/run` of commit 09b6ee2 on a clean clone with an empty HOME, with the sampling core as Magic extracts it. The schematic figures are from `signoff run signoff/gritta.toml` on a clone of commit 4cb60a9 with the core's layout key taken out, so the core is simulated from spice/sampling_core.spice, which no longer carries the wire estimates that it had before it was drawn. At each corner the cell shows the figure nearest its limit, over the mismatch samples and the crossings of supply and temperature. The buffer, selector, load and bias are schematic in both runs. tools/datasheet_table.py writes the table from the two runs' spec/values.csv.

In both runs every row is met except pixel_swing_floor, and the 200 uV stretch on the swing noise is missed. The rows after the stretch rows are the project's own, from the design reviews and the model.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Whole column at 8 levels, worst tracking error of swing and DC level (dark-level offset removed), typical | at most 3 | mV | 0.3542 / 0.2884 |  |  |
| Whole column at 8 levels, worst tracking error of swing and DC level (dark-level offset removed) | at most 3 | mV | 0.3542 / 0.2884 | 0.3219 / 0.2893 | 0.3417 / 0.5511 |
| DC-level output offset after trim at the same corner, every mismatch sample | at least -1, at most 1 | mV | -0.359 / 0.4313 | -0.3371 / 0.342 | -0.3627 / -0.381 |
| Sigma of the DC-level output offset before trim | at most 3 | mV | 0.9546 / 1.063 | 0.9438 / 1.076 | 0.9687 / 1.048 |
| Trim search ends on a local minimum of the measured offset, every mismatch sample | at least 1 |  | 1 / 1 | 1 / 1 | 1 / 1 |
| DC-level error after trim, \|Vdc - (v2+v1)/2\|, swings 0 to 0.3 V | at least -3, at most 3 | mV | 0.2569 / 0.5099 | -0.4614 / -0.1302 | -0.3337 / -0.3746 |
| Column-to-column swing gain mismatch, sigma over mean | at most 0.005 |  | 5.962e-05 / 8.464e-05 |  |  |
| Buffer error 1 us after a 0.3 V step into the 2 pF next stage | at most 0.5 | mV |  | 0.095 / 0.095 |  |
| Held-level droop over 20 us, either sampling capacitor | at most 1 | mV |  |  | 0.1365 / 0.1747 |
| Column-referred noise on the swing output, estimate from .noise and kT/C | at most 300 | uV | 229.4 / 224.5 |  |  |
| Column-referred noise on the DC-level output, estimate from .noise and kT/C | at most 300 | uV | 138.5 / 136.8 |  |  |
| Column power, average over the 8-level readout | at most 180 | uW | 81.59 / 81.61 |  |  |
| Buffer loop phase margin in unity gain with the 2 pF next stage | at least 60 | deg | 79.55 / 79.55 | 85.44 / 85.44 | 73.37 / 73.37 |
| Real-number model against transistors, DC-level output, worst of 8 levels | at most 2 | mV | 0.4772 / 0.3646 | 0.4495 / 0.4904 | 0.4404 / 0.1159 |
| Failed checks of the self-checking sequencer bench, reset test included | at most 0 |  | 0 / 0 |  |  |
| Checks made by the sequencer bench | at least 1 |  | 101336 / 101336 |  |  |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | ns | 77.56 / 77.56 |  |  |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | ns | 0.1989 / 0.1989 |  |  |
| Detailed-route violations of the routed sequencer | at most 0 |  | 0 / 0 |  |  |
| Post trim offset stretch (stretch) | at least -0.6, at most 0.6 | mV | -0.359 / 0.4313 | -0.3371 / 0.342 | -0.3627 / -0.381 |
| Noise swing stretch (stretch) | at most 200 | uV | 229.4 / 224.5 |  |  |
| Noise dc stretch (stretch) | at most 200 | uV | 138.5 / 136.8 |  |  |
| Mean trim step over the mismatch samples, within 10% of 0.8 mV | at least 0.72, at most 0.88 | mV | 0.8219 / 0.8232 | 0.8011 / 0.8022 | 0.8271 / 0.8293 |
| Mean trim span from code 0 to code 31, at least 90% of 24.8 mV | at least 22.3 | mV | 25.48 / 25.52 | 24.83 / 24.87 | 25.64 / 25.71 |
| Trim span from code 0 to code 31 in every mismatch sample, at least 90% of 24.8 mV | at least 22.3 | mV | 24.39 / 24.57 | 23.7 / 23.88 | 24.76 / 24.83 |
| Highest follower input within 0.5 mV of the mid-range error, above the dark steady column level | at least 0.1 | V | 0.3787 / 0.3787 | 0.4516 / 0.4516 | 0.3345 / 0.3345 |
| Lowest follower input within 0.5 mV of the mid-range error | at most 0.15 | V | 0.05 / 0.05 | 0.05 / 0.05 | 0.15 / 0.15 |
| Effective buffer input capacitance with the selector, from the DC-level shift at swings of 0.15 and 0.3 V | at most 6 | fF | 1.554 / 1.996 | 2.777 / 0.595 | 0.834 / 4.114 |
| Hold node against the column 1 us after the switch closes | at most 0.1 | mV | 0 / 0 | 0 / 0 | 0.001 / 0.001 |
| Off leakage of a hold node over 20 us, column 0.3 V above and 0.2 V below | at most 20 | pA |  |  | 1.615 / 1.615 |
| Largest voltage across a terminal pair of any bootswitch device, the sampling device's gate to bulk aside, on closings across the whole column range | at most 1.95 | V | 1.836 / 1.836 | 1.76 / 1.76 | 1.917 / 1.917 |
| Column after a bright reset less a full 0.3 V swing, bench pixel after two 150 pA rows | at least 0.2 | V |  | 0.1453 / 0.1453 |  |
| Column where s1 opens in the second of two 150 pA rows, bench pixel | at least 0.2 | V |  | 0.2344 / 0.2344 |  |
| Column where s1 opens, move from the dark row to the 5 fA row | at most 0.5 | mV | 0.0842 / 0.0856 | 0.0993 / 0.0994 | 0.0254 / 0.0249 |
| DC-level error after trim over swings of 0 to 0.3 V, every mismatch sample | at least -3, at most 3 | mV | -0.4867 / 0.672 |  |  |
| Follower headroom above the dark steady level, at the crossings of supply and temperature | at least 0.1 | V | 0.4032 / 0.4032 | 0.4516 / 0.4516 | 0.3345 / 0.3345 |
| Lowest follower input within 0.5 mV of the mid-range error, at the crossings of supply and temperature | at most 0.15 | V | 0.055 / 0.055 | 0.05 / 0.05 | 0.15 / 0.15 |
| Buffer loop phase margin in unity gain with the 2 pF next stage, at the crossings of supply and temperature | at least 60 | deg | 75.8 / 75.8 | 78.54 / 78.54 | 73.24 / 73.24 |
| Buffer error 1 us after a 0.3 V step into the 2 pF next stage, at the crossings of supply and temperature | at most 0.5 | mV | 0.1603 / 0.1603 | 0.1959 / 0.1959 | 0.0885 / 0.0885 |
| Effective buffer input capacitance with the selector, at the crossings of supply and temperature | at most 6 | fF | 2.82 / 2.152 | 3.976 / 0.797 | 0.834 / 4.443 |
| Held-level droop over 20 us, either sampling capacitor, at the crossings of supply and temperature | at most 1 | mV | 0.3846 / 0.3448 | 0.5051 / 0.4761 | 0.2446 / 0.2162 |
| Hold node against the column 1 us after the switch closes, at the crossings of supply and temperature | at most 0.1 | mV | 0.0001 / 0.0001 | 0.0001 / 0.0001 | 0.001 / 0.001 |
| Largest voltage across a terminal pair of any bootswitch device, the sampling device's gate to bulk aside, on closings across the whole column range, at the crossings of supply and temperature | at most 1.95 | V | 1.929 / 1.929 | 1.931 / 1.931 | 1.917 / 1.917 |
| Off leakage of a hold node over 20 us, at the crossings of supply and temperature | at most 20 | pA | 1.615 / 1.615 | 1.616 / 1.616 | 1.615 / 1.615 |
| Trim step of the DAC bench, within 10% of 0.8 mV, at the crossings of supply and temperature | at least 0.72, at most 0.88 | mV | 0.8364 / 0.8364 | 0.8365 / 0.8365 | 0.8338 / 0.8338 |
| Column where s1 opens in the second of two 150 pA rows, at the crossings of supply and temperature | at least 0.2 | V | 0.3453 / 0.3453 | 0.2344 / 0.2344 | 0.4638 / 0.4638 |
| Effective buffer input capacitance on the C2 side in the model, from the shared level of the column run, any C2/C1 difference included | at least -6, at most 6 | fF | -1.364 / -1.61 | -0.5951 / -0.9869 | 0.4834 / 0.0319 |
| Move of v1, v2 or the DC level of the model from the first to the second row of a level, noise off, each level started from its steady level | at most 10 | uV | 0.069 / 0.069 | 0.017 / 0.017 | 0.003 / 0.002 |

## Transfer and the real-number model

The plot shows the DC level and the swing on out at tt at the readout's 8 photocurrents from 5 fA to 150 pA. The model bench's transistor rows (on bench phases) and the real-number model start every level from its own steady level. The readout, with the transistor-level sequencer, runs its levels one after another from the dark steady level, so each of its rows still carries the previous level's reset. At 34 pA the row integrates from the reset level of the 7.9 pA row, and its own reset ends about 50 mV lower, so v2 lands close to v1 and the swing is near zero. This lag of the soft reset is why the DC level is the more sensitive output at low light.

![DC level and swing against photocurrent](plots/levels.png)

The model (model/gritta_column.sv and model/pixel3t.sv) runs in Icarus with the sequencer RTL. It takes every parameter from block simulations at the corner under test, on the drawn core as extracted.

| Model section | Equation | Parameters from |
|---|---|---|
| Photodiode | C(V) dV/dt = -(Iph + Idark + Ileak), C(V) = C0((V0+phi)/(V+phi))^(1/3) + Cx(V) | capacitance run of the pixel, selected and loaded |
| Soft reset | adds I(V) = Is ln^2(1 + exp((VP - V)/(2 m UT))) while pix_rst is high | DC sweep of the reset device |
| Reset gate | each edge moves the photodiode by Cg vdd / C | step of the photodiode across the gate's fall |
| Follower | table of the column against the photodiode | DC sweep of follower, select and load |
| Samples | h = col + p0 + p1 col when s1 or s2 opens | column run on a driven follower |
| Sharing | H = (C1 h1 + (C2 + Cin) h2)/(C1 + C2 + Cin) + q | the same column run |
| Buffer | out = g in + offset + step (code - 15.5) | the same column run at codes 0, 16 and 31 |
| Noise | seeded Gaussian draws of the sample pair, the reads and the shared read | .noise of the noise bench, with kT/C |

The model's figures at each corner come from the model bench of the `.ci/run` of commit 09b6ee2, on the drawn core as extracted. The model and the transistors agree on the DC level within 0.5 mV at every level and corner, against 2 mV.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC level, model less transistors, worst of 8 levels | mV | 0.3646 | 0.4904 | 0.1159 |
| Largest relative miss of the reset law |  | 0.0339 | 0.028 | 0.045 |
| Pixel devices on the photodiode at the reset level | fF | 2.126 | 2.249 | 2.077 |
| Photodiode step at the reset gate's fall | mV | -14.83 | -13.18 | -16.59 |
| Photodiode leakage at the reset level | pA | 1.354 | 1.127 | 1.923 |
| C1 pedestal at col = 0 | mV | -0.1945 | -0.1564 | -0.2257 |
| C2 pedestal at col = 0 | mV | -0.3599 | -0.2083 | -0.5661 |
| Effective input capacitance on C2 in SHARE | fF | -1.61 | -0.9869 | 0.0319 |
| Share switch step | mV | -0.0476 | -0.0958 | -0.0539 |
| Buffer gain |  | 0.9998 | 0.9994 | 0.9999 |
| Buffer offset at the centre of the trim range | mV | 0.071 | 0.1781 | -0.2619 |
| Trim step | mV | 0.8254 | 0.804 | 0.8336 |

## Low-light records

The records come from the model at tt over 16 photocurrents from 5 fA to 150 pA, 64 rows a level, every level from its own steady level (`make records`, doc/records/low_light.csv). With noise switched off the 64 rows of a level spread by 0.67 uV at most. Every figure is an estimate. The column's noise comes from ngspice .noise with kT/C, and the total adds the photodiode's shot noise and the soft reset's kT/2C.

![Low-light records](records/low_light.png)

- The swing SNR is the mean swing over its standard deviation.
- Below about 1 pA the swing is that of the bench pixel's leakage, 1.35 pA from ngspice's gmin across the reset device's source junction (doc/notes/pixel-gmin-leak.md). The records there show the column at that leakage, not at the photocurrent alone.
- The soft reset's noise has a memory of many rows, so 64 rows give DC-level noise figures that scatter by a factor of about 2 between neighbouring levels.

The table is the record of `make records` at commit 4cb60a9.

| Photocurrent (A) | Mean swing (mV) | Swing SNR, column | DC-level noise, column (uV) | Swing SNR, total | DC-level noise, total (uV) |
|---|---|---|---|---|---|
| 5e-15 | 2.649 | 12.8 | 125 | 6.38 | 844 |
| 9.94e-15 | 2.701 | 11.4 | 123 | 6.57 | 682 |
| 1.98e-14 | 2.752 | 11.7 | 143 | 6.17 | 568 |
| 3.93e-14 | 2.706 | 10.3 | 119 | 5.36 | 704 |
| 7.81e-14 | 2.726 | 11.3 | 143 | 6.22 | 614 |
| 1.55e-13 | 2.918 | 14 | 137 | 6.97 | 511 |
| 3.09e-13 | 3.108 | 14.7 | 132 | 8.27 | 730 |
| 6.14e-13 | 3.568 | 16.3 | 143 | 7 | 807 |
| 1.22e-12 | 4.369 | 21.4 | 138 | 11.6 | 773 |
| 2.43e-12 | 6.048 | 28.7 | 144 | 13 | 518 |
| 4.83e-12 | 9.446 | 39.5 | 138 | 17.8 | 540 |
| 9.6e-12 | 16.21 | 69.1 | 132 | 29.2 | 538 |
| 1.91e-11 | 29.59 | 154 | 142 | 50.3 | 428 |
| 3.79e-11 | 56.03 | 252 | 109 | 63.2 | 511 |
| 7.54e-11 | 108.2 | 598 | 145 | 92.7 | 578 |
| 1.5e-10 | 209.9 | 826 | 136 | 120 | 949 |

## Area and power

The drawn sampling core is 10292 um2 (signoff/core.toml, its bounding box). The sequencer is 828 um2 of sky130_fd_sc_hd cells after synthesis in the stock flow, placed in a core of 2545 um2 (doc/notes/sequencer-flow.md). The buffer, selector, load and bias are not drawn yet, so the column's whole area is not known. The column draws 81.6 uW at tt, 1.8 V and 27 C, averaged over the 8-level readout (the same run).

## Known limits

- The pixel's column after a bright reset less a full 0.3 V swing reaches 0.145 V at ss_cold in the same run, against the 0.2 V floor (row pixel_swing_floor, three recorded attempts). v1 itself stays above 0.2 V.
- A 1 V step on out settles to 2.78 mV down and 1.76 mV up in 0.8 us at ss, 85 C and 1.89 V, against a 0.5 mV aim (settle bench, `.ci/run` of commit 01e5c60). The rows' 0.3 V step meets 0.5 mV.
- The sequencer's 35 to 75 ps edges raise the bootswitch's largest terminal voltage to 1.994 V at ss, -20 C, 1.89 V in hand-run copies of the bootswitch deck, against 1.931 V with the bench's 1 ns edges and a 1.95 V limit (doc/notes/bootswitch-stress.md).
- The benches do not resolve photocurrents below the 1.35 pA of gmin leakage of the bench pixel.
- The swing noise misses the 200 uV stretch row (224.5 uV at tt), which gates nothing.

The first four stand in signoff/pending with their figures.
