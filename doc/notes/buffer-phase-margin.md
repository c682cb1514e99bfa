# Buffer phase margin

The stability testbench (`signoff sim signoff/gritta.toml stability --corner C`) gives these results, with the highest input at the dark steady level plus 0.1 V:

| Corner | Margin, 0.15 V in (deg) | Margin, top (deg) | Crossover (MHz) |
|---|---|---|---|
| tt | 81.5 | 81.2 | 1.94 to 2.03 |
| ss_cold | 88.6 | 88.5 | 2.13 to 2.19 |
| ff_hot | 76.1 | 73.6 | 1.56 to 1.94 |

The class-AB drive of the output sources (see the large-step note) raised the margin by 6 to 8 degrees, because above about 100 kHz the output sources add their gm to that of XM6.

The first cut needed Cc 2.9 pF and Rz 8.3 kOhm for 67 to 81 degrees, because five L 2 units of XM6 put about 5 pF on stage1. XM6 now uses six L 1 units, so Rz sits near 1/gm of the second stage (about 5 kOhm) and the non-dominant pole is set mostly by the 2 pF load. A larger Rz raises the margin further but adds noise.

Two hand-run cuts on the way were unstable enough to matter:

- With a weak-inversion pair and the first-cut second stage, the margin at ff_hot fell to 45 degrees at the top input.
- A cascode of W 220, L 2 at 2.7 uA put about 2.5 pF on a 15 kOhm node, a pole near 4 MHz, and the margin at ff_hot fell to 42 degrees. The cascodes are now W 40.
