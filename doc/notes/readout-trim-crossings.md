# Readout and trim at the passive crossings

signoff/crossings.toml now runs the whole-column readout (nine ngspice runs a corner) and the production trim search (20 mismatch samples a corner) at ss_cold_rclow and ff_hot_rchigh, where the poly resistors and the MIM sit at the opposite extreme of the MOS corner. Its rows take the limits of the specification's readout and trim rows and of the project's own readout rows in signoff/gritta.toml. Column power is not judged there, because the specification states it at the typical corner only.

Every figure below comes from `signoff sim signoff/crossings.toml readout|trim --corner CORNER -j 3 --out /tmp/cross/...` with signoff/crossings.toml as in commit dede950 (readout with READOUT_JOBS=3). The gritta corners are those of the `.ci/run` of commit 97e65e3, for comparison. Every row is met, and no bench needed a change for the new corners.

## Readout

| Figure | Limit | ss_cold_rclow | ff_hot_rchigh | ss_cold | ff_hot |
|---|---|---|---|---|---|
| track_err_mv (worst of swing and DC level) | 3 mV | 0.3637 mV | 0.5592 mV | 0.3314 mV | 0.5637 mV |
| dim_move_mv | 0.5 mV | 0.0499 mV | 0.0638 mV | 0.0763 mV | 0.0456 mV |
| swing_order_misses | 0 | 0 | 0 | 0 | 0 |
| dark swing | | 0.0365 mV | 78.50 mV | 0.0330 mV | 80.76 mV |
| 5 fA swing move | | 5.1 uV | 7.0 uV | 3.0 uV | 7.2 uV |
| 150 pA swing | | 196.25 mV | 284.53 mV | 196.43 mV | 293.59 mV |
| dark offset | | -0.2816 mV | -0.8520 mV | -0.1498 mV | -1.2030 mV |
| lowest, highest column | | 0.226, 0.638 V | 0.600, 0.910 V | 0.236, 0.648 V | 0.745, 1.065 V |
| rd2_drift_mv | | -0.062 mV | -0.740 mV | -0.213 mV | -0.277 mV |
| power_uw | | 96.0 uW | 65.2 uW | 73.1 uW | 96.0 uW |
| transient iterations | | 414326 | 376561 | 414222 | 381472 |

We judged the figures by their physics.

- The swing rises with light at every level of both corners. At ff_hot_rchigh each swing move above the dark level grows by 4.35 to 4.37 times a level, as the photocurrent does (4.36 times), up to the top level, which falls 2% short and gives the tracking error of -0.56 mV. At ss_cold_rclow the moves from 95 fA up grow by 4.24 to 4.43 times a level. The two dimmest moves there (5.1 and 27.6 uV) lie 1.2 and 1.8 uV below that proportion, and those of ss_cold (3.0 and 23.2 uV) lie below it in the same way. Both gaps are near the 2.5 uV by which a tenfold tighter reltol moved every swing at ss_cold (doc/notes/readout-tolerance.md).
- At ss_cold_rclow the dark current is 6.2 fA, so the 5 fA level nearly doubles the photodiode's current, and its DC level falls by 14.8 mV, as at ss_cold. At ff_hot_rchigh the 55 pA dark current sets the dark swing (78.5 mV), and the dim levels move the DC level by microvolts only, as at ff_hot.
- Power follows the resistor corner, because the bias reference sets its current with a poly resistor. Low resistors at ss_cold_rclow raise it from 73 to 96 uW, and high resistors at ff_hot_rchigh lower it from 96 to 65 uW.
- The v2 drift over rd2 is largest at ff_hot_rchigh (-0.74 mV), where the buffer has the least current and the largest Miller MIM. It is the same slow buffer that the pending full-range step item records at this corner. It enters the tracking error, which stays at 0.56 mV.

## Trim search

| Row | Limit | ss_cold_rclow | ff_hot_rchigh | ss_cold | ff_hot |
|---|---|---|---|---|---|
| post_trim_offset_rc, every sample | -1 to 1 mV | -0.348 to 0.338 mV | -0.281 to 0.397 mV | -0.328 to 0.311 mV | -0.403 to 0.396 mV |
| post_trim_offset_stretch_rc (stretch) | -0.6 to 0.6 mV | met | met | met | met |
| pretrim_sigma_rc | 3 mV | 1.058 mV | 1.065 mV | 1.077 mV | 1.048 mV |
| trim_converges_rc | every sample | 20 of 20 | 20 of 20 | 20 of 20 | 20 of 20 |
| trim_step_mean_rc | 0.72 to 0.88 mV | 0.7984 mV | 0.8086 mV | 0.7947 mV | 0.8203 mV |
| trim_span_rc (mean) | 22.3 mV | 24.75 mV | 25.07 mV | 24.64 mV | 25.43 mV |
| trim_span_every_sample_rc (lowest) | 22.3 mV | 23.80 mV | 24.19 mV | 23.65 mV | 24.57 mV |

The trim step follows gm of the input pair, so the passives barely move it, and the pre-trim sigma stays at 1.06 mV, because the same seeds draw the same mismatch. The search ends on codes 14 to 19 after 5 or 6 measurements.

## Run time

| Run | Wall | CPU |
|---|---|---|
| readout, ss_cold_rclow, three levels at once | 6 min 41 s | 18.8 CPU-min |
| readout, ff_hot_rchigh, three levels at once | 5 min 9 s | 14.9 CPU-min |
| trim, ss_cold_rclow, 20 samples, -j 3 | 1 min 24 s | 4.0 CPU-min |
| trim, ff_hot_rchigh, 20 samples, -j 3 | 1 min 30 s | 4.1 CPU-min |

The CI's arrangement for these runs is in doc/notes/ci-timing.md.
