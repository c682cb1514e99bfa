# Dark steady state of the soft reset

A column in the dark does not sit at the level after one reset. Each soft reset leaves the photodiode a little higher, until the charge that one reset delivers balances what one row loses. The benches therefore find this level and start dark and 5 fA rows from it.

## First estimate from a DC balance

We first took the level where the reset device, with its gate high, passes 21.1 times the dark and photocurrent (the row period over the reset time). Transient rows started from that level did not stay there. At tt the level after reset rose by about 1 mV a row, and at ss_cold it fell by 1.3 mV a row. The balance leaves out charge that the row moves through the pixel's capacitances, and at ss_cold that loss (about 8 mV a row near the steady level) is far larger than the 6 fA of dark current.

## One-row map

The level is now the fixed point of a one-row map of a pixel-only run (gritta/steady.py for the command benches, the replica pixel in the readout deck). Our first map started the run just after a reset, with the pixel not selected, and sampled it one row later with the pixel selected, so the select coupling entered the map and the fixed point came out about 0.1 V low. The map now starts and ends 1 us before a row, the phase at which every bench starts. Because the map is strongly bent, the fixed point is bracketed and found by regula falsi.

| Corner | photodiode | column v1 | column v2 | column after one reset from 1.2 V |
|---|---|---|---|---|
| tt | 1.476 V | 0.778 V | 0.786 V | 0.740 V |
| ss_cold | 1.225 V | 0.479 V | 0.486 V | 0.471 V |
| ff_hot | 1.612 V | 0.990 V | 1.069 V | 1.069 V |

These are dark rows of the pixel with the column load and 1 pF of column line, from hand runs of gritta/steady.py at each corner. The steady level lies 15 to 46 mV above the level after one reset. It is lower than the plan's reasoning gave (about 0.2 V), because the charge each row moves through the pixel limits the climb well before the dark current would.
