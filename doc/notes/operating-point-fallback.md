# Operating points of the plain decks at gmin 1e-18

With gmin at 1e-18, a node held only by junction leakage carries femtoamperes or less, and ngspice's Newton iteration, gmin stepping and source stepping give up on it. ngspice 45 then runs a transient of 10 us from zero, takes its end as the operating point, and says so only in two notes ("Transient op started", "Transient op finished successfully"). Nothing in the figures shows it, and the state it hands on need not be a DC solution.

We found it in these benches, at gmin = 1e-18 and before the fix (hand runs of the decks of commit 2fdbe36 through `signoff sim` at tt, ss_cold and ff_hot with their crossings):

| Bench | Runs with the fallback | Floating nodes |
|---|---|---|
| pixel | 6 of 13 (every run at -20 C) | column and follower source before the first row |
| droop | 8 of 13 (every run at -20 C, and every run at ff) | h1, h2 and the buffer input before the first switch closes |
| hold (signoff/core.toml) | ss_cold | h1 and h2 before the switches close |
| trimdac | none | none, every code converges by gmin stepping |
| sharing, gain | every run at -20 C, found with the fallback off (commit bd8411b) | h1, h2 and the buffer input before the first switch closes |

In the droop bench the fallback was not harmless: the buffer's bias filters were still settling when the first hold began (doc/notes/hold-droop-cold.md).

## Fix

- Every short bench (pixel, droop, bootswitch, trimdac, hold, and the decks that include benches/steady.control) turns the fallback off with `optran 1 1 1 0 10u 0` at the top of its control block. Newton iteration, gmin stepping and source stepping stay on, and an operating point that none of them finds ends the run with ngspice's error, which voids the run.
- The nodes that float at t = 0 get their start from `.ic`: the column and follower source in the pixel bench, h1, h2 and the buffer input in the droop, gain and sharing benches, and h1 and h2 in the hold bench. The pixel bench's photodiode starts where its own dark current leaves it.
- The pixel bench's leakage fixture selects its second pixel into a held column, because a deselected follower's source also floats on femtoamperes.

With these changes no run of the short benches at tt, ss_cold, ff_hot and their crossings, nor at the two corners of signoff/crossings.toml, took the fallback or failed (commit 3db4765). A copy of the pixel deck without its `.ic` line fails at ss, -20 C, 1.71 V with "The operating point could not be simulated successfully", and every pixel row reads not measured.

## Trim DAC deck

The deck set `found[k] = 1` after every code's `op`, so its check could not fail. It now deletes every plot before each `op`, turns the fallback off, and sets `found[k]` to the product of the lengths of v(out) and v(in) in the plot that the op made. A failed op leaves that plot empty, the assignment fails, `found[k]` stays 0, and the deck prints the code and quits with an error.

An uncommitted copy of the deck with one deliberate fault, a node whose only DC path a B source removes at code 17, was run through a copy of signoff/crossings.toml at ss_cold_rclow (`signoff sim CONFIG trimdac --corner ss_cold_rclow`, commit 9dd413d):

| Deck | Result |
|---|---|
| before (commit 2fdbe36) with the fault | trimdac_step met, 0.808 mV; the fallback answered code 17, and the smallest and largest steps read 0.644 and 0.970 mV against 0.806 and 0.810 mV without the fault |
| after with the fault | no value; the log reads "trimdac: no operating point at code 17" |
| after, unchanged | 0.808 mV at ss_cold_rclow and 0.819 mV at ff_hot_rchigh, every code converged |

The project's own runs (gritta/spice.py, gritta/ngsession.py, the model's block runs and the noise bench) fail on the same fallback note instead (doc/notes/operating-point-gmin.md).

A later whole run on the core's schematic (`signoff run signoff/gritta.toml` on a clone of commit 97e65e3 with the core's layout key taken out) found one more: the droop bench at ss, -20 C, 1.89 V, where Newton iteration, gmin stepping and source stepping all failed with the default 100 iterations. The deck now carries `itl1=1000`, and the same crossing then gives 0.0032 mV.
