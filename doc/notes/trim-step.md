# Trim step against the absolute resistor

The trim LSB current is the current difference of a replica pair whose gates are held apart by a spacing voltage, so the step is that spacing times a fixed ratio of replica gm to pair gm. In the first cut the spacing was the ideal 1 uA bench reference, mirrored to 2 uA, times one high_po resistor. The step therefore followed the absolute value of that resistor. The CI run of commit da75c46 gave these misses:

- 0.622 mV at ss, -20 C, 1.71 V with res and cap low, and 0.948 mV at ff, 85 C, 1.71 V with res and cap high (signoff/crossings.toml), against 0.72 to 0.88 mV.
- 0.680 mV at ff, -20 C, 1.71 V among the supply and temperature crossings of trim_step_crossings.
- 13 of 60 trim samples outside 0.72 to 0.88 mV (0.676 to 0.909 mV), and five spans at ff_hot from 21.0 to 22.2 mV, which the mean row of 22.3 mV did not catch.

## Causes

The resistor alone moves the step by as much as the whole tolerance. A single 19.3 um high_po_0p35 resistor measures 20.17 kOhm at tt, +7.9% at ss_cold, -8.9% at ff_hot, -19% at ss_cold_rclow and +21.5% at ff_hot_rchigh. The nominal corners pair the high resistor with ss_cold, where the transistors lower the step, so the two drifts cancelled there and nowhere else.

Three more faults showed once the resistor was taken out:

- The replica gates sat on the bleed-sink diode near 0.85 V, so at ss, -20 C and 1.71 V with res low the replica tail had only 0.08 V across it. Moving the gates to their own diode raised the step there from 0.719 to 0.774 mV (`signoff sim signoff/crossings.toml trimdac --corner ss_cold_rclow`, the tree of commit 68042b8 with and without the new diode).
- The LSB chain copied a quarter of A and of B, turned B round in a PMOS mirror, and subtracted. Three mirror errors on currents near 1 uA then landed on a difference of 0.42 uA. Replacing this chain alone cut the step sigma of the trimdac bench at tt from 0.057 to 0.021 mV over 20 samples (the tree of commit 68042b8, and the same tree with the new chain only).
- The spacing rode on bias units of 16 um2 at gm/ID 18, the replica pair had 1.2 mV of offset against a spacing near 40 mV, and the spacing resistor was one 7 um2 device (1% sigma).

## Fix

The bench reference now models a chip's bias generator, which forces a 1.2 V bandgap voltage across a 1.2 MOhm high_po_0p35 resistor and copies its current into ibias (benches/reference.spice). It gives 1 uA at tt and 27 C and follows 1/R over corners and temperature. The spacing is then 1.2 V times the ratio of the spacing resistors to the reference resistor, which do not drift apart. The reference is used by the trimdac, trim, readout and noise benches. The other benches that feed ibias still use the ideal 1 uA.

In the buffer:

- The replica gates hang from their own nfet_01v8_lvt diode near 0.5 V, and the bleed-sink diode is fed by its own 2 uA source. The replica tail keeps at least 0.37 V at ss, -20 C and 1.71 V.
- B is mirrored once onto the A side, and A - B leaves through a difference diode at the density of the B diode, which a 1:1 copy takes out of the sixteen PMOS diode units. Every NMOS unit of this chain is W 2, L 20.
- The replica pair went to W 39, L 16 (four times the area), the spacing resistor became two strings of two l 20.3 units, and the NMOS units of the bias block went to W 8, L 8.
- The step is centred near 0.82 mV, so the smallest span over 20 samples at ss_cold keeps more than three sigma above 22.3 mV.
- The 1/R reference gives about 10% more current at ff_hot, which raised the follower bottom to 0.16 V. The cascodes were widened from W 120 to W 180 (XMCD to W 9.3) to hold 0.15 V.

## Results

Trim bench, 20 mismatch samples (`signoff sim signoff/gritta.toml trim --corner C --samples 20 -j 2`, commit 3b31f61):

| Corner | Post-trim offset | Pretrim sigma | Converged | Mean step | Smallest span |
|---|---|---|---|---|---|
| tt | -0.411 to 0.397 mV | 1.48 mV | 20 of 20 | 0.825 mV | 23.89 mV |
| ss_cold | -0.386 to 0.360 mV | 1.46 mV | 20 of 20 | 0.805 mV | 23.15 mV |
| ff_hot | -0.389 to 0.384 mV | 1.49 mV | 20 of 20 | 0.830 mV | 24.20 mV |

The sample steps range from 0.747 to 0.867 mV over the three corners. The pretrim sigma is higher than the 1.12 mV of the CI run of commit da75c46, but within the spread of 20 fixed-seed samples. At tt with seeds 1, 2 and 3 (`--seed N`), the trim bench gives 1.48, 1.68 and 0.99 mV here, and 0.83, 1.36 and 1.11 mV with the first-cut buffer and bias block in the same bench. Without mismatch the pretrim offset is -0.748 mV here and -0.765 mV with the first cut.

Trim DAC bench, commit 3b31f61:

| Run | Step |
|---|---|
| `signoff sim signoff/crossings.toml trimdac --corner ss_cold_rclow` | 0.808 mV |
| `signoff sim signoff/crossings.toml trimdac --corner ff_hot_rchigh` | 0.819 mV |
| `signoff sim signoff/gritta.toml trimdac --corner tt,ss_cold,ff_hot` (12 crossings of supply and temperature) | 0.805 to 0.836 mV |
| `signoff sim signoff/gritta.toml trimdac --corner tt --samples 20` | 0.797 to 0.856 mV, sigma 0.015 mV, span 24.70 to 26.55 mV |

The same 20-sample run on the tree of commit ab82331, with the ideal reference, gave a step sigma of 0.062 mV and spans from 21.27 to 27.73 mV.

The buffer benches were run at commit 3b31f61 with their committed decks, and with local copies that take the 1/R reference:

| Run | Committed deck | 1/R reference |
|---|---|---|
| settle, ss_cold | 0.089 mV | 0.095 mV |
| settle crossings, ss_cold | 0.173 mV | 0.196 mV |
| stability, ff_hot | 71.9 deg | 73.4 deg |
| follower bottom, ff_hot | 0.14 V | 0.15 V |
| follower headroom, ff_hot | 0.330 V | 0.334 V |
| sharing, ff_hot | 4.78 fF | 5.00 fF |
| sharing crossings, ff_hot | 5.05 fF | 5.29 fF |

With the 1/R reference, the readout at tt gives a worst tracking error of 0.206 mV and a column power of 81.5 uW (`signoff sim signoff/gritta.toml readout --corner tt`, commit 3b31f61), against 0.205 mV and 77.7 uW in the CI run of commit da75c46. The noise estimate at tt gives 228.8 uV on the swing and 138.3 uV on the DC level (`signoff sim signoff/gritta.toml noise --corner tt`, same commit), so the noise of the reference resistor does not show.

The full-range steps of the settle bench, which stand as a pending item, move with the reference. At ss, 85 C and 1.89 V the committed deck gives 0.81 mV up and 1.72 mV down, and the copy with the 1/R reference 1.76 and 2.78 mV, because the resistor is high there and the buffer current is low.

The dclevel bench trims through the same reference. It gives 0.408, 0.623 and 0.895 mV at tt, ss_cold and ff_hot (`signoff sim signoff/gritta.toml dclevel --corner C --samples 0`), and -0.432 to 0.729 mV over 20 samples at tt (`--corner tt --samples 20`), against 0.365 to 0.743 mV and -0.358 to 0.692 mV in the CI run of commit da75c46. At ff_hot the no-swing error, which is the post-trim residual, is 0.388 mV of the 0.895 mV. The bias block change leaves the pixel bench at ss_cold at 0.143 V and 0.232 V (pixel_swing_floor and pixel_v1_floor) and the swing gain mismatch at tt at 5.5e-05, both at commit 3b31f61.
