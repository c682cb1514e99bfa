# Readout pixel started off its steady level

The readout at tt climbed 5.7, 4.4, 3.5 and 2.7 mV a row at the column where s1 opens, so the low-light rows measured the soft reset's approach and not the light. The replica pixel on bench phases did the same when it was run for eight rows from its own fixed point (5.8, 4.5, 3.6 mV at tt and 5.2, 3.8, 3.2 mV at ss_cold), so the cause lay in the map and not in the column.

- The one-row map started between rows, where the follower's source floats. The operating point put that source at 1.355 V at tt, 64 mV above its level before a row in a running pixel, and the follower's gate carried the difference into the photodiode's charge. Every map run therefore started from a charge that no running pixel has.
- The map now starts and ends 0.5 us into S1, where the load ties the source to the photodiode (gritta/steady.py, and column.FIRST_ROW for every session). The replica stays within 0.2 mV over eight rows at tt and ss_cold.
- The readout's replica runs on the same phase. The column's pixel gets both the photodiode and the floating source from the replica 0.85 us before its next row, the instant at which the sequencer starts the column's first row.

A four-row copy of the readout deck at tt on the working tree (steady level search, then the settling, dark, 5 fA and 22 fA rows) reads 813.32, 813.24, 813.16 and 813.05 mV at s1, a move of 0.08 mV from the dark row to the 5 fA row. The committed deck, run whole at tt (`signoff sim signoff/gritta.toml readout --corner tt`, commit 2a5e330 with the dim_move_mv figure added), moves 0.086 mV from the dark row to the 5 fA row, and holds the row steady_start_move (at most 0.5 mV) with a tracking error of 0.21 mV. The plain decks' replica (benches/levels.spice) starts its map in S1 the same way, and its dark level at tt is 0.816 V.

The replica has since gone. The readout takes each pixel's photodiode and follower source from the steady cycle of gritta/steady.py, reads every level in a run of its own, and steady_start_move now holds the move of each measured photodiode against that cycle (doc/notes/readout-steady-levels.md).
