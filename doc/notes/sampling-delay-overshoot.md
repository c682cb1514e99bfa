# Long-channel delay stages overshoot the rails

To delay the bottom-plate clock, we first made two inverters of the bootswitch clock buffer long-channel (l = 0.5 um). A fast clkf edge at the input of a slow stage couples through the gate-drain capacitance faster than the stage can respond. The bootswitch testbench at ff_hot (`signoff sim signoff/gritta.toml bootswitch --corner ff_hot`) then printed max_terminal_v = 2.14 V, with delay2 driven 0.25 V beyond the rails.

The delay stages are now unit inverters, each loaded with an nfet_01v8 gate of 2 um by 2 um (about 34 fF). The kick is then divided by the load, and the next stage sees a slow edge. The same run now prints 1.93 V at ff_hot, and the buffer nodes stay within 1.93 V.
