# Column load: bias noise and switching

## Bias noise in the sampled column

The first column load mirrored 5 uA from a diode fed 1 uA by the bias block, with the gate switched by load_en. The noise bench at tt (`signoff sim signoff/gritta.toml noise --corner tt`) gave 159 uV on the sampled column (noise.sample_uv) against the 120 uV that the plan allows, and the swing estimate came out at 338 uV against the 300 uV limit. A breakdown at 1 MHz showed the column noise flat at 60 nV/rtHz up to the column's 5 MHz corner. The bias chain's current noise reaches the load five times over, so it was larger than the noise of the follower and the load themselves.

We placed a 300 kOhm poly resistor (four res_high_po_0p35 of l = 80) and 2.7 pF of MOS capacitance between the diode and the load gate, a corner near 170 kHz. The same run then gave noise.sample_uv = 92 uV and noise.swing_uv = 298 uV.

## Switching the filtered load

With the gate filtered, load_en could no longer switch the gate. We first put the switch in the load's source, then in its drain. Both left the load current settling when s1 opened, because the step moved channel charge onto the filtered gate (9 mV through Cgs with the source switch, about 5 mV as the channel pinched off with the drain switch). The dclevel bench at tt (`signoff sim signoff/gritta.toml dclevel --corner tt`) showed it as a false swing on a driven column held at one level: swing_top_0_mv = -4.5 mV with the source switch and +2.4 mV with the drain switch.

Between rows the load current is now steered to vdd by a PMOS instead of being stopped, so the load stays saturated and only its drain moves. The same run gives swing_top_0_mv = -0.28 mV. The load then draws 5 uA between rows too, about 7 uW more at tt, which the power budget holds.
