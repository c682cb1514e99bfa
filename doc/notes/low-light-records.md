# Low-light records at tt and ss_cold

`make records` (tools/records.py) runs the model bench at tt and at ss_cold, takes the pixel's steady levels and their slopes from gritta/steady.py on the same netlist and header, and runs the model over the dark level and 16 photocurrents from 5 fA to 150 pA, 64 rows a level, once with the column's noise alone and once with the photodiode's shot noise and the soft reset's noise added. doc/records/low_light.csv and low_light.png are its output at commit 7bfe663. Every noise figure is an estimate.

## Background of each corner

| Corner | Dark current | Pixel leakage at the dark level | Dark level | Column noise on the DC level from 1 Hz |
|---|---|---|---|---|
| tt, 27 C | 363 fA | 0.67 fA | 1.4965 V | 139 uV |
| ss_cold, -20 C | 6.19 fA | 1.9 aA | 1.3509 V | 126 uV |

At tt the dimmest level adds 1.4% to the dark current, at ss_cold it nearly doubles it, so the DC level moves 0.43 mV at 5 fA at tt and 14.8 mV at ss_cold.

## Findings

- **Displacements.** Below 0.1 pA the DC level moves 55 to 60 times as far as the swing at tt and 617 to 2240 times at ss_cold, against the "more than 20 times" of "CMOS-Based Active Pixel for Low-Light-Level Detection" (Section II-B, Fig. 5). The DC level falls with light and the swing rises, and both follow light at every level.
- **SNR.** Both outputs' SNR is taken on their displacement from the dark level, because the swing's own mean at the dim levels is the dark current's swing (0.54 mV at tt). With 64 rows of noise the DC level's SNR is above the swing's at every level up to 150 pA at both corners (at 150 pA, 275 against 117 at tt), because the DC level averages the integration's shot noise over two samples and adds the reset's lag to the signal. The crossing that the paper's Fig. 7 shows lies above our range.
- **Stationary noise.** A level with alpha near 1 relaxes over 50 rows at tt and 1400 rows at ss_cold, so 64 rows understate its noise. The records give the stationary DC-level noise of the reset and integration loop, with alpha and beta of the transistors' steady level, two ways. Equation 18 of the Appendix, as printed there, with the integration noise of its equation 10 over a row and the reset's kT/2C of its equation 11, gives 1.6 mV at 5 fA at tt and 7.3 mV at ss_cold. The same loop solved with the v1-v2 correlation kept and with the soft reset's own noise (n kT/2C times 1 - alpha^2, which is the Poisson noise of the few electrons that a dim reset moves) gives 0.72 mV at 5 fA at tt and 0.64 mV at ss_cold, close to the kT/C class that a memory of this length leaves. We take the second as the estimate. Equation 18 as printed gives zero for alpha = beta = 0, where each row holds its own draws, and a reset that moves less than one electron a row cannot add kT/2C every row. With it the DC level's SNR at 5 fA is 0.6 at tt and 23 at ss_cold.
- **Lag.** After a step from dark to a level, the DC level comes within its 64-row noise in at most 139 rows at tt and 7508 rows at ss_cold, and back to dark in at most 251 and 13668 rows. The paper reports at most six cycles for its pixel. Ours resets for 1 us from a 10 fF photodiode through a minimum device, so near the dark level a row moves less than its noise, most of all at -20 C where the dark reset gives less than one electron a row.

The model's rows with noise off spread by 1.3 uV at tt and 1.6 uV at ss_cold at most, against the 10 uV that the script allows.

## What the model draws

The pixel's noise in the model is the shot noise of the photocurrent and dark current, and the shot noise of the reset's charge in every 10 ns step of the reset. The column's noise is one draw a row from the noise bench's figures from 1 Hz, so its slow part is drawn as if it were white from row to row.
