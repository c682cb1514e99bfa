# Sequencer at transistor level: simulation cost

The synthesised sequencer is 68 cells and 791 transistors. The sky130 MOSFET models add internal nodes, so the circuit has 4231 equations in ngspice. The CPU budget was about 1000 devices and 3 s per simulated microsecond.

## Measurement

We ran `python3 tests/sequencer_check.py` at tt (ngspice 45, one thread, default tolerances, 10 ns maximum step, 0.1 ns clock edges). The deck clocks 136 cycles (13.6 us) in 16.5 us of simulated time, and every run took 33439 Newton iterations.

| Run | Transient CPU | Per clocked us |
|---|---|---|
| five runs of the check deck on a busy machine | 57.7 to 77.3 s | 4.2 to 5.7 s |
| same deck with `reltol=1e-4` (the project's signoff option) | 91.9 s, 48795 iterations | 6.8 s |
| same deck with `method=gear` | 72.5 s, 36239 iterations | 5.3 s |

The idle spans are charged to the clocked time, so these figures are slight overestimates. A profile of the first 3 us (`rusage all`) put 70% of the transient time in device evaluation and 16% in matrix factoring, at about 4.7 iterations per accepted time point.

## Consequence

The sequencer costs about 1.4 to 1.9 times its budget, and with the signoff tolerance about 2.3 times. One readout row of 60 clocked cycles therefore costs about 25 to 40 s of CPU for the sequencer alone. The CI plan should be written from these figures, not from 3 s per us.
