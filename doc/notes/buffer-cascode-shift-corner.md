# Buffer against the resistor and MIM corners

The cascode gate of the buffer sits a drop across XRSH (about 200 kOhm of res_high_po) and one diode below the tail, and the current through XRSH is the 1 uA bleed of XMSK, which the MOS bias chain sets. The shift is therefore the poly sheet resistance times a transistor current, and it moves with the resistor corner while the transistors stay where they are. The kit's res_high_po runs from 277 to 370 ohm per square between its low and high corners (325 typical), and its cap_mim_m3_1 from 1.78 to 2.23 fF/um2.

signoff/crossings.toml puts the passives at the opposite extreme of the MOS corner: ss_cold_rclow (ss, -20 C, 1.71 V, res and cap low) and ff_hot_rchigh (ff, 85 C, 1.71 V, res and cap high).

## Failure

follower_bottom_rc at ff_hot_rchigh is 0.17 V, against the 0.15 V of the specification (`signoff sim signoff/crossings.toml follower --corner ff_hot_rchigh`, tree of commit 5b584db). The same deck at ff, 85 C, 1.71 V with res and cap low gives 0.145 V (row follower_bottom_crossings, CI run of commit da75c46).

## Cause

We ran the follower deck that signoff wrote for ff_hot_rchigh by hand, with the res and cap model files swapped.

| Res, cap | bottom_v | Shift at 0.25 V in | Error at 0.15 V in |
|---|---|---|---|
| high, low | 0.17 V | 0.228 V | -0.51 mV |
| low, high | 0.15 V | 0.183 V | -0.31 mV |

- The failure follows the resistor alone, and the MIM plays no part in this DC figure.
- The shift is 25% larger with the resistor high. drain1 sits lower, the cascodes enter triode at a higher input, and the error leaves the 0.5 mV window of the mid-range error at 0.17 V.
- At ff_hot (res and cap low, 1.89 V) the bottom is exactly 0.15 V already, so the resistor corner has no margin to take.
- A smaller nominal shift does not help. The pair VSD then shrinks where the resistor is low, and the gate charge of the pair follows the input again. sharing.cin_ff is 4.97 fF at ss_cold_rclow against 3.46 fF at ss_cold, and 5.07 fF at ff, 85 C, 1.71 V with res low.

## Proposed fix

The bench reference now follows 1/R of a res_high_po resistor (benches/reference.spice, brought in for the trim step), so the bleed current of XMSK falls as the resistor rises and the shift becomes a ratio of two poly resistors times a MOS voltage. The cascodes were also widened from W 120 to W 180. The CI run of commit ed893dc gives 0.145 V at ff_hot_rchigh and 0.05 V at ss_cold_rclow, and the row is met.

## Full-range step

The settle bench also prints the full-range steps, which the specification does not bound but which the design aims to keep within 0.5 mV 0.8 us after the edge. At ff_hot_rchigh they are 4.65 mV up and 7.56 mV down, against 0.69 and 0.35 mV at ff, 85 C, 1.71 V with res and cap low (CI run of commit da75c46). Hand runs of the settle deck written for ff_hot_rchigh:

| Change to the ff, 85 C, 1.71 V deck | full_up_mv | full_down_mv |
|---|---|---|
| res and cap low | 0.69 | 0.35 |
| res high, cap low | 0.22 | 0.90 |
| res low, cap high | 2.20 | 7.06 |
| res and cap high (ff_hot_rchigh) | 4.65 | 7.56 |
| res and cap low, XCC 11.5% larger | 0.15 | 2.73 |
| res and cap low, XCF, XCB, XCG or XCAB 11.5% larger | 0.64 to 0.72 | 0.22 to 0.37 |

- The falling step slews into Cc (XCC), so it follows the MIM corner. With the MIM high, out falls at about 1.4 V/us instead of 1.6 V/us and is still 7 mV above its final level 0.8 us after the edge.
- The rising step grows with both passives together, through the drift of the cascode gate network (XRSH with XCB) after the input leaves the bottom.
- The fix of the full-range step must size the falling slew current for Cc at its high corner, about 12% above the typical value.

The dclevel bench, which contains rows after a full-range step, gives 0.53 mV at ff_hot_rchigh, within its 3 mV row.
