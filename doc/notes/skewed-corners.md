# The follower at the kit's skewed corners

The specification's corners are typical, slow and fast, and the column is signed off at tt, ss and ff with their crossings of supply and temperature. The kit also has the skewed corners sf (fast NMOS, slow PMOS) and fs (slow NMOS, fast PMOS), which no bench of signoff/gritta.toml runs. This note records what the follower deck gives there, so that the datasheet can say where the column holds. No change was made to the circuit.

## Runs

- `make skew-corners` at commit e2a5991: benches/follower.sp through `signoff sim benches/review.toml follower --corner sf` and `--corner fs`, 27 C and 1.8 V with typical poly and MIM, and the follower rows' crossings of 1.71 and 1.89 V with -20 and 85 C. The buffer is the drawn one as Magic extracts it; the bias and the load are schematic.
- Hand-run copies of the same deck (the deck of `signoff sim signoff/gritta.toml follower --corner ss_cold` at commit 7c12497, with the kit's sf or fs models, typical passives and the temperature and supply changed), for fs at 0, 50, 60, 70 and 78 C at 1.8 V, and for sf at -20 C and 1.71 or 1.8 V with the error curve written out. The same copies at tt, 27 C, 1.8 V gave the CI figures (top 1.195 V, dark column 0.866 V, bottom 0.05 V), so the copies match the signed-off deck.

## sf: the top of the input range falls below the dark column when cold

| sf | Dark steady column (V) | Top of the 0.5 mV band (V) | Top less dark column (V) |
|---|---|---|---|
| -20 C, 1.71 V | 0.920 | 0.90 | -0.02 |
| -20 C, 1.8 V | 1.004 | 0.99 | -0.014 |
| -20 C, 1.89 V | 1.088 | 1.08 | -0.008 |
| 27 C, 1.8 V | 1.008 | 1.055 | 0.047 |
| 85 C, 1.71 V | 0.903 | 1.04 | 0.137 |
| 85 C, 1.89 V | 1.069 | 1.22 | 0.151 |

The column range needs the top 0.1 V above the dark column (row follower_headroom). At sf it is met only hot. Above the top the output goes to the supply: at -20 C and 1.71 V the error is 0.45 mV above its mid-range value at 0.90 V and 760 mV at 0.95 V, and at 1.71 and 1.8 V the DC sweep stops converging near 0.99 V, so `signoff sim` voids those two runs; their figures come from the part of the sweep that ran.

Cause: the two ends move against each other. The bench pixel's follower is an nfet_01v8_lvt, fast at sf, so its lower VGS lifts the dark column (0.920 V against 0.648 V at ss_cold, both at -20 C and 1.71 V). The buffer's pfet_01v8_lvt pair is slow at sf, and its higher |VT| when cold moves the top down to 0.81 V below the supply at all three supplies, which by hand budget is the pair's VSG and the tail's saturation voltage (not probed). Both ends track the supply, so the top stays just below the dark column at every supply when cold.

## fs: the bottom of the input range rises above 0.15 V

| fs, 1.8 V unless named | -20 C | 0 C | 27 C | 50 C | 60 C | 70 C | 78 C | 85 C |
|---|---|---|---|---|---|---|---|---|
| Bottom of the 0.5 mV band (V) | 0.16 | 0.175 | 0.19 | 0.195 | 0.19 | 0.18 | 0.16 | 0.14 |

The -20 C figure is the same at 1.71 and 1.89 V, and so is the 85 C one. The column range starts at 0.15 V (row follower_bottom), so at fs it is missed from -20 C to about 80 C. The top is far from the dark column there (0.55 V or more above it), because the fs pixel's slow follower lowers the column.

Cause, by the budget of doc/notes/buffer-input-range.md and not probed at fs: the pair's drains sit near one VGS of the nfet_01v8_lvt first-stage load above ground, and the pair keeps its VSD only while the input stays above that VGS less the pair's own |VT|. Slow NMOS raise the first and fast PMOS lower the second, so the bottom rises. Over temperature the error at 0.15 V grows from -20 C to 50 C and then falls steeply by 85 C (0.58, 1.08, 1.15 and 0.33 mV above the mid-range error at -20, 27, 50 and 85 C). That fits two terms of opposite temperature slope, the thresholds falling as it warms while the overdrives rise with falling mobility; the two were not separated. The figure moves smoothly from one temperature to the next, so it is read as the circuit's and not as the bench's.

## What follows

The datasheet's Operating conditions name the process range as tt, ss and ff with their crossings, and say that the skewed corners are not signed off: at sf when cold the dark level is not read, and at fs the column range's bottom is not held. Bringing sf into range would need the same 50 mV or more at the top of the buffer's input range that the pixel's swing floor needs (doc/notes/pixel-headroom.md); no attempt was made.
