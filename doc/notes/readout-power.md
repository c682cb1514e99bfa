# Column power in the readout bench

The product's clock runs all the time, and a row starts every 21.1 us for 20 us of integration. The readout's runs are shorter than one row period, because the measured row follows the previous pixel's row at the sequencer's shortest start period (5.6 us). Each level's run therefore gives two terms, both with the clock running free:

- E_row, the energy drawn from vdd and the pixel supply over the measured row, from 25 ns before the clock edge that takes its start to 25 ns before the edge 5.6 us later, when the sequencer could take the next start.
- P_idle, the average power of the same supplies over the 5 clock cycles after that, with no row.

The level's power is (E_row + P_idle (21.1 us - 5.6 us)) / 21.1 us, and power_uw is its mean over the 8 lit levels. The pixel supply carries the column load current through the selected follower. The bench row driver is a behavioural source and draws nothing from either supply, and the reference's bandgap source is outside the column.

The windows open and close 25 ns before a rising clock edge, when the clock is low and the logic has settled, so no edge is cut in two. The first idle cycle draws about 1 uW more than the later ones, and the later ones fall by a few nW a cycle, so 5 cycles give the idle power within about 0.2 uW.

At tt (`signoff sim signoff/gritta.toml readout --corner tt`, commit d9f0bb0) E_row is 470.8 pJ on average over the lit levels, 84.1 uW over the row, and P_idle is 82.05 uW, so power_uw is 82.59 uW against the specification's 180 uW. The levels differ by 0.12 uW from 5 fA to 150 pA. At ss_cold and ff_hot the figure is 73.14 and 95.99 uW (commit ade9911), where the row is not judged.

## Earlier forms

- The clock was once gated to 5.6 us around each row, and the power was averaged over the eight rows read one after another (81.6 uW at tt, CI run of commit 09b6ee2). The free-running clock and the shorter row period of the measured terms replace it.
- A replica pixel for the steady-state search once shared the column's supplies and added about 8 uW (98.2 uW, CI run of commit 83791a9). It was given its own supply, and the readout now takes its pixel states from gritta/steady.py and has no replica.
- A 100 MOhm resistor from vdd into ibias, left from an ideal bench current source, raised every bias current by about 1.2% and the power by about 1 uW (doc/notes/readout-steady-levels.md).
