# Buffer output noise

The buffer read noise (`noise.read_uv`, the follower into 2 pF read from a held 1 pF through the selector, 10 kHz to 10 GHz) is now 117.5 uV at tt, against 178.9 uV for the first cut. The swing output comes to 216.9 uV and the DC level to 136.9 uV, against the 300 uV limit (`signoff sim signoff/gritta.toml noise --corner tt`). The class-AB drive of the output sources (see the large-step note) added 1.8 uV to the 115.7 uV of the netlist before it. The 125 uV read target is met, and the 200 uV stretch on the swing is still missed.

## What set the first cut

A per-device breakdown of the read path showed three groups of similar size:

- the first-stage load in deep weak inversion, with gm about 2.5 times that of the pair,
- the second stage and the output sources, whose noise current reaches out directly above the loop bandwidth,
- the 8.3 kOhm nulling resistor, which adds its own noise and also raises the output impedance of the second stage by about gm6 times Rz at high frequency.

The noise spectrum stayed flat well past the 3.2 MHz crossover and only fell above 10 MHz, because the zero of Rz and Cc sat near the crossover and the stage1 node carried about 5 pF of gate (five L 2 units of XM6).

## What was changed

- The pair moved to W 54, L 3.4 (the same area, W/L 16) for more gm per microampere.
- Two strong-inversion sinks (XMB1, XMB2, gm/ID near 7) take 4.4 uA of each 6.6 uA pair current before the load, so the load runs at 2.7 uA and its gm falls from 2.5 to 0.85 times that of the pair.
- The gate line of those sinks is filtered (XRG, XCG), because the noise of the replica diode XMRL otherwise leaked through the mirror.
- XM6 moved to L 1 (six W 30 units), which cuts the stage1 capacitance by about four. Rz fell to about 5 kOhm.
- Cc rose to 5.6 pF. The crossover is now 1.8 to 2.1 MHz at tt and ss_cold and 1.4 to 1.9 MHz at ff_hot, which narrows the noise band while settling stays within 0.1 mV.

The largest terms at tt are now XM6 (about 53 uV), Rz (46 uV), the output sources (34 uV) and the two sinks and the two load devices (30 to 32 uV each).
