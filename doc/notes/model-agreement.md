# Model against the transistors

The model bench (benches/model.py) fits the model's parameters from five block runs at the corner under test, runs the model in Icarus at the readout's eight photocurrents, and runs the same rows on the column's transistors. Both start every level from their own steady level. The first complete run gave agree_mv of 0.37, 0.49 and 0.12 mV at tt, ss_cold and ff_hot (`signoff sim signoff/gritta.toml model` at commit c61c8ce with the changes of this note). Three faults were met on the way.

## Trim bits ramping over a row

The column run first gave a trim step of 0.26 mV and an offset of -5.5 mV. Each trim bit's PWL held its new level at both corner points of a change, so it ramped from one row's level to the next over the whole row. The bits now step within 10 ns, 0.4 us before each row, and the step is 0.825 mV at tt, as the trimdac bench gives.

## Capacitance run of 14 ms

The photodiode's capacitance run took two minutes, because its length was written as 14 pC over 1 nA. It is 14 fC, which takes the node from the reset level to below 0.7 V in 14 us.

## Stale photodiode level in the steady search

The model's pixel steps its charge law every 10 ns, half a step off the clock edges, and the search read the photodiode at a phase point 5 ns after the last step. At 150 pA that is 62 uV of discharge, so the search stopped off the fixed point and the next row moved by 55 uV. The search now brings the pixel up to the moment it reads, and the move is below 1 uV.

## Spread with noise off

In the first records the 64 rows of a dim level, noise off, moved by 1.5 uV, because the search stopped at 1 uV of gap while the map's slope there is close to 1. The tolerance is now 0.1 uV, and the records hold the spread to 10 uV, a tenth of the column's noise.
