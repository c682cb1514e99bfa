# Buffer effective input capacitance

The sharing testbench now gives an effective input capacitance, with the selector and its 0.5 fF wire estimate, of 4.28 fF at tt, 3.77 fF at ss_cold and 4.79 fF at ff_hot, against the 6 fF budget (row sharing_input_capacitance of the `signoff run` in `.ci/run` at commit 83791a9). The testbench steps the column down from the dark steady level of each corner (benches/levels.spice). The first-cut netlist gave 7.61 fF at tt and 7.91 fF at ff_hot when run by hand through an earlier form of the deck, which read levels up to vdd - 0.8 V.

## Cause

The gate charge of the pair (about 0.7 pF) is bootstrapped only while VSG stays constant. In the first cut VSG moved by 5.5 mV per volt of input. About two thirds came from the pair itself, because its drains sat at the fixed mirror voltage and its VSD followed the input, and one third from the tail current changing with its own VSD.

## Fix

- A bootstrapped cascode (XMC1, XMC2) holds the pair VSD at about 0.28 V. Its gate (node cascode) sits a 0.2 V resistor drop (XRSH, 1 uA) and one replica diode (XMCD) below the tail, so the diode cancels the VSG of the cascodes.
- The cascodes sit in their own wells tied to their sources, so body effect does not move them.
- The tail units moved from L 2 to L 4, which halves the current change with VSD.
- XCB (2 pF across the shift) makes the cascode gate follow an input step at once.

A hand-run small-signal sweep of the follower alone (input current at 10 kHz) gives these values in fF:

| Input (V) | 0.2 | 0.3 | 0.4 | 0.6 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|
| tt, first cut | 7.6 | 5.7 | 5.1 | 4.9 | 5.4 | 6.5 | 11.5 |
| tt, now | 20.9 | 4.9 | 3.2 | 2.8 | 3.1 | 3.7 | 6.6 |
| ff_hot, first cut | 24.6 | 10.1 | 6.7 | 5.2 | 5.1 | 5.3 | 5.7 |
| ff_hot, now | 51.5 | 10.0 | 4.4 | 3.3 | 3.1 | 3.1 | 3.3 |
| ss_cold, first cut | 5.0 | 4.6 | 4.5 | 5.1 | 15.0 | 174 | 364 |
| ss_cold, now | 15.2 | 3.8 | 2.8 | 2.8 | 9.0 | 118 | 426 |

Below about 0.3 V the bleed sink XMSK runs out of headroom, the cascodes drop into triode and the input capacitance is larger than in the first cut. This does not reach the shared level, because the share step runs from v2 down to (v1 + v2)/2, and v2 is a level after reset (at least 0.44 V, after two bright rows at ss_cold), so the capacitance that counts lies above about 0.3 V.

Note that the sharing figure contains any error that grows with the swing, and not only the input capacitance. A slow settling tail shows up there too (see the settling-tail note).

## The drawn buffer

With the buffer simulated as Magic extracts it, the sharing testbench gave 7.59 fF at ff, -20 C and 1.71 V, above the 6 fF row, and 6.0 fF at ff_hot (`signoff sim signoff/gritta.toml sharing --corner ff_hot`, commit 08c95e7, the first with the buffer's layout key). On the buffer's schematic the same crossing read 4.93 fF (`.ci/run` of commit 97e65e3). The extraction puts these capacitances on inp:

| Pair | Extracted |
|---|---|
| inp to tail | 19.6 fF |
| inp to inn | 5.2 fF |
| inp to drain1 | 4.4 fF |
| inp to vss | 1.0 fF |
| inp to cascode, drain2 | 0.1 fF |

tail, inn and drain1 follow the input, so most of that coupling is bootstrapped away. At the top of the input range, where the tail source loses its headroom (ff, -20 C, 1.71 V, dark column 0.914 V), the bootstrap is weakest and the extracted wiring adds 2.7 fF. At tt it adds 1.9 fF and at ss_cold about 1.5 fF.

We enlarged XCBAL, the balancing MIM on h1, from 1.5 um to 1.9 um (about 5.6 to 8.7 fF), because the added charge is that of a fixed capacitance on the C2 side over most of the corners. The sharing testbench on both blocks extracted then gives these figures (cin_ff, commit 2dbb872, the bench run at each corner with its crossings):

| Corner | 1.71 V, -20 C | 1.89 V, -20 C | 1.71 V, 85 C | 1.89 V, 85 C | Nominal |
|---|---|---|---|---|---|
| tt | 1.53 | 1.16 | 1.00 | 0.79 | 1.05 |
| ss | 0.65 | 0.82 | 1.25 | 1.65 | 0.65 |
| ff | 4.95 | 4.27 | 3.62 | 3.37 | 3.37 |

The figures at ss are of the opposite sign (overbalanced), and the bench prints their magnitude. With the passives at their opposite extremes (signoff/crossings.toml) the bench gives 3.01 fF at ss_cold_rclow and 0.32 fF at ff_hot_rchigh, and `signoff sim signoff/gritta.toml dclevel --corner ff_hot` gives -0.385 mV, and 0.748 mV at worst over the 20 mismatch samples (commit 2dbb872).
