# Column power in the readout bench

The readout bench averages the current of the column supply and of the pixel supply, which carries the column load current, over the eight level rows. When the replica pixel for the steady-state search was added, it shared those supplies: its bias block and reference drew from vdd, and its follower and column load drew from the pixel supply, about 8 uW at tt. The CI run at commit 83791a9 therefore gave a column power of 98.2 uW that included the replica.

The replica, with its bias, load and phases, now has a supply of its own (Vrep), so the column power counts only the column and its load current.
