# Gritta column readout, SKY130

Gritta reads one column of 3T pixels for a low-light fluorescence imager. For every row it samples the column at the end of integration (v1, on C1) and after the pixel's soft reset (v2, on C2), both 1 pF MIM capacitors behind bootstrapped switches. One trimmed buffer then drives v1, v2 and the DC level (v1+v2)/2 onto `out` in turn. The DC level is made by closing a switch between C1 and C2, so it costs no amplifier and no reference. Its main figure is a DC-level offset within 1 mV after trim.

The column contains the sampling core (C1, C2, both bootswitches, the share switch and dummies), the read selector, a PMOS-input two-stage Miller buffer with a 5-bit offset trim, the 5 uA column load, the bias mirrors and the row sequencer. The pixel, its photodiode and the reference current are bench blocks.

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

The column must stay at 0.15 V or more while either capacitor holds a level, because the follower of the buffer loses its accuracy below that (row follower_bottom). The top of the range is the dark steady level of the soft reset, which the pixel reaches after many dark rows, 0.82 V at tt. The follower tracks at least 0.1 V above it at every corner (row follower_headroom).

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

One code moves out by 0.8 mV, and codes 0 to 31 span -12.4 to +12.4 mV. The step follows gm of the input pair, so it holds within 10% of 0.8 mV over the corners and the crossings of supply and temperature.

![Offset before and after trim](plots/trim.png)

## Specification

RESULTS_TABLE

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

MODEL_TABLE

## Low-light records

The records come from the model at tt over 16 photocurrents from 5 fA to 150 pA, 64 rows a level, every level from its own steady level (`make records`, doc/records/low_light.csv). With noise switched off the rows of a level move by less than 1 uV. Every figure is an estimate. The column's noise comes from ngspice .noise with kT/C, and the total adds the photodiode's shot noise and the soft reset's kT/2C.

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

The drawn sampling core is AREA_CORE um2. The sequencer is CELLS_SEQ um2 of sky130_fd_sc_hd cells after synthesis in the stock flow. The buffer, selector, load and bias are not drawn yet, so the column's whole area is not known. The column draws POWER_UW uW at tt, 1.8 V and 27 C, averaged over the 8-level readout.

## Known limits

- The pixel's column after a bright reset less a full 0.3 V swing reaches PIXEL_FLOOR V at ss_cold, against the 0.2 V floor (row pixel_swing_floor, three recorded attempts). v1 itself stays above 0.2 V.
- A 1 V step on out settles to 2.78 mV down and 1.76 mV up in 0.8 us at ss, 85 C and 1.89 V, against a 0.5 mV aim. The rows' 0.3 V step meets 0.5 mV.
- The sequencer's 35 to 75 ps edges raise the bootswitch's largest terminal voltage to 1.994 V at ss, -20 C, 1.89 V in hand runs, against 1.95 V with the bench's 1 ns edges.
- The benches do not resolve photocurrents below the 1.35 pA of gmin leakage of the bench pixel.
- The swing noise misses the 200 uV stretch row.

These stand in signoff/pending with their figures.
