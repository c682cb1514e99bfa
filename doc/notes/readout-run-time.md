# Run time of the readout

The readout is one ngspice run of 11.9 us for each of its nine levels, with the sequencer's clock running free throughout. The sequencer's clock edges set the step, about 35 accepted points at each rising edge and 20 at each falling edge, and 74% of the time goes into evaluating the kit's MOSFET models. Every run is single-threaded, and the nine run side by side.

## Settings tried

We ran copies of one level's deck (5 fA after a dark row, 12.4 us, working tree of commit 2fdbe36) at tt with one setting changed at a time. The machine carried other runs, so the iteration count is the measure and the times are only a guide.

| Setting | Iterations | Points accepted / rejected | Transient time |
|---|---|---|---|
| Sparse 1.3, trapezoidal, 1 ns clock edges, 10 ns TMAX (as before) | 57383 | 8420 / 2394 | 221 s |
| KLU | 57315 | 8422 / 2393 | 157 s |
| KLU, method=gear | 74467 | 11976 / 3827 | 225 s |
| KLU, gear, 25 ns TMAX | 72864 | 11417 / 3750 | 192 s |
| KLU, 25 ns TMAX | 58259 | 8081 / 2430 | 185 s |
| KLU, itl4=30 | 57315 | 8422 / 2393 | 170 s |
| KLU, bypass=1 | 57382 | 8388 / 2395 | 126 s |
| KLU, trtol=20 | 37927 | 5687 / 1015 | 128 s |
| KLU, 0.2 ns clock edges | 44485 | 8797 / 1596 | 134 s |
| KLU, reltol=1e-5 | 104206 | 18989 / 6886 | 310 s |

- KLU gives the same points and figures as the default solver, in about 70% of the time. ngspice 45 is built with it but does not use it unless asked.
- Gear took 30% more iterations here, unlike the standalone sequencer check (doc/notes/sequencer-cpu.md), and moved the swing error by 3 uV.
- bypass=1 skips model evaluations and changed the 5 fA row's column swing from 0.36 to 0.11 mV, so it is not used.
- trtol=20 saves a third of the iterations but loosens the truncation error of every node, and moved the swing and DC errors by about 8 uV, as much as the 5 fA level's swing move. It is not used.
- The clock edges of 0.2 ns save 22% of the iterations, because each flip-flop then switches in one short burst. They are a bench choice, not a tolerance. The 10 ns TMAX stays (doc/notes/readout-clock-edge.md), and every row's edges are checked.

The bench uses KLU, trapezoidal integration, 0.2 ns clock edges, a 10 ns TMAX and the project's reltol of 1e-4. One run takes 43657 iterations. Alone on the machine it took 116 s, and with all nine side by side on 8 cores each took 140 to 170 s of CPU, because the runs share the cache. The pixel states take about 4 s of wall time before the runs start.

## Clocked span

The span is set by the two rows at the shortest start period (11.2 us), the reset before them (0.25 us) and the idle cycles after them (0.5 us). The previous pixel's row cannot be shortened, because the measured row must start from the column that a whole row leaves.
