# Bootswitch terminal voltages above 1.95 V

The first bootswitch pulled its gate to vss through a cascode, grounded the boot capacitor's bottom plate on the same clock, and released the plate before the gate had charged. The bootswitch testbench at tt (`signoff sim signoff/gritta.toml bootswitch --corner tt`) printed max_terminal_v = 2.17 V. The bottom plate floated while the gate drew its charge from the top plate and fell to -0.32 V, which put 2.1 V across pgate and vdd and across the plate's p-well and the deep n-well. The gate also reached 2.17 V above a hold node that started 0.55 V away from the column.

We reworked the gate path:

- XMDOWN pulls the gate to the bottom plate (the input) at turn-off, and the plate is grounded only later, so the gate never sits at vss while the top plate is still boosted.
- The bottom plate is released 0.35 to 0.75 ns after pgate falls, so the gate is already above the threshold of XMIN and the plate is never left floating.
- The boot capacitor is 34 fF, which sets the boost near 1.65 V at ff_hot. On a 0.3 V closing step the gate then stays under 1.95 V to the hold node.

After the rework the same testbench prints 1.86 V at tt, 1.80 V at ss_cold and 1.93 V at ff_hot.

A closing step much larger than 0.3 V still overstressed the switch with these sizes, because the plate was released before the hold node had met the column. With C1 at 0.15 V and the column at vdd - 0.8 V, the gate sat up to 2.20 V above the hold node for about 0.4 ns at ff_hot. The testbench now steps across the whole column range, and the later sizes are in the note "Bootswitch overstress on full-range steps".
