# Hold droop that grew when cold

The droop bench holds C1 and C2 for 20 us with the column as the row leaves it, C2 with rd2 closed onto the buffer input. With gmin at 1e-18 it printed more droop cold than hot: 1.0 mV at ff, -20 C, 1.71 V against 0.12 mV at 85 C, and 1.13 mV at ss_cold. The CI run of commit 09b6ee2, with ngspice's default gmin, had already shown 0.476 mV at ss_cold's crossings against 0.216 mV at ff_hot's. Off-switch leakage grows tenfold for every 25 C or so, so neither trend was leakage.

## Cause

The bench started the buffer at a rail. The hold nodes and the buffer input float until the first switch closes, and with a small gmin their operating point is set by junction leakage alone:

- At -20 C, and at every ff run, Newton iteration, gmin stepping and source stepping failed, and ngspice's transient fallback (doc/notes/operating-point-fallback.md) left the buffer input at 1.70 V.
- At 85 C the operating point converged, with the input at 1 mV, held there by its junctions.

Either way the buffer's slow internal nodes (the cascode bias on its 2 pF MIM, the class-AB gate filter, the tail) were far from their working levels, and they were still settling during the first hold. Over that hold at ff, -20 C, 1.71 V the class-AB gate moved 17.6 mV, the cascode 6 mV and the tail 2.5 mV, and C2 followed through the input pair's capacitance by 1.0 mV. C1, held apart from the buffer, moved 0.6 uV. With the input started inside its range the same deck gave 7 uV.

A smaller part remained after that fix. When rd2 closes, the buffer input steps by the 0.3 V between the two held levels, and the buffer's first stage settles for about 2 us after s2 opens. The window began 0.5 us after s2 opened, so C2 carried that settling, 6 to 55 uV over the corners and crossings.

## Fix

- The hold nodes and the buffer input start from `.ic` at 0.2 V, and the transient fallback is off, so a failed operating point fails the run.
- Each hold now lasts 23 us, and the 20 us window starts 2.5 us after the switch opens. The move of C2 before the window is printed apart as c2_early_mv and judged by no row.
- The droop bench takes droop_mv as printed, because cold droop is a few microvolts and signoff would otherwise read it as a figure in the wrong unit.

## Results

droop.droop_mv, worst of C1 and C2 over 20 us, `signoff sim signoff/gritta.toml droop --corner C` (crossings of supply and temperature included):

| Run | tt | ss_cold | ff_hot | worst crossing |
|---|---|---|---|---|
| CI run of commit 09b6ee2, gmin 1 pS, extracted core | | | 0.1747 mV | 0.4761 mV (ss_cold) |
| decks of commit 2fdbe36, gmin 1e-18 | 0.0455 mV | 1.1271 mV | 0.1234 mV | 1.1637 mV (tt, -20 C, 1.71 V) |
| tree of commit 29c9d3f | 0.0090 mV | 0.0028 mV | 0.0791 mV | 0.0797 mV (ff, 85 C, 1.71 V) |

At commit 29c9d3f and 1.71 V the figure follows process and temperature:

| Temperature | ss | tt | ff |
|---|---|---|---|
| -20 C | 0.0028 mV | 0.0045 mV | 0.0057 mV |
| 85 C | 0.0684 mV | 0.0761 mV | 0.0797 mV |

C1 alone, isolated from the buffer, droops 0.057, 0.064 and 0.079 mV at 85 C (ss, tt, ff), about 3 to 4 pA on 1 pF, and at most 0.1 uV at -20 C.

The floating column of the third row (idle_mv, judged by no row) showed up to 37 uV at tt, -20 C, 1.71 V, rising with a decaying rate while every switch gate sat within nanovolts of ground. With reltol 1e-6 instead of 1e-4 the same deck gives 1 uV there, so this is the transient's own error on a node that nothing drives. At ff_hot the droop rows give 0.0791 and 0.0792 mV with either tolerance, so the rows keep the configuration's reltol.
