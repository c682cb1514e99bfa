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

## Read decks with s1 open

The read and shared-read decks first held C1 through a closed s1 to a quiet source. The switch's kT/C on C1 (64 uV) then appeared in `noise.read_uv` as well as in the track deck's sample term, and the swing weighting counted it a second time. Both decks now run with s1 and s2 open, and the held node is set by a 1 GOhm resistor with `noisy=0` from a DC source, so kT/C enters once, through the track deck. The sampling gate sits at vss in these decks, as it does in hold. The estimate assumes the held node floats on its capacitor during the read, which is how the column holds it.

Floating the held node did not give the 197 uV that removing the double count alone suggested. Per-device .noise contributions of the read deck at tt, with s1 closed and then open:

| Contributor | s1 closed | s1 open |
|---|---|---|
| bias mirror XMN0 | 3.9 uV | 36.6 uV |
| bias XMN2A, XMN2B | 3.0 uV each | 18.6 uV each |
| buffer bias XMPB | 2.4 uV | 13.6 uV |
| input device XM1 | 25.6 uV | 34.2 uV |
| sampling switch XMS (kT/C on C1) | 16.0 uV | 0 |
| read total | 117.2 uV | 130.0 uV |

The bias-line noise moves the pair's source, and through the pair's gate capacitance it moves a held node that is no longer tied to a low impedance. The closed switch had hidden this term. With the decks as they are now, `signoff sim signoff/gritta.toml noise --corner tt` gives read 130.2 uV, shared read 121.2 uV, swing 230.2 uV and DC level 139.1 uV, against the 300 uV limit. The 200 uV stretch on the swing is missed by more than before. Filtering the bias line to the buffer tail is the next step for the stretch row.

## DC level from 1 Hz

The DC level has no correlated double sampling, so its noise is now integrated from 1 Hz rather than 10 kHz, and the swing keeps its weighting, which takes out slow noise. The held nodes are set through 1e15 H (doc/notes/operating-point-gmin.md). `signoff sim signoff/gritta.toml noise` gives:

| Corner | DC level from 1 Hz | DC level from 10 kHz | Swing | Read | Shared read |
|---|---|---|---|---|---|
| tt | 139.7 uV | 136.9 uV | 224.5 uV | 128.1 uV | 121.3 uV |
| ss_cold | 126.5 uV | 123.9 uV | 198.9 uV | 114.7 uV | 111.4 uV |
| ff_hot | 157.8 uV | 154.9 uV | 259.5 uV | 147.2 uV | 135.1 uV |

The band from 1 Hz to 10 kHz adds 28 uV in quadrature at tt, the flicker noise of the buffer and the column load. noise_dc (at most 300 uV at tt) holds at 139.7 uV. The deck prints the 10 kHz figure as dc_10k_uv beside dc_uv.
