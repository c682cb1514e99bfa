# DC-level error over mismatch

The DC level is the charge-shared mean of C1 and C2, so a ratio error between them adds a term that grows with the swing:

Vdc - (v1 + v2)/2 = (C1 - C2)(v1 - v2) / (2 (C1 + C2))

The kit's cap_mim_m3_1 varies by 2.8% over the square root of its area in um2. One 11.03 um unit (121.7 um2) varies by 0.25%, four units by 0.127%, and the ratio of C1 to C2 by 0.18%. At the full 0.3 V swing that is a sigma of 0.0018 x 0.3 V / 4, about 0.14 mV, and 0.4 mV at three sigma.

## Simulated spread

dclevel over 20 fixed-seed mismatch samples at tt (`signoff sim signoff/gritta.toml dclevel --corner tt --samples 20`, the tree of commit d5275f6), each sample trimmed on its own dark row:

| Case | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| top row, no swing | -0.054 mV | 0.193 mV | -0.315 mV | 0.363 mV |
| top row, 0.3 V swing | 0.248 mV | 0.192 mV | -0.040 mV | 0.653 mV |
| bottom row, 0.3 V swing | 0.290 mV | 0.191 mV | 0.007 mV | 0.692 mV |
| dark steady row after the bottom row | -0.099 mV | 0.189 mV | -0.358 mV | 0.311 mV |
| dark steady row after a top row | -0.055 mV | 0.192 mV | -0.319 mV | 0.358 mV |

- The common sigma of about 0.19 mV is the post-trim residual, which every case of a sample shares.
- The swing term, the 0.3 V case less the no-swing case in each sample, has a mean of 0.302 mV (the buffer input on C2) and a sigma of 0.025 mV. That is well below the 0.14 mV of the hand estimate. We have not yet found why the simulated ratio spreads less, so the budget keeps the hand figure.
- The dark row reads 0.043 mV lower after the bottom row than after a top row, with a sigma of 0.003 mV. On the schematic no capacitance joins h1 and h2, so this is the buffer's memory of the previous row, not coupling. The coupling term C12 (v2 - H)/(2C) waits for the extracted core.
- Every sample lies within -0.36 to +0.69 mV, against the specification's 3 mV. The CI run of commit da75c46 gives the same range under the row dc_level_error_mismatch.
