# Sequencer synthesis: lpflow cells from ABC

## Cause

With only `-liberty`, ABC mapped part of the decode onto five `sky130_fd_sc_hd__lpflow_isobufsrc_1` cells, which compute A and not SLEEP. They are isolation buffers for designs with several power domains. The stock OpenROAD flow's sky130hd platform lists every lpflow cell and both probe cells as do-not-use, so the routed sequencer would never contain them and the transistor netlist would not match it.

## Fix

`dfflibmap` and `abc` in `tools/sequencer.tcl` get `-dont_use *lpflow* -dont_use *probe*`. The mapped netlist now holds only ordinary combinational cells, dfrtp_1 flip-flops and no fill, tap or decap cells. `tools/sequencer_spice.py` also refuses fill, tap, decap and diode cells by name.
