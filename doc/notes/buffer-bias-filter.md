# Buffer bias-line filter

The mirror gate line (node bias) is decoupled to vdd with a 2 pF MIM capacitor behind a resistor, because the noise of the bias chain otherwise reaches out through the output sources.

- A MOS resistor in triode (two nfet_01v8 at W 0.42, L 20) made the operating point fail at ss_cold, where gmin and source stepping both failed. We replaced it with res_high_po_0p35.
- At 370 kOhm, the settle bench at ss_cold showed 0.33 mV of error at 1 us, because the output swing kicks the gate line through Cgd and the RC recovers slowly. The first cut used 28 kOhm.
- The L 4 tail units now put about 9 pF of gate on the line, and their Cgd sees the input step, so 28 kOhm again left a slow tail (see the settling-tail note). RF is now about 5 kOhm. The read noise at tt changed by less than 1 uV between the two values in hand-run noise decks.
