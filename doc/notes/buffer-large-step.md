# Buffer recovery from a full-range step

During S1 the buffer input sits on C1, which the column drives through s1, so the buffer follows the column. Between rows the input still holds the shared level of the previous row, and the new column can lie up to about 0.9 V away (column range 0.15 V to the dark steady level, 0.49, 0.79 and 1.07 V at ss_cold, tt and ff_hot). Whatever gate charge of the input pair is still moving when s1 opens stays on C1 and shifts v1 and the DC level.

## Failure

The dclevel testbench at ff_hot gave error_dark_steady_mv = 3.25 mV, against the 3 mV limit of the specification. The row before the dark row sat at 0.25 and 0.55 V and the dark row at 0.97 and 1.06 V. A hand-run deck of that sequence (column_analog with the bench phases, trim code 16) showed:

- out at 0.889 V when s1 opened, 0.95 us after a 0.58 V rising step, with the column at 0.916 V,
- an overshoot of out to 1.067 V before that, and ringing,
- C1 7.3 mV above the column once s1 had opened, where a normal row gives -0.8 mV.

The settle testbench steps only 0.3 V between 0.2 and 0.5 V and never showed this.

## Cause

We stepped the buffer from 0.15 V to the dark steady level plus 0.1 V (0.59, 0.89 and 1.17 V) and back, through the selector from two held 1 pF capacitors into 2 pF. Three effects showed, largest first.

- **Second-stage slewing.** The output sources ran at a fixed 9.5 uA, which had to charge the 2 pF and Cc (5.6 pF) together, so out could rise at only about 1.25 V/us. The first stage asked for more, so stage1 fell to 0.06 V and cut XM6 off. When out reached the input, stage1 had to climb about 0.3 V back, and with XM6 off that climb lifted out through Cc. Out overshot by 147 mV at tt, 0.8 us after the edge, and by 97 mV at ff_hot, 1.0 us after it.
- **Pair drain collapse.** The bleed sinks XMB1 and XMB2 sat on drain1 and drain2. A large step cuts one pair device off, and its sink then pulls that drain to ground, so the cascode source, well and gate had to be recharged by 1.2 V before the first stage answered again. With the output stage fixed, this still left 6.5 mV at tt and 4.2 mV at ff_hot on the rising step.
- **Cascode gate network.** At the bottom of the range the shift collapses and XCB holds about 0.1 V less than the shift. After the input leaves the bottom, XRSH restores it with a time constant near 1 us, the pair VSD drifts by about 25 mV, and the pair gate charge moves with it. This is a 0.7 mV tail on a held 1 pF at ff_hot.

The bias line is also kicked through the Cgd of the tail units (1 to 2 mV, recovering in about 0.3 us), but its share of the input charge is about 0.3 mV.

## Fix

- **Class-AB output sources.** XM70 to XM73 take their gate (out_gate) from stage1 through XCAB (2 pF) and from the bias line through XRAB (about 500 kOhm). The DC current is unchanged. During a rising step the falling stage1 pulls the output sources harder, so stage1 no longer runs to ground. The corner of XRAB with XCAB and the gates lies near 100 kHz, well above the dominant pole (below 5 kHz), where the second-stage gm has no effect on the closed loop.
- **Sinks below the cascodes.** XMB1 and XMB2 now take their 4.4 uA from stage1 and mirror. The drain of a cut-off pair device then only sinks to where its cascode turns off. The cascodes carry the whole 6.6 uA, so they are W 120 (0.055 uA/um as before), which keeps drain1 where it was at the bottom of the range and the follower bottom at 0.15 V at ff_hot. The sinks keep 60 mV of VDS above VDSAT at ff_hot.

We left the cascode gate network as it was. A network at 50 kOhm and 4 uA removed the drift, but it takes its current from the tail. With two more tail units to make that up, the trim step at ff_hot fell to 0.71 mV and the follower bottom at ff_hot rose to 0.215 V.

Other hand-run attempts, all with the class-AB output sources:

| Attempt | Full step at ff_hot, up / down (mV) | Why it was dropped |
|---|---|---|
| Sinks on the drains, nfet_01v8 clamp from vdd to each drain with its gate on the tail | 2.5 / 4.2 | 1.1 and 1.2 mV at tt |
| Cascodes at W 60, L 1 | 0.07 / 2.7 | falling step at ff_hot |
| Cc 5.0 pF | 1.0 / 0.43 | read noise 121 uV |
| Cascodes at W 60, L 1 and XCB removed | 0.36 / 5.2 | falling step at ff_hot |

## Results

Full-range errors 0.8 us after the selector edge, against the settled output. The figures before the change come from the new settle testbench run by hand on the old netlist.

| Corner | Step (V) | Up, before (mV) | Down, before (mV) | Up, now (mV) | Down, now (mV) |
|---|---|---|---|---|---|
| tt | 0.73 | 147.2 | 1.04 | 0.059 | 0.060 |
| ss_cold | 0.43 | 1.56 | 0.28 | 0.085 | 0.038 |
| ff_hot | 1.00 | 157.6 | 3.28 | 0.71 | 1.34 |

In the hand-run deck of the failing rows at ff_hot, out is now at 0.9163 V when s1 opens (column 0.9160 V), and C1 ends 1.3 mV below the column instead of 7.3 mV above it.

Every figure from `signoff sim signoff/gritta.toml BENCH --corner C --out build/signoff/dev3.BENCH.C`:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| settle.error_mv | at most 0.5 | 0.145 | 0.104 | 0.096 |
| settle.full_up_mv | aim 0.5 | 0.059 | 0.085 | 0.71 |
| settle.full_down_mv | aim 0.5 | 0.060 | 0.038 | 1.34 |
| stability.phase_margin_deg | at least 60 | 81.2 | 88.5 | 73.6 |
| follower.bottom_v | at most 0.15 | 0.055 | 0.05 | 0.15 |
| follower.top_v | above the top level | 1.195 | 0.965 | 1.40 |
| trimdac.step_mv | 0.72 to 0.88 | 0.789 | 0.806 | 0.743 |
| sharing.cin_ff | at most 6 | 4.28 | 3.77 | 4.79 |
| noise.read_uv | at most 125 | 117.5 | not run | not run |
| buffer power from follower.idd_ua (uW) | at most 100 at tt | 59.9 | 56.3 | 63.2 |
| dclevel.error_mv | at most 3 | 0.36 | 0.62 | 0.74 |
| dclevel.error_dark_steady_mv | at most 3 | -0.008 | 0.38 | 0.23 |

The follower offset sigma over 20 mismatch samples at tt is 0.99 mV (`signoff sim signoff/gritta.toml follower --corner tt --samples 20 --out build/signoff/dev3.follower.tt.mc20`). The dclevel figures come from `signoff sim signoff/gritta.toml dclevel --corner C --out build/signoff/dev3.dclevel.C`.

The 0.3 V settle error rose from 0.10 to 0.145 mV at tt. The class-AB stage alone gave 0.21 mV, so the rise comes with it, most likely from out_gate recovering through XRAB. The read noise rose by 1.8 uV.

## Still open

The full-range steps at ff_hot miss the 0.5 mV aim at 0.8 us, by 0.21 mV up and 0.84 mV down.

- The falling step slews at about 1.7 V/us, limited by the pair current less one sink into Cc, and then settles linearly at the bottom of the range, where the crossover is 1.56 MHz. XMB2 now also pulls the mirror node to ground while XM2 is cut off, and the node takes about 0.2 us to recover. The error falls below 0.5 mV about 0.87 us after the edge.
- The rising step carries the drift of the cascode gate network described above. The error peaks at 0.84 mV 0.85 us after the edge and falls below 0.5 mV only after about 1.1 us.

The dclevel testbench at ff_hot, which contains the failing rows, gives 0.74 mV. The readout testbench, the trim and gain mismatch runs and the noise at ss_cold and ff_hot were not run with this netlist.
