# Transient step limit of long runs

The first readout run at tt stopped after 30 minutes, the bench's time-out, while still in the 190 us transient. ngspice takes the smaller of TSTEP and a fiftieth of the run as its largest step when no TMAX is given, so `.tran 2n 190.8u` never stepped more than 2 ns, even in the 15 us of every row in which nothing switches. A probe of one row showed 100 s for the clocked 6.5 us and almost nothing for the idle rest once TMAX was raised.

Every long transient of the project now names its TMAX, so idle spans are crossed in large steps and the switch and clock edges set the step where it matters. The benches on bench phases use 100 ns (200 ns for the steady-state search). The readout uses 10 ns, as the standalone sequencer check does, because large steps let the sequencer's latches settle the wrong way (doc/notes/readout-clock-edge.md).

A second cost came from the free-running bench clock of the readout: its edges are breakpoints even while the clock window is shut, so an idle 21 us run of the whole column took 6840 steps and 40 s. During the steady-state search the clock source now idles, and the same run takes 425 steps and 8 s.
