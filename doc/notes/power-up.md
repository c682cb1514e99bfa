# The column after power-up

No bench of signoff/gritta.toml starts from an unpowered column: every one starts its buffer from an operating point or from set levels. A row started just after power-up reads wrong levels for two reasons, and the datasheet now says how long to wait and which row to discard.

## The buffer's bias

benches/powerup.sp (`make powerup`, at commit b4b5b77) starts every node at 0 V and ramps the supply in 0.1 us and in 10 us. The bench reference's bandgap and the follower's input rise with the supply. Each follower has its own reference and bias, reads 0.15 V or the dark steady column plus 0.1 V through 1 kOhm, and drives the 2 pF next stage. The figure is the last time at which out - in lies more than 2 mV from its value at the end of the 40 us run, counted from the end of the ramp; the drawn buffer is simulated as extracted.

| Corner | After a 0.1 us ramp (us) | After a 10 us ramp (us) | out - in at the end (mV) |
|---|---|---|---|
| tt | 6.9 to 7.6 | 1.1 to 1.4 | 0.43 |
| ss_cold | 9.4 to 9.7 | 3.1 to 3.5 | 0.47 |
| ff_hot | 4.6 to 5.8 | 0.3 to 0.6 | 0.39 |

The end value is the buffer's offset at mid code, and out - in moves less than 5 uV over the last 10 us, so no follower locks up. By hand estimate the time is that of the bias chain, which was not probed: the 1 uA reference charges about 2 pF of mirror gates (four 8 by 8 um units) by some 0.6 V, about 1.2 us, and the buffer's 2 uA diode then charges the bias line, about 9 pF of tail gates and the 2 pF filter, by some 0.7 V, about 3 us more. ss_cold, with the high poly of its passives and so the smallest reference current, is the slowest corner and ff_hot the fastest, as those currents would have it. A slow ramp lets the chain come up with the supply, so less is left after it. In a copy of the tt run with the waveforms written out, the top follower after the fast ramp overshoots to 1.09 V at 6 us before it settles.

## The first row's integration

A row's integration runs from the pixel's soft reset in the row before, so the first row after power-up has no integration behind it, and its v1, swing and DC level are meaningless whatever the buffer does. A dim pixel then takes many rows to reach its steady level (the datasheet's Known limits).

## What the datasheet says

Hold rst_n low until the supply is up and 15 us more, which leaves 5 us over the slowest settling above, and discard the first row. The trim procedure's first row, which only primes the pixel, is that row.
