# Sequencer synthesis: check fails on mapped cells

## Cause

The first run of `tools/sequencer.tcl` stopped at `check -assert` with ten warnings of the form "Wire sequencer.\s1 is used but has no driver", one for each output. The netlist itself was correct (16 dfrtp_1 flip-flops, each output on a Q pin). Yosys did not know the kit's cells after `dfflibmap` and `abc`, so it could not tell that Q is an output and took every output port as undriven.

## Fix

The script reads the tt Liberty file with `read_liberty -lib` before `read_slang`. The kit's cells are then black boxes with pin directions, and `check -assert` passes. We kept `check -assert`, because it stops the build on an output that is really undriven.
