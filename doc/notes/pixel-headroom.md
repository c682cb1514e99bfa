# Pixel headroom at ss_cold

The plan's first run: the bench pixel at ss_cold (1.71 V, -20 C) with two 150 pA rows in a row, where the soft reset ends lowest. Run with `make pixel-headroom`, that is `signoff sim signoff/gritta.toml pixel --corner ss_cold`.

| Figure | Value |
|---|---|
| column after the second bright reset (pixel.col_reset_v) | 0.443 V |
| column where s1 opens, v1 (pixel.col_s1_v) | 0.232 V |
| load VDS at that instant (pixel.load_vds_v) | 0.232 V |
| column swing of the bright row (pixel.swing_v) | 0.211 V |

- v1 stays above the 0.2 V floor, and the load keeps about 0.1 V above its VDS,sat of 0.13 V.
- The column after reset is 57 mV under the plan's 0.5 V budget, so a full 0.3 V column swing would reach 0.14 V. The photodiode swings 0.3 V, but the follower's gain and its gate capacitance bring the column swing to 0.21 V.
- A wider follower raises the column, but its gate capacitance adds to the photodiode node and cuts the swing. With W = 10 um and L = 0.5 um its gate added about 40 fF, four times the photodiode, so we kept W = 4 um for the follower and 8 um for the select device.
- The plan's fallback, a reset-gate high level above vdd as a bench supply of its own, is not built. The case stays listed in signoff/pending.
