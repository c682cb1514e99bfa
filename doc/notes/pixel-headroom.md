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

## Third attempt: the reset level itself

The column after a bright reset is set by where the soft reset stops. The reset device leaves subthreshold conduction when its current falls to C dV/dt plus the photocurrent, so the level sits about n UT ln(I0 t / (C n UT)) under vdd less the reset threshold, and that threshold carries the body effect of a source near 1.1 V. A wider reset device raises I0, and the level should rise by n UT ln(W2/W1), about 30 mV for each factor of e at ss_cold. We ran the pixel bench at ss_cold (`signoff sim signoff/gritta.toml pixel --corner ss_cold`, on a copy of the deck with XMRST resized, commit 2a5e330):

| XMRST width | photodiode after reset | column after reset | v1 | column swing | floor_v |
|---|---|---|---|---|---|
| 0.42 um (drawn) | 1.119 V | 0.443 V | 0.232 V | 0.211 V | 0.143 V |
| 1 um | 1.146 V | 0.466 V | 0.257 V | 0.209 V | 0.166 V |
| 2 um | 1.147 V | 0.467 V | 0.263 V | 0.204 V | 0.167 V |
| 4 um | 1.119 V | 0.442 V | 0.250 V | 0.193 V | 0.142 V |

- The first factor of 2.4 gives the 23 mV that the law predicts. Beyond it the gain stops, because the reset gate's overlap capacitance kicks the photodiode down when pix_rst falls, by as much as the wider channel gains. At 4 um the kick wins.
- Closing the row needs 57 mV, about a factor of 7 in I0, and the kick of such a device takes back more than it gives. The other handles are fixed: the reset device is nfet_01v8_lvt, the supply is 1.71 V at ss_cold, the reset lasts 1 us in the sequencer's row, the reset must stay soft for the DC level, and a reset gate above vdd would put more than 1.95 V across the device's gate and bulk.
- The best figure of the three attempts is floor_v = 0.167 V (reset device 2 um). We kept the drawn 0.42 um, because 24 mV does not close the row and a new pixel would move the steady level of every bench. The row stays in signoff/pending with these records. What the bench pixel really does at 150 pA is held by the row pixel_v1_floor (v1 at least 0.2 V at ss_cold), which is met.
