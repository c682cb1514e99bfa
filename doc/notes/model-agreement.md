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

## Agreement with gmin at 1e-18

With gmin at 1e-18 the pixel's background is the photodiode's dark current and the devices' own leakage, and the dim levels at ss_cold sit on less than an electron of reset charge a row. Four faults stood between the model bench and the row at every corner.

- **Failed operating points.** At ss_cold the transistor row, the column transfer run and the noise run reached their operating points by a transient, and the first gave a column at 10 uV until the reset and an agreement of 390 mV (doc/notes/operating-point-gmin.md). Such a run now fails.
- **The model's steady search.** The fixed point of the model's one-row map, searched on its gap, ran off to 4.4 V at 5 fA and stopped 6.5 mV off at 22 fA at ss_cold, where the map's slope is 0.9993. The model now finds its own level by the charge balance of its reset and integration, as the transistors do (model/levels_bench.sv, model/pixel3t.sv), closed to 1 nV in 4 to 9 evaluations.
- **Gate kicks that did not cancel.** The reset gate moved the photodiode by c_gate vdd / C at each edge, with C taken at two levels 14 mV apart, which left a net 1.4e-19 C a row, as much as the dark charge at ss_cold. Rows started from the balance level climbed 11.8 uV a row. Each edge now puts or takes the charge c_gate vdd through the charge law, and the climb is below 0.01 uV.
- **The column's memory.** Started at a new level, the model's first row carried the buffer input's memory of the last level read. One row at the level now comes before the rows that are measured.

The reset law is fitted from a tenth of the dark level's reset current, or 10 fA if that is lower, which is 10 fA at every corner (the dark reset at ss_cold draws about 0.13 pA for its 1 us). The leakage parameters come from the reset device's sweep with its gate low, and follow temperature (model.leak_fa: 0.69 fA at tt, 1.9 aA at ss_cold, 314 fA at ff_hot). The soft reset's kT/2C draw at the gate's fall gave way to the shot noise of the reset's own charge in every step of the reset, which gives kT/2C times the slope factor for a reset that forgets the level before it, and the Poisson noise of a few electrons for one that moves them.

`signoff sim signoff/gritta.toml model` at each corner on the extracted core then gives:

| Corner | agree_mv | worst level | spread_uv | dark level, model less transistors |
|---|---|---|---|---|
| tt | 0.557 | 7.9 pA | 0.41 | 0.13 mV |
| ss_cold | 0.620 | 95 fA | 0.71 | 0.34 mV |
| ff_hot | 0.492 | 5 fA | 0.22 | 0.28 mV |

## With the wider reset device

With the pixel of the fourth headroom attempt (reset device 1 um, follower 8 um), which the bench later went back from, the same runs at commit 553c891 gave an agreement of 0.925, 0.671 and 1.057 mV at tt, ss_cold and ff_hot, still within the row's 2 mV. At ff_hot the model's steady photodiode lay 1.66 mV above the transistors' at every level, and the difference follows into v1 and v2 alike, so it comes from the reset and not from the column. The reset gate's step on the photodiode at ff_hot grew from -16.6 mV (datasheet, CI run of commit 09b6ee2) to -34.7 mV with the wider device, and the model carries it as one capacitance taken at the level after a reset, which fits the transistors less well as the step grows. We did not look further into it.
