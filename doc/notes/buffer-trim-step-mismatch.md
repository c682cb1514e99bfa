# Trim step under mismatch

At the three corners without mismatch, the trim step is now 0.789 mV at tt, 0.806 mV at ss_cold and 0.743 mV at ff_hot, within 10% of 0.8 mV, and the 15 to 16 step matches the mean step within 1% (`signoff sim signoff/gritta.toml trimdac --corner C`). The replica pair follows the new pair density (W 19.5, L 8) and XRS was lengthened to 19.3 um to centre the step. The mismatch run below was made with the first-cut buffer and has not been repeated. With 20 mismatch samples at tt (`signoff sim signoff/gritta.toml trimdac --corner tt --samples 20`), the mean step spreads from 0.62 to 1.04 mV (sigma 0.11 mV) and the 15 to 16 step from 0.55 to 1.10 mV.

Two causes add up. The gate spacing of the replica is a current times a resistor, so the step scales with the 2 uA that the bias block sinks from ib, and the buffer supply current spreads with a sigma near 8% over the same samples. The sense and copy mirrors of the LSB chain add about 6% more. A wider largest step still leaves the post-trim residual near half a step (0.55 mV), but larger mirror units in the bias block and in the LSB chain would tighten it.

Both terms were reduced later with larger bias units and a new LSB chain, and the step no longer depends on the absolute resistor (see the note Trim step against the absolute resistor).
