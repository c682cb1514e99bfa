# Simulator tolerance at the dimmest levels

From one level to the next the swing at the dimmest levels moves by 7 uV (dark to 5 fA) and 24 uV (5 fA to 21.8 fA) at tt, against a reltol of 1e-4 on node levels near 1 V. We checked that the tolerance does not hide these steps.

## Column run

The dark, 5 fA and 21.8 fA runs were repeated at reltol=1e-5, everything else as in the bench (tt, working tree of commit 89ca6c6, three runs side by side).

| Figure | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| dark swing | 0.5508 mV | 0.5494 mV |
| 5 fA swing move | 7.1 uV | 7.1 uV |
| 21.8 fA swing move | 31.1 uV | 31.1 uV |
| swing error, dim levels | 0.047 mV | 0.044 mV |
| DC error of the dark row | -0.5215 mV | -0.5210 mV |
| photodiode move at s1 | -0.041 mV | -0.041 mV |
| level power | 82.54 uW | 82.72 uW |

At ss_cold, where the dark current is 6.2 fA and 5 fA moves the swing by only 3 uV, the same three runs at reltol=1e-5 (commit ade9911) moved every swing by 2.4 to 2.5 uV. The 5 fA and 21.8 fA swing moves were 3.0 and 23.2 uV at 1e-4 and 3.0 and 23.4 uV at 1e-5, and the DC moves (-14.83 and -37.76 mV) agreed within 1 uV.

At tt every swing moved by 1.4 to 1.5 uV, and the same for each level, so the displacements agree within 0.1 uV. The tracking errors moved by 3 uV at most, 0.1% of their 3 mV limit. The tighter tolerance took 2.3 times the CPU at both corners (4.6 and 5.9 min a run), so the bench keeps the project's 1e-4 and loosens nothing.

## Pixel's floating nodes

The pixel's own nodes carry fA currents, far below the default abstol of 1 pA. A pixel-only copy of the steady cycle at the column's tolerances drifted by 35 uV at each deselection of the pixel, where its follower's source is left floating, and by under 1 uV over the selected part of the row and over the floating span. With abstol=1e-15 and chgtol=1e-18 the step fell to 2 uV. In the readout the measured pixel is never deselected before its samples, so the step does not enter its figures. A whole readout run with abstol=1e-15 and chgtol=1e-18 had used over 13 min of CPU each, six times a normal run, when it was stopped unfinished.
