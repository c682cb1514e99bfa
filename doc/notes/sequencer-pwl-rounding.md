# Sequencer check: PWL times rounded

## Cause

The first run of `tests/sequencer_check.py` failed every output of the second row. All outputs fell near 10.0 us, at cycle 20 of that row, and the check counted too few crossings on each. The bench wrote its PWL times with five significant digits (`1.0000e-05`). From 10 us on, that is a 1 ns grid, so the 0.1 ns clock, start and reset edges collapsed onto one time point and ngspice got non-increasing PWL times.

## Fix

The check writes PWL times in nanoseconds with three decimals (`10050.100n`), a 1 ps grid at any time in the deck. With that change both rows and the reset test pass at tt. Any bench that builds long PWL sources in Python needs the same care, because the fault only shows after the first 10 us.
