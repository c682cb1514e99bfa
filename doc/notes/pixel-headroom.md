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

## Fourth attempt: select on the drain side, reset width, follower length and width

The handles not tried before were taken alone and together: the select device moved to the follower's drain side (the column is then the follower's source), the reset device at 1 um, and the follower's length. The follower's width, tried alone in the first attempt, was added to the combinations. Every candidate keeps the ports of pixel3t, pixel_readout and pixel_reset and their nfet_01v8_lvt devices with junction areas.

The figures come from the pixel bench decks that `signoff sim signoff/gritta.toml pixel --corner tt,ss_cold,ff_hot` wrote at commit 9dd413d, run by hand with pixel_reset and pixel_readout replaced and a few measures added. The photodiode capacitance is the 150 pA charge over the fall of the photodiode from 28 us to 42 us of the second bright row, while the pixel is deselected, so it is the capacitance that sets the conversion gain. The follower gain is the column swing over the photodiode swing of that row. All figures are at ss_cold (ss, 1.71 V, -20 C).

| Candidate | floor_v | v1 (col_s1_v) | column swing | follower gain | photodiode capacitance |
|---|---|---|---|---|---|
| drawn: reset 0.42 um, follower 4/0.15 um, select 8 um on the source side | 0.145 V | 0.236 V | 0.210 V | 0.863 | 13.5 fF |
| select on the drain side | 0.113 V | 0.206 V | 0.207 V | 0.856 | 14.5 fF |
| reset 1 um | 0.169 V | 0.264 V | 0.205 V | 0.865 | 13.9 fF |
| follower L 0.25 um | 0.133 V | 0.232 V | 0.201 V | 0.860 | 14.1 fF |
| follower L 0.5 um | 0.143 V | 0.255 V | 0.188 V | 0.860 | 15.8 fF |
| drain side, reset 1 um | 0.136 V | 0.234 V | 0.203 V | 0.858 | 14.9 fF |
| reset 1 um, follower L 0.5 um | 0.168 V | 0.284 V | 0.184 V | 0.862 | 16.1 fF |
| drain side, reset 1 um, follower L 0.5 um | 0.162 V | 0.279 V | 0.183 V | 0.860 | 22.3 fF |
| reset 1 um, follower W 6 um | 0.191 V | 0.300 V | 0.191 V | 0.866 | 15.6 fF |
| reset 1 um, follower W 8 um | 0.202 V | 0.323 V | 0.179 V | 0.866 | 17.5 fF |
| reset 1 um, follower W 10 um | 0.210 V | 0.342 V | 0.168 V | 0.866 | 19.5 fF |
| reset 2 um, follower W 8 um | 0.208 V | 0.336 V | 0.172 V | 0.867 | 18.2 fF |
| reset 1 um, follower W 8 um, L 0.5 um | 0.204 V | 0.354 V | 0.150 V | 0.863 | 22.7 fF |
| drain side, reset 1 um, follower W 8 um, L 0.5 um | 0.197 V | 0.348 V | 0.149 V | 0.862 | 32.3 fF |

- The select device on the drain side costs 32 mV. The source-side select drops only 0.8 mV at 5 uA (the follower's source against the column after the bright reset), so there was little to win. On the drain side the select device is itself a follower, and it holds the follower's drain near 1.0 V instead of vdd. The follower's VDS falls from 1.27 to 0.59 V, and its drain-induced barrier lowering is lost, so the column sits lower.
- The reset device at 1 um gives the 23 mV of the third attempt, and at 2 um a few millivolts more.
- A longer follower at the same width lowers the column (L 0.25 um) or leaves it (L 0.5 um), because the shortest channel has the lowest threshold, and it adds gate capacitance.
- The follower's width is the handle that lifts the column after the reset: about 21 mV for each doubling near weak inversion. Its gate adds about 2 fF per 2 um to the deselected photodiode node, so the conversion gain falls.

The row is met by reset 1 um with follower W 8 um (0.202 V), and with more margin by W 10 um (0.210 V) or reset 2 um with W 8 um (0.208 V). The same two candidates run through signoff on copies of the tree of commit 29c9d3f with only benches/pixel3t.spice changed (`signoff sim signoff/gritta.toml pixel --corner tt,ss_cold,ff_hot`) give:

| Candidate | pixel_swing_floor, ss_cold | pixel_v1_floor, ss_cold | pixel_v1_floor_crossings, worst | photodiode leakage, 85 C |
|---|---|---|---|---|
| drawn | 0.1454 V | 0.2358 V | 0.2358 V (ss, -20 C, 1.71 V) | 0.29 pA |
| reset 1 um, follower W 8 um | 0.2021 V | 0.3232 V | 0.3232 V (ss, -20 C, 1.71 V) | 0.54 pA |
| reset 1 um, follower W 10 um | 0.2102 V | 0.3422 V | 0.3422 V (ss, -20 C, 1.71 V) | 0.54 pA |

Over the crossings of supply and temperature at ss, floor_v of reset 1 um with W 8 um is 0.202, 0.359, 0.404 and 0.563 V (hand runs above).

### What else moves

A wider follower raises every column level, so the dark steady column comes nearer the top of the buffer's input range. The dark steady level was found with the charge-balance search of gritta/steady.py (commit c54dd51) on copies with each candidate pixel, and the top of the buffer's range from copies of the follower deck without the dark-level search (follower.top_v, which does not depend on the pixel). The headroom is the top less the dark steady column. Worst over the corners and crossings that the search solved:

| Candidate | dark steady column, ff, -20 C, 1.71 V | follower headroom there | photodiode capacitance, selected, ss_cold dark level |
|---|---|---|---|
| drawn | 0.914 V | 0.191 V | 11.5 fF |
| select on the drain side | 0.872 V | 0.233 V | 11.6 fF |
| reset 1 um, follower W 8 um | 0.963 V | 0.142 V | 13.6 fF |
| reset 1 um, follower W 10 um | 0.971 V | 0.134 V | 14.6 fF |
| reset 2 um, follower W 8 um | 0.956 V | 0.149 V | 14.3 fF |

- follower_headroom stays above 0.1 V for every candidate, with 34 to 91 mV of margin left.
- The search failed at some crossings (for the drawn pixel at ff, -20 C, 1.89 V, for W 10 um at ff_hot, a transient step too small on the photodiode model), so those points are missing from the worst case. ff_hot's top of range is the end of the follower sweep (1.4 V), so its headroom is a lower bound.
- The follower bench itself, with the plain decks' charge-balance search, was then run on copies of the tree of commit 4463b0f with only benches/pixel3t.spice changed (`signoff sim signoff/gritta.toml follower --corner tt,ss_cold,ff_hot -j 3`). follower_headroom_crossings is worst at ff, -20 C, 1.71 V: 0.1909 V for the drawn pixel (commit bd8411b), 0.1411 V with reset 1 um and follower W 8 um, and 0.1331 V with W 10 um. follower_bottom is 0.15 V at ff_hot in all three.
- The follower's gain barely moves (0.863 to 0.866). The cost is conversion gain: the 150 pA row swings 15% less on the column with W 8 um and 20% less with W 10 um, and the dimmest rows lose signal in the same ratio against the column's own noise.

### Outcome

Reset 1 um with follower W 8 um was the best candidate: it meets pixel_swing_floor at ss_cold by 2 mV, raises v1 at ss_cold from 0.236 to 0.323 V, keeps follower_headroom_crossings at 0.141 V in the follower bench, and costs 4 fF on the deselected photodiode node. The bench pixel took these sizes (commit 9d248dc), and `signoff sim signoff/gritta.toml pixel --corner ss_cold` gave floor_v = 0.2024 V there.

The whole run that followed (`.ci/run` on a clean clone of commit ec79d42) failed on another row. The wider follower and reset device lift the dark steady column by about 50 mV (0.963 V at ff, -20 C, 1.71 V, where the buffer's input range ends lowest), and the buffer's effective input capacitance there reads 7.63 fF, and 6.25 fF at 1.89 V, against sharing_input_capacitance_crossings' 6 fF (4.93 fF with the drawn pixel). The top of the buffer's input range and the floor of the column after a bright reset are both set by where the pixel puts the column, so moving the pixel up trades one row for the other. The bench pixel went back to its drawn sizes (commit 7bfe663), and pixel_swing_floor stays listed with 0.1458 V as drawn and 0.2024 V as the best figure of four attempts. Closing it needs about 50 mV more at the top of the buffer's input range at ff and -20 C, which is work on the buffer.
