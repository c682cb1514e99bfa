# Slow gate discharge at ss_cold with a high column

XMDOWN pulls the sampling gate down to the bottom plate at turn-off, and its gate drive is only vdd less the input. As an nfet_01v8 at ss_cold with the column at vdd - 0.8 V (0.91 V), it had 0.8 V of drive against a threshold near 0.76 V. The gate took about 700 ps to fall from 2.54 V to 1.85 V, which is still about the column plus the sampling device's threshold when the bottom plate was grounded. The turn-off instant was then set by the plate clock rather than by XMDOWN. We saw this in the node waveforms of the bootswitch testbench at ss_cold (`signoff sim signoff/gritta.toml bootswitch --corner ss_cold`), dumped by a hand-run copy of its deck. A hand-run pedestal deck (bootswitch on 1 pF from 10 kOhm and 1 pF) showed the same at tt, where the pedestal bent from -1.01 mV at 0.75 V to -0.93 mV at 0.9 V and -0.76 mV at 1.05 V.

XMDOWN is now an nfet_01v8_lvt of the same size, in the same p-well as XMIN. At ss_cold and 0.91 V the gate now passes the column plus the threshold about 0.35 ns before the plate is grounded. The pedestal at tt is -0.93 mV at 0.15 V, -1.02 mV at 0.75 V and -1.04 mV at 0.9 V.
