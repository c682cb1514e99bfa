# Operating points of the command benches at gmin 1e-18

With gmin at 1e-18 a node that is held only by off switches or junctions has almost no DC path, and ngspice's dynamic and true gmin stepping and source stepping can all fail. ngspice then takes the state of a short transient as the operating point ("Transient op started") and goes on without an error, so a run starts from a state that is not the circuit's. We met it in four places:

| Run | Corner | What the transient start did |
|---|---|---|
| model bench, transistor row from a steady level (gritta/column.py) | ss_cold | the column sat at 10 uV instead of 0.61 V until the reset, so the row swung 448 mV and model_agreement read 390 mV |
| model bench, column transfer run (gritta/blocks.py) | ss_cold | every switch is open before the first row, and the column, h1, h2 and the buffer input float |
| noise bench and its copy in the model bench (benches/noise.sp) | ss_cold | the read deck's open C2 floated, and the read and shared-read figures came from the transient state (98.8 and 92.3 uV against 114.7 and 111.4 uV once the operating point converges) |
| sharing deck, replica pixel of the plain decks' search | tt, -20 C, 1.71 V | the replica's column started at 10 uV, and the old one-row search put the dark level at 1.202 V against 1.438 V |

## Fixes

- A run of the project's own helpers (gritta/spice.py) and a session (gritta/ngsession.py) now fail when ngspice prints "Transient op started". A unit test feeds a current into a lone capacitor and expects the failure.
- The column session deck and the model's block decks carry `itl1=1000`, which is what the transistor row at ss_cold needed.
- The column transfer run sets its floating nodes by `.ic` (0.5 V on the column, h1, h2 and the buffer input) for the operating point. The first row drives them before anything is read.
- The noise bench sets both read decks' held nodes, and the open C2 of the read and track decks, from DC sources through 1e15 H, and carries `itl1=1000 gminfactor=3`. Neither option alone gave an operating point at ss_cold with all three decks in one circuit. The inductors are a short at DC and resonate with 1 pF at 5 mHz, far below the 1 Hz from which the DC level's noise is now taken. We first used 1e15 Ohm resistors for the same corner, and the off switches' leakage of about 0.7 fA then held the read nodes at 0.07 V instead of 0.8 V, which lowered the read noise by 14 uV at tt. The 1 GOhm resistors used before hold the level but tie the node below 160 Hz.
- The replica pixel of the plain decks does not rely on the deck's operating point (doc/notes/steady-state-map.md).

The plain decks met the same failure in their own circuits. They turn the fallback off and start their floating nodes from `.ic` (doc/notes/operating-point-fallback.md).
