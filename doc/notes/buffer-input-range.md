# Buffer input range

The follower must stay within 0.5 mV of its error at 0.5 V from 0.15 V up to the dark steady level of the column plus 0.1 V. The follower testbench gives these limits (`signoff sim signoff/gritta.toml follower --corner C`):

| Corner | Bottom (V) | Top (V) | Top needed (V) |
|---|---|---|---|
| tt | 0.055 | 1.195 | 0.89 |
| ss_cold | 0.05 | 0.965 | 0.59 |
| ff_hot | 0.15 | 1.40 | 1.17 |

The bottom at ff_hot has no margin left, and it is the first figure to check after any change to the pair, the load or the second stage.

## Bottom at ff_hot

At ff_hot the pfet_01v8_lvt pair has a VSG near 0.4 V and the nfet_01v8_lvt load a VGS near 0.35 V. At 0.15 V in, the pair must keep about 0.17 V of VSD (5.5 UT at 85 C) or its output resistance collapses and the follower error runs away. Two earlier cuts failed here:

- The first layout of the pair (W 60, L 2, load and second stage at L 1) followed only down to 0.18 V. We moved the pair to L 4 and the load and second stage to L 2, which gave 0.13 V.
- For lower noise we then tried a weak-inversion pair (W 90, L 2, W/L 45). Its VSG at ff_hot fell to 0.31 V, and with the bootstrapped cascode the hand-run follower sweep at ff_hot gave a bottom of 0.27 to 0.29 V. A W/L of 16 still gave 0.20 to 0.24 V.

The present pair has W/L 16, and the current bleed (XMB1, XMB2) carries two thirds of the pair current past the load, which lowers the load VGS by about 30 mV. With the cascodes in triode at the bottom, the pair keeps enough VSD down to 0.15 V. A second stage with more current than the load density calls for lifts stage1 above the mirror and also costs bottom range, so XM6 has six units for 9.5 uA.

## Top

The stability testbench reads the loop at the dark steady level plus 0.1 V (0.59, 0.89 and 1.17 V at ss_cold, tt and ff_hot) instead of vdd - 0.8 V. At ff_hot vdd - 0.8 V (1.09 V) lies below the top that the column reaches, and at ss_cold (0.91 V) it lies 0.4 V above the dark steady level.
