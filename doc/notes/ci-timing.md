# CI timing

The figures below come from one `.ci/run` on a clean clone of commit 83791a9 with an empty HOME, on the 8 cores of this machine. The whole run took 18 min 12 s of wall time and 70 min of CPU. Bench times are the spans between each run's deck and its log in build/signoff/gritta/spec.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| readout | 3 corners | 1085 s | 3211 s |
| trim | 60 (20 samples at each corner) | 17 s | 777 s |
| follower | 3 | 23 s | 59 s |
| dclevel | 3 | 19 s | 53 s |
| gain | 20 samples | 3 s | 46 s |
| bootswitch | 3 | 16 s | 45 s |
| droop | 1 | 35 s | 35 s |
| sharing | 3 | 4 s | 12 s |
| settle, noise, stability, pixel | 1 to 3 | 8 s | 17 s |

- One readout row, with the sequencer as 791 kit transistors, costs about 100 s of CPU at tt when it runs alone (a one-row copy of the deck, `rusage all`). The clocked 5.6 us of the row take nearly all of it, so the readout is set by its 10 rows, and the three corners run side by side.
- One trim step is one row of the column on bench phases in the sample's ngspice session, about 1 s. A whole sample, with the steady-state search, the priming row, the search and the step and span codes, takes 15 to 17 s.
- The readout was first timed out at 30 minutes (doc/notes/transient-step-limit.md), and a later form with three extra rows for the steady dark and 5 fA cases took 33 min for the whole CI run. Starting the readout itself from the dark steady level brought it to the 18 min above.
- The plan expected about 3 s of CPU per simulated microsecond of the sequencer. The standalone check measures 5 to 7 s (doc/notes/sequencer-cpu.md).

## With the crossings and the core's configuration

The `.ci/run` on a clean clone of commit da75c46 with an empty HOME took about 15 min of wall time on 8 cores (14:43:52 to 14:58:59 by the file times of its log). signoff/core.toml and signoff/crossings.toml take a few seconds each. In signoff/gritta.toml the spec group took 883 s, and the crossings of supply and temperature (twelve runs for each of eight short benches) and the 20 dclevel mismatch samples run beside the readout, which still sets the length.

## Passives against transistors

signoff/crossings.toml now runs the short benches at ss_cold_rclow and ff_hot_rchigh as well as the trim DAC. One `signoff run signoff/crossings.toml -j 2` on the tree of commit 5b584db took 414 s of wall time and 810 s of CPU. Bench times are the spans between each run's deck and its log in build/signoff/crossings/spec, and for the dclevel command the CPU time of its own `signoff sim` runs.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| gain | 40 (20 samples at each corner) | 22 s | 531 s |
| droop | 2 | 32 s | 64 s |
| follower | 2 | 28 s | 47 s |
| dclevel | 2 | 20 s | 37 s |
| settle | 2 | 20 s | 35 s |
| sharing | 2 | 18 s | 32 s |
| bootswitch | 2 | 13 s | 25 s |
| stability, trimdac, noise, pixel | 2 each | 10 s | 32 s |

The readout and the trim search are not run in this configuration. At two corners they would add about 36 and 11 CPU-minutes (from the times above).

With the drawn core, `.ci/run` on a clean clone with an empty HOME took 20 min 20 s of wall time and 127 CPU-minutes at commit 01e5c60. signoff/core.toml (DRC, LVS, extraction, the hold bench and the layout fault) takes about 20 s of that, and `make layout` a few seconds.

## With the model, the logic bench and the flow

`.ci/run` on a clean clone of commit 09b6ee2 with an empty HOME took 26 min 12 s of wall time on 8 cores (22:14:26 to 22:40:38 by the shell's clock). In signoff/gritta.toml the spec group took 1297 s and the four planted faults 100 s, and core and crossings took about 3 min together. The model bench takes about 55 s a corner on its own (`signoff sim signoff/gritta.toml model`), the flow 70 to 80 s on two threads and the rtl bench 2 s, so the readout still sets the length and the new benches add about 2 min to the spec group. The run of commit 3b70568 before it took 25 min 23 s and failed in the flow (doc/notes/sequencer-flow.md). The next run, on commit d19e2e3, which changed only documents, exited 0 in 23 min 32 s (22:44:09 to 23:07:41) with the same figures in spec/values.csv.

## Steady levels by charge balance

The model bench now takes the transistors' steady levels from the charge balance of gritta/steady.py (9 searches of 2 to 5 s), runs the plain decks' search once and the row-by-row transient at four levels as a check. `signoff sim -j 1 signoff/gritta.toml model --corner ff_hot` took 72 s at commit f838a63 on a machine shared with other runs, against about 55 s before. No whole CI run was made with it.

## Readout as nine runs a corner

The readout now reads each level in a run of its own, nine ngspice runs side by side (doc/notes/readout-steady-levels.md). `tools/setup.sh && make readout` at tt in the worktree of commit d9f0bb0 (sequencer and core already built) took 3 min 10 s of wall time and 21.4 min of CPU on the 8 cores of this machine. The load was 0.6 when it started, and one run of another worktree was seen beside it in 6 of 19 samples taken every 10 s. The pixels' steady states took the first 4 s, and the nine runs the rest. An earlier run of the same bench (commit 89ca6c6) took 4 min 28 s and 25.5 CPU-min, with runs of other worktrees starting beside it, so the 5 min aim has little margin on a busy machine.

| Corner | Runs at once | Iterations | CPU | Wall | Commit |
|---|---|---|---|---|---|
| tt | 9 | 392700 | 21.4 min | 3 min 10 s | d9f0bb0 |
| ss_cold | 3 | 414223 | 22.7 min | 7 min 56 s | ade9911 |
| ff_hot | 3 | 381519 | 19.3 min | 6 min 42 s | ade9911 |

A run costs 2.6 ms of CPU an iteration alone on the machine and 3.0 to 3.3 ms with three or nine side by side, because the runs share the cache. CI runs the three corners at once, 27 runs beside the other benches, so at 3.3 to 4 ms an iteration the readout will take 65 to 80 CPU-min in all, against 54 CPU-min for the old readout at commit 83791a9. No run is longer than about 4 min of CPU, where one readout run once took 18 min, so the readout no longer sets the length of the spec group by itself. With the other benches as timed above (about 70 CPU-min) the whole CI needs about 145 CPU-min, some 18 min on 8 cores if the runs pack well. This is an estimate, because `.ci/run` was not run on this commit.

## With the dim pixel at its steady state

`.ci/run` on a clean clone of commit 97e65e3 with an empty HOME took 26 min 40 s of wall time and 189 CPU-min on the 8 cores of this machine (05:36:00 to 06:02:41 by the shell's clock). signoff/core.toml and signoff/crossings.toml took about 4 min together, with the sequencer check beside them. In signoff/gritta.toml the spec group took 1219 s and the three planted faults 135 s. The readout's nine runs a corner, the steady-level searches of every command bench and the plain decks' charge-balance search (chgtol at 1e-17 C in its window runs) raised the CPU from about 127 CPU-min, and the wall time stayed within the 30 min aim because no single run is longer than about 4 min of CPU.

`tools/setup.sh && make readout` at tt on commit e06c56c, with the sequencer and core already built and the machine otherwise idle, took 2 min 59 s of wall time and 22.3 CPU-min, within the main job's 5 min. Each of the nine runs is single-threaded.

## Configurations side by side, with the readout at the passive crossings

signoff/crossings.toml now runs the readout and the trim search at its two corners (doc/notes/readout-trim-crossings.md). Run one after another as before, the configurations would take about 34 min, so `make signoff` now runs them side by side. The figures below come from single runs and from the file times of the run folders of the `.ci/run` of commit 97e65e3. No `.ci/run` was made with the new arrangement.

### Where the CI of commit 97e65e3 spent its time

| Span | Wall | What ran |
|---|---|---|
| setup, rtl, layout, core | 17 s | |
| crossings | 228 s | eight runs at a time, four in its last minute |
| gritta, readout and trim | 787 s | three readout corners as 27 ngspice runs and five trim samples, 32 runs on 8 cores |
| gritta, short benches | 432 s | eight runs at a time |
| gritta, planted faults | 134 s | the model bench at three corners on two cores, most cores idle |

- A readout run costs more CPU when its core is shared. One level of ss_cold_rclow (46006 iterations, deck of /tmp/cross/readout_ss_cold_rclow) used 119.4 s of CPU pinned alone to one core (taskset) and 135.6 s each with two pinned to one core, 1.14 times as much, with the same iteration count. In the CI each of the 27 readout runs took about 760 s of wall time at four runs a core, about 190 s of CPU each, so the readout at three corners used about 85 CPU-min where about 55 suffice. The trim samples show no such growth (about 16 s each), because their circuit is far smaller than the readout's with its 791 sequencer transistors.
- The cost of an iteration also follows the machine's load. Alone on its core the same level took 2.59 ms an iteration with the machine at a load of 6 to 8, and 1.96 ms in the crossings run below at a load of 4 to 5.
- Run one after another, each configuration leaves cores idle at its end, and the faults leave six idle for 2 min.

### Cheaper iterations

`.option vntol=1e-5` on every readout run at ss_cold_rclow (a copy of the bench, tree of commit dede950) cut the iterations by 1.1% (46013 to 45486 at 5 fA) and moved no figure by more than 0.1 uV, so the Newton iterations are not held by vntol, and the bench keeps its options. The settings tried before (doc/notes/readout-run-time.md) either lose accuracy at the dimmest levels or save nothing, and the 5 fA swing move at ss_cold_rclow is 5.1 uV, so no tolerance is loosened.

### Make signoff

`make signoff` starts every configuration at once (GNU make -j, output kept together with -O), with `signoff run -j 5` for gritta, `-j 3` for crossings and `-j 1` for the others, and READOUT_JOBS=1. Each readout corner is then one signoff job that runs its nine levels one after another (about 18 min at ss_cold on a busy machine), so the five readout corners start at once on five cores and no core carries several readout runs. The other benches share the remaining cores, and one configuration's tail and gritta's faults run beside the other's work.

`signoff run signoff/crossings.toml -j 3` with READOUT_JOBS=1 on the tree of commit c66cd32 passed in 18 min 27 s of wall time and 54.7 CPU-min (load 4 to 5 from other runs). Its readout corners took 12.8 and 14.1 min, 77 to 96 s a level, and the trim samples 11.7 s each.

### Estimate

tools/ci_estimate.py shares the 8 cores among the runs of every configuration in signoff's order, with the run costs above and the growth of a readout run's CPU with the runs on its core. With the arrangement of commit 97e65e3 it gives 26.7 min and 197 CPU-min against the 26 min 40 s and 189 CPU-min measured, and for the crossings run above alone on 3 cores, with that run's own readout and trim costs, it gives 21.0 min against 18.4 min measured, because its short benches cost what they did on a fully loaded machine.

| Arrangement | Wall | CPU |
|---|---|---|
| one after another, as in commit 97e65e3, crossings without the readout | 26.7 min | 197 CPU-min |
| one after another, crossings with the readout and the trim search | 34.3 min | 257 CPU-min |
| side by side (-j 5 and 3, one readout level at a time), with a buffer configuration of 2 min | 28.1 min | 209 CPU-min |
| the same, every readout run 20% dearer | 30.1 min | 225 CPU-min |
| the same, every readout run 20% cheaper | 26.0 min | 191 CPU-min |

The whole CI should take about 28 min on 8 cores, within the 30 min aim with 2 min to spare. The 209 CPU-min alone need 26 min, so most of what is left is CPU. The shares matter: 5 and 3, 6 and 3 or 6 and 4 cores for gritta and crossings give 28.1 to 28.9 min, while 5 and 4 or 7 and 3 give 30.5 min, because one configuration then ends minutes before the other. When a buffer configuration with benches of its own joins, `python3 tools/ci_estimate.py --buffer SECONDS` should be run again with its cost.

### Waste that remains

The plain decks find their dark steady level with benches/steady.control before their main run. In the CI of commit 97e65e3 they ran 932 window runs (608 in 93 gritta decks and 324 in 50 crossings decks), from 3 to 15 a deck, and the most where the temperature is -20 C. A window costs about 2.2 s, and in the settle deck at ss_cold_rclow the search took 11.1 of 17.4 s of CPU (5 windows), so the searches cost about 34 CPU-min in all. The search starts from vdd - 0.35 V at every corner. A start nearer the level would save a good part of that, about 2 min of wall time. It is not changed here, because every plain deck would have to be run again to show its figures unchanged.

### Measured with both blocks drawn

The `.ci/run` on a clean clone of commit aa5ea71 with an empty HOME took 61 min 20 s of wall time on the 8 cores of this machine (3680 s, 09:03 to 10:05 by the shell's clock), against the 28 min estimated above and the 30 min aim. It ended in SIGNOFF FAIL for gritta (doc/notes/buffer-layout.md gives the rows), so the time is that of a whole run. In signoff/gritta.toml the spec group took 3315 s and the faults 353 s; signoff/crossings.toml took 2791 s beside it.

The sums of the runs' spans (from the file times of each run folder, at a load of about 8, so close to CPU time) came to 378 min, twice the 189 CPU-min of commit 97e65e3:

| Configuration and bench | Runs | Sum | Longest |
|---|---|---|---|
| gritta readout | 3 corners, 27 levels | 90.7 min | 1845 s a corner |
| crossings readout | 2 corners, 18 levels | 62.8 min | 1959 s a corner |
| crossings gain | 40 | 35.9 min | 99 s |
| gritta trim | 60 | 26.3 min | 34 s |
| gritta droop | 13 | 23.7 min | 123 s |
| gritta follower | 15 | 20.2 min | 113 s |
| crossings trim | 40 | 17.0 min | 33 s |
| gritta bootswitch, crossings bootswitch | 10 | 16.6 min | 171 s |
| gritta dclevel, sharing, gain, settle | 71 | 56.7 min | 128 s |
| every other bench | 44 | 28.6 min | 119 s |

Three things doubled the cost:
- The readout at the passive crossings adds 63 min, and a level costs about 200 s under a load of 8 against 77 to 96 s at a load of 4 to 5, so the estimate's run costs were too low by half.
- The drawn buffer, as extracted, has 269 transistors (its fingers and 19 dummies) against 130 on the schematic, and 491 wiring capacitors. Every short bench that holds the buffer costs 2 to 5 times what it did, and its dark steady search simulates the whole deck in every window run (up to 15 of them at ss_cold).
- The bootswitch testbench clocks its flop at 10 MHz through all of its 110 us, 1100 cycles of 0.2 ns edges, where the switch moves 24 times. A run costs 100 to 170 s against 13 to 16 s before, and the bootswitch runs were the last of the spec group.

What would bring the CI back within 30 min, none of it done here:
- a clock for the bootswitch's flop that runs only around each closing and opening (about 15 min of CPU);
- a steady search for the plain decks that needs fewer window runs, or a window deck with the replica pixel alone (about 40 min of CPU, from the window counts above);
- a simulated netlist of the buffer with its parallel fingers merged, through signoff's `extracted` key, which takes the project's own netlist if it matches the schematic and holds at least half of Magic's capacitance;
- the readout's level runs at the crossings are the largest item, and no cheaper form of them was found (doc/notes/readout-run-time.md).

The `.ci/run` on a clean clone of commit 77318d6 with an empty HOME exited 0 in 76 min 50 s (4610 s, 10:08 to 11:25 by the shell's clock), with core, buffer and crossings at SIGNOFF PASS and gritta at SIGNOFF OPEN. A `signoff run` of signoff/gritta.toml on the schematics ran beside it for the first 67 min, at nice 19 for most of them, and was then stopped unfinished, so this time is not that of the CI alone.

`tools/setup.sh && make readout` on a clean clone of commit 64676c4, with the sequencer and both blocks already built and the machine otherwise idle, took 5 min 17 s of wall time and 39.6 CPU-min (`/usr/bin/time -v`), against 2 min 59 s and 22.3 CPU-min at commit e06c56c with the buffer's schematic. The main job is now just over its five minutes. Its figures at tt are those of the CI run: readout_corners 0.254 mV, column_power 82.29 uW, steady_start_move 0.0619 mV and no swing out of order.
