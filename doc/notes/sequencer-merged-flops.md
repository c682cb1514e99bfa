# Sequencer synthesis: pix_sel and load_en merged

## Cause

pix_sel and load_en are high over the same cycles of the row. In a trial RTL that decoded every output from the counter (`pix_sel <= run; load_en <= run;`), both registers had the same D input, and Yosys `opt_merge` made them one flip-flop driving two ports. The Verilog netlist then held `assign load_en = pix_sel;`. A SPICE subcircuit cannot join two of its ports without an element, and the two outputs would no longer be isolated from each other's load. `tools/sequencer_spice.py` stopped with "ports pix_sel and load_en are shorted by an assign". Setting `keep` on the load_en register right after `read_slang` did not prevent the merge.

## Fix

In `rtl/sequencer.sv` every output register is set or cleared on its own edges and otherwise holds its value. The D input of load_en is then a function of load_en and that of pix_sel a function of pix_sel, so the two registers are never structurally equal. The converter keeps the error, so a merge in a later change stops the build.
