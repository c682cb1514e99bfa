# Leakage of the bench pixel from gmin

The model's reset sweep showed a current out of the photodiode of 1 pA per volt with the reset gate low. It is ngspice's gmin (1 pS by default), which the simulator puts across every junction, here the source junction of the reset device on the photodiode. At the dark level of 1.35 V that is 1.35 pA (model.leak_pa at tt), against 0.36 fA of dark current at 27 C and 5 fA for the dimmest row.

- Every column bench with the bench pixel sees this current. A dark row swings 2.6 mV at tt, and the rows below about 1 pA differ from the dark row by little more than their photocurrent's share of that.
- The readout's tracking rows are not affected, because they compare the output with the column, whatever discharges the photodiode.
- The model takes the leakage from the sweep as two parameters (pixel.leak0 and pixel.leak_slope), so it agrees with the transistors. The low-light records below 1 pA therefore show the column at this leakage, not at the photocurrent alone.

## Attempt with a smaller gmin

We ran the model bench with `gmin=1e-15` in the [spice] options (a copy of commit c61c8ce, `signoff sim signoff/gritta.toml model` at each corner). The leakage fell to 2 fA, and the steady level is then set by the dark and photocurrent.

| Corner | agree_mv | worst level |
|---|---|---|
| tt | 10.3 | dark, the model's steady photodiode 12 mV below the transistors' |
| ss_cold | 405 | 5 fA, the two steady photodiode levels 0.85 V apart, and 1.7 V apart in the dark |
| ff_hot | 0.17 | 150 pA |

At ss_cold the dark current is 6 aA, the one-row map is nearly flat, and neither search holds the fixed point. At tt the model's reset law was fitted from 10 fA up, and the dark level needs reset currents below that. We kept the default gmin, and the item stays in signoff/pending until the benches resolve the dimmest rows.
