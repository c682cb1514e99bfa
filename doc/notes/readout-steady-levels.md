# Readout of every level from its own steady state

The readout bench (benches/readout.py) reads the dark level and the 8 levels from 5 fA to 150 pA in nine ngspice runs side by side, one for each level, every run on one thread. Each run holds the whole column (spice/gritta_column.spice with the sequencer as kit transistors), two bench pixels on the column line and a bench row driver. The sequencer's clock runs free from the start of the run, as the product's clk does.

## One run

| Time | Event |
|---|---|
| 0 | operating point, sequencer in reset, column line at the previous pixel's own level |
| 0.1 us | rst_n released |
| 0.25 us | first start taken: row of the previous pixel |
| 5.85 us | second start taken, 5.6 us later (the shortest start period): row of the measured pixel |
| 11.425 us | measured row's energy window closed, 5 idle clock cycles follow |
| 11.925 us | end of the run |

- The previous pixel sits at the steady state of the level below (the dark level after another dark pixel). Its row sets the column line, C1, C2 and the output as a column in an image leaves them.
- Each pixel starts from its steady cycle (gritta/steady.py, level() and cycle()) at the time before its own row at which the run starts, both the photodiode and the follower's floating source. It then arrives at its row as in its steady state with 20 us of integration.
- The row driver routes pix_sel and pix_rst to the pixel whose row it is. It is a pair of behavioural sources that multiply the sequencer's own outputs by a row address, each through 1 kOhm. The address changes between the two rows, while both strobes are low.
- The column line starts at the previous pixel's own column level, and the hold nodes and the buffer input at its DC level (an .ic), not where the operating point would leave them.
- The figures come from the measured row. Every row must show each of its edges once, with s1 opening within 5 ns of the tenth clock edge of its row, or the bench fails.

## Figures

For each level the bench prints v1, v2, the DC level and the swing at the output, the column where s1 and s2 open, the swing and DC errors, the move of the photodiode where s1 opens against its steady cycle, and the level's power. The lit levels also print the displacement of the DC level and of the swing from the dark level.

| Figure | Meaning |
|---|---|
| track_err_mv | worst magnitude over the nine measured rows of the swing error and of the DC error less the dark row's DC error |
| power_uw | mean over the 8 lit levels of (E_row + P_idle (21.1 us - 5.6 us)) / 21.1 us |
| dim_move_mv | largest magnitude over the nine measured pixels of the photodiode where s1 opens, less the steady cycle at the same phase |
| swing_order_misses | levels whose output swing does not exceed that of the next dimmer level, dark included |
| s2_step_mv, rd2_drift_mv | C2 against the column just after the s2 edge, and v2 over RD2, worst over the levels |

E_row is the energy drawn from vdd and the pixel supply (which carries the column load current) from 25 ns before the clock edge that starts the measured row to 25 ns before the edge 5.6 us later. P_idle is the average power of the same supplies over the next 5 clock cycles, with no row and the clock running. Both are taken in each level's own run (doc/notes/readout-power.md).

## Results at tt

`tools/setup.sh && make readout` (`signoff sim signoff/gritta.toml readout --corner tt`), commit d9f0bb0:

| Level | Swing (mV) | Swing move (uV) | DC move (mV) | Swing error (mV) | DC error (mV) |
|---|---|---|---|---|---|
| dark | 0.5550 | | | 0.051 | 0 |
| 5 fA | 0.5621 | 7.1 | -0.432 | 0.051 | 0.000 |
| 21.8 fA | 0.5861 | 31.1 | -1.843 | 0.051 | 0.000 |
| 95 fA | 0.6908 | 135.7 | -7.349 | 0.051 | 0.000 |
| 415 fA | 1.1477 | 592.7 | -24.08 | 0.050 | 0.001 |
| 1.81 pA | 3.1406 | 2586 | -56.59 | 0.046 | 0.005 |
| 7.89 pA | 11.786 | 11231 | -99.19 | 0.030 | 0.010 |
| 34.4 pA | 49.159 | 48604 | -149.5 | -0.036 | -0.008 |
| 150 pA | 208.065 | 207510 | -251.5 | -0.341 | -0.132 |

track_err_mv is 0.341 (the 150 pA swing), power_uw 82.59, dim_move_mv 0.0615 and every swing rises with light. At 5 fA the DC level moves 0.43 mV against 7 uV of swing, the soft reset's lag that the DC-level readout is built on.

## Corners

`signoff sim signoff/gritta.toml readout --corner ss_cold` and `--corner ff_hot`, commit ade9911, three runs at a time:

| Corner | track_err_mv | dim_move_mv | power_uw | dark swing | 5 fA swing move | 5 fA DC move |
|---|---|---|---|---|---|---|
| ss_cold | 0.331 (150 pA swing) | 0.076 | 73.14 | 33.0 uV | 3.0 uV | -14.83 mV |
| ff_hot | 0.564 (150 pA swing) | 0.046 | 95.99 | 80.76 mV | 7.3 uV | -0.005 mV |

The swing rises with light at every level at all three corners. At ss_cold the dark current is 6.2 fA and the soft reset barely acts near the dark level, so 5 fA moves the DC level by 15 mV while the swing moves by 3 uV. At ff_hot the dark current (55 pA) swamps the dim levels, and 5 fA moves the DC level by 5 uV. The lowest column level is 0.236 V at ss_cold (150 pA where s1 opens) and the highest 1.065 V at ff_hot (dark, where s2 opens).

## Failures met

- **Bias reference.** The column's reference carried a 100 MOhm resistor from vdd into ibias, left over from an ideal bench current source. It raised the column load current by about 1.2%, so the selected follower's source sat 0.8 mV lower than in the steady cycle, which is found on the reference alone. Through the follower's gate that moved every measured photodiode by about -0.19 mV at s1 (dim_move_mv 0.17 mV at tt). The readout's reference is now the bias generator alone, as in the steady cycle, and the move is 0.04 to 0.06 mV. The same resistor sat in every other bench and in the column session's deck, and it is gone from all of them, so each bench biases the column as the steady level does.
- **Column at the operating point.** With the load off and the sequencer in reset, the operating point left the column line at 0.24 V. The previous row then swung it by 0.3 to 0.6 V, and the measured pixel's floating source took part of that step into its photodiode (-0.05 mV). The column now starts at the previous pixel's own level.
- **Dark row after a bright row.** Read after a 150 pA row, the dark level swung 0.6096 mV at the output, 59 uV more than the 5 fA level read after a dark row, so the swing fell with light between the two. The column's swing was 35 uV larger with the photodiode's within 7 uV. The column load's filtered gate (300 kOhm and 3 pF, about 1 us) was still recovering from the bright row's step. It moved 19 uV down between s1 and s2 after the bright row and 30 uV up after a dark one, and the load current follows it. This is the column's own memory of a bright row, not a bench artefact, and it also moved the dark row's DC error by 52 uV. The dark level, which is the reference of every displacement and of the DC error, is therefore read after another dark pixel, as each lit level is read after the level below it. Three-level runs at tt, working tree of commit 89ca6c6.
- **Operating point at ss_cold.** With gmin at 1e-18, the hold nodes and the buffer input, which float while the sequencer is in reset, left the operating point without a solution at ss_cold. Gmin and source stepping failed, ngspice fell back on a transient operating point, and the bench stopped on its note. The column, h1, h2 and the buffer input now start held at the previous pixel's column level and DC level (an .ic), which the previous row overwrites, and the operating point converges by gmin stepping at every corner. Holding the hold nodes at the previous pixel's DC level rather than where the operating point left them raised every output swing at tt by 4.2 uV and left the displacements within 0.1 uV, so the column carries a few microvolts of memory from two rows back.
