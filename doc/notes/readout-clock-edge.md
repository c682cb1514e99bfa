# Sequencer count lost in the readout

The readout at ss_cold (`signoff sim signoff/gritta.toml readout --corner ss_cold`) stopped reading after the first row: the post found no rd1 edge in the second row. A short copy of the deck that saved the counter showed next_cycle jump from 15 to 48 on one clock edge, so the row ended at cycle 23 with pix_rst still high. The bench clock then had 0.1 ns edges, and with a 100 ns TMAX ngspice crossed each edge in steps of 0.2 to 0.4 ns while the flip-flops switched within the same steps, and it overshot to 1.9 V on a 1.71 V supply. The standalone sequencer check, with 0.1 ns edges but a 10 ns TMAX, passed at ss_cold.

With 1 ns clock edges ss_cold ran, but the next run at ff_hot stalled in the first row after cycle 10 and went on only in the next row's clock window. A bistable latch can settle either way inside one large step, and the step-size control does not see it, because both ends of the step are smooth.

The readout then had 1 ns clock edges and a 10 ns TMAX, the step of the standalone check, which costs about 10 s of simulation a row in the idle span. Short copies of the deck with a 5 ns TMAX counted every cycle of three rows at tt, ss_cold and ff_hot, and the post checks that every row has each of its edges once.

The readout now runs its clock free with 0.2 ns edges, to save a fifth of the iterations (doc/notes/readout-run-time.md), and keeps the 10 ns TMAX, the step with which the standalone check passes with 0.1 ns edges at every corner. The bench checks that each row shows each of its edges once and that s1 opens within 5 ns of the tenth clock edge of the row.

